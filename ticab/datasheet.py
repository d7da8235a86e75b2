"""TICAB datasheet from a sign-off run."""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from ticab import benches, measure, trim

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "make datasheet"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
YIELD_COLUMNS = ["Corner", "Seeds", "At 1.0 mV or less", "Worst residual (mV)"]
PARAMETER = re.compile(r"param_(\w+)\s*=\s*(\S+)\s*$")
FIGURE_BYTES = 100_000
# Where benches/step.sp puts its 1 V step; said above each table that holds a settling row.
SETTLING_STEP = "The settling rows step inp by 1 V around mid-supply, from VDD/2 - 0.5 V to VDD/2 + 0.5 V and back."


class Missing(ValueError):
    """A part of the datasheet whose input is absent or unreadable."""


# Run and its provenance
def _git(folder, *args):
    result = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise Missing(f"{folder} is not inside a git checkout, so its commit is unknown; give --commit")
    return result.stdout.strip()


def provenance(run, commit=None):
    """Commit and folder of a run, the folder relative to its checkout."""
    if commit:
        return {"commit": commit, "folder": str(run)}
    run = Path(run).resolve()
    top = Path(_git(run, "rev-parse", "--show-toplevel"))
    commit = _git(run, "rev-parse", "--short=7", "HEAD")
    if _git(top, "status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return {"commit": commit, "folder": str(run.relative_to(top))}


def read_report(run):
    """signoff's verdict of a whole run; a partial run is refused."""
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Missing(f"{path}: cannot read signoff's report ({error}); run signoff run on the whole configuration") from error
    if report.get("not_run"):
        raise Missing(f"{path}: not a whole run, these were not run: {', '.join(map(str, report['not_run']))}")
    if "verdict" not in report:
        raise Missing(f"{path}: no verdict")
    return report


def read_table(path):
    """Rows of signoff's table.md as dictionaries keyed by its column names."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise Missing(f"{path}: cannot read the run's table: {error}") from error
    if len(lines) < 2:
        raise Missing(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise Missing(f"{path}: columns {header}, expected {TABLE_COLUMNS}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise Missing(f"{path}: line {number} has {len(cells)} cells, the header {len(header)}")
        rows.append(dict(zip(header, cells)))
    if not rows:
        raise Missing(f"{path}: the table has no rows")
    return rows


def read_values(path):
    """Every figure of values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise Missing(f"{path}: cannot read the run's values: {error}") from error
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise Missing(f"{path}: no header row,where,value,unit,netlist")
    values = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != 5:
            raise Missing(f"{path}: line {number} has {len(record)} fields, not 5")
        row, where, value, unit, netlist = record
        try:
            number_value = float(value)
        except ValueError as error:
            raise Missing(f"{path}: line {number}: cannot parse {value!r}") from error
        values.append((row, where, number_value, unit, netlist))
    return values


def read_config(path):
    """Corners and rows of a sign-off configuration, its include first."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Missing(f"{path}: cannot read the configuration: {error}") from error
    corners, specs = [], []

    # Resolve an include from the project root above signoff/, as signoff does
    if "include" in config:
        corners, specs = read_config(path.resolve().parent.parent / config["include"])
    corners = corners + config.get("corner", [])
    specs = specs + config.get("spec", [])
    return corners, specs


def spec_kind(spec):
    if "min" in spec:
        return "min"
    if "max" in spec:
        return "max"
    raise Missing(f"row {spec.get('name')} has neither min nor max")


# Rows at each corner
def case_corner(where, corners):
    """Corner named by the first word of a values.csv place."""
    corner = where.split()[0] if where.split() else ""
    if corner not in corners:
        raise Missing(f"{where!r} names no corner of {', '.join(corners)}")
    return corner


def corner_worst(values, name, corners, kind):
    """Worst figure of one row at each corner, with its place."""
    worst = {}
    for row, where, value, _, _ in values:
        if row != name:
            continue
        corner = case_corner(where, corners)
        if corner not in worst or measure.worst([worst[corner][0], value], kind) != worst[corner][0]:
            worst[corner] = (value, where)
    return worst


def bench_cells(path):
    """Leaves of a bench's cells.spice, split into extracted and schematic."""
    extracted, schematic = set(), set()
    title = None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Missing(f"{path}: cannot read the bench's cells: {error}") from error
    for line in lines:
        if line.startswith("* ") and not line.startswith("* The cells"):
            title = line[2:].strip()
        elif line.lower().startswith(".subckt "):
            cell = line.split()[1]
            if title == f"{cell}, extracted by Magic":
                extracted.add(cell)
            elif title == cell:
                schematic.add(cell)
            else:
                raise Missing(f"{path}: .subckt {cell} has no title line naming its source")
            title = None
    if not extracted and not schematic:
        raise Missing(f"{path}: no leaf cells")
    return extracted, schematic


def describe_cells(extracted, schematic, drawn):
    if not extracted:
        return "schematic"
    if extracted == drawn and schematic:
        return "drawn leaves extracted"
    if not schematic:
        return "extracted"
    return "extracted " + ", ".join(sorted(extracted))


# Benches of the logic alone, which simulate no analog leaf
LOGIC_BENCHES = {"logic": "RTL in Icarus", "flow": "routed logic"}


def row_netlists(run, bench, corner, drawn):
    """How a bench's leaves were simulated at one corner, from every case folder of that corner."""
    folder = Path(run) / "spec" / bench
    if bench == "model":
        return "model"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    cases = [case for case in folder.glob(f"{corner}*") if case.name == corner or case.name.startswith(corner + "_")]
    if not cases:
        raise Missing(f"{folder}: no case folder for {corner}")
    descriptions = set()
    for case in cases:
        if not (case / "cells.spice").exists():
            descriptions.add("no analog netlist")
            continue
        descriptions.add(describe_cells(*bench_cells(case / "cells.spice"), drawn))
    return " / ".join(sorted(descriptions))


def drawn_cells(run):
    """Leaves that a run took from their extracted layout."""
    folder = Path(run) / "netlists"
    names = sorted(path.name for path in folder.glob("*.spice"))
    if not names:
        raise Missing(f"{folder}: no netlists")
    return {name[: -len(".spice")] for name in names if not name.endswith(".schematic.spice")}


def status_word(status):
    for word in ("not measured", "missed", "met"):
        if status.startswith(word):
            return word + (" (stretch)" if "stretch" in status else "")
    raise Missing(f"unknown status {status!r}")


def row_table(run, config, corner_names):
    """Each row of a run with its worst figure at every corner and its netlists."""
    table = read_table(Path(run) / "spec" / "table.md")
    values = read_values(Path(run) / "spec" / "values.csv")
    _, specs = read_config(config)
    by_about = {spec.get("about"): spec for spec in specs}
    drawn = drawn_cells(run)
    names = {row for row, *_ in values}
    rows = []
    for line in table:
        spec = by_about.get(line["Row"])
        if spec is None:
            raise Missing(f"row {line['Row']!r} of the run is not in {config}; rerun signoff on this configuration")
        status = status_word(line["Status"])
        worst = corner_worst(values, spec["name"], corner_names, spec_kind(spec))
        if status != "not measured" and not worst:
            raise Missing(f"row {spec['name']} is {status} but values.csv holds no figure for it")
        netlists = {corner: row_netlists(run, spec["figure"].split(".")[0], corner, drawn) for corner in worst}
        rows.append({"name": spec["name"], "about": line["Row"], "limit": line["Limit"], "unit": line["Unit"],
                     "status": status, "worst": worst, "netlists": netlists})
        names.discard(spec["name"])
    if names:
        raise Missing(f"values.csv holds rows that the table lacks: {', '.join(sorted(names))}")
    absent = [spec["name"] for spec in specs if spec.get("about") not in {line["Row"] for line in table}]
    if absent:
        raise Missing(f"rows of {config} absent from the run's table: {', '.join(absent)}; the run is older than the configuration")
    return rows, drawn


def number(value, unit=""):
    """Three significant figures, one decimal from 100 up, whole numbers bare for counts."""
    if value == int(value) and not unit:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:#.3g}".rstrip(".")


# Model parameters and yield
def read_model(run, corners):
    """Parameters param_NAME = value of the model bench at each corner."""
    parameters = {}
    for corner in corners:
        path = Path(run) / "spec" / "model" / corner / "command.log"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise Missing(f"the model's parameters at {corner}: {path} is missing ({error.strerror})") from error
        found = {}
        for line in lines:
            if line.startswith("param_"):
                match = PARAMETER.fullmatch(line.strip())
                if not match:
                    raise Missing(f"{path}: cannot parse {line.strip()!r}")
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise Missing(f"{path}: cannot parse {line.strip()!r}") from error
        if not found:
            raise Missing(f"{path}: no param_NAME = value lines")
        parameters[corner] = found
    names = list(parameters[corners[0]])
    for corner in corners[1:]:
        if set(parameters[corner]) != set(names):
            differ = sorted(set(parameters[corner]) ^ set(names))
            raise Missing(f"the model's parameters differ between {corners[0]} and {corner}: {', '.join(differ)}")
    return {name: {corner: parameters[corner][name] for corner in corners} for name in names}


# Figures of the modes: (mode, figure, unit, logs under spec/, figure name)
MODE_ROWS = (
    ("Power-down", "Current from vdd", "uA", "pd/{corner}/post.log", "idd_pd_ua"),
    ("Power-down", "Current from dvdd of the level shifters and the sense", "uA", "pd/{corner}/post.log", "idvdd_pd_ua"),
    ("Power-down", "Current into out held at 0 V or at vdd, the larger", "nA", "pd/{corner}/post.log", "out_leak_na"),
    ("Power-down", "From pd falling until out is within 2 mV of inp, code held", "us", "pd/{corner}/post.log",
     "wake_us"),
    ("Power-down", "From pd falling to cal_done, after a new search", "us", "modes/{corner}_mode_1_sample_*/post.log",
     "recal_time_us"),
    ("Recalibration", "From a cal_req edge to cal_done", "us", "modes/{corner}_mode_2_sample_*/post.log",
     "recal_time_us"),
    ("Recalibration", "Largest distance of out from inp until cal_done", "V", "modes/{corner}_mode_2_sample_*/post.log",
     "excursion_v"),
)
FLOW_LOG = "flow/tt/command.log"


def read_modes(run, corners):
    """Worst of each mode figure at each corner, from the logs of the pd, modes and flow benches, and the logic's
    current from dvdd in power-down."""
    spec = Path(run) / "spec"
    table = []
    for mode, title, unit, pattern, name in MODE_ROWS:
        cells = {}
        for corner in corners:
            logs = sorted(spec.glob(pattern.format(corner=corner)))
            found = []
            for log in logs:
                try:
                    figures = measure.parse_figures(log.read_text())
                except ValueError as error:
                    raise Missing(f"{log}: {error}") from error
                if name not in figures:
                    raise Missing(f"{log}: no {name}")
                found.append(figures[name])
            if found:
                cells[corner] = max(found)
        if not cells:
            raise Missing(f"no {name} in {spec}/{pattern.format(corner='CORNER')}")
        table.append((mode, title, unit, cells))
    log = spec / FLOW_LOG
    try:
        figures = measure.parse_figures(log.read_text())
    except OSError as error:
        raise Missing(f"the logic's current in power-down: {log} is missing ({error.strerror})") from error
    except ValueError as error:
        raise Missing(f"{log}: {error}") from error
    if "pd_current_ua" not in figures:
        raise Missing(f"{log}: no pd_current_ua")
    return table, figures["pd_current_ua"]


def modes_text(table, logic_ua, corners):
    header = "| Mode | Figure | Unit | " + " | ".join(corners) + " |"
    lines = [header, "|" + "---|" * (3 + len(corners))]
    for mode, title, unit, cells in table:
        lines.append(f"| {mode} | {title} | {unit} | " + " | ".join(
            number(cells[corner]) if corner in cells else "" for corner in corners) + " |")
    return "\n".join(lines) + (f"\n\nThe routed logic draws {number(logic_ua)} uA from dvdd in power-down at ff, 100 C "
                                "and 1.95 V with its clock gated (flow bench, OpenROAD's power report), beside the level "
                                "shifters' current above, which ngspice gives.")


def read_yield(path, corners):
    """The table under ## Result of the yield record."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise Missing(f"the yield result: {path} is missing ({error.strerror}); run make yield") from error
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == "## Result")
    except StopIteration:
        raise Missing(f"{path}: no section ## Result") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.strip().startswith("|"):
            table.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif table:
            break
    if not table:
        raise Missing(f"{path}: no table under ## Result")
    if table[0] != YIELD_COLUMNS:
        raise Missing(f"{path}: columns {table[0]}, expected {YIELD_COLUMNS}")
    rows = []
    for cells in table[2:]:
        if len(cells) != len(YIELD_COLUMNS):
            raise Missing(f"{path}: row {cells} has {len(cells)} cells, not {len(YIELD_COLUMNS)}")
        corner, seeds, passing, worst = cells
        if corner not in corners:
            raise Missing(f"{path}: corner {corner!r} is not one of {', '.join(corners)}")
        try:
            seeds_count, worst_mv = int(seeds), float(worst)
        except ValueError as error:
            raise Missing(f"{path}: cannot parse the row of {corner}: {error}") from error
        if seeds_count <= 0:
            raise Missing(f"{path}: {corner} has {seeds_count} seeds")
        rows.append({"corner": corner, "seeds": seeds_count, "passing": passing, "worst_mv": worst_mv})
    if not rows:
        raise Missing(f"{path}: the table under ## Result has no rows")
    return rows


# Sections taken from the README
def readme_sections(path):
    """Text before the first heading, and the text under each ## heading."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise Missing(f"{path}: cannot read: {error}") from error
    sections, heading, lines = {}, "", []
    for line in text.splitlines():
        if line.startswith("## ") or line.startswith("# "):
            sections[heading] = "\n".join(lines).strip()
            heading, lines = (line[3:].strip() if line.startswith("## ") else ""), []
            continue
        lines.append(line)
    sections[heading] = "\n".join(lines).strip()
    return sections


def readme_part(sections, heading, path):
    text = sections.get(heading, "")
    if not text:
        raise Missing(f"{path}: no text under ## {heading}" if heading else f"{path}: no description before its first section")
    return text


def pin_table(text, path):
    """The README's port table with a type column."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("|")]
    if len(lines) < 3:
        raise Missing(f"{path}: no port table under ## Ports of ticab_analog")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != ["Port", "Direction", "Level", "Meaning"]:
        raise Missing(f"{path}: port table columns {header}")
    out = ["| Pin | Type | Direction | Voltage range | Function |", "|---|---|---|---|---|"]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 4:
            raise Missing(f"{path}: port table line {line!r} has {len(cells)} cells, not 4")
        port, direction, level, meaning = cells
        kind = "supply" if direction == "supply" else "digital" if level == "dvdd" else "analog"
        voltage = "0 to dvdd" if level == "dvdd" else level
        out.append(f"| {port} | {kind} | {direction} | {voltage} | {meaning} |")
    rest = "\n".join(line for line in text.splitlines() if not line.strip().startswith("|")).strip()
    return "\n".join(out) + ("\n\n" + rest if rest else "")


# The drawn block's LEF view
def read_lef(path):
    """Name, size in um and pins of the one macro of a LEF view; each pin is (name, direction, use, layers)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Missing(f"{path}: cannot read the LEF view ({error}); run make layout") from error
    macro, size, pins, pin = None, None, [], None
    for number_, line in enumerate(lines, 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] in ("MACRO", "PIN", "DIRECTION", "USE", "LAYER") and len(words) < 2:
            raise Missing(f"{path}:{number_}: {words[0]} without a name, not a LEF view that can be read")
        if words[0] in ("DIRECTION", "USE") and pin is None:
            raise Missing(f"{path}:{number_}: {words[0]} outside a pin")
        if words[0] == "MACRO":
            if macro is not None:
                raise Missing(f"{path}:{number_}: a second macro, {words[1]}")
            macro = words[1]
        elif words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise Missing(f"{path}:{number_}: cannot read the size: {line.strip()!r}")
            try:
                size = (float(words[1]), float(words[3]))
            except ValueError as error:
                raise Missing(f"{path}:{number_}: cannot read the size: {line.strip()!r}") from error
        elif words[0] == "PIN":
            pin = {"name": words[1], "direction": None, "use": None, "layers": []}
        elif pin is not None and words[0] == "DIRECTION":
            pin["direction"] = words[1].lower()
        elif pin is not None and words[0] == "USE":
            pin["use"] = words[1].lower()
        elif pin is not None and words[0] == "LAYER" and words[1] not in pin["layers"]:
            pin["layers"].append(words[1])
        elif pin is not None and words[0] == "END" and words[1:] == [pin["name"]]:
            missing = [key for key in ("direction", "use") if pin[key] is None] + ([] if pin["layers"] else ["layer"])
            if missing:
                raise Missing(f"{path}: pin {pin['name']} has no {' or '.join(missing)}")
            pins.append((pin["name"], pin["direction"], pin["use"], pin["layers"]))
            pin = None
    if macro is None or size is None or not pins:
        raise Missing(f"{path}: not a LEF view with a macro, its size and its pins")
    if pin is not None:
        raise Missing(f"{path}: pin {pin['name']} is not ended")
    return macro, size, pins


def lef_text(pins):
    body = [[name, direction, use, ", ".join(layers)] for name, direction, use, layers in pins]
    return markdown_table(["Pin", "Direction", "Use", "Layer"], body)


# Curves from the waveforms
def gain_curve(folder, points=benches.GAIN_POINTS):
    """Output level and open-loop gain at each common-mode point of the gain bench."""
    gains = benches.gain(Path(folder), points)
    levels = []
    for k in range(points):
        vout = measure.read_wrdata(Path(folder) / f"gain_{k}")["v(out)"]
        levels.append(float(np.mean(vout)))
    return np.array(levels), np.array([gains[f"gain_db_{k}"] for k in range(points)])


def loop_curve(folder, points=benches.LOOP_POINTS):
    """Loop gain at the input level of lowest phase margin, with that margin, its crossing and level."""
    records = benches.loop_points(Path(folder), points)
    index, figures = benches.lowest_margin(records)
    _, freq, loop_gain = records[index]
    return freq, loop_gain, figures["pm_deg"], figures["ugf_mhz"], figures["pm_vcm"]


def bode(loop_gain):
    """Magnitude in dB and unwrapped phase in degrees."""
    loop_gain = np.asarray(loop_gain, dtype=complex)
    return 20 * np.log10(np.abs(loop_gain)), np.degrees(np.unwrap(np.angle(loop_gain)))


def psrr_curve(folder):
    """Rejection in dB over frequency from the output per volt of supply."""
    path = Path(folder) / "psrr"
    vectors = measure.read_wrdata(path)
    freq = np.real(benches._vector(vectors, "frequency", path))
    vout = np.abs(benches._vector(vectors, "v(out)", path))
    if np.any(vout <= 0):
        raise Missing(f"{path}: the output is zero at some frequency")
    return freq, -20 * np.log10(vout)


def step_curve(folder):
    """Output and input about the middle of the step, and the output's error, from the step bench."""
    path = Path(folder) / "step"
    vectors = measure.read_wrdata(path)
    t = benches._vector(vectors, "time", path)
    out = benches._vector(vectors, "v(out)", path)
    inp = benches._vector(vectors, "v(inp)", path)
    middle = (inp.min() + inp.max()) / 2
    return t, out - middle, inp - middle


def system_curve(folder):
    """Supplies, output, control signals and trim code of the whole-circuit bench."""
    path = Path(folder) / "system"
    vectors = measure.read_wrdata(path)
    signals = {name: benches._vector(vectors, name, path)
               for name in ("time", "v(vdd)", "v(dvdd)", "v(out)", "v(rst_n)", "v(cal)", "v(comp_off)", "v(cal_done)")}
    half = 0.5 * signals["v(dvdd)"][-1]
    code = np.zeros(len(signals["time"]), dtype=int)
    for bit in range(6):
        code += (benches._vector(vectors, f"v(trim{bit})", path) > half).astype(int) << bit
    signals["code"] = code
    return signals


def offsets(values, name, corners):
    """Sample numbers and figures of one mismatch row at each corner."""
    found = {}
    for row, where, value, _, _ in values:
        if row != name:
            continue
        words = where.split()
        if len(words) != 3 or words[1] != "sample":
            raise Missing(f"{name} at {where!r} is not a mismatch sample")
        corner = case_corner(where, corners)
        found.setdefault(corner, []).append((int(words[2]), value))
    if not found:
        raise Missing(f"values.csv holds no samples of {name}")
    return {corner: sorted(found[corner]) for corner in corners if corner in found}


# Figures
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def source_text(run, bench, corners, drawn):
    """Where a figure's circuit came from, in words."""
    extracted, schematic = set(), set()
    for corner in corners:
        folder = Path(run) / "spec" / bench / corner
        cells = bench_cells(folder / "cells.spice")
        extracted |= cells[0]
        schematic |= cells[1]
    if not extracted:
        return "every leaf from its schematic"
    if not schematic:
        return "every leaf from its extracted layout (capacitance only)"
    return f"{' and '.join(sorted(extracted))} from extracted layout (capacitance only), other leaves from schematics"


class Figures:
    """Writes the PNGs of the datasheet with their provenance."""

    def __init__(self, out, origin):
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot

        self.pyplot = pyplot
        self.out = Path(out)
        self.origin = origin
        self.written = []

    def new(self, rows=1, height=3.2):
        figure, axes = self.pyplot.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)
        return figure, [axis for (axis,) in axes]

    def save(self, figure, name, title, source):
        note = f"Generated by {COMMAND} from {self.origin['folder']} at {self.origin['commit']}. Simulated with {source}."
        figure.suptitle(title, fontsize=10)
        figure.text(0.01, 0.005, note, fontsize=5.5, color="0.35", ha="left", va="bottom", wrap=True)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        path = self.out / name
        figure.savefig(path, dpi=100, metadata={"Title": title, "Description": note, "Software": f"{COMMAND} (ticab/datasheet.py)"})
        self.pyplot.close(figure)
        size = path.stat().st_size
        if size > FIGURE_BYTES:
            raise Missing(f"{path}: {size} bytes, above the {FIGURE_BYTES} allowed for a figure")
        print(f"datasheet: wrote {name} ({size // 1000} kB)")
        self.written.append((name, title, source))
        return name


