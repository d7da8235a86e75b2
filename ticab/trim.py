"""DC-step trim search of one mismatch sample, through libngspice."""

import math
import os
import sys
from pathlib import Path

from ticab import search
from ticab.ngspice import NgSpice

ROOT = Path(__file__).resolve().parent.parent
CM_POINTS = 9
CM_MARGIN_V = 0.5
BITS = search.BITS
TOP = (1 << BITS) - 1

# Every carry into bit 2 or above, named by the code below it (3 for 3 to 4)
CARRIES = tuple(code for code in range(TOP) if (code + 1) % 4 == 0)

DECK = """* TICAB trim search
.include {header}
.include {netlist}
.include {root}/netlist/ticab_core.spice
.include {root}/netlist/ticab_analog.spice

{supplies}

* buffer in unity gain with its load
vin src 0 {mid}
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


SUPPLIES = """* supplies and logic levels, each control through a gate-like 2 kOhm
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
{trims}
vcal cal_source 0 {cal}
rcal cal_source cal 2k
vcoff comp_off_source 0 {cal}
rcoff comp_off_source comp_off 2k"""


def supplies(vdd, dvdd, cal):
    """Supplies and the bench's own control sources, with cal and comp_off starting at one level."""
    trims = "\n".join(f"vt{k} trim{k}_source 0 0\nrt{k} trim{k}_source trim{k} 2k" for k in range(BITS))
    return SUPPLIES.format(vdd=vdd, dvdd=dvdd, trims=trims, cal=cal)


def alter_controls(spice, dvdd, code, cal, comp_off):
    """Set the trim code, cal and comp_off sources of a loaded circuit."""
    for k in range(BITS):
        spice.command(f"alter vt{k} dc = {dvdd * ((code >> k) & 1)}")
    spice.command(f"alter vcal dc = {dvdd * int(cal)}")
    spice.command(f"alter vcoff dc = {dvdd * int(comp_off)}")


def write_deck(folder, vdd, dvdd):
    text = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       supplies=supplies(vdd, dvdd, dvdd), mid=vdd / 2)
    path = folder / "trim.sp"
    path.write_text(text)
    return path


class Trim:
    """One loaded circuit, stepped through operating points by altering its sources."""

    def __init__(self, spice, vdd, dvdd):
        self.spice, self.vdd, self.dvdd = spice, vdd, dvdd

    def operate(self, code, cal, vcm=None):
        # Alter the sources in place: alterparam needs a reset, which costs three times the op
        alter_controls(self.spice, self.dvdd, code, cal, cal)
        self.spice.command(f"alter vin dc = {self.vdd / 2 if vcm is None else vcm}")
        self.spice.command("op")

    def decide(self, code):
        """cmp from ticab_sense with the loop open, inputs at mid-supply and the half step on."""
        self.operate(code, cal=True)
        return self.spice.value("v(cmp)") > self.dvdd / 2

    def offset_mv(self, code, vcm=None):
        """Output minus input in normal mode."""
        self.operate(code, cal=False, vcm=vcm)
        return (self.spice.value("v(out)") - self.spice.value("v(inp)")) * 1e3


def transfer(offset_mv, codes):
    """Normal-mode offset at each code, one operating point each."""
    offsets = {}
    for code in sorted(set(codes)):
        if not 0 <= code <= TOP:
            raise ValueError(f"code {code} lies outside 0 to {TOP}")
        offsets[code] = offset_mv(code)
    return offsets


def _offset(offsets, code):
    if code not in offsets:
        raise ValueError(f"no offset at code {code}")
    value = offsets[code]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"offset at code {code} is {value!r}, not a finite number")
    return float(value)


def nominal_step(offsets):
    """End-to-end step: offset at code 0 minus offset at the top code, over the top code."""
    step = (_offset(offsets, 0) - _offset(offsets, TOP)) / TOP
    if not step > 0:
        raise ValueError(f"the offset does not fall with the code (step {step:.4g} mV)")
    return step


def step_width(offsets, code, step):
    """Fall of the offset from code to code + 1, in nominal steps."""
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"step must be positive, not {step}")
    return (_offset(offsets, code) - _offset(offsets, code + 1)) / step


def cell_steps(offsets, code, step):
    """Width of the found code's cell in nominal steps, normal mode.

    Code 63 has no upper edge, so the step below it (62 to 63) stands in for its width.
    """
    return step_width(offsets, min(code, TOP - 1), step)


def carry_errors(offsets, carries, step):
    """Error in steps of the step across each carry, by the code below the carry."""
    if not carries:
        raise ValueError("no carries")
    return {code: step_width(offsets, code, step) - 1.0 for code in carries}


def worst_error(errors):
    """Code and absolute value of the largest error."""
    if not errors:
        raise ValueError("no errors")
    for code, value in errors.items():
        if not math.isfinite(value):
            raise ValueError(f"error at code {code} is {value}")
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, abs(errors[code])


def run(trim, vdd, carries=CARRIES):
    code = search.sar_search(trim.decide)

    # Offsets at the ends, at the found code and on both sides of each carry
    needed = {0, TOP, code, min(code + 1, TOP), min(code, TOP - 1)}
    needed |= set(carries) | {carry + 1 for carry in carries}
    offsets = transfer(trim.offset_mv, needed)
    step = nominal_step(offsets)
    carry_code, carry_error = worst_error(carry_errors(offsets, carries, step))

    # Same code over the common-mode range
    levels = [CM_MARGIN_V + k * (vdd - 2 * CM_MARGIN_V) / (CM_POINTS - 1) for k in range(CM_POINTS)]
    offset_cm = max(abs(trim.offset_mv(code, level)) for level in levels)

    return {
        "offset_mv": abs(_offset(offsets, code)),
        "offset_cm_mv": offset_cm,
        "code": code,
        "step_mv": step,
        "range_mv": step * TOP / 2,
        "cell_steps": cell_steps(offsets, code, step),
        "carry_error_steps": carry_error,
        "carry_code": carry_code,
    }


def main():
    vdd, dvdd, folder = corner()
    deck = write_deck(folder, vdd, dvdd)
    spice = NgSpice()
    spice.command("set num_threads=1")
    spice.source(deck)
    print(f"trim: {deck} loaded, searching", flush=True)
    figures = run(Trim(spice, vdd, dvdd), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
