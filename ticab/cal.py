"""Power-up and calibration of one mismatch seed at one corner."""

import os
import subprocess
import sys
from pathlib import Path

from ticab import benches

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# name: process, vdd, dvdd, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 5.0, 1.8, 27, "typical__cap_typical"),
    "ss_cold": ("ss", 4.5, 1.62, -40, "high__cap_high"),
    "ff_hot": ("ff", 5.5, 1.98, 85, "low__cap_low"),
}
ALIASES = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}


def parse(corner, seed):
    name = ALIASES.get(corner, corner)
    if name not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; use tt, ss or ff, or one of {', '.join(CORNERS)}")
    if not seed.isdigit() or int(seed) < 1:
        raise ValueError(f"unknown seed {seed!r}; a seed is a whole number from 1")
    return name, int(seed)


def header(name, seed):
    process, vdd, dvdd, temp, rescap = CORNERS[name]
    files = ["parameters_fet_" + process, "parameters_res_nom", "parameters_cap_nom", "models_global",
             "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines = [f"* {name} seed {seed}", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/{file}.spice" for file in files]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rescap}.spice", f".include {KIT}/rescap/res_{rescap}__lin.spice"]
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}", f".param dvdd={dvdd}"]
    return "\n".join(lines) + "\n"


def deck(name, seed):
    """The system bench with this corner's header and the built leaves, and $ROOT filled in."""
    parts = [f"* TICAB power-up and calibration, {name}, seed {seed}", header(name, seed)]
    cells = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
    if not cells:
        raise ValueError(f"no leaf schematics in {ROOT / 'cells'}")
    for cell in cells:
        path = ROOT / "build" / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise ValueError(f"{path} is missing; run make netlists")
        parts.append(path.read_text())
    if not (ROOT / "build" / "logic" / "ticab_cal.vvp").is_file():
        raise ValueError("build/logic/ticab_cal.vvp is missing; run make logic")
    body = (ROOT / "benches" / "system.sp").read_text().split("\n", 1)[1]
    for include in ("netlist/ticab_core.spice", "netlist/ticab_analog.spice",
                    "benches/include/ticab_supervisor.spice", "benches/include/ticab_logic.spice"):
        line = f".include {include}\n"
        if line not in body:
            raise ValueError(f"benches/system.sp no longer includes {include}")
        body = body.replace(line, (ROOT / include).read_text().replace("$ROOT", str(ROOT)) + "\n")
    return "\n".join(parts) + "\n" + body.replace(".control", ".control\nset num_threads=1", 1)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m ticab.cal CORNER SEED", file=sys.stderr)
        return 2
    try:
        name, seed = parse(argv[1], argv[2])
        folder = ROOT / "build" / "cal" / f"{name}_seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cal.sp").write_text(deck(name, seed))
    except ValueError as error:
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
