"""Figures of the TICAB benches from the vectors that each deck writes."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from ticab import measure

GAIN_POINTS = 9
LOOP_POINTS = 35
STEP_EDGES_S = (5e-6, 25e-6)
STEP_BAND_V = 2e-3


def _run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder)


def _vector(vectors, name, path):
    if name not in vectors:
        raise ValueError(f"{path}: no vector {name}; has {', '.join(sorted(vectors))}")
    return vectors[name]


def gain(folder, points=GAIN_POINTS):
    """Open-loop DC gain from the slope at each common-mode point; the figure is the lowest."""
    figures = {}
    for k in range(points):
        path = folder / f"gain_{k}"
        vectors = measure.read_wrdata(path)
        vout = _vector(vectors, "v(out)", path)
        vdiff = _vector(vectors, "vdiff", path)
        if len(vout) != 2:
            raise ValueError(f"{path}: {len(vout)} operating points, not 2")
        rise, drive = vout[1] - vout[0], vdiff[1] - vdiff[0]
        if rise * drive <= 0:
            raise ValueError(f"{path}: the output moves against the input ({rise:.3g} V for {drive:.3g} V)")
        figures[f"gain_db_{k}"] = measure.gain_db(rise, drive)
    figures["gain_db"] = measure.worst([figures[f"gain_db_{k}"] for k in range(points)], "min")
    return figures


def loop_points(folder, points=LOOP_POINTS):
    """Input level, frequencies and return ratio T = -v(out)/v(inn) at each level of the loop bench."""
    records = []
    for k in range(points):
        path = folder / f"loop_{k}"
        vectors = measure.read_wrdata(path)
        freq = np.real(_vector(vectors, "frequency", path))
        level = np.real(_vector(vectors, "vcm", path))
        if np.ptp(level) > 1e-9:
            raise ValueError(f"{path}: vcm is not one level")
        loop_gain = -_vector(vectors, "v(out)", path) / _vector(vectors, "v(inn)", path)
        records.append((float(level[0]), freq, loop_gain))
    if (folder / f"loop_{points}").exists():
        raise ValueError(f"{folder}: more than {points} levels")
    levels = [level for level, _, _ in records]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError(f"{folder}: the input levels do not rise from loop_0 to loop_{points - 1}")
    return records


def lowest_margin(records):
    """Index of the record of lowest phase margin, and that margin with its level and unity-gain frequency."""
    margins = [measure.phase_margin_deg(freq, loop_gain) for _, freq, loop_gain in records]
    lowest = measure.worst(margins, "min")
    index = margins.index(lowest)
    level, freq, loop_gain = records[index]
    return index, {"pm_deg": lowest, "pm_vcm": level, "ugf_mhz": measure.unity_crossing(freq, loop_gain) / 1e6}


def loop(folder, points=LOOP_POINTS):
    """Lowest phase margin over the input levels of the loop bench."""
    return lowest_margin(loop_points(folder, points))[1]


def step(folder, edges=STEP_EDGES_S, band=STEP_BAND_V):
    """Settling of the rising and the falling step; the figure is the slower."""
    path = folder / "step"
    vectors = measure.read_wrdata(path)
    t = _vector(vectors, "time", path)
    out = _vector(vectors, "v(out)", path)
    figures = {}
    for name, start, stop in (("rise", edges[0], edges[1]), ("fall", edges[1], t[-1])):
        if not t[0] <= start < stop <= t[-1]:
            raise ValueError(f"{path}: the {name} window {start} to {stop} s is not inside the record")

        # Start each window at the last sample at or before its edge
        first = int(np.searchsorted(t, start, side="right")) - 1
        last = int(np.searchsorted(t, stop, side="right"))
        settle = measure.settle_time(t[first:last], out[first:last], t[first], band)
        figures[f"settle_{name}_us"] = (settle - (start - t[first])) * 1e6
    figures["settle_us"] = measure.worst([figures["settle_rise_us"], figures["settle_fall_us"]], "max")
    return figures


def rejection_db(freq, vout, at):
    """Supply rejection at one frequency from the output per volt of supply ripple."""
    freq = np.real(np.asarray(freq))
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    magnitude = np.interp(np.log(at), np.log(freq), np.log(np.abs(vout)))
    return float(-20.0 * magnitude / np.log(10.0))


def psrr(folder):
    path = folder / "psrr"
    vectors = measure.read_wrdata(path)
    freq = _vector(vectors, "frequency", path)
    vout = _vector(vectors, "v(out)", path)
    return {"psrr_1k_db": rejection_db(freq, vout, 1e3), "psrr_10k_db": rejection_db(freq, vout, 1e4)}


RIPPLE_HZ = 1e6
RIPPLE_WINDOW_S = (22e-6, 42e-6)
RIPPLE_GRID_S = 0.5e-9


def _window(t, y, start, stop, grid):
    """y on a uniform grid from start to stop, by linear interpolation of the record."""
    t, y = measure._checked_record(t, y)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"the window {start} to {stop} s is not inside the record {t[0]} to {t[-1]} s")
    count = int(round((stop - start) / grid)) + 1
    grid_t = np.linspace(start, stop, count)
    return grid_t, np.interp(grid_t, t, y)


def _integral(t, y):
    """Trapezoidal integral of y over t."""
    return np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2.0


def tone(t, y, freq):
    """Amplitude at freq over whole periods: 2/T times the integral of y exp(-j w t)."""
    span = t[-1] - t[0]
    periods = span * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"the window of {span:.6g} s holds {periods:.6g} periods of {freq:g} Hz, not a whole number")
    phasor = _integral(t, y * np.exp(-2j * np.pi * freq * t)) * 2.0 / span
    return float(abs(phasor))


def psrr_ripple(folder, window=RIPPLE_WINDOW_S, freq=RIPPLE_HZ, grid=RIPPLE_GRID_S):
    """Output ripple, rejection at the ripple's fundamental and the shift of the output's mean."""
    path = folder / "psrr_ripple"
    vectors = measure.read_wrdata(path)
    t = _vector(vectors, "time", path)
    signals = {}
    for name in ("v(out)", "v(out_quiet)", "v(vdd)", "v(vdd_quiet)"):
        try:
            grid_t, signals[name] = _window(t, _vector(vectors, name, path), *window, grid)
        except ValueError as error:
            raise ValueError(f"{path}: {name}: {error}") from error
    supply = signals["v(vdd)"] - signals["v(vdd_quiet)"]
    output = signals["v(out)"] - signals["v(out_quiet)"]
    ripple_in = tone(grid_t, supply, freq)
    if not ripple_in > 0:
        raise ValueError(f"{path}: no supply ripple at {freq:g} Hz")
    ripple_out = tone(grid_t, output, freq)
    if not ripple_out > 0:
        raise ValueError(f"{path}: the output holds no component at {freq:g} Hz, so no rejection can be read")
    span = grid_t[-1] - grid_t[0]
    shift = (_integral(grid_t, signals["v(out)"]) - _integral(grid_t, signals["v(out_quiet)"])) / span
    return {
        "ripple_in_mv_pp": float(np.ptp(supply)) * 1e3,
        "ripple_out_mv_pp": float(np.ptp(output)) * 1e3,
        "rejection_db": 20.0 * np.log10(ripple_in / ripple_out),
        "mean_shift_signed_mv": float(shift) * 1e3,
        "mean_shift_mv": abs(float(shift)) * 1e3,
    }


SUPPLY_READY_V = 4.5
SUPPLY_MARGIN_V = 0.01
VALID_AFTER_DONE_S = (20e-6, 30e-6)
SETTLED_BAND_V = 20e-6
DECIDES = 6


def crossings(t, y, level, rising):
    """Every time y crosses level in the one direction, by linear interpolation; the start is never a crossing."""
    above = y >= level
    steps = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    return [float(t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i])) for i in steps]


def rises(t, y, level):
    """Every time y rises through level, by linear interpolation; a record that starts above level rises at its start."""
    return ([float(t[0])] if y[0] >= level else []) + crossings(t, y, level, True)


def first_rise(t, y, level):
    """First time y rises through level."""
    times = rises(t, y, level)
    if not times:
        raise ValueError(f"never rises through {level:.4g}")
    return times[0]


def settled_after(t, signals, start, stop, band):
    """Last time from start to stop at which any signal lies outside band of its mean over the end of that span."""
    span = (t >= start) & (t <= stop)
    times = t[span]
    if len(times) < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    last = times[0]
    for y in signals:
        values = y[span]
        final = float(np.mean(values[times >= times[-1] - 0.5 * (times[-1] - times[0])]))
        outside = np.nonzero(np.abs(values - final) > band)[0]
        if len(outside):
            last = max(last, times[outside[-1]])
    return float(last)


UNDECIDED = (0.35, 0.65)


def calibration(vectors, path, window=VALID_AFTER_DONE_S):
    """Times, residual offset, supply current and code of one power-up and calibration."""
    t = _vector(vectors, "time", path)
    vdd = _vector(vectors, "v(vdd)", path)
    dvdd = _vector(vectors, "v(dvdd)", path)[-1]
    half = 0.5 * dvdd

    # Count from vdd reaching 4.5 V, or the end of its ramp where it settles at 4.5 V
    ready_level = min(SUPPLY_READY_V, vdd[-1] - SUPPLY_MARGIN_V)
    ready = first_rise(t, vdd, ready_level)
    release = first_rise(t, _vector(vectors, "v(rst_n)", path), half)
    done = first_rise(t, _vector(vectors, "v(cal_done)", path), half)
    if done <= release:
        raise ValueError(f"{path}: cal_done at {done:.4g} s is not after the reset release at {release:.4g} s")

    # Output valid once calibration is done and the input has moved to its final level
    start, stop = done + window[0], done + window[1]
    if stop > t[-1]:
        raise ValueError(f"{path}: the record ends at {t[-1]:.4g} s, before {stop:.4g} s")
    out, inp = _vector(vectors, "v(out)", path), _vector(vectors, "v(inp)", path)
    settled = settled_after(t, [inp, out - inp], done, stop, SETTLED_BAND_V)
    if settled >= start:
        raise ValueError(f"{path}: out or inp still moves at {settled:.4g} s, inside the offset window from {start:.4g} s")
    valid = (t >= start) & (t <= stop)
    error = out[valid] - inp[valid]
    supply = -_vector(vectors, "i(vvdd)", path)[valid]

    # Refuse a trim line that the logic left between its levels
    levels = [_vector(vectors, f"v(trim{k})", path)[valid][-1] for k in range(6)]
    for k, level in enumerate(levels):
        if UNDECIDED[0] * dvdd < level < UNDECIDED[1] * dvdd:
            raise ValueError(f"{path}: trim{k} ends undecided at {level:.3g} V")

    return {
        "release_us": release * 1e6,
        "done_us": done * 1e6,
        "cal_time_us": (done - ready) * 1e6,
        "settled_us": (settled - done) * 1e6,
        "offset_mv": abs(float(np.mean(error))) * 1e3,
        "iq_ua": float(np.mean(supply)) * 1e6,
        "code": sum(1 << k for k, level in enumerate(levels) if level > half),
    }


def system(folder, window=VALID_AFTER_DONE_S):
    """Calibration figures of the whole-circuit run, the output at each decide and the Miller plates."""
    path = folder / "system"
    vectors = measure.read_wrdata(path)
    figures = calibration(vectors, path, window)
    t = _vector(vectors, "time", path)
    vdd = _vector(vectors, "v(vdd)", path)
    half = 0.5 * _vector(vectors, "v(dvdd)", path)[-1]
    release, done = figures["release_us"] * 1e-6, figures["done_us"] * 1e-6

    # Output against mid-supply where each decide starts
    comp_off = _vector(vectors, "v(comp_off)", path)
    starts = [when for when in rises(t, comp_off, half) if release < when < done]
    if len(starts) != DECIDES:
        raise ValueError(f"{path}: {len(starts)} decide phases between reset release and cal_done, not {DECIDES}")
    out = _vector(vectors, "v(out)", path)
    figures["inp_search_v"] = float(np.interp(starts[0], t, _vector(vectors, "v(inp)", path)))
    for k, when in enumerate(starts, 1):
        figures[f"decide_start_mv_{k}"] = float(np.interp(when, t, out) - np.interp(when, t, vdd) / 2) * 1e3
    figures["decide_start_worst_mv"] = max(abs(figures[f"decide_start_mv_{k}"]) for k in range(1, DECIDES + 1))

    # Free plates of the Miller capacitors during calibration
    calibrating = (t >= release) & (t <= done)
    for plate in ("plate_p", "plate_n"):
        voltage = _vector(vectors, f"v(x1.xoutput.{plate})", path)[calibrating]
        figures[f"{plate}_max_v"] = float(voltage.max())
        figures[f"{plate}_min_v"] = float(voltage.min())
    return figures


RESET_CODE = 32


def _code(vectors, path, at, half):
    """Trim code on the logic's outputs at one time."""
    t = _vector(vectors, "time", path)
    return sum(1 << k for k in range(6) if np.interp(at, t, _vector(vectors, f"v(trim{k})", path)) > half)


