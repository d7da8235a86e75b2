"""DC-step trim search of one mismatch sample, through libngspice."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from ticab import measure, search
from ticab.ngspice import NgSpice

ROOT = Path(__file__).resolve().parent.parent
CM_POINTS = 9
CM_MARGIN_V = 0.5
TEMPERATURES = (-40.0, 27.0, 85.0)
CURVE_TEMPERATURES = (-40.0, -15.0, 10.0, 27.0, 50.0, 85.0)
PAIR = "x1.xcore.xinput"
BITS = search.BITS
TOP = (1 << BITS) - 1

# Every carry into bit 2 or above, named by the code below it (3 for 3 to 4)
CARRIES = tuple(code for code in range(TOP) if (code + 1) % 4 == 0)

DECK = """* TICAB trim search
* Direct Newton from the initial guess fails at every operating point of this circuit and costs 100
* iterations before gmin stepping, which then finds the point; skip it
.options noopiter
.include {header}
.include {netlist}
{project}

{supplies}

* buffer in unity gain with its load
vin src 0 {mid}
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {mid}
cl out 0 300p
.end
"""


REQUIRED = ("SIGNOFF_VDD", "SIGNOFF_DVDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def corner():
    """Supply, logic supply and run folder from the environment that signoff sets."""
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"trim: {', '.join(missing)} not set; run through signoff")
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"]), Path(os.environ["SIGNOFF_DIR"])


def holds_top(netlist):
    """Whether a netlist's text defines ticab_analog itself, as the extracted top cell does."""
    return any(line.split()[:2] == [".subckt", "ticab_analog"] for line in measure.netlist_lines(netlist))


def pair_place(netlist):
    """Subcircuit that holds the input pairs and its instance path in the deck.

    The leaves' netlists hold ticab_input, under x1.xcore. The extracted top cell is flat, so its pairs
    are devices of ticab_analog itself, instance x1.
    """
    return ("ticab_analog", "x1") if holds_top(netlist) else ("ticab_input", PAIR)


def pair_devices(netlist, cell="ticab_input"):
    """Kit devices of cell whose gate is inp_i, by kind, from the text of a netlist.

    Works on the schematic's netlist and on the extracted one, whose fingers are devices of their own.
    """
    devices = {"nfet": [], "pfet": []}
    inside = False
    for line in measure.netlist_lines(netlist):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) >= 6:
            model = words[5]
            for kind in devices:
                if model == f"sky130_fd_pr__{kind}_g5v0d10v5" and words[2] == "inp_i":
                    devices[kind].append(head)
    if not devices["nfet"] or not devices["pfet"]:
        raise ValueError(f"no NMOS or no PMOS with its gate on inp_i in {cell}")
    return devices


def line_fit(temperatures, values, reference=27.0):
    """Straight-line fit over temperature: its value at the reference and its change over the range."""
    if len(temperatures) != len(values) or len(values) < 2:
        raise ValueError(f"{len(values)} values for {len(temperatures)} temperatures")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")
    slope, intercept = np.polyfit(temperatures, values, 1)
    return slope * reference + intercept, slope * (max(temperatures) - min(temperatures))


def drift_pct(temperatures, values, reference=27.0):
    """Change over the temperature range of a straight-line fit, in percent of the fit at the reference."""
    middle, change = line_fit(temperatures, values, reference)
    if abs(middle) <= 1e-12 * max(abs(value) for value in values):
        raise ValueError("the fit is zero at the reference temperature")
    return 100 * change / middle


def temperature_figures(offsets):
    """Offset at the found code, trim step and untrimmed offset at each temperature.

    offsets maps each temperature to its normal-mode offset at the found code (key "code") and, at the
    temperatures of the fit, at codes 0 and 63 too. The untrimmed offset is the middle of the DAC's
    transfer, where both sides draw equal current.
    """
    temperatures = sorted(temp for temp in offsets if 0 in offsets[temp] and TOP in offsets[temp])
    if len(temperatures) < 2:
        raise ValueError("offsets at codes 0 and 63 at two temperatures or more are needed")
    steps = [nominal_step(offsets[temp]) for temp in temperatures]
    untrimmed = [(_offset(offsets[temp], 0) + _offset(offsets[temp], TOP)) / 2 for temp in temperatures]
    found = [abs(_offset(offsets[temp], "code")) for temp in sorted(offsets)]
    middle, change = line_fit(temperatures, untrimmed)
    return {
        "offset_temp_mv": max(found),
        "step_drift_pct": drift_pct(temperatures, steps),
        "untrimmed_mv": middle,
        "untrimmed_drift_mv": change,
        "untrimmed_drift_pct": drift_pct(temperatures, untrimmed),
    }


