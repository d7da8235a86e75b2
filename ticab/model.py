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
OUTPUT_PMOS = "@m.x1.xoutput.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id]"
LOAD_F = 300e-12
LOOP_BAND_HZ = (1e3, 3e6)
SLEW_SPAN = (0.2, 0.8)
STEP_EDGES_S = benches.STEP_EDGES_S
SWING_DROP_V = 0.5
FORCE_MAX_A = 60e-3
FORCE_POINTS = 11

# Open-loop decide: two codes about the middle, the switch times of open and decide and the end, as ticab_cal
# runs one bit, and the swing of out from its start that still counts as the linear part
DECIDE_CODES = (30, 34)
DECIDE_TIMES_S = (1e-6, 2e-6, 8e-6)
DECIDE_RAMP_S = 1e-9
DECIDE_SPAN_V = 1.5
C1_START = 2e-12
C1_ITERATIONS = 8
C1_TOLERANCE = 0.005

# Power-down: pd falls after a settled power-down with the input away from the load's level, so that out must
# slew back, and the wake ends when out is within the pd bench's band of the input source. The source is read
# rather than inp, since the trapezoidal rule rings on inp by 2.5 mV from step to step after pd falls.
PD_FALL_S = 1e-6
PD_RAMP_S = 5e-9
WAKE_END_S = 11e-6
WAKE_STEP_V = 0.5
WAKE_BAND_V = benches.WAKE_BAND_V

# Unit groups of ticab_trimdac and their units
GROUPS = (("bit0", 1), ("bit1", 2), ("bit2", 4)) + tuple((f"segment{k}", 8) for k in range(7))