def dip(folder, window=VALID_AFTER_DONE_S):
    """Reset to code 32 during a supply dip, and the offset after the second calibration."""
    path = folder / "dip"
    vectors = measure.read_wrdata(path)
    t = _vector(vectors, "time", path)
    vdd = _vector(vectors, "v(vdd)", path)
    half = 0.5 * _vector(vectors, "v(dvdd)", path)[-1]
    rst_n = _vector(vectors, "v(rst_n)", path)

    # Two releases of reset and two ends of calibration
    releases = rises(t, rst_n, half)
    dones = rises(t, _vector(vectors, "v(cal_done)", path), half)
    if len(releases) != 2 or len(dones) != 2:
        raise ValueError(f"{path}: {len(releases)} reset releases and {len(dones)} ends of calibration, not 2 and 2")
    if not releases[0] < dones[0] < releases[1] < dones[1]:
        raise ValueError(f"{path}: releases at {releases} s and ends at {dones} s are out of order")

    # Code while reset is held during the dip
    falls = rises(t, -rst_n, -half)
    held = [when for when in falls if dones[0] < when < releases[1]]
    if len(held) != 1:
        raise ValueError(f"{path}: {len(held)} falls of rst_n between the first calibration and the second release")
    reset_code = _code(vectors, path, 0.5 * (held[0] + releases[1]), half)

    # Offset after the second calibration
    start, stop = dones[1] + window[0], dones[1] + window[1]
    if stop > t[-1]:
        raise ValueError(f"{path}: the record ends at {t[-1]:.4g} s, before {stop:.4g} s")
    valid = (t >= start) & (t <= stop)
    error = _vector(vectors, "v(out)", path)[valid] - _vector(vectors, "v(inp)", path)[valid]
    back = rises(t[t > held[0]], vdd[t > held[0]], min(SUPPLY_READY_V, vdd[-1] - SUPPLY_MARGIN_V))
    if not back:
        raise ValueError(f"{path}: vdd does not come back after the dip")
    return {
        "code_first": _code(vectors, path, 0.5 * (dones[0] + held[0]), half),
        "reset_code": reset_code,
        "reset_code_error": abs(reset_code - RESET_CODE),
        "dip_us": (releases[1] - held[0]) * 1e6,
        "recal_time_us": (dones[1] - back[0]) * 1e6,
        "offset_mv": abs(float(np.mean(error))) * 1e3,
        "code": _code(vectors, path, stop, half),
    }