def plot_gain(figures, run, corners, drawn, limit):
    figure, (axis,) = figures.new()
    for corner in corners:
        levels, gains = gain_curve(Path(run) / "spec" / "gain" / corner)
        axis.plot(levels, gains, "o-", color=COLOURS.get(corner), label=corner, markersize=3)
    axis.axhline(limit, color="0.4", linestyle="--", linewidth=0.8, label=f"limit {limit:g} dB")
    axis.set_xlabel("Common-mode level (V)")
    axis.set_ylabel("Open-loop DC gain (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    return figures.save(figure, "datasheet_gain.png", "Open-loop DC gain over common mode, loaded",
                        source_text(run, "gain", corners, drawn))


def plot_loop(figures, run, corners, drawn):
    figure, (magnitude, phase) = figures.new(2, 4.4)
    for corner in corners:
        freq, loop_gain, margin, crossing, level = loop_curve(Path(run) / "spec" / "loop" / corner)
        decibels, degrees = bode(loop_gain)
        label = f"{corner}: {margin:.1f} deg at {crossing:.2f} MHz, input {level:.2f} V"
        magnitude.semilogx(freq, decibels, color=COLOURS.get(corner), label=label)
        phase.semilogx(freq, degrees, color=COLOURS.get(corner))
    magnitude.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=7, title="phase margin", title_fontsize=7)
    return figures.save(figure, "datasheet_loop.png",
                        "Unity-gain loop gain into 20 kOhm and 300 pF, at the input level of lowest margin",
                        source_text(run, "loop", corners, drawn))


