"""Verilog-A model fitted to the transistors at one corner, and its step against theirs."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from ticab import benches, cal, measure, search, trim
from ticab.ngspice import NgSpice

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "ticab.va"
BITS = search.BITS
TOP = trim.TOP

CM_POINTS = 9
CM_MARGIN_V = 0.5
SLOPE_V = 5e-3
LOAD_OHM = 20e3
LOAD_F = 300e-12
LOOP_BAND_HZ = (1e3, 3e6)
SLEW_SPAN = (0.2, 0.8)
STEP_EDGES_S = benches.STEP_EDGES_S
SWING_DROP_V = 0.5
FORCE_MAX_A = 60e-3
FORCE_POINTS = 11

# Unit groups of ticab_trimdac and their units
GROUPS = (("bit0", 1), ("bit1", 2), ("bit2", 4)) + tuple((f"segment{k}", 8) for k in range(7))

# Parameters that the fit keeps at their design values, with the reason
FIXED = {
    "cc": (12e-12, "both 6 pF Miller capacitors; the fit scales gm1 and the slew currents to it"),
    "c1": (2e-12, "gate capacitance of the output devices; the loop gain sets only gm2 over c1"),
    "r_switch": (2e3, "on-resistance of the Miller and hold switches"),
    "r2": (1e6, "output resistance; the fit puts the whole DC gain into r1"),
    "v_start": (3.0, "the bias is on well before the supervisor releases reset at 4.2 V"),
    "v_logic": (0.05, "width of a logic transition"),
    "v_sense": (0.02, "width of the sense threshold"),
    "r_cmp": (2e3, "output resistance of cmp"),
    "i_smooth": (1e-6, "rounding of the output devices' change into triode"),
    "r_clamp": (10e3, "clamp of the gate node at the rails"),
    "v_clamp": (0.05, "rounding of the gate clamp"),
    "error_half": (0.0, "the half-step unit's error, drawn only by the yield run"),
}

DECK = """* TICAB blocks for the model fit
.include {header}
.include {netlist}
.include {root}/netlist/ticab_core.spice
.include {root}/netlist/ticab_analog.spice

{supplies}