MODE_SETTLE_S = 10e-6


def modes(folder, window=VALID_AFTER_DONE_S):
    """Power-down or a requested recalibration after the first calibration, and the offset after the second."""
    path = folder / "modes"
    vectors = measure.read_wrdata(path)
    t = _vector(vectors, "time", path)
    half = 0.5 * _vector(vectors, "v(dvdd)", path)[-1]
    pd = _vector(vectors, "v(pd)", path)
    request = _vector(vectors, "v(cal_req)", path)
    cal_done = _vector(vectors, "v(cal_done)", path)

    # One event: a power-down or a request, between two ends of calibration
    pd_rises, request_rises = rises(t, pd, half), rises(t, request, half)
    if len(pd_rises) + len(request_rises) != 1:
        raise ValueError(f"{path}: {len(pd_rises)} rises of pd and {len(request_rises)} of cal_req, not one event")
    dones = rises(t, cal_done, half)
    if len(dones) != 2:
        raise ValueError(f"{path}: {len(dones)} ends of calibration, not 2")
    event = (pd_rises or request_rises)[0]
    if not dones[0] < event < dones[1]:
        raise ValueError(f"{path}: the event at {event:.4g} s is not between the ends of calibration at {dones} s")
    falls = [when for when in crossings(t, cal_done, half, False) if dones[0] < when < dones[1]]
    if len(falls) != 1:
        raise ValueError(f"{path}: cal_done falls {len(falls)} times between the two ends of calibration")

    # A power-down counts from pd falling, and the buffer must have been off
    figures = {"mode": 1 if pd_rises else 2}
    if pd_rises:
        released = [when for when in crossings(t, pd, half, False) if when > event]
        if len(released) != 1:
            raise ValueError(f"{path}: pd falls {len(released)} times after it rises")
        start = released[0]
        power_down = _vector(vectors, "v(power_down)", path)
        held = (t > event + MODE_SETTLE_S) & (t < start)
        if not held.any() or np.any(power_down[held] < half):
            raise ValueError(f"{path}: power_down is not high while pd is held")
        figures["idd_pd_ua"] = -_mean(t, _vector(vectors, "i(vvdd)", path), start - MODE_SETTLE_S, start) * 1e6
    else:
        start = event

    # Offset after the second calibration, once out and inp have settled
    stop = dones[1] + window[1]
    if stop > t[-1]:
        raise ValueError(f"{path}: the record ends at {t[-1]:.4g} s, before {stop:.4g} s")
    out, inp = _vector(vectors, "v(out)", path), _vector(vectors, "v(inp)", path)
    settled = settled_after(t, [inp, out - inp], dones[1], stop, SETTLED_BAND_V)
    if settled >= dones[1] + window[0]:
        raise ValueError(f"{path}: out still moves at {settled:.4g} s, inside the offset window")
    valid = (t >= dones[1] + window[0]) & (t <= stop)
    away = (t >= event) & (t <= dones[1])
    figures.update({
        "recal_time_us": (dones[1] - start) * 1e6,
        "done_low_us": (dones[1] - falls[0]) * 1e6,
        "excursion_v": float(np.max(np.abs(out[away] - inp[away]))),
        "offset_mv": abs(float(np.mean(out[valid] - inp[valid]))) * 1e3,
        "code_first": _code(vectors, path, 0.5 * (dones[0] + event), half),
        "code": _code(vectors, path, stop, half),
    })
    return figures