def plot_step(figures, run, corners, drawn, band_mv):
    figure, (wave, error) = figures.new(2, 4.4)
    for corner in corners:
        t, out, inp = step_curve(Path(run) / "spec" / "step" / corner)
        wave.plot(t * 1e6, out, color=COLOURS.get(corner), label=corner)
        error.plot(t * 1e6, (out - inp) * 1e3, color=COLOURS.get(corner))
    wave.plot(t * 1e6, inp, color="0.5", linestyle=":", label="input")
    for sign in (1, -1):
        error.axhline(sign * band_mv, color="0.4", linestyle="--", linewidth=0.8)
    error.set_ylim(-5 * band_mv, 5 * band_mv)
    wave.set_ylabel("About mid-step (V)")
    error.set_ylabel("Output - input (mV)")
    error.set_xlabel("Time (us)")
    for axis in (wave, error):
        axis.grid(alpha=0.3)
    wave.legend(fontsize=7)
    return figures.save(figure, "datasheet_step.png", "1 V step in unity gain into 20 kOhm and 300 pF",
                        source_text(run, "step", corners, drawn))


def plot_powerup(figures, run, corner, drawn):
    signals = system_curve(Path(run) / "spec" / "system" / corner)
    t = signals["time"] * 1e6
    figure, (analog, logic, code) = figures.new(3, 5.4)
    for name, colour in (("v(vdd)", "0.3"), ("v(dvdd)", "tab:green"), ("v(out)", "tab:blue")):
        analog.plot(t, signals[name], color=colour, label=name[2:-1], linewidth=0.8)
    analog.set_ylabel("Voltage (V)")
    analog.legend(fontsize=7, loc="center right")
    high = signals["v(dvdd)"][-1]
    for offset, name in enumerate(("v(rst_n)", "v(cal)", "v(comp_off)", "v(cal_done)")):
        logic.plot(t, signals[name] / high + 1.5 * offset, linewidth=0.8)
    logic.set_yticks([1.5 * k + 0.5 for k in range(4)], ["rst_n", "cal", "comp_off", "cal_done"], fontsize=7)
    code.step(t, signals["code"], where="post", color="tab:purple", linewidth=0.8)
    code.set_ylabel("trim code")
    code.set_xlabel("Time (us)")
    for axis in (analog, logic, code):
        axis.grid(alpha=0.3)
    return figures.save(figure, "datasheet_powerup.png", f"Power-up and calibration of the whole circuit at {corner}",
                        source_text(run, "system", [corner], drawn) + ", logic through d_cosim")