* buffer in unity gain with the step bench's source and load
* vtest opens the loop for the DC slope and the loop gain, iforce pulls on out for the current limits
vin src 0 dc {mid} pulse({low} {high} 5u 20n 20n 20u 100u)
rsrc src inp 1k
x1 inp inn out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off vdd dvdd 0 ticab_analog
vtest inn out dc 0 ac 1
iforce out 0 dc 0
rl out mid 20k
vmid mid 0 {mid}
cl out 0 300p
.end
"""


class ModelError(RuntimeError):
    pass


# Transistor runs

def write_deck(folder, header, netlist, vdd, dvdd):
    text = DECK.format(header=header, netlist=netlist, root=ROOT, supplies=trim.supplies(vdd, dvdd, 0),
                       mid=vdd / 2, low=vdd / 2 - 0.5, high=vdd / 2 + 0.5)
    path = folder / "fit.sp"
    path.write_text(text)
    return path


def cm_levels(vdd, points=CM_POINTS, margin=CM_MARGIN_V):
    return [margin + k * (vdd - 2 * margin) / (points - 1) for k in range(points)]


def transistors(spice, vdd, dvdd, folder, codes=(0, 32, TOP)):
    """Every block simulation that the fit reads, on one loaded circuit."""
    mid = vdd / 2
    blocks = trim.Trim(spice, vdd, dvdd)
    data = {"vdd": vdd}

    # Trim step and offset in normal mode
    print("model: offsets at the trim codes", flush=True)
    data["offsets"] = trim.transfer(blocks.offset_mv, codes)

    # Gain and output currents over common mode
    print("model: gain over common mode", flush=True)
    levels = cm_levels(vdd)
    gains, pmos, supply = [], [], []
    for level in levels:
        blocks.operate(32, cal=False, vcm=level)
        spice.command("let iq_p = @m.x1.xoutput.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id]")
        pmos.append(spice.value("iq_p"))
        supply.append(-spice.value("vdd#branch"))
        spice.command(f"dc vtest {-SLOPE_V} {SLOPE_V} {2 * SLOPE_V}")
        out = spice.vector("v(out)")
        vdiff = spice.vector("v(inp)") - spice.vector("v(inn)")
        if len(out) != 2:
            raise ModelError(f"the slope at {level:.3g} V has {len(out)} points, not 2")
        gains.append(measure.gain_db(out[1] - out[0], vdiff[1] - vdiff[0]))
    data.update(levels=levels, gain_db=gains, pmos_a=pmos, supply_a=supply)

    # Output swing into the load, with the input at either rail
    print("model: output swing and current limits", flush=True)
    blocks.operate(32, cal=False, vcm=vdd)
    high = spice.value("v(out)")
    blocks.operate(32, cal=False, vcm=0.0)
    data["swing_v"] = (high, spice.value("v(out)"))

    # Output current limits: iforce pulls out of out (source) or into it (sink) until out leaves mid-supply
    blocks.operate(32, cal=False, vcm=mid)
    limits = []
    for sign in (1, -1):
        spice.command(f"dc iforce 0 {sign * FORCE_MAX_A} {sign * FORCE_MAX_A / (FORCE_POINTS - 1)}")
        limits.append(current_limit(np.abs(spice.vector("i-sweep")), spice.vector("v(out)"), mid, SWING_DROP_V))
    data["current_limit_a"] = tuple(limits)

    # Loop gain at mid-supply
    print("model: loop gain", flush=True)
    blocks.operate(32, cal=False, vcm=mid)
    spice.command("ac dec 20 1 100meg")
    data["freq"] = np.real(spice.vector("frequency"))
    data["loop"] = -spice.vector("v(out)") / spice.vector("v(inn)")

    # 1 V step, as the step bench
    print("model: step", flush=True)
    spice.command("save v(out) v(inp)")
    spice.command("tran 10n 45u 0 20n")
    spice.command("set wr_singlescale")
    spice.command("set wr_vecnames")
    spice.command(f"wrdata {folder / 'step'} v(out) v(inp)")
    data["step"] = benches.step(folder)
    t = spice.vector("time")
    out = spice.vector("v(out)")
    data["slew"] = tuple(slew_rate(t, out, edge, 1.0) for edge in STEP_EDGES_S)
    return data


def current_limit(force, out, rest, drop):
    """Force at which out first moves drop away from rest."""
    force, out = np.asarray(force, float), np.asarray(out, float)
    if force.shape != out.shape or force.size < 2 or not np.all(np.isfinite(out)):
        raise ModelError("current sweep is missing or garbled")
    moved = np.abs(out - rest) >= drop
    if not moved.any():
        raise ModelError(f"out stays within {drop} V of {rest:.3g} V up to {force[-1]:.3g} A")
    k = int(np.argmax(moved))
    if k == 0:
        raise ModelError(f"out is already {abs(out[0] - rest):.3g} V from {rest:.3g} V with no force")
    a, b = abs(out[k - 1] - rest), abs(out[k] - rest)
    return float(force[k - 1] + (drop - a) / (b - a) * (force[k] - force[k - 1]))


def slew_rate(t, y, edge, size, span=SLEW_SPAN):
    """Mean slope between two fractions of a step of the given size that starts at edge; V/s, positive."""
    t, y = measure._checked_record(t, y)
    start = int(np.searchsorted(t, edge))
    if start >= len(t) - 2:
        raise ModelError(f"no record after the edge at {edge} s")
    base = y[max(start - 1, 0)]
    window = slice(start, len(t))
    moved = np.abs(y[window] - base)
    times = []
    for fraction in span:
        above = np.nonzero(moved >= fraction * size)[0]
        if len(above) == 0:
            raise ModelError(f"the step from {edge} s never reaches {fraction:.0%} of {size} V")
        k = start + above[0]
        a, b = abs(y[k - 1] - base), abs(y[k] - base)
        times.append(t[k - 1] + (fraction * size - a) / (b - a) * (t[k] - t[k - 1]))
    return (span[1] - span[0]) * size / (times[1] - times[0])


# Fit

def roll_off(vcm, vdd, knee_low, knee_high, width):
    """Share of the mid-supply gain left at a common mode, as the model has it."""
    vcm = np.asarray(vcm, float)
    return 1.0 / (1.0 + np.exp((knee_low - vcm) / width) + np.exp((vcm - vdd + knee_high) / width))


def fit_gain(levels, gain_db, vdd):
    """Plateau gain in dB and the two knees of the roll-off, least squares in dB."""
    levels, gain_db = np.asarray(levels, float), np.asarray(gain_db, float)
    if levels.shape != gain_db.shape or levels.size < 4 or not np.all(np.isfinite(gain_db)):
        raise ModelError("gain over common mode is missing or garbled")

    def error(x):
        plateau, knee_low, knee_high, width = x
        return plateau + 20 * np.log10(roll_off(levels, vdd, knee_low, knee_high, width)) - gain_db

    start = [gain_db.max() + 1, 0.3, 0.3, 0.2]
    bounds = ([0, -2, -2, 0.02], [200, vdd / 2, vdd / 2, 2])
    result = optimize.least_squares(error, start, bounds=bounds)
    plateau, knee_low, knee_high, width = result.x
    return {"plateau_db": plateau, "knee_low": knee_low, "knee_high": knee_high, "knee_width": width,
            "rms_db": float(np.sqrt(np.mean(result.fun ** 2)))}


def output_currents(levels, pmos, vdd, load_ohm=LOAD_OHM):
    """Geometric mean of the output devices' currents at each level: the PMOS current and the NMOS one,
    which carries the PMOS current plus the load's."""
    levels, pmos = np.asarray(levels, float), np.asarray(pmos, float)
    nmos = pmos + (vdd / 2 - levels) / load_ohm
    if np.any(pmos <= 0) or np.any(nmos <= 0):
        raise ModelError("an output device carries no current")
    return np.sqrt(pmos * nmos)