TRACK_AFTER_READY_S = 10e-6
RESET_RELEASE_V = 0.5


def late_dvdd(folder, after=TRACK_AFTER_READY_S):
    """Worst distance of out from inp from 10 us after vdd is up until the supervisor releases reset."""
    path = folder / "late_dvdd"
    vectors = measure.read_wrdata(path)
    t = _vector(vectors, "time", path)
    vdd = _vector(vectors, "v(vdd)", path)
    dvdd = _vector(vectors, "v(dvdd)", path)

    # Window from vdd ready until reset is released, where the run ends
    ready = first_rise(t, vdd, min(SUPPLY_READY_V, vdd[-1] - SUPPLY_MARGIN_V))
    try:
        release = first_rise(t, _vector(vectors, "v(rst_n)", path), RESET_RELEASE_V)
    except ValueError as error:
        raise ValueError(f"{path}: rst_n {error}, so reset is never released") from error
    start = ready + after
    if release <= start:
        raise ValueError(f"{path}: reset is released at {release:.4g} s, before the window opens at {start:.4g} s")
    window = (t >= start) & (t <= release)
    error = np.abs(_vector(vectors, "v(out)", path)[window] - _vector(vectors, "v(inp)", path)[window])
    if len(error) < 2:
        raise ValueError(f"{path}: no samples between {start:.4g} and {release:.4g} s")
    worst = int(np.argmax(error))
    figures = {
        "tracking_mv": float(error[worst]) * 1e3,
        "worst_at_us": float(t[window][worst]) * 1e6,
        "release_us": release * 1e6,
        "dvdd_at_release_v": float(np.interp(release, t, dvdd)),
    }

    # dvdd where the detector lets the level shifters go, when the record holds it
    if "v(x1.hold)" in vectors:
        hold = vectors["v(x1.hold)"]
        falls = rises(t, -hold, -0.5 * vdd[-1])
        if falls:
            figures["hold_release_dvdd_v"] = float(np.interp(falls[-1], t, dvdd))
    return figures