def plot_psrr(figures, run, corners, drawn, points):
    figure, (axis,) = figures.new()
    for corner in corners:
        freq, rejection = psrr_curve(Path(run) / "spec" / "psrr" / corner)
        axis.semilogx(freq, rejection, color=COLOURS.get(corner), label=corner)
    for at, limit in points:
        axis.plot([at], [limit], "v", color="0.3", markersize=5)
    axis.plot([], [], "v", color="0.3", label="limits at 1 and 10 kHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR from VDD (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    return figures.save(figure, "datasheet_psrr.png", "Supply rejection in unity gain",
                        source_text(run, "psrr", corners, drawn))


def plot_offsets(figures, run, values, corners, drawn, limit):
    samples = offsets(values, "offset_cal", corners)
    figure, (axis,) = figures.new()
    shift = {corner: 0.25 * (k - 1) for k, corner in enumerate(samples)}
    for corner, points in samples.items():
        seeds = np.array([seed for seed, _ in points]) + shift[corner]
        axis.plot(seeds, [value for _, value in points], "o", color=COLOURS.get(corner), markersize=3,
                  label=f"{corner}, worst {max(value for _, value in points):.3f} mV")
    axis.axhline(limit, color="0.4", linestyle="--", linewidth=0.8, label=f"limit {limit:g} mV")
    axis.set_xlabel("Mismatch seed")
    axis.set_ylabel("Offset after calibration (mV)")
    axis.set_ylim(0, limit * 1.1)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    cases = [f"{corner}_sample_{seed}" for corner, points in samples.items() for seed, _ in points[:1]]
    return figures.save(figure, "datasheet_offset.png", "Offset at mid-supply after the DC-step trim search, each seed",
                        source_text(run, "trim", cases, drawn))


