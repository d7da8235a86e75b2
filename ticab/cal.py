"""Power-up and calibration of one mismatch seed at one corner."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from ticab import benches, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "ticab.limits.toml"
CONFIG = ROOT / "signoff" / "ticab.toml"
ALIASES = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
MODELS = ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]
LEVELS = ["netlist/ticab_core.spice", "netlist/ticab_analog.spice"]
BENCH_INCLUDES = ["benches/include/ticab_supervisor.spice", "benches/include/ticab_logic.spice"]


def corners():
    """The locked corners, by name."""
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def parse(corner, seed):
    known = corners()
    name = ALIASES.get(corner, corner)
    if name not in known:
        raise ValueError(f"unknown corner {corner!r}; use tt, ss or ff, or one of {', '.join(known)}")
    if not seed.isdigit() or int(seed) < 1:
        raise ValueError(f"unknown seed {seed!r}; a seed is a whole number from 1")
    return name, int(seed)


def header(name, seed):
    """Models, corner and mismatch seed in the form that the sign-off runs use."""
    corner = corners()[name]
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    title = f"* run at {process}, {corner['vdd']:g} V, {corner['temp']:g} C"
    if res or cap:
        title += f", res {res or 'typical'}, cap {cap or 'typical'}"
    lines = [title, ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"parameters_fet_{process}", f"parameters_res_{res or 'nom'}", f"parameters_cap_{cap or 'nom'}"]
    files += [f"models_{model}" for model in MODELS]
    lines += [f".include {KIT}/continuous/{file}.spice" for file in files]
    rescap = f"res_{res or 'typical'}__cap_{cap or 'typical'}"
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice", f".include {KIT}/rescap/{rescap}__lin.spice"]
    lines += [f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def instances(text):
    """Subcircuit names of the x instances in a netlist, in order."""
    return [line.split()[-1] for line in measure.netlist_lines(text) if line[:1].lower() == "x"]


def leaves(body):
    """Leaf cells in the order the sign-off runs list them: each level's leaves before the next level's."""
    levels = {}
    for path in LEVELS:
        text = (ROOT / path).read_text()
        levels[re.search(r"^\.subckt\s+(\S+)", text, re.M).group(1)] = text
    order, queue = [], [body]
    while queue:
        below = []
        for text in queue:
            for name in instances(text):
                if name in levels:
                    below.append(levels.pop(name))
                elif name.startswith("ticab_") and name not in order and (ROOT / "cells" / f"{name}.sch").is_file():
                    order.append(name)
        queue = below
    return order


def drawn():
    """Leaves that the configuration simulates from their extracted layout."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


def deck(name, seed):
    """The system bench with this corner's header and the built leaves, and $ROOT filled in."""
    body = (ROOT / "benches" / "system.sp").read_text().split("\n", 1)[1]
    for include in LEVELS + BENCH_INCLUDES:
        line = f".include {include}\n"
        if line not in body:
            raise ValueError(f"benches/system.sp no longer includes {include}")
        body = body.replace(line, (ROOT / include).read_text().replace("$ROOT", str(ROOT)) + "\n")
    parts = [header(name, seed)]
    extracted = drawn()
    for cell in leaves(body):
        path = ROOT / "build" / ("extracted" if cell in extracted else "cells") / f"{cell}.spice"
        if not path.is_file():
            raise ValueError(f"{path} is missing; run make " + ("extract" if cell in extracted else "netlists"))
        parts.append(path.read_text())
    if not (ROOT / "build" / "logic" / "ticab_cal.vvp").is_file():
        raise ValueError("build/logic/ticab_cal.vvp is missing; run make logic")
    return "\n".join(parts) + "\n" + body.replace(".control", ".control\nset num_threads=1", 1)


def main(argv):
    # The locked name of a corner, for the other make targets that take CORNER
    if len(argv) == 3 and argv[1] == "--corner":
        try:
            print(parse(argv[2], "1")[0])
        except ValueError as error:
            print(f"cal: {error}", file=sys.stderr)
            return 2
        return 0
    if len(argv) != 3:
        print("usage: python3 -m ticab.cal CORNER SEED, or python3 -m ticab.cal --corner CORNER", file=sys.stderr)
        return 2
    try:
        name, seed = parse(argv[1], argv[2])
        folder = ROOT / "build" / "cal" / f"{name}_seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cal.sp").write_text(deck(name, seed))
        settings = ["set num_threads=1"] + ngspice.kit_settings()
        (folder / ".spiceinit").write_text("\n".join(settings) + "\n")
    except (ValueError, ngspice.NgSpiceError) as error:
        print(f"cal: {error}", file=sys.stderr)
        return 2

    # Run the power-up transient
    print(f"cal: {name}, seed {seed}: power-up and calibration in ngspice, about a minute")
    run = subprocess.run(["ngspice", "-b", "cal.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "cal.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "rror" in run.stdout + run.stderr:
        print(f"cal: ngspice failed; see {folder / 'cal.log'}", file=sys.stderr)
        return 1
    figures = benches.system(folder)
    print(f"code = {figures['code']}")
    print(f"offset_mv = {figures['offset_mv']:.4g}")
    print(f"cal_time_us = {figures['cal_time_us']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