PD_HELD_S = 10e-6
PD_GUARD_S = 2e-6
ENTRY_SETTLE_S = 2e-6
WAKE_BAND_V = 2e-3
AWAKE_SHARE = 0.5
LEVEL_SHARE = 0.1


def _one_edge(times, name, path):
    if len(times) != 1:
        raise ValueError(f"{path}: {name} has {len(times)} edges, not 1")
    return times[0]


def _mean(t, y, start, stop):
    """Mean of y from start to stop, by the trapezoidal rule over the samples inside."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return float(_integral(t[inside], y[inside]) / (t[inside][-1] - t[inside][0]))


def beyond_rails(vectors, instance, vdd, inside):
    """Largest distance of any internal node of an instance above vdd or below 0 where inside is true, and its node."""
    worst, where = None, None
    for name, y in vectors.items():
        if not name.startswith(f"v({instance}."):
            continue
        span = y[inside]
        if len(span) == 0:
            raise ValueError(f"no samples of {name} in the window")
        excess = max(float(span.max()) - vdd, -float(span.min()))
        if worst is None or excess > worst:
            worst, where = excess, name
    if worst is None:
        raise ValueError(f"no internal node of {instance} in the record")
    return max(worst, 0.0), where


def pd(folder):
    """Supply current, out leakage, internal nodes and wake of the power-down bench."""
    path = folder / "pd.raw"
    vectors = measure.read_raw(path)
    t = _vector(vectors, "time", path)
    vdd = float(_vector(vectors, "v(vdd)", path)[-1])
    dvdd = float(_vector(vectors, "v(dvdd)", path)[-1])

    # Power-down of x1, from the edges on its pd pin
    pin = _vector(vectors, "v(pd)", path)
    enter = _one_edge(crossings(t, pin, dvdd / 2, True), "pd rising", path)
    leave = _one_edge(crossings(t, pin, dvdd / 2, False), "pd falling", path)
    if not enter + PD_HELD_S < leave - PD_HELD_S:
        raise ValueError(f"{path}: pd is high only from {enter:.4g} to {leave:.4g} s")
    held = (t >= leave - PD_HELD_S) & (t < leave)
    if np.any(_vector(vectors, "v(x1.pd_h)", path)[held] < (1 - LEVEL_SHARE) * vdd):
        raise ValueError(f"{path}: pd_h of x1 is not high before pd falls, so the level shifter did not pass pd")
    figures = {
        "idd_pd_ua": -_mean(t, _vector(vectors, "i(vdd)", path), leave - PD_HELD_S, leave) * 1e6,
        "idvdd_pd_ua": -_mean(t, _vector(vectors, "i(vdvdd)", path), leave - PD_HELD_S, leave) * 1e6,
    }

    # cmp must sit at a logic level
    cmp = float(np.interp(leave, t, _vector(vectors, "v(cmp)", path)))
    if LEVEL_SHARE * dvdd < cmp < (1 - LEVEL_SHARE) * dvdd:
        raise ValueError(f"{path}: cmp is at {cmp:.3g} V in power-down, between the logic levels")
    figures["cmp_pd_v"] = cmp

    # Leakage of x2's out, held at 0 V and at vdd before each edge of the forcing source
    forced = _vector(vectors, "v(out_force)", path)
    if np.any(_vector(vectors, "v(x2.pd_h)", path) < (1 - LEVEL_SHARE) * vdd):
        raise ValueError(f"{path}: pd_h of x2 is not high for the whole run")
    force = _vector(vectors, "i(vforce)", path)
    for name, edge, level in (("low", crossings(t, forced, vdd / 2, True), 0.0),
                              ("high", crossings(t, forced, vdd / 2, False), vdd)):
        stop = _one_edge(edge, f"out_force {name} edge", path) - PD_GUARD_S
        window = (t >= stop - PD_HELD_S) & (t <= stop)
        if np.any(np.abs(forced[window] - level) > 1e-3):
            raise ValueError(f"{path}: out_force is not at {level:.3g} V before its edge")
        figures[f"out_leak_{name}_na"] = abs(_mean(t, force, stop - PD_HELD_S, stop)) * 1e9
    figures["out_leak_na"] = measure.worst([figures["out_leak_low_na"], figures["out_leak_high_na"]], "max")

    # Internal nodes: x2 in power-down from its operating point through both edges on out, x1 from entry to exit
    excess, node = beyond_rails(vectors, "x2", vdd, np.ones(len(t), dtype=bool))
    figures["node_excess_mv"] = excess * 1e3
    print(f"pd: furthest node beyond a rail in power-down, {node}")
    excess, node = beyond_rails(vectors, "x1", vdd, (t >= enter) & (t <= leave))
    figures["entry_peak_mv"] = excess * 1e3
    print(f"pd: furthest node beyond a rail from entry to exit, {node}")

    # Devices that turn off kick their neighbours past a rail for less than a microsecond; what stays counts
    excess, node = beyond_rails(vectors, "x1", vdd, (t >= enter + ENTRY_SETTLE_S) & (t <= leave))
    figures["entry_node_excess_mv"] = excess * 1e3
    print(f"pd: furthest node beyond a rail from {ENTRY_SETTLE_S * 1e6:.3g} us after entry to exit, {node}")

    # Wake: out back within 2 mV of inp, and the supply current back near its value before power-down
    supply = -_vector(vectors, "i(vdd)", path)
    before = _mean(t, supply, enter - PD_HELD_S, enter)
    after = _mean(t, supply, t[-1] - PD_HELD_S, t[-1])
    if after < AWAKE_SHARE * before:
        raise ValueError(f"{path}: {after * 1e6:.4g} uA from vdd after pd falls against {before * 1e6:.4g} uA "
                         "before, so the bias did not start again")
    figures["idd_awake_ua"] = after * 1e6
    error = _vector(vectors, "v(out)", path) - _vector(vectors, "v(inp)", path)
    figures["wake_us"] = measure.settle_from(t, error, leave, WAKE_BAND_V) * 1e6
    return figures


def read_raw(path):
    """Real vectors of a one-point ASCII raw file, by lower-case name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read: {error}") from error
    try:
        start = lines.index("Variables:")
        stop = lines.index("Values:")
    except ValueError as error:
        raise ValueError(f"{path}: not an ASCII raw file") from error
    names = [line.split()[1].lower() for line in lines[start + 1:stop] if line.strip()]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    values = " ".join(lines[stop + 1:]).split()
    if len(values) < len(names) + 1:
        raise ValueError(f"{path}: {len(values)} values for {len(names)} vectors")
    return {name: float(value.split(",")[0]) for name, value in zip(names, values[1:len(names) + 1])}