def offset_curves(run, corners):
    """The found code's offset over common mode and temperature of every trim sample, by corner."""
    found = {}
    for corner in corners:
        for folder in sorted((Path(run) / "spec" / "trim").glob(f"{corner}_sample_*")):
            curves, _ = trim.read_curves(folder / "curves.csv")
            found.setdefault(corner, []).append(curves)
    if not found:
        raise Missing(f"{run}: no trim sample with curves.csv")
    return found


def plot_offset_curves(figures, run, corners, drawn, cm_limit, temp_limit):
    found = offset_curves(run, corners)
    figure, (over_cm, over_temp) = figures.pyplot.subplots(1, 2, figsize=(6.4, 3.2))
    figure.subplots_adjust(wspace=0.3)
    for axis, kind, limit in ((over_cm, "cm", cm_limit), (over_temp, "temp", temp_limit)):
        for corner, samples in found.items():
            for k, curves in enumerate(samples):
                x, y = zip(*curves[kind])
                axis.plot(x, y, color=COLOURS.get(corner), linewidth=0.6,
                          label=f"{corner}, {len(samples)} seeds" if k == 0 else None)
        for sign in (1, -1):
            axis.axhline(sign * limit, color="0.4", linestyle="--", linewidth=0.8,
                         label=f"limit {limit:g} mV" if sign == 1 else None)
        axis.set_ylabel("Offset (mV)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="lower right")
    over_cm.set_xlabel("Common mode (V), code found at mid-supply", fontsize=7)
    over_temp.set_xlabel("Temperature (C), code found at the corner", fontsize=7)
    cases = [f"{corner}_sample_1" for corner in found]
    return figures.save(figure, "datasheet_offset_curves.png",
                        "Offset at the calibrated code over common mode and over temperature, each seed",
                        source_text(run, "trim", cases, drawn))


# Document
def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec:
        return f"{spec['min']:g}{unit} or more"
    if spec["max"] == 0 and not unit:
        return "none"
    return f"{spec['max']:g}{unit} or less"


def rows_text(rows, corners, specs):
    by_name = {spec["name"]: spec for spec in specs}
    body = []
    for row in rows:
        cells = [number(row["worst"][corner][0], row["unit"]) if corner in row["worst"] else "" for corner in corners]
        netlists = set(row["netlists"].values())
        if len(netlists) == 1:
            netlist = netlists.pop()
        else:
            netlist = ", ".join(f"{corner}: {row['netlists'][corner]}" for corner in corners if corner in row["netlists"])
        body.append([row["about"], limit_text(by_name[row["name"]]), *cells, netlist, row["status"]])
    return markdown_table(["Row", "Limit", *corners, "Netlists", "Status"], body)


def corners_text(corners):
    body = []
    for corner in corners:
        parts = [corner.get(key) for key in ("res", "cap")]
        rc = "typical" if not any(parts) else " and ".join(f"{key} {corner[key]}" for key in ("res", "cap") if corner.get(key))
        dvdd = corner.get("params", {}).get("dvdd")
        body.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     f"{dvdd:g} V" if dvdd is not None else "", rc])
    return markdown_table(["Corner", "Process", "vdd", "Temperature", "dvdd", "Resistors and capacitors"], body)