SUPPLIES = """* supplies and logic levels, each control through a gate-like 2 kOhm
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
{trims}
vcal cal_source 0 {cal}
rcal cal_source cal 2k
vcoff comp_off_source 0 {cal}
rcoff comp_off_source comp_off 2k
vsearch search_source 0 {cal}
rsearch search_source search 2k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 2k
vpd pd_source 0 0
rpd pd_source pd 2k"""


def supplies(vdd, dvdd, cal):
    """Supplies and the bench's own control sources, with cal, comp_off and search starting at one level."""
    trims = "\n".join(f"vt{k} trim{k}_source 0 0\nrt{k} trim{k}_source trim{k} 2k" for k in range(BITS))
    return SUPPLIES.format(vdd=vdd, dvdd=dvdd, trims=trims, cal=cal)


def alter_controls(spice, dvdd, code, cal, comp_off, search):
    """Set the trim code, cal, comp_off and search sources of a loaded circuit."""
    for k in range(BITS):
        spice.command(f"alter vt{k} dc = {dvdd * ((code >> k) & 1)}")
    spice.command(f"alter vcal dc = {dvdd * int(cal)}")
    spice.command(f"alter vcoff dc = {dvdd * int(comp_off)}")
    spice.command(f"alter vsearch dc = {dvdd * int(search)}")


def write_deck(folder, vdd, dvdd, top=False):
    """The deck; the project's netlists above the leaves are left out when signoff's netlist is the top cell."""
    project = "" if top else (f".include {ROOT}/netlist/ticab_core.spice\n"
                              f".include {ROOT}/netlist/ticab_analog.spice")
    text = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       project=project, supplies=supplies(vdd, dvdd, dvdd), mid=vdd / 2)
    path = folder / "trim.sp"
    path.write_text(text)
    return path


class Trim:
    """One loaded circuit, stepped through operating points by altering its sources."""

    def __init__(self, spice, vdd, dvdd, temp=27.0, pair=None, path=PAIR):
        self.spice, self.vdd, self.dvdd, self.temp, self.pair, self.path = spice, vdd, dvdd, temp, pair, path
        self.last = None

    def operate(self, code, cal, vcm=None):
        # Alter the sources in place: alterparam needs a reset, which costs three times the op
        alter_controls(self.spice, self.dvdd, code, cal, cal, cal)
        self.spice.command(f"alter vin dc = {self.vdd / 2 if vcm is None else vcm}")
        self.spice.command("op")
        self.last = (code, cal, vcm)

    def decide(self, code):
        """cmp from ticab_sense with the loop open, inputs at mid-supply and the half step on."""
        self.operate(code, cal=True)
        return self.spice.value("v(cmp)") > self.dvdd / 2

    def offset_mv(self, code, vcm=None):
        """Output minus input in normal mode."""
        self.operate(code, cal=False, vcm=vcm)
        return (self.spice.value("v(out)") - self.spice.value("v(inp)")) * 1e3

    def gm_ratio(self, code):
        """gm of the NMOS pair over the PMOS pair's, one side each, at mid-supply in normal mode.

        The operating point of the last op is read again when it is already that one.
        """
        if self.last != (code, False, None):
            self.operate(code, cal=False)
        total = {}
        for kind, names in self.pair.items():
            total[kind] = 0.0
            for name in names:
                self.spice.command(f"let gm_device = @m.{self.path}.{name}.msky130_fd_pr__{kind}_g5v0d10v5[gm]")
                total[kind] += self.spice.value("gm_device")
        if not total["pfet"] > 0:
            raise ValueError(f"PMOS pair gm is {total['pfet']}")
        return total["nfet"] / total["pfet"]

    def over_temperature(self, code, known=None):
        """Offsets of the found code over temperature, with codes 0 and 63 at the fit's temperatures.

        known holds the offsets already measured at the corner's own temperature, by code (the found
        code under the key "code"), which are not simulated again. The corner's own temperature is set
        again at the end.
        """
        known = known or {}
        offsets = {}
        try:
            for temp in sorted(set(TEMPERATURES) | set(CURVE_TEMPERATURES)):
                keys = ["code"] + ([0, TOP] if temp in TEMPERATURES else [])
                at_corner = temp == self.temp
                if not (at_corner and all(key in known for key in keys)):
                    self.spice.command(f"option temp={temp}")
                offsets[temp] = {}
                for key in keys:
                    if at_corner and key in known:
                        offsets[temp][key] = known[key]
                    else:
                        offsets[temp][key] = self.offset_mv(code if key == "code" else key)
        finally:
            self.spice.command(f"option temp={self.temp}")
            # The last op ran at another temperature, so it is no longer this corner's operating point
            self.last = None
        return offsets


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


