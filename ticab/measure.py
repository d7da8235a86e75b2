"""Measurements on ngspice results."""

import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# The last 5% of a record must lie in band for a settling time to count
SETTLED_FRACTION = 0.05

# A return ratio at the lowest frequency must be at least this large and this close to real
LOW_FREQUENCY_GAIN = 10.0
LOW_FREQUENCY_PHASE_DEG = 45.0


def netlist_lines(text):
    """Lines of a SPICE netlist with each continuation joined to the line it continues."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def output_pmos(text):
    """Current of ticab_output's output PMOS as an ngspice expression, from the text of a netlist.

    The schematic has one device, xmpo; an extracted layout has one device a finger, each named by
    the extraction, and their sum reads as xmpo's current. A finger drawn with its drain on vdd
    reports its current with the same sign as one with its drain on out, so no finger is negated.
    """
    terms = []
    inside = False
    for line in netlist_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == "ticab_output"
        elif head == ".ends":
            inside = False
        elif (inside and head.startswith("x") and len(words) >= 6 and words[5] == "sky130_fd_pr__pfet_g5v0d10v5"
              and words[2] == "gate_p" and {words[1], words[3]} == {"out", "vdd"}):
            terms.append(f"@m.x1.xoutput.{head}.msky130_fd_pr__pfet_g5v0d10v5[id]")
    if not terms:
        raise ValueError("no PMOS from vdd to out with its gate on gate_p in ticab_output")
    return " + ".join(terms)


def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read: {error}") from error
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file")
    header, data = rows[0], rows[1:]
    if NUMBER.fullmatch(header[0]):
        raise ValueError(f"{path}: no header of vector names (set wr_vecnames)")
    if not data:
        raise ValueError(f"{path}: no data rows")

    # Group the columns: a complex vector is written as two columns of the same name
    vectors = []
    column = 0
    while column < len(header):
        name = header[column]
        width = 2 if column + 1 < len(header) and header[column + 1] == name else 1
        if column + 2 < len(header) and width == 2 and header[column + 2] == name:
            raise ValueError(f"{path}: {name} appears in more than two adjacent columns")
        vectors.append((name, column, width))
        column += width
    names = [name for name, _, _ in vectors]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: {', '.join(repeated)} repeated (set wr_singlescale)")

    # Parse every number
    values = np.empty((len(data), len(header)))
    for index, row in enumerate(data, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: line {index} has {len(row)} columns, the header {len(header)}")
        for position, word in enumerate(row):
            if not NUMBER.fullmatch(word):
                raise ValueError(f"{path}: line {index}: cannot parse {word!r}")
            values[index - 2, position] = float(word)

    result = {}
    for name, column, width in vectors:
        if width == 2:
            result[name] = values[:, column] + 1j * values[:, column + 1]
        else:
            result[name] = values[:, column].copy()
    return result


def read_raw(path):
    """Vectors of a binary ngspice raw file of real data, such as the write command makes."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error}") from error
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise ValueError(f"{path}: no binary section (set filetype=binary)")
    try:
        lines = head.decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: garbled header") from error

    # Header fields
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
    if len(fields) != 3:
        raise ValueError(f"{path}: the header lacks {', '.join(sorted({'Flags', 'No. Variables', 'No. Points'} - set(fields)))}")
    if fields["Flags"] != "real":
        raise ValueError(f"{path}: flags {fields['Flags']!r}, only real data is read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise ValueError(f"{path}: cannot read the counts of variables and points") from None
    if count < 1 or points < 1:
        raise ValueError(f"{path}: {count} variables and {points} points")

    # Variable names, one a line after the Variables line
    if "Variables:" not in lines:
        raise ValueError(f"{path}: no Variables section")
    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: cannot read the variable line {line!r}")
        names.append(words[1])
    if len(names) != count or len(set(names)) != count:
        raise ValueError(f"{path}: {len(names)} distinct names for {count} variables")

    # Data, one row of doubles for each point
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def _checked_pair(scale, values, dtype, names, kind):
    """A scale and its values as one-dimensional, finite arrays of equal length."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if scale.ndim != 1 or values.ndim != 1 or len(scale) != len(values):
        raise ValueError(f"{names} differ in shape: {scale.shape} and {values.shape}")
    if len(scale) < 2:
        raise ValueError(f"a {kind} needs at least two points")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise ValueError(f"{kind} holds a value that is not finite")
    return scale, values


def _checked_record(t, y):
    t, y = _checked_pair(t, y, float, "time and signal", "record")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, y


def settle_time(t, y, t0, band, final=None):
    """Time from t0 until y last leaves final +- band."""
    t, y = _checked_record(t, y)
    if not t[0] <= t0 <= t[-1]:
        raise ValueError(f"t0 = {t0} lies outside the record {t[0]} to {t[-1]}")
    if not band > 0:
        raise ValueError(f"band must be positive, not {band}")
    final = y[-1] if final is None else float(final)
    if not math.isfinite(final):
        raise ValueError(f"final value {final} is not finite")

    outside = np.abs(y - final) > band
    tail = t >= t[-1] - SETTLED_FRACTION * (t[-1] - t[0])
    if np.any(outside & tail):
        raise ValueError(f"not settled within {band} of {final} before the end of the record")

    # Find the last sample out of band after t0
    late = np.nonzero(outside & (t >= t0))[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    edge = final + band if y[last] > final else final - band
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t0)


def settle_from(t, error, edge, band):
    """Time from an edge until error stays within band of zero, read from the sample before the edge on."""
    t, error = _checked_record(t, error)
    first = max(int(np.searchsorted(t, edge, side="right")) - 1, 0)
    return settle_time(t[first:], error[first:], edge, band, final=0.0)


def _checked_response(freq, loop_gain):
    freq, loop_gain = _checked_pair(freq, loop_gain, complex, "frequency and loop gain", "response")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(loop_gain == 0):
        raise ValueError("loop gain is zero at some frequency")
    return freq, loop_gain


def _crossing(freq, loop_gain):
    """Index before the first fall of |T| through 1, and the crossing's place between the two points in log f."""
    magnitude = np.abs(loop_gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise ValueError("|T| never falls through 1")
    index = falls[0]
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    return index, low / (low - high)


def unity_crossing(freq, loop_gain):
    """First frequency where |T| falls through 1."""
    freq, loop_gain = _checked_response(freq, loop_gain)
    index, fraction = _crossing(freq, loop_gain)
    log_freq = np.log(freq[index]) + fraction * (np.log(freq[index + 1]) - np.log(freq[index]))
    return float(np.exp(log_freq))


def phase_margin_deg(freq, loop_gain):
    """Phase margin of the return ratio T, with the closed loop T/(1+T)."""
    freq, loop_gain = _checked_response(freq, loop_gain)
    start = loop_gain[0]
    if abs(start) < LOW_FREQUENCY_GAIN or abs(np.degrees(np.angle(start))) > LOW_FREQUENCY_PHASE_DEG:
        raise ValueError(f"T at the lowest frequency is {start:.3g}, not a large positive gain")
    index, fraction = _crossing(freq, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    at_crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180.0 + at_crossing)


def gain_db(vout, vdiff):
    """Gain in dB from two scalar phasors or values."""
    for name, value in (("vout", vout), ("vdiff", vdiff)):
        if np.ndim(value) != 0:
            raise ValueError(f"{name} must be a scalar")
        if not np.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
        if value == 0:
            raise ValueError(f"{name} is zero")
    return float(20.0 * np.log10(abs(complex(vout) / complex(vdiff))))


def worst(values, kind):
    """Lowest or highest of the values."""
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if np.any(np.isnan(values)):
        raise ValueError("a value is NaN")
    return float(values.min() if kind == "min" else values.max())


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def parse_figures(text):
    """name = value lines of a bench's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"cannot read {line.strip()!r}") from None
    return figures