def model_text(parameters, corners):
    body = [[name, *(f"{parameters[name][corner]:.4g}" for corner in corners)] for name in parameters]
    return markdown_table(["Parameter", *corners], body)


def yield_text(rows):
    body = [[row["corner"], row["seeds"], row["passing"], f"{row['worst_mv']:g}"] for row in rows]
    return markdown_table(YIELD_COLUMNS, body)


def figure_text(name, title, source):
    return f"![{title}]({name})\n\n*{title}. Simulated with {source}.*"


def build(run, core_run, config, core_config, readme, yield_path, out, analog_run, analog_config, lef,
          commit=None, core_commit=None, partial=False):
    """Writes out/datasheet.md and its figures; returns the parts left out in partial mode."""
    out = Path(out)
    origin = provenance(run, commit)
    core_origin = provenance(core_run, core_commit or commit)
    analog_origin = provenance(analog_run, core_commit or commit)
    report = read_report(run)
    corners, specs = read_config(config)
    corner_names = [corner["name"] for corner in corners]
    if not corner_names:
        raise Missing(f"{config}: no corners")
    by_name = {spec["name"]: spec for spec in specs}
    print(f"datasheet: run {origin['folder']} at {origin['commit']}, verdict {report['verdict']}")

    # README parts
    sections = readme_sections(readme)
    description = readme_part(sections, "", readme)
    diagram = readme_part(sections, "Block diagram", readme)
    pins = pin_table(readme_part(sections, "Ports of ticab_analog", readme), readme)
    logic_pins = readme_part(sections, "Ports of ticab_cal", readme)
    sequence = readme_part(sections, "Calibration sequence", readme)
    modes = readme_part(sections, "Modes", readme)

    # Rows of both runs
    rows, drawn = row_table(run, config, corner_names)
    _, core_specs = read_config(core_config)
    core_rows, _ = row_table(core_run, core_config, corner_names)

    # The drawn block: its own run, its LEF view and its picture
    analog_report = read_report(analog_run)
    _, analog_specs = read_config(analog_config)
    analog_rows, _ = row_table(analog_run, analog_config, corner_names)
    block, (width, height), block_pins = read_lef(lef)
    area = analog_report.get("figures", {}).get(f"{block}.area_um2")
    if area is None:
        raise Missing(f"{Path(analog_run) / 'report.json'}: no area of {block}")
    block_picture = out / f"{block}_layout.png"
    if not block_picture.is_file():
        raise Missing(f"{block_picture} is missing; run make png")

    # Model, yield and modes, or an explicit gap
    left_out = []

    def part(make, what, gap):
        try:
            return make()
        except Missing as error:
            if not partial:
                raise
            print(f"datasheet: {error}", file=sys.stderr)
            left_out.append(what)
            return gap

    model = part(lambda: model_text(read_model(run, corner_names), corner_names),
                 "the model bench's parameters (spec/model/CORNER/command.log of the run)",
                 "Not in this datasheet: the run holds no parameters of the model bench.")
    yield_table = part(lambda: yield_text(read_yield(yield_path, corner_names)),
                       f"the yield result ({Path(yield_path).name}, from make yield)",
                       f"Not in this datasheet: there is no readable yield result in {Path(yield_path).name}.")
    mode_table = part(lambda: modes_text(*read_modes(run, corner_names), corner_names),
                      "the figures of the modes (the pd, modes and flow benches' logs)",
                      "Not in this datasheet: the run holds no figures of the modes.")
    layouts = []
    for cell in sorted(drawn):
        picture = out / f"{cell}_layout.png"
        if not picture.is_file():
            raise Missing(f"{picture} is missing; run make png")
        layouts.append(picture.name)

    # Curves
    figures = Figures(out, origin)
    values = read_values(Path(run) / "spec" / "values.csv")
    curves = [
        plot_gain(figures, run, corner_names, drawn, by_name["gain"]["min"]),
        plot_loop(figures, run, corner_names, drawn),
        plot_step(figures, run, corner_names, drawn, benches.STEP_BAND_V * 1e3),
        plot_powerup(figures, run, corner_names[0], drawn),
        plot_psrr(figures, run, corner_names, drawn, [(1e3, by_name["psrr_1k"]["min"]), (1e4, by_name["psrr_10k"]["min"])]),
        plot_offsets(figures, run, values, corner_names, drawn, by_name["offset_cal"]["max"]),
        plot_offset_curves(figures, run, corner_names, drawn, by_name["offset_cm"]["max"], by_name["offset_temp"]["max"]),
    ]
    captions = {name: (title, source) for name, title, source in figures.written}

    # Text
    gaps = ""
    if left_out:
        gaps = " It is incomplete, because these inputs were missing: " + "; ".join(left_out) + "."
    words = {netlist for row in rows for netlist in row["netlists"].values()}
    meanings = []
    if "extracted" in words:
        meanings.append('"extracted" means that every cell of the bench was simulated from its extracted layout '
                        '(capacitance only)')
    if "drawn leaves extracted" in words:
        meanings.append(f'"drawn leaves extracted" that {", ".join(sorted(drawn))} were simulated from their '
                        'extracted layout (capacitance only), with the estimated wire loads between leaves, and the '
                        'other leaves from their schematics')
    netlist_text = f" In the Netlists column, {', and '.join(meanings)}." if meanings else ""
    text = f"""# TICAB datasheet

This file is generated by `{COMMAND}` (ticab/datasheet.py) from the sign-off run {origin['folder']} of commit {origin['commit']}, the drawn leaves' run {core_origin['folder']} and the drawn block's run {analog_origin['folder']} of commit {analog_origin['commit']}. Rerun the command rather than edit this file.{gaps}

{description}

## Block diagram

{diagram}

## Pins

{pins}

### Calibration logic

{logic_pins}

## Operating conditions

Unless a row says otherwise, the buffer runs in unity gain (out tied to inn) with a load of 20 kOhm to VDD/2 in parallel with 300 pF, and the calibration clock is 1 MHz. Every row is checked at these corners:

{corners_text(corners)}

## Electrical characteristics

Each figure is the worst at its corner over every common-mode point, edge and mismatch sample of its row. The common mode runs from 0.5 V to VDD - 0.5 V, at {benches.GAIN_POINTS} levels for the gain and at {benches.LOOP_POINTS} for the phase margin. An empty cell is a corner at which the row is not run. {SETTLING_STEP}{netlist_text} signoff ended this run with the verdict {report['verdict']}.

{rows_text(rows, corner_names, specs)}

The drawn leaves, each extracted alone, from their own configuration (signoff/ticab_core.toml):

{rows_text(core_rows, corner_names, core_specs)}

## Curves

Each curve is drawn from the waveforms of the run above, at every corner unless its title names one.

""" + "\n\n".join(figure_text(name, *captions[name]) for name in curves) + f"""

## Calibration sequence

{sequence}

## Modes

{modes}

Each figure is the worst at its corner over the run's mismatch samples, from the pd bench (buffer alone, no logic) and the modes bench (whole circuit with its logic, 40 us in power-down or a request after the first calibration). An empty cell is a corner at which the bench does not run.

{mode_table}

## Behavioural model

The Verilog-A model's parameters at each corner, as the model bench printed them.

{model}

## Calibration yield

The offset after calibration over many mismatch seeds of the model, from {yield_path} (`make yield`).

{yield_table}

## Layout

ticab_analog is the block that a chip places: {width:.1f} by {height:.1f} um ({area / 1e6:.2f} mm2), from its LEF view (CLASS BLOCK, pins on their metal, obstructions over the rest). Its own configuration (signoff/ticab_analog.toml) ran DRC, LVS, extraction and the LEF check on it and simulated the whole extracted block, with the wiring between leaves drawn, and ended with the verdict {analog_report['verdict']}. {SETTLING_STEP}

{rows_text(analog_rows, corner_names, analog_specs)}

{lef_text(block_pins)}

![{block_picture.name}]({block_picture.name})

*{block}, from its GDS by `make png`.*

The drawn leaves as Magic writes them, in the kit's layer colours.

""" + "\n\n".join(f"![{name}]({name})\n\n*{name.replace('_layout.png', '')}, from its GDS by `make png`.*" for name in layouts) + "\n"
    (out / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {out / 'datasheet.md'}" + (f", leaving out {len(left_out)} parts" if left_out else ""))
    return left_out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ticab.datasheet", description="TICAB datasheet from a sign-off run")
    parser.add_argument("--run", default="build/signoff/ticab")
    parser.add_argument("--core-run", default="build/signoff/ticab_core")
    parser.add_argument("--config", default="signoff/ticab.toml")
    parser.add_argument("--core-config", default="signoff/ticab_core.toml")
    parser.add_argument("--analog-run", default="build/signoff/ticab_analog")
    parser.add_argument("--analog-config", default="signoff/ticab_analog.toml")
    parser.add_argument("--lef", default="build/layout/ticab_analog.lef")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--yield-record", default="doc/yield.md")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--commit", help="commit of the runs, for run folders outside a git checkout")
    parser.add_argument("--partial", action="store_true",
                        help="write the datasheet with a missing model or yield result stated in its text")
    args = parser.parse_args(argv)
    try:
        left_out = build(args.run, args.core_run, args.config, args.core_config, args.readme, args.yield_record,
                         args.out, args.analog_run, args.analog_config, args.lef, commit=args.commit,
                         partial=args.partial)
    except Missing as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for part in left_out:
        print(f"datasheet: incomplete, left out {part}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
