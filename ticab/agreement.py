"""Clocked calibration and a slow stepped search on one loaded circuit."""

import os
import sys
from pathlib import Path

import numpy as np

from ticab import benches, search, trim
from ticab.ngspice import NgSpice

ROOT = Path(__file__).resolve().parent.parent
BITS = search.BITS
CONTROLS = [f"trim{k}" for k in range(BITS)] + ["cal", "comp_off", "search", "strobe"]
SOURCES = [f"vt{k}" for k in range(BITS)] + ["vcal", "vcoff", "vsearch", "vstrobe"]

DECK = """* TICAB clocked and stepped trim searches on one draw
.include {header}
.include {netlist}
.include {root}/netlist/ticab_core.spice
.include {root}/netlist/ticab_analog.spice
.include {root}/benches/include/ticab_supervisor.spice
.include {logic}

* supplies ramping up for the power-up
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 1
vdvdd dvdd_source 0 pwl(0 0 1n 0 2u {dvdd})
rdvdd dvdd_source dvdd 10

* 1 MHz clock, supervisor and logic
vclk clk_source 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
cclk clk 0 20f
xsupervisor vdd dvdd rst_n 0 ticab_supervisor
xlogic clk rst_n cmp pd cal_req trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ {logic_nodes} power_down cal_done dvdd 0 ticab_logic

* mode inputs held low as by a gate; power_down drives the buffer's pd
rpd pd 0 2k
rcal_req cal_req 0 2k
rtrim_load trim_load 0 2k
rtrim_in0 trim_in0 0 2k
rtrim_in1 trim_in1 0 2k
rtrim_in2 trim_in2 0 2k
rtrim_in3 trim_in3 0 2k
rtrim_in4 trim_in4 0 2k
rtrim_in5 trim_in5 0 2k

* controls from the logic, or from the sources of the stepped search once vsel is at 1 V
vsel sel 0 0
{controls}

* buffer at mid-supply with its load
vin src 0 dc {mid}
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe power_down vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {mid}
cl out 0 300p
.end
"""


def write_deck(folder, vdd, dvdd):
    """The deck and its copy of the logic include, with the project root filled in."""
    logic = folder / "ticab_logic.spice"
    logic.write_text((ROOT / "benches" / "include" / "ticab_logic.spice").read_text().replace("$ROOT", str(ROOT)))
    controls = "\n".join(
        f"{source} {node}_set 0 0\n"
        f"b{node} {node}_source 0 v = v(sel)*v({node}_set) + (1-v(sel))*v({node}_logic)\n"
        f"r{node} {node}_source {node} 2k"
        for node, source in zip(CONTROLS, SOURCES))
    text = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, logic=logic, vdd=vdd, dvdd=dvdd,
                       logic_nodes=" ".join(f"{node}_logic" for node in CONTROLS), controls=controls, mid=vdd / 2)
    path = folder / "agreement.sp"
    path.write_text(text)
    return path


def clocked_code(time, levels, cal_done, dvdd):
    """Code held on the trim lines at the end of the run, once cal_done is high."""
    if len(levels) != BITS:
        raise ValueError(f"{len(levels)} trim lines, not {BITS}")
    for name, data in [("time", time), ("cal_done", cal_done)] + [(f"trim{k}", v) for k, v in enumerate(levels)]:
        if len(data) != len(time) or len(data) == 0 or not np.all(np.isfinite(data)):
            raise ValueError(f"{name} is missing, garbled or not as long as time")
    if cal_done[-1] < dvdd / 2:
        raise ValueError(f"cal_done is low at the end of the run ({time[-1] * 1e6:.4g} us)")
    code = 0
    for k, level in enumerate(levels):
        last = level[-1]
        if benches.UNDECIDED[0] * dvdd < last < benches.UNDECIDED[1] * dvdd:
            raise ValueError(f"trim{k} ends undecided at {last:.4g} V")
        code |= int(last > dvdd / 2) << k
    return code


CLOCKED_END_S = 250e-6
TRACK_S = 20e-6
DECIDE_S = 40e-6


class SteppedSearch:
    """The search rule in the continued transient, with long track and decide phases at each trial.

    ivlng's engine runs once a process, so a second analysis would start d_cosim on a spent engine,
    which can hang. The transient is therefore paused and resumed instead of running operating points.
    """

    def __init__(self, spice, dvdd, start):
        self.spice, self.dvdd, self.time = spice, dvdd, start

    def run_until(self, time):
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {time:.9g}")
        self.spice.command("resume")
        reached = self.spice.vector("time")[-1]
        if reached < time:
            raise RuntimeError(f"the transient paused at {reached:.6g} s, before {time:.6g} s")
        self.time = reached

    def phase(self, code, cal, comp_off, duration):
        trim.alter_controls(self.spice, self.dvdd, code, cal, comp_off, search=True)
        self.run_until(self.time + duration)

    def decide(self, code):
        """cmp after a closed-loop track phase and a long open-loop decide, both at the trial code."""
        self.phase(code, cal=False, comp_off=False, duration=TRACK_S)
        self.phase(code, cal=True, comp_off=True, duration=DECIDE_S)
        return self.spice.vector("v(cmp)")[-1] > self.dvdd / 2


def main():
    vdd, dvdd, folder = trim.corner()
    if not (ROOT / "build" / "logic" / "ticab_cal.vvp").is_file():
        raise SystemExit("agreement: build/logic/ticab_cal.vvp is missing; run make logic")
    deck = write_deck(folder, vdd, dvdd)
    spice = NgSpice()
    spice.source(deck)

    # Power up and calibrate through the logic, pausing at the end of the clocked run
    print("agreement: power-up and clocked calibration", flush=True)
    spice.command("save " + " ".join(f"v({node})" for node in CONTROLS[:BITS] + ["cal_done", "cmp"]))
    spice.command(f"stop when time > {CLOCKED_END_S:.9g}")
    total = CLOCKED_END_S + BITS * (TRACK_S + DECIDE_S) + 10e-6
    spice.command(f"tran 20n {total:.9g} 0 50n")
    time = spice.vector("time")
    if time[-1] < CLOCKED_END_S:
        raise RuntimeError(f"the clocked run ended at {time[-1]:.6g} s, before {CLOCKED_END_S:.6g} s")
    levels = [spice.vector(f"v(trim{k})") for k in range(BITS)]
    clocked = clocked_code(time, levels, spice.vector("v(cal_done)"), dvdd)

    # Search again on the same draw, with the bench's sources in place of the logic's
    print("agreement: stepped search in the continued transient", flush=True)
    spice.command("alter vsel dc = 1")
    stepped = search.sar_search(SteppedSearch(spice, dvdd, time[-1]).decide)

    print(f"code_clocked = {clocked}")
    print(f"code_stepped = {stepped}")
    print(f"code_difference = {abs(clocked - stepped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