def fit_iq(levels, currents, vdd):
    """Quiescent current at mid-supply, taken as measured there, and its exponential slope with common mode."""
    levels, currents = np.asarray(levels, float), np.asarray(currents, float)
    middle = int(np.argmin(np.abs(levels - vdd / 2)))
    if abs(levels[middle] - vdd / 2) > 1e-6 or np.any(currents <= 0):
        raise ModelError("the output currents need a point at mid-supply and positive values")
    x, y = levels - vdd / 2, np.log(currents / currents[middle])
    return float(currents[middle]), float(np.dot(x, y) / np.dot(x, x))


def on_resistance(swing, vdd, load_ohm=LOAD_OHM):
    """Triode resistance of the output PMOS and NMOS from the swing into the load."""
    high, low = swing
    values = []
    for margin, current in ((vdd - high, (high - vdd / 2) / load_ohm), (low, (vdd / 2 - low) / load_ohm)):
        if not (margin > 0 and current > 0):
            raise ModelError(f"swing {high:.4g} to {low:.4g} V does not lie inside the {vdd:g} V supply")
        values.append(margin / current)
    return tuple(values)


def output_gm(p):
    """gm2 as the output devices' current limits leave it at the quiescent point."""
    return p["gm2"] * 0.5 * sum(1.0 - np.tanh(p["iq_out"] / p[name]) ** 2 for name in ("i_source_max", "i_sink_max"))


def small_signal(freq, p, load_ohm=LOAD_OHM, load_f=LOAD_F):
    """Open-loop gain of the model from nodal analysis of the gate, plate and out nodes."""
    s = 2j * np.pi * np.asarray(freq, float)
    g1 = 1.0 / p["r1"]
    gsw = 1.0 / p["r_switch"]
    gout = 1.0 / load_ohm + 1.0 / p["r2"]
    gm2 = output_gm(p)
    gain = np.empty(len(s), complex)
    for k, sk in enumerate(s):
        matrix = np.array([
            [g1 + sk * p["c1"] + gsw, -gsw, 0.0],
            [-gsw, gsw + sk * p["cc"], -sk * p["cc"]],
            [gm2, -sk * p["cc"], gout + sk * (load_f + p["cc"])],
        ], complex)
        gate, plate, out = np.linalg.solve(matrix, [-p["gm1"], 0.0, 0.0])
        gain[k] = out
    return gain


def dc_gain(p, load_ohm=LOAD_OHM):
    return p["gm1"] * p["r1"] * output_gm(p) / (1.0 / load_ohm + 1.0 / p["r2"])