# Parameters that the fit keeps at their design values, with the reason
FIXED = {
    "cc": (12e-12, "a fixed reference near the two Miller capacitors (6.7 pF each); the fit scales gm1 and the slew currents to it"),
    "r_switch": (2e3, "on-resistance of the Miller and hold switches"),
    "r2": (1e6, "output resistance; the fit puts the whole DC gain into r1"),
    "v_start": (3.0, "the bias is on well before the supervisor releases reset at 4.2 V"),
    "v_logic": (0.05, "width of a logic transition"),
    "v_sense": (0.02, "width of the sense threshold"),
    "r_cmp": (2e3, "output resistance of cmp"),
    "tau_track": (20e-9, "ticab_sense's latch follows the sense with 66 ns of delay at ss_cold and 8 ns at ff_hot"),
    "tau_latch": (36e-9, "regeneration time constant of ticab_sense's latch at ss_cold, its slowest corner (0.17 ns at ff_hot)"),
    "i_smooth": (1e-6, "rounding of the output devices' change into triode"),
    "r_clamp": (10e3, "clamp of the gate node at the rails"),
    "v_clamp": (0.05, "rounding of the gate clamp"),
    "error_half": (0.0, "the half-step unit's error, drawn only by the yield run"),
    "tau_off": (20e-9, "ticab_bias's power-down switches take the supply current below 5 uA within 50 ns"),
    "kick_width": (0.05, "the bias lines rise in about 100 ns once the start-up fires, and this width gives 150 ns "
                   "at a tau_wake of 0.7 us"),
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
x1 inp inn out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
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


def transistors(spice, vdd, dvdd, folder, codes=(0, 32, TOP), pmos=OUTPUT_PMOS):
    """Every block simulation that the fit reads, on one loaded circuit."""
    mid = vdd / 2
    blocks = trim.Trim(spice, vdd, dvdd)
    data = {"vdd": vdd, "dvdd": dvdd}

    # Trim step and offset in normal mode, at the decide's codes too
    print("model: offsets at the trim codes", flush=True)
    data["offsets"] = trim.transfer(blocks.offset_mv, sorted(set(codes) | set(DECIDE_CODES)))

    # Gain and output currents over common mode
    print("model: gain over common mode", flush=True)
    levels = cm_levels(vdd)
    gains, pmos_a, supply = [], [], []
    for level in levels:
        blocks.operate(32, cal=False, vcm=level)
        spice.command(f"let iq_p = {pmos}")
        pmos_a.append(spice.value("iq_p"))
        supply.append(-spice.value("vdd#branch"))
        spice.command(f"dc vtest {-SLOPE_V} {SLOPE_V} {2 * SLOPE_V}")
        out = spice.vector("v(out)")
        vdiff = spice.vector("v(inp)") - spice.vector("v(inn)")
        if len(out) != 2:
            raise ModelError(f"the slope at {level:.3g} V has {len(out)} points, not 2")
        gains.append(measure.gain_db(out[1] - out[0], vdiff[1] - vdiff[0]))
    data.update(levels=levels, gain_db=gains, pmos_a=pmos_a, supply_a=supply)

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

    # Power-down and wake
    print("model: power-down and wake", flush=True)
    data["pd"] = power_down(spice, vdd, dvdd, folder)

    # Open-loop decide with the input at mid-supply
    print("model: open-loop decide", flush=True)
    spice.command(f"alter @vin[pulse] = [ {mid} {mid} 5u 20n 20n 20u 100u ]")
    data["decide"] = {code: decide(spice, dvdd, code) for code in DECIDE_CODES}
    spice.command(f"alter @vin[pulse] = [ {mid - 0.5} {mid + 0.5} 5u 20n 20n 20u 100u ]")
    return data


def power_down(spice, vdd, dvdd, folder, fall=PD_FALL_S, end=WAKE_END_S):
    """Supply current and out's leakage in power-down, then the wake with inp WAKE_STEP_V above the load's level."""
    mid = vdd / 2
    trim.alter_controls(spice, dvdd, 32, cal=False, comp_off=False, search=False)
    spice.command(f"alter vin dc = {mid}")
    spice.command(f"alter vpd dc = {dvdd}")
    spice.command("save v(out) v(src) v(pd) i(vdd) i(vmid)")
    spice.command("op")
    result = {"supply_a": -spice.value("i(vdd)"), "out_v": spice.value("v(out)")}

    # Leakage: the load, made 1 Ohm, holds out at either rail and carries what leaks into out
    spice.command("alter rl = 1")
    for name, level in (("low", 0.0), ("high", vdd)):
        spice.command(f"alter vmid dc = {level}")
        spice.command("op")
        result[f"leak_{name}"] = (spice.value("v(out)"), spice.value("i(vmid)"))
    spice.command("alter rl = 20k")
    spice.command(f"alter vmid dc = {mid}")

    # Wake: pd falls on a waveform, from a power-down operating point, with out at the load's level
    spice.command(f"alter @vin[pulse] = [ {mid + WAKE_STEP_V} {mid + WAKE_STEP_V} 5u 20n 20n 20u 100u ]")
    spice.command(f"alter @vpd[pwl] = [ 0 {dvdd} {fall:.9g} {dvdd} {fall + PD_RAMP_S:.9g} 0 ]")
    spice.command(f"tran 10n {end:.9g} 0 10n")
    spice.command(f"wrdata {folder / 'wake'} v(out) v(src) v(pd) i(vdd)")
    result["wake"] = wake_record(folder / "wake", end)

    # Hold pd low again for the runs that follow
    spice.command("alter @vpd[pwl] = [ 0 0 1 0 ]")
    spice.command("alter vpd dc = 0")
    spice.command(f"alter @vin[pulse] = [ {mid - 0.5} {mid + 0.5} 5u 20n 20n 20u 100u ]")
    return result


def decide(spice, dvdd, code, times=DECIDE_TIMES_S, ramp=DECIDE_RAMP_S):
    """out through track, open and decide at one code, from a settled closed loop.

    The controls switch on piecewise-linear waveforms set on their sources. Altering a source in a paused
    transient instead gave a kick at the start of decide three times that of the system bench. The waveforms
    stay on the sources, which the operating points ignore, so this must be the circuit's last transient.
    """
    open_s, decide_s, end_s = times
    trim.alter_controls(spice, dvdd, code, cal=False, comp_off=False, search=False)
    for source, rise in (("vcal", open_s), ("vsearch", open_s), ("vcoff", decide_s)):
        spice.command(f"alter @{source}[pwl] = [ 0 0 {rise:.9g} 0 {rise + ramp:.9g} {dvdd} ]")
    spice.command("save v(out)")
    spice.command(f"tran 10n {end_s:.9g} 0 10n")
    t = spice.vector("time")
    if t[-1] < end_s * (1 - 1e-9):
        raise ModelError(f"the decide at code {code} ended at {t[-1]:.6g} s, before {end_s:.6g} s")
    return {"time": t, "out": spice.vector("v(out)"), "switched": (open_s, decide_s)}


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


def decide_window(t, outs, start, stop, span=DECIDE_SPAN_V):
    """End of the part of the decide from start in which every out stays within span of its level at start."""
    end = stop
    for out in outs:
        t_checked, out = measure._checked_record(t, out)
        if not t_checked[0] <= start < stop <= t_checked[-1]:
            raise ModelError(f"the decide window {start:.4g} to {stop:.4g} s is not inside the record")
        base = np.interp(start, t_checked, out)
        away = np.nonzero((t_checked > start) & (t_checked <= stop) & (np.abs(out - base) > span))[0]
        if len(away):
            end = min(end, float(t_checked[away[0]]))
    if end - start < 0.1 * (stop - start):
        raise ModelError(f"out moves {span} V within {(end - start) * 1e9:.3g} ns of the decide's start")
    return end


def decide_area(t, upper, lower, start, stop, points=400):
    """Integral of upper minus lower from start to stop (V s), on a uniform grid."""
    t, upper = measure._checked_record(t, upper)
    _, lower = measure._checked_record(t, lower)
    if not t[0] <= start < stop <= t[-1]:
        raise ModelError(f"the decide window {start:.4g} to {stop:.4g} s is not inside the record")
    grid = np.linspace(start, stop, points)
    apart = np.interp(grid, t, upper) - np.interp(grid, t, lower)
    return float(np.sum((apart[1:] + apart[:-1]) * np.diff(grid)) / 2)


def trim_difference(params, low, high):
    """Effective offset at code low minus that at code high (V), as the model's unit groups give it."""
    units = np.array([count for _, count in GROUPS], float)
    errors = np.array([params.get(f"error_{name}", 0.0) for name, _ in GROUPS])
    return float(0.5 * params["step"] * (units * (1 + errors)) @ (steering(high) - steering(low)))


def fit_c1(area_at, target, start=C1_START, iterations=C1_ITERATIONS, tolerance=C1_TOLERANCE):
    """Gate capacitance at which the model's decide area meets the target.

    area_at(c1) runs the model's decide. The gate node integrates the input current in decide, so the
    area goes nearly as 1/c1 and each step scales c1 by the area's ratio.
    """
    if not (target > 0 and math.isfinite(target)):
        raise ModelError(f"the transistors' decide area {target:.4g} V s is not positive")
    c1 = start
    for _ in range(iterations):
        area = area_at(c1)
        if not (area > 0 and math.isfinite(area)):
            raise ModelError(f"the model's decide area at c1 = {c1:.4g} F is {area:.4g} V s, not positive")
        scaled = c1 * area / target
        if abs(scaled - c1) <= tolerance * c1:
            return scaled
        c1 = scaled
    raise ModelError(f"c1 did not settle in {iterations} runs of the model's decide (last {c1:.4g} F)")


def pd_fall(t, pd, dvdd):
    """Time at which pd falls through half of dvdd, its one falling edge."""
    t, pd = measure._checked_record(t, pd)
    edges = benches.crossings(t, pd, dvdd / 2, False)
    if len(edges) != 1:
        raise ModelError(f"pd falls {len(edges)} times, not once")
    return edges[0]


def wake_time(t, out, source, pd, dvdd, band=WAKE_BAND_V):
    """Time from pd falling until out stays within band of the input source."""
    fall = pd_fall(t, pd, dvdd)
    t, out = measure._checked_record(t, out)
    _, source = measure._checked_record(t, source)
    return measure.settle_from(t, out - source, fall, band)


def start_time(t, supply, pd, dvdd, level):
    """Time from pd falling until the supply current rises through level for the last time.

    The last rise skips the spike of up to 1 mA that pd's level shifter draws for a few ns as it switches.
    """
    fall = pd_fall(t, pd, dvdd)
    t, supply = measure._checked_record(t, supply)
    if np.any(supply[t <= fall] >= level):
        raise ModelError(f"the supply current is already at {level * 1e6:.4g} uA before pd falls")
    if supply[-1] < level:
        raise ModelError(f"the supply current ends below {level * 1e6:.4g} uA, so the bias never started")
    rises = [time for time in benches.crossings(t, supply, level, True) if time > fall]
    return rises[-1] - fall


def off_resistances(vdd, low, high):
    """Leakage resistances of out to vdd and to vss from two power-down points, each (out, current into out
    from the circuit): out held near 0 V, where vdd's leakage dominates, and near vdd."""
    values = [value for point in (low, high) for value in point]
    if len(values) != 4 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ModelError(f"leakage points {low} and {high} are missing or garbled")
    (out_low, into_low), (out_high, into_high) = low, high
    if not (out_low < vdd / 2 < out_high):
        raise ModelError(f"out at {out_low:.4g} and {out_high:.4g} V does not lie near each rail")

    # Into out: (vdd - out) / r_off_p - out / r_off_n at each point
    matrix = np.array([[vdd - out_low, -out_low], [vdd - out_high, -out_high]])
    to_vdd, to_vss = np.linalg.solve(matrix, [into_low, into_high])
    if not (to_vdd > 0 and to_vss > 0):
        raise ModelError(f"currents into out of {into_low * 1e9:.4g} nA at {out_low:.4g} V and "
                         f"{into_high * 1e9:.4g} nA at {out_high:.4g} V give no positive leakage to each rail")
    return 1.0 / to_vdd, 1.0 / to_vss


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


def fit(data, c1=C1_START):
    """Every parameter of the model for a given gate capacitance, each with the figure that it came from."""
    vdd = data["vdd"]
    params = {name: value for name, (value, _) in FIXED.items()}
    sources = {name: f"fixed: {reason}" for name, (_, reason) in FIXED.items()}
    params["c1"] = c1
    sources["c1"] = "open-loop decide"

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

    # Power-down
    down = data["pd"]
    params["r_off_p"], params["r_off_n"] = off_resistances(vdd, down["leak_low"], down["leak_high"])
    sources["r_off_p"] = sources["r_off_n"] = (
        f"current into out in power-down, {down['leak_low'][1] * 1e9:.4g} nA at {down['leak_low'][0]:.3g} V and "
        f"{down['leak_high'][1] * 1e9:.4g} nA at {down['leak_high'][0]:.4g} V")
    leak = (vdd - down["out_v"]) / params["r_off_p"]
    params["i_pd"] = down["supply_a"] - leak
    if not params["i_pd"] > 0:
        raise ModelError(f"the supply current in power-down, {down['supply_a'] * 1e9:.4g} nA, is not above "
                         f"out's leakage from vdd, {leak * 1e9:.4g} nA")
    sources["i_pd"] = (f"supply current {down['supply_a'] * 1e9:.4g} nA in power-down with out at "
                       f"{down['out_v']:.3g} V, less {leak * 1e9:.3g} nA that leaks into out")
    awake = data["supply_a"][middle]
    wake = down["wake"]
    start = start_time(wake["time"], wake["supply"], wake["pd"], data["dvdd"], (down["supply_a"] + awake) / 2)
    params["tau_wake"] = start / math.log(2)
    sources["tau_wake"] = (f"supply current through half of its {awake * 1e6:.4g} uA {start * 1e6:.3g} us after "
                           "pd falls, where the model's kick is half-way")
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
            ".subckt ticab_analog inp inn out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd "
            "dvdd vss\n"
            "nmodel inp inn out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd vss "
            "ticab_fit\n"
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


DECIDE_DECK = """* TICAB model, open-loop decide
.include {include}
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid mid 0 {mid}
vin src 0 {mid}
vstrobe strobe 0 0
{instances}
.control
save {saves}
tran 10n {end:.9g} 0 10n
set wr_singlescale
set wr_vecnames
wrdata decide {saves}
.endc
.end
"""

DECIDE_INSTANCE = """* code {code}
{trims}
vcal{index} cal{index}_source 0 pwl(0 0 {open:.9g} 0 {open_ramp:.9g} {dvdd} 1 {dvdd})
rcal{index} cal{index}_source cal{index} 2k
vsearch{index} search{index}_source 0 pwl(0 0 {open:.9g} 0 {open_ramp:.9g} {dvdd} 1 {dvdd})
rsearch{index} search{index}_source search{index} 2k
vcoff{index} comp_off{index}_source 0 pwl(0 0 {decide:.9g} 0 {decide_ramp:.9g} {dvdd} 1 {dvdd})
rcoff{index} comp_off{index}_source comp_off{index} 2k
rsrc{index} src inp{index} 1k
x{index} inp{index} inn{index} out{index} cmp{index} {bits} cal{index} comp_off{index} search{index} strobe 0 vdd dvdd
+ 0 ticab_analog
vtest{index} inn{index} out{index} 0
rl{index} out{index} mid 20k
cl{index} out{index} 0 300p"""


def model_decide(folder, include, osdi, vdd, dvdd, runs, end=DECIDE_TIMES_S[-1]):
    """The model through the transistors' decide at each of their codes, with the controls switched at the
    same times; the time and out of each code."""
    instances, saves = [], []
    for index, (code, run) in enumerate(sorted(runs.items())):
        open_s, decide_s = run["switched"]
        trims = "\n".join(f"vt{index}_{k} t{index}_{k} 0 {dvdd * ((code >> k) & 1)}" for k in range(BITS))
        bits = " ".join(f"t{index}_{k}" for k in range(BITS))
        instances.append(DECIDE_INSTANCE.format(code=code, index=index, trims=trims, bits=bits, dvdd=dvdd,
                                                open=open_s, open_ramp=open_s + DECIDE_RAMP_S, decide=decide_s,
                                                decide_ramp=decide_s + DECIDE_RAMP_S))
        saves.append(f"v(out{index})")
    text = DECIDE_DECK.format(include=include, vdd=vdd, dvdd=dvdd, mid=vdd / 2, instances="\n".join(instances),
                              saves=" ".join(saves), end=end)
    vectors = measure.read_wrdata(run_model(folder, text, osdi, "decide") / "decide")
    return vectors["time"], {code: vectors[f"v(out{index})"] for index, code in enumerate(sorted(runs))}


def decide_target(data):
    """Window and area of the transistors' decide, from the lower code's out minus the higher code's."""
    low, high = sorted(data["decide"])
    runs = data["decide"][low], data["decide"][high]
    start = max(run["switched"][1] for run in runs)
    stop = min(run["time"][-1] for run in runs)
    time = runs[0]["time"]
    upper = np.interp(time, runs[0]["time"], runs[0]["out"])
    lower = np.interp(time, runs[1]["time"], runs[1]["out"])
    end = decide_window(time, (upper, lower), start, stop)
    return low, high, start, end, decide_area(time, upper, lower, start, end)


WAKE_DECK = """* TICAB model, wake from power-down
.include {include}
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpd pd_source 0 pwl(0 {dvdd} {fall:.9g} {dvdd} {fall_ramp:.9g} 0)
rpd pd_source pd 2k
vin src 0 {source}
rsrc src inp 1k
x1 inp out out cmp 0 0 0 0 0 dvdd 0 0 0 0 pd vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {mid}
cl out 0 300p
.control
save v(out) v(src) v(pd) i(vdd)
tran 10n {end:.9g} 0 10n
set wr_singlescale
set wr_vecnames
wrdata wake v(out) v(src) v(pd) i(vdd)
.endc
.end
"""


def wake_record(path, end=WAKE_END_S):
    """out, the input source, pd and the supply current of a wake, from its wrdata file."""
    vectors = measure.read_wrdata(path)
    missing = [name for name in ("time", "v(out)", "v(src)", "v(pd)", "i(vdd)") if name not in vectors]
    if missing:
        raise ModelError(f"{path} has no {', '.join(missing)}")
    if vectors["time"][-1] < end * (1 - 1e-9):
        raise ModelError(f"the wake in {path} ends at {vectors['time'][-1]:.6g} s, before {end:.6g} s")
    return {"time": vectors["time"], "out": vectors["v(out)"], "source": vectors["v(src)"], "pd": vectors["v(pd)"],
            "supply": -vectors["i(vdd)"]}


def model_wake(folder, include, osdi, vdd, dvdd, fall=PD_FALL_S, end=WAKE_END_S):
    """The model through the transistors' wake: supply current in power-down, and the wake time."""
    text = WAKE_DECK.format(include=include, vdd=vdd, dvdd=dvdd, mid=vdd / 2, source=vdd / 2 + WAKE_STEP_V, fall=fall,
                            fall_ramp=fall + PD_RAMP_S, end=end)
    wake = wake_record(run_model(folder, text, osdi, "wake") / "wake", end)
    t = wake["time"]
    held = (t > 0.1 * fall) & (t < 0.9 * fall)
    if np.count_nonzero(held) < 2:
        raise ModelError("the model's wake has fewer than two points in power-down")
    return {"idd_pd_a": float(np.mean(wake["supply"][held])),
            "wake_s": wake_time(t, wake["out"], wake["source"], wake["pd"], dvdd)}


def model_step(folder, include, osdi, vdd, dvdd):
    deck = model_deck(ROOT / "benches" / "step.sp", include, {"vdd": vdd, "dvdd": dvdd})
    return benches.step(run_model(folder, deck, osdi, "step"))


def settle_error_pct(model_us, transistor_us):
    if not (math.isfinite(model_us) and math.isfinite(transistor_us)) or transistor_us <= 0:
        raise ModelError(f"settling times {model_us} and {transistor_us} us cannot be compared")
    return abs(model_us - transistor_us) / transistor_us * 100.0


def report(params, sources, transistor, model, down, woken):
    for name in sorted(params):
        print(f"fit: {name} from {sources[name]}")
        print(f"param_{name} = {params[name]:.6g}")
    print(f"settle_transistor_us = {transistor['settle_us']:.6g}")
    print(f"settle_rise_us = {model['settle_rise_us']:.6g}")
    print(f"settle_fall_us = {model['settle_fall_us']:.6g}")
    print(f"settle_us = {model['settle_us']:.6g}")
    print(f"settle_error_pct = {settle_error_pct(model['settle_us'], transistor['settle_us']):.6g}")
    wake = down["wake"]
    woken_transistor = wake_time(wake["time"], wake["out"], wake["source"], wake["pd"], down["dvdd"])
    print(f"wake_transistor_us = {woken_transistor * 1e6:.6g}")
    print(f"wake_model_us = {woken['wake_s'] * 1e6:.6g}")
    print(f"idd_pd_transistor_ua = {down['supply_a'] * 1e6:.6g}")
    print(f"idd_pd_model_ua = {woken['idd_pd_a'] * 1e6:.6g}")


def fit_decide(folder, data, osdi, title):
    """c1 from the transistors' open-loop decide, refitting the rest of the model at each trial."""
    vdd, dvdd = data["vdd"], data["dvdd"]
    low, high, start, end, area = decide_target(data)
    applied = (data["offsets"][low] - data["offsets"][high]) * 1e-3
    if not applied > 0:
        raise ModelError(f"the offset at code {low} is not above that at code {high}")

    runs = folder / "model_decide"
    runs.mkdir(parents=True, exist_ok=True)

    def area_at(c1):
        params, _ = fit(data, c1)
        include = write_model(runs, params, title)
        t, outs = model_decide(runs, include, osdi, vdd, dvdd, data["decide"])
        model_area = decide_area(t, outs[low], outs[high], start, end)
        print(f"model: decide with c1 = {c1 * 1e12:.4g} pF, area {model_area * 1e6:.4g} V us against "
              f"{area * 1e6:.4g} V us", flush=True)
        return model_area

    # The model's codes lie apart by its own step, the transistors' by their measured offsets
    params, _ = fit(data)
    target = area * trim_difference(params, low, high) / applied
    c1 = fit_c1(area_at, target)
    source = (f"open-loop decide at codes {low} and {high} ({applied * 1e3:.4g} mV apart), out apart by "
              f"{area * 1e6:.4g} V us over {(end - start) * 1e6:.3g} us from the start of decide")
    return c1, source


def fit_corner(folder, header, netlist, vdd, dvdd, title, codes=(0, 32, TOP)):
    """Transistor runs, fit, model card and the model's step, all in one folder."""
    osdi = compile_model(folder)
    deck = write_deck(folder, header, netlist, vdd, dvdd)
    spice = NgSpice()
    spice.source(deck)
    print(f"model: {deck} loaded", flush=True)
    pmos = measure.output_pmos(Path(netlist).read_text())
    data = transistors(spice, vdd, dvdd, folder, codes, pmos)
    c1, source = fit_decide(folder, data, osdi, title)
    params, sources = fit(data, c1)
    sources["c1"] = source
    include = write_model(folder, params, title)
    print("model: step of the fitted model", flush=True)
    model = model_step(folder / "model_step", include, osdi, vdd, dvdd)
    print("model: wake of the fitted model", flush=True)
    woken = model_wake(folder / "model_wake", include, osdi, vdd, dvdd)
    report(params, sources, data["step"], model, dict(data["pd"], dvdd=dvdd), woken)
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
            raise ModelError(f"{path} is missing; run make " + ("extract" if cell in extracted else "netlists"))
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
