"""Clocked calibration and DC-step search on one loaded circuit."""

import os
import sys
from pathlib import Path

import numpy as np

from ticab import search, trim
from ticab.ngspice import NgSpice

ROOT = Path(__file__).resolve().parent.parent
BITS = search.BITS
CONTROLS = [f"trim{k}" for k in range(BITS)] + ["cal", "comp_off"]
SOURCES = [f"vt{k}" for k in range(BITS)] + ["vcal", "vcoff"]

DECK = """* TICAB clocked and DC-step trim searches on one draw
.include {header}
.include {netlist}
.include {root}/netlist/ticab_core.spice
.include {root}/netlist/ticab_analog.spice
.include {root}/benches/include/ticab_supervisor.spice
.include {logic}

* supplies: ramps for the power-up, then held sources for the operating points
vvdd_ramp vdd_ramp 0 pwl(0 0 10u {vdd})
vvdd_hold vdd_source vdd_ramp dc 0
rvdd vdd_source vdd 1
vdvdd_ramp dvdd_ramp 0 pwl(0 0 1n 0 2u {dvdd})
vdvdd_hold dvdd_source dvdd_ramp dc 0
rdvdd dvdd_source dvdd 10

* 1 MHz clock, supervisor and logic
vclk clk_source 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
cclk clk 0 20f
xsupervisor vdd dvdd rst_n 0 ticab_supervisor
xlogic clk rst_n cmp {logic_nodes} cal_done dvdd 0 ticab_logic

* controls from the logic, or from the sources of the DC-step search once vsel is at 1 V
vsel sel 0 0
{controls}

* buffer at mid-supply with its load
vin src 0 dc {mid}
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off vdd dvdd 0 ticab_analog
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
        if 0.35 * dvdd < last < 0.65 * dvdd:
            raise ValueError(f"trim{k} ends undecided at {last:.4g} V")
        code |= int(last > dvdd / 2) << k
    return code


def main():
    vdd, dvdd, folder = trim.corner()
    if not (ROOT / "build" / "logic" / "ticab_cal.vvp").is_file():
        raise SystemExit("agreement: build/logic/ticab_cal.vvp is missing; run make logic")
    deck = write_deck(folder, vdd, dvdd)
    spice = NgSpice()
    spice.source(deck)

    # Power up and calibrate through the logic
    print("agreement: power-up and clocked calibration", flush=True)
    spice.command("save " + " ".join(f"v({node})" for node in CONTROLS[:BITS] + ["cal_done"]))
    spice.command("tran 20n 250u 0 50n")
    levels = [spice.vector(f"v(trim{k})") for k in range(BITS)]
    clocked = clocked_code(spice.vector("time"), levels, spice.vector("v(cal_done)"), dvdd)

    # Search again by operating points on the same draw
    print("agreement: DC-step search", flush=True)
    spice.command("save v(cmp) v(out) v(inp)")
    spice.command("alter vsel dc = 1")
    spice.command(f"alter vvdd_hold dc = {vdd}")
    spice.command(f"alter vdvdd_hold dc = {dvdd}")
    dc = search.sar_search(trim.Trim(spice, vdd, dvdd).decide)

    print(f"code_clocked = {clocked}")
    print(f"code_dc = {dc}")
    print(f"code_difference = {abs(clocked - dc)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