def fit_loop(freq, loop, plateau_db, fixed, band=LOOP_BAND_HZ):
    """gm1 and gm2 from the loop gain within the band, with r1 set by the plateau gain."""
    freq, loop = np.real(np.asarray(freq)), np.asarray(loop, complex)
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 10:
        raise ModelError(f"the loop gain has {inside.sum()} points in {band} Hz")
    f, measured = freq[inside], loop[inside]
    ugf = measure.unity_crossing(freq, loop)

    def params(x):
        p = dict(fixed, gm1=math.exp(x[0]), gm2=math.exp(x[1]), r1=1.0)
        p["r1"] = 10 ** (plateau_db / 20) / dc_gain(p)
        return p

    def error(x):
        ratio = np.log(small_signal(f, params(x)) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    start = [math.log(2 * math.pi * ugf * fixed["cc"]), math.log(2e-3)]
    result = optimize.least_squares(error, start, bounds=([math.log(1e-8), math.log(1e-6)], [0.0, 0.0]))
    p = params(result.x)
    return {"gm1": p["gm1"], "gm2": p["gm2"], "r1": p["r1"],
            "rms": float(np.sqrt(np.mean(result.fun ** 2)))}


def fit_trim(offsets):
    """Offset at the middle of the range, step and range, from the offsets at codes 0 and 63 in mV."""
    step = trim.nominal_step(offsets)
    middle = (trim._offset(offsets, 0) + trim._offset(offsets, TOP)) / 2
    return {"vos": middle * 1e-3, "step": step * 1e-3, "range": step * TOP / 2 * 1e-3}


def steering(code):
    """Each group's side for a code: +1 steered left, -1 right, as ticab_trimdac decodes it."""
    bits = [(code >> k) & 1 for k in range(BITS)]
    upper = bits[3] + 2 * bits[4] + 4 * bits[5]
    sides = bits[:3] + [int(upper > k) for k in range(7)]
    return np.array([2 * side - 1 for side in sides], float)


def fit_groups(offsets):
    """vos, step and each group's error from the normal-mode offsets (mV) at every code, by least squares."""
    codes = sorted(offsets)
    if codes != list(range(TOP + 1)):
        raise ModelError("the group fit needs the offset at every code from 0 to 63")
    rows = np.array([np.concatenate([[1.0], -steering(code)]) for code in codes])
    values = np.array([trim._offset(offsets, code) for code in codes]) * 1e-3
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    vos, weights = solution[0], solution[1:]
    units = np.array([count for _, count in GROUPS], float)
    step = 2 * weights.sum() / units.sum()
    if not step > 0:
        raise ModelError(f"the offset does not fall with the code (step {step * 1e3:.4g} mV)")
    errors = 2 * weights / (units * step) - 1
    fitted = {"vos": float(vos), "step": float(step), "range": float(step * TOP / 2)}
    fitted.update({f"error_{name}": float(error) for (name, _), error in zip(GROUPS, errors)})
    fitted["residual_mv"] = float(np.sqrt(np.mean((rows @ solution - values) ** 2)) * 1e3)
    return fitted


def fit(data):
    """Every parameter of the model, each with the figure that it came from."""
    vdd = data["vdd"]
    params = {name: value for name, (value, _) in FIXED.items()}
    sources = {name: f"fixed: {reason}" for name, (_, reason) in FIXED.items()}

    # Offset, step and range
    if len(data["offsets"]) == TOP + 1:
        groups = fit_groups(data["offsets"])
        for name, _ in GROUPS:
            params[f"error_{name}"] = groups[f"error_{name}"]
            sources[f"error_{name}"] = f"offsets at all 64 codes, rms misfit {groups['residual_mv']:.3g} mV"
        trimmed = groups
        origin = "offsets at all 64 codes"
    else:
        trimmed = fit_trim(data["offsets"])
        for name, _ in GROUPS:
            params[f"error_{name}"] = 0.0
            sources[f"error_{name}"] = "nominal: no mismatch at this run; the yield run draws it"
        origin = (f"offsets {data['offsets'][0]:.4g} mV at code 0 and {data['offsets'][TOP]:.4g} mV at code 63, "
                  f"range {trimmed['range'] * 1e3:.4g} mV")
    params["vos"], params["step"] = trimmed["vos"], trimmed["step"]
    sources["vos"] = f"middle of the {origin}"
    sources["step"] = origin

    # Gain over common mode
    gain = fit_gain(data["levels"], data["gain_db"], vdd)
    for name in ("knee_low", "knee_high", "knee_width"):
        params[name] = gain[name]
        sources[name] = (f"gain {min(data['gain_db']):.4g} to {max(data['gain_db']):.4g} dB over "
                         f"{data['levels'][0]:.3g} to {data['levels'][-1]:.3g} V, rms misfit {gain['rms_db']:.3g} dB")

    # Output currents, swing and limits
    currents = output_currents(data["levels"], data["pmos_a"], vdd)
    params["iq_out"], params["iq_slope"] = fit_iq(data["levels"], currents, vdd)
    sources["iq_out"] = sources["iq_slope"] = (
        f"output devices' current {params['iq_out'] * 1e6:.4g} uA at mid-supply, {currents[0] * 1e6:.4g} to "
        f"{currents[-1] * 1e6:.4g} uA over common mode")
    middle = len(data["levels"]) // 2
    params["i_bias"] = data["supply_a"][middle] - data["pmos_a"][middle]
    sources["i_bias"] = (f"supply current {data['supply_a'][middle] * 1e6:.4g} uA less the output PMOS's "
                         f"{data['pmos_a'][middle] * 1e6:.4g} uA at mid-supply")
    params["i_source_max"], params["i_sink_max"] = data["current_limit_a"]
    sources["i_source_max"] = sources["i_sink_max"] = (
        f"current pulled from and pushed into out until it moves {SWING_DROP_V} V from mid-supply, loop closed")
    params["r_on_p"], params["r_on_n"] = on_resistance(data["swing_v"], vdd)
    sources["r_on_p"] = sources["r_on_n"] = (
        f"swing into the load {data['swing_v'][1]:.4g} to {data['swing_v'][0]:.4g} V with the input at either rail")

    # Loop gain
    loop = fit_loop(data["freq"], data["loop"], gain["plateau_db"], params)
    for name in ("gm1", "gm2", "r1"):
        params[name] = loop[name]
    pm = measure.phase_margin_deg(data["freq"], data["loop"])
    ugf = measure.unity_crossing(data["freq"], data["loop"])
    sources["gm1"] = sources["gm2"] = (
        f"loop gain {LOOP_BAND_HZ[0]:g} to {LOOP_BAND_HZ[1]:g} Hz, unity gain at {ugf / 1e6:.4g} MHz, "
        f"phase margin {pm:.4g} deg, rms misfit {loop['rms']:.3g} in ln T")
    sources["r1"] = f"plateau gain {gain['plateau_db']:.4g} dB at mid-supply"

    # Slew
    rise, fall = data["slew"]
    params["slew_up"] = rise * params["cc"]
    params["slew_down"] = fall * params["cc"]
    sources["slew_up"] = f"step slew {rise / 1e6:.4g} V/us rising, 20 to 80 %"
    sources["slew_down"] = f"step slew {fall / 1e6:.4g} V/us falling, 20 to 80 %"
    return params, sources


# Model runs

def compile_model(folder):
    osdi = folder.resolve() / "ticab.osdi"
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if run.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {SOURCE}: {run.stdout}{run.stderr}")
    return osdi


def write_model(folder, params, title):
    """The model card and a ticab_analog wrapper, so that a bench can include it in place of the transistors."""
    card = " ".join(f"{name}={params[name]:.8g}" for name in sorted(params))
    text = (f"* {title}\n* Generated by python3 -m ticab.model from model/ticab.va; do not edit\n"
            f".model ticab_fit ticab {card}\n"
            ".subckt ticab_analog inp inn out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off vdd dvdd vss\n"
            "nmodel inp inn out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off vdd dvdd vss ticab_fit\n"
            ".ends ticab_analog\n")
    path = folder.resolve() / "ticab_model.spice"
    path.write_text(text)
    return path


def read_card(path):
    """Parameters of the model card that write_model made."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    cards = [line for line in path.read_text().splitlines() if line.startswith(".model ticab_fit ticab ")]
    if len(cards) != 1:
        raise ModelError(f"{path} holds {len(cards)} model cards, not one")
    params = {}
    for word in cards[0].split()[3:]:
        name, _, value = word.partition("=")
        try:
            params[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}: cannot read {word!r}") from None
    return params


def model_deck(bench, include, parameters):
    """A bench deck with the model in place of the transistors and its other includes inlined."""
    lines = bench.read_text().splitlines()
    body = [lines[0], "".join(f".param {name}={value}\n" for name, value in parameters.items()).rstrip()]
    for line in lines[1:]:
        if line.startswith(".include netlist/ticab_core.spice"):
            continue
        if line.startswith(".include netlist/ticab_analog.spice"):
            body.append(f".include {include}")
        elif line.startswith(".include "):
            body.append((ROOT / line.split()[1]).read_text().replace("$ROOT", str(ROOT)))
        else:
            body.append(line)
    if not any(line == f".include {include}" for line in body):
        raise ModelError(f"{bench} does not include netlist/ticab_analog.spice")
    return "\n".join(body) + "\n"


def run_model(folder, deck_text, osdi, name):
    """ngspice -b on a model deck in its own folder, with the model loaded from .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / f"{name}.sp").write_text(deck_text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or "rror" in log or "failed" in log.lower():
        raise ModelError(f"ngspice failed on the model's {name} deck; see {folder / (name + '.log')}")
    return folder


def model_step(folder, include, osdi, vdd, dvdd):
    deck = model_deck(ROOT / "benches" / "step.sp", include, {"vdd": vdd, "dvdd": dvdd})
    return benches.step(run_model(folder, deck, osdi, "step"))


def settle_error_pct(model_us, transistor_us):
    if not (math.isfinite(model_us) and math.isfinite(transistor_us)) or transistor_us <= 0:
        raise ModelError(f"settling times {model_us} and {transistor_us} us cannot be compared")
    return abs(model_us - transistor_us) / transistor_us * 100.0


def report(params, sources, transistor, model):
    for name in sorted(params):
        print(f"fit: {name} from {sources[name]}")
        print(f"param_{name} = {params[name]:.6g}")
    print(f"settle_transistor_us = {transistor['settle_us']:.6g}")
    print(f"settle_rise_us = {model['settle_rise_us']:.6g}")
    print(f"settle_fall_us = {model['settle_fall_us']:.6g}")
    print(f"settle_us = {model['settle_us']:.6g}")
    print(f"settle_error_pct = {settle_error_pct(model['settle_us'], transistor['settle_us']):.6g}")


def fit_corner(folder, header, netlist, vdd, dvdd, title, codes=(0, 32, TOP)):
    """Transistor runs, fit, model card and the model's step, all in one folder."""
    osdi = compile_model(folder)
    deck = write_deck(folder, header, netlist, vdd, dvdd)
    spice = NgSpice()
    spice.source(deck)
    print(f"model: {deck} loaded", flush=True)
    data = transistors(spice, vdd, dvdd, folder, codes)
    params, sources = fit(data)
    include = write_model(folder, params, title)
    print("model: step of the fitted model", flush=True)
    model = model_step(folder / "model_step", include, osdi, vdd, dvdd)
    report(params, sources, data["step"], model)
    return params, include, osdi


def bench():
    missing = [name for name in trim.REQUIRED if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model: {', '.join(missing)} not set; run through signoff, or give --corner")
    vdd, dvdd, folder = trim.corner()
    title = f"TICAB model fitted at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"
    fit_corner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, dvdd, title)
    return 0


def corner_run(corner, seed=None):
    """make model: the locked corner's header, the built leaves, and a mismatch seed if one is given."""
    name, number = cal.parse(corner, str(seed or 1))
    folder = ROOT / "build" / "model" / (name if seed is None else f"{name}_seed{number}")
    folder.mkdir(parents=True, exist_ok=True)
    header = cal.header(name, number)
    if seed is None:
        header = header.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    (folder / "header.spice").write_text(header)

    # Leaves as the sign-off runs take them: drawn ones extracted, the others from their schematics
    extracted = cal.drawn()
    parts = []
    for cell in cal.leaves(DECK):
        path = ROOT / "build" / ("extracted" if cell in extracted else "cells") / f"{cell}.spice"
        if not path.is_file():
            raise ModelError(f"{path} is missing; run make " + ("pex" if cell in extracted else "netlists"))
        parts.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(parts))

    corners = cal.corners()
    vdd, dvdd = corners[name]["vdd"], corners[name]["params"]["dvdd"]
    title = f"TICAB model fitted at {name}" + ("" if seed is None else f", mismatch seed {number}")
    codes = range(TOP + 1) if seed is not None else (0, 32, TOP)
    return fit_corner(folder, folder / "header.spice", folder / "cells.spice", vdd, dvdd, title, codes)


def main(argv):
    if len(argv) == 1:
        return bench()
    if len(argv) in (3, 5) and argv[1] == "--corner" and (len(argv) == 3 or argv[3] == "--seed"):
        try:
            corner_run(argv[2], None if len(argv) == 3 else argv[4])
        except ValueError as error:
            print(f"model: {error}", file=sys.stderr)
            return 2
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m ticab.model (as a signoff command bench), or "
          "python3 -m ticab.model --corner CORNER [--seed SEED]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