def run(trim, vdd, carries=(), curves=None):
    """Figures of one sample; curves, if given, receives the found code's offset over common mode and temperature.

    The DAC's carries and the width of the found code's cell are measured only when carries are given:
    they cost two operating points a carry, and no row holds them (the yield run's unit sigma reads them).
    """
    code = search.sar_search(trim.decide)

    # Offsets at the ends and at the found code, and on both sides of each carry asked for
    needed = {0, TOP, code}
    if carries:
        needed |= {min(code + 1, TOP), min(code, TOP - 1)} | set(carries) | {carry + 1 for carry in carries}
    # The found code last, so that the pairs' gm is read at its operating point without another op
    offsets = transfer(trim.offset_mv, needed - {code})
    offsets[code] = trim.offset_mv(code)
    gm_ratio = trim.gm_ratio(code)
    step = nominal_step(offsets)
    dac = {}
    if carries:
        carry_code, carry_error = worst_error(carry_errors(offsets, carries, step))
        dac = {"cell_steps": cell_steps(offsets, code, step), "carry_error_steps": carry_error,
               "carry_code": carry_code}

    # Same code over the common-mode range
    levels = [CM_MARGIN_V + k * (vdd - 2 * CM_MARGIN_V) / (CM_POINTS - 1) for k in range(CM_POINTS)]
    # mid-supply is one of the levels, and its offset is the found code's, already measured
    signed_cm = [offsets[code] if math.isclose(level, vdd / 2, abs_tol=1e-9) else trim.offset_mv(code, level)
                 for level in levels]
    over_cm = [abs(value) for value in signed_cm]

    # Same code at other temperatures, and the pairs' gm ratio
    over_temperature = trim.over_temperature(code, {"code": offsets[code], 0: offsets[0], TOP: offsets[TOP]})
    figures = temperature_figures(over_temperature)
    if curves is not None:
        curves["cm"] = list(zip(levels, signed_cm))
        curves["temp"] = [(temp, over_temperature[temp]["code"]) for temp in sorted(over_temperature)]

    return {
        "offset_mv": abs(_offset(offsets, code)),
        "offset_cm_mv": max(over_cm),
        "offset_low_mv": over_cm[0],
        "offset_high_mv": over_cm[-1],
        **figures,
        "gm_ratio": gm_ratio,
        "code": code,
        "step_mv": step,
        "range_mv": step * TOP / 2,
        **dac,
    }


def write_curves(path, code, curves):
    """The found code's offset over common mode (V) and over temperature (C), one point a line."""
    lines = ["curve,x,offset_mv,code"]
    for kind in ("cm", "temp"):
        if not curves.get(kind):
            raise ValueError(f"no {kind} curve to write")
        lines += [f"{kind},{x:.6g},{value:.6g},{code}" for x, value in curves[kind]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_curves(path):
    """The curves that write_curves wrote: {"cm": [(x, mV)], "temp": [(x, mV)]} and the code."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "curve,x,offset_mv,code":
        raise ValueError(f"{path}: not a curves file")
    curves, codes = {"cm": [], "temp": []}, set()
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != 4 or words[0] not in curves:
            raise ValueError(f"{path}:{number}: cannot read {line!r}")
        try:
            x, value, code = float(words[1]), float(words[2]), int(words[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        if not (math.isfinite(x) and math.isfinite(value)):
            raise ValueError(f"{path}:{number}: {line!r} is not finite")
        curves[words[0]].append((x, value))
        codes.add(code)
    if not curves["cm"] or not curves["temp"] or len(codes) != 1:
        raise ValueError(f"{path}: a curve is missing or the code is not one")
    return curves, codes.pop()


def carries_asked():
    """The carries to measure: all of them with SIGNOFF_CARRIES=1 (signoff sim ... --at carries=1), else none."""
    given = os.environ.get("SIGNOFF_CARRIES", "0")
    try:
        value = float(given)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise SystemExit(f"trim: carries must be 0 or 1, not {given!r}")
    return CARRIES if value == 1.0 else ()


def main():
    vdd, dvdd, folder = corner()
    carries = carries_asked()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cell, path = pair_place(netlist)
    deck = write_deck(folder, vdd, dvdd, top=cell == "ticab_analog")
    pair = pair_devices(netlist, cell)
    spice = NgSpice()
    spice.command("set num_threads=1")
    spice.source(deck)
    print(f"trim: {deck} loaded, searching", flush=True)
    curves = {}
    figures = run(Trim(spice, vdd, dvdd, float(os.environ["SIGNOFF_TEMP"]), pair, path), vdd, carries, curves=curves)
    write_curves(folder / "curves.csv", figures["code"], curves)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
