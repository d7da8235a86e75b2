"""DC-step trim search of one mismatch sample, through libngspice."""

import os
import sys
from pathlib import Path

from ticab import search
from ticab.ngspice import NgSpice

ROOT = Path(__file__).resolve().parent.parent
CM_POINTS = 9
CM_MARGIN_V = 0.5
BITS = search.BITS

DECK = """* TICAB trim search
.include {header}
.include {netlist}
.include {root}/netlist/ticab_core.spice
.include {root}/netlist/ticab_analog.spice
.param vcm={vcm} calv=1 coffv=1 {bits}

* supplies and logic levels, each control through a gate-like 2 kOhm
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
{controls}
vcal cal_source 0 {{calv*{dvdd}}}
rcal cal_source cal 2k
vcoff comp_off_source 0 {{coffv*{dvdd}}}
rcoff comp_off_source comp_off 2k

* buffer in unity gain with its load
vin src 0 {{vcm}}
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {mid}
cl out 0 300p
.end
"""


REQUIRED = ("SIGNOFF_VDD", "SIGNOFF_DVDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def corner():
    """Supply, logic supply and run folder from the environment that signoff sets."""
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"trim: {', '.join(missing)} not set; run through signoff")
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"]), Path(os.environ["SIGNOFF_DIR"])


def write_deck(folder, vdd, dvdd):
    controls = "\n".join(
        f"vt{k} trim{k}_source 0 {{t{k}*{dvdd}}}\nrt{k} trim{k}_source trim{k} 2k" for k in range(BITS))
    text = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       vcm=vdd / 2, bits=" ".join(f"t{k}=0" for k in range(BITS)), vdd=vdd, dvdd=dvdd,
                       controls=controls, mid=vdd / 2)
    path = folder / "trim.sp"
    path.write_text(text)
    return path


class Trim:
    """One loaded circuit, stepped through operating points by alterparam and reset."""

    def __init__(self, spice, vdd, dvdd):
        self.spice, self.vdd, self.dvdd = spice, vdd, dvdd

    def operate(self, code, cal, vcm=None):
        for k in range(BITS):
            self.spice.command(f"alterparam t{k} = {(code >> k) & 1}")
        self.spice.command(f"alterparam calv = {int(cal)}")
        self.spice.command(f"alterparam coffv = {int(cal)}")
        self.spice.command(f"alterparam vcm = {self.vdd / 2 if vcm is None else vcm}")
        self.spice.command("reset")
        self.spice.command("op")

    def decide(self, code):
        """cmp from ticab_sense with the loop open, inputs at mid-supply and the half step on."""
        self.operate(code, cal=True)
        return self.spice.value("v(cmp)") > self.dvdd / 2

    def offset_mv(self, code, vcm=None):
        """Output minus input in normal mode."""
        self.operate(code, cal=False, vcm=vcm)
        return (self.spice.value("v(out)") - self.spice.value("v(inp)")) * 1e3


def run(trim, vdd):
    code = search.sar_search(trim.decide)
    offset = trim.offset_mv(code)
    levels = [CM_MARGIN_V + k * (vdd - 2 * CM_MARGIN_V) / (CM_POINTS - 1) for k in range(CM_POINTS)]
    offset_cm = max(abs(trim.offset_mv(code, level)) for level in levels)
    low, high = trim.offset_mv(0), trim.offset_mv((1 << BITS) - 1)
    return {
        "offset_mv": abs(offset),
        "offset_cm_mv": offset_cm,
        "code": code,
        "step_mv": (low - high) / ((1 << BITS) - 1),
        "range_mv": (low - high) / 2,
    }


def main():
    vdd, dvdd, folder = corner()
    deck = write_deck(folder, vdd, dvdd)
    spice = NgSpice()
    spice.command("set num_threads=1")
    spice.source(deck)
    figures = run(Trim(spice, vdd, dvdd), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