def resistor_chains(netlist, cell, ends):
    """Segments of each series resistor in a cell, traced from the net that ends it; dummies belong to none."""
    text = Path(netlist).read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{netlist}: no subcircuit {cell}")
    segments = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[4].lower() == "sky130_fd_pr__res_high_po":
            segments.append((fields[0].lower(), fields[1].lower(), fields[2].lower()))
    chains = {}
    for name, end in ends.items():
        chain, net, left = [], end, list(segments)
        while True:
            found = [segment for segment in left if net in segment[1:]]
            if len(found) != 1:
                break
            segment = found[0]
            left.remove(segment)
            chain.append(segment[0])
            net = segment[2] if segment[1] == net else segment[1]
            if net == "vss":
                break
        if net != "vss" or not chain:
            raise ValueError(f"{netlist}: {name} does not run from {end} to vss in {cell}")
        chains[name] = chain
    return chains


def bias_check(folder):
    """Noise share of R1 and R2 at the DAC's gate, summed over their segments; both must make noise."""
    shares = read_raw(folder / "bias_noise.raw")
    chains = resistor_chains(folder / "cells.spice", "ticab_bias", {"r1": "m2_source", "r2": "vgs"})
    figures = {}
    for name, chain in chains.items():
        square = 0.0
        for segment in chain:
            vector = f"onoise_total_r.x2.{segment}.rbody"
            if vector not in shares:
                raise ValueError(f"{folder}: no noise share {vector}")
            square += shares[vector] ** 2
        if square <= 0:
            raise ValueError(f"{folder}: {name.upper()} makes no noise")
        figures[f"{name}_noise_uv"] = np.sqrt(square) * 1e6
        print(f"bias_check: {name.upper()} is {len(chain)} segments")
    return figures


BENCHES = {"bias_check": bias_check, "gain": gain, "loop": loop, "step": step, "psrr": psrr, "psrr_ripple": psrr_ripple, "system": system,
           "dip": dip, "late_dvdd": late_dvdd, "pd": pd, "modes": modes}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m ticab.benches {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    figures = BENCHES[argv[1]](_run_folder())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
