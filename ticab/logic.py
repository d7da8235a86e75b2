"""Self-checking testbench of ticab_cal in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/ticab_cal_tb.sv", "rtl/ticab_cal.sv"]
SHOWN_FAILURES = 40

# The clock gate is the kit's cell, read from the kit's own functional model
KIT_VERILOG = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
KIT_SOURCES = ["primitives.v", "sky130_fd_sc_hd.v"]
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

COUNT = re.compile(r"^(checks|failures) = (\d+)$")
FAIL = re.compile(r"^FAIL at ")


def failures(text):
    """Failed checks that the bench reports, from its complete output."""
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if match:
            if match.group(1) in counts:
                raise ValueError(f"'{match.group(1)} =' is printed twice")
            counts[match.group(1)] = int(match.group(2))
    for name in ("checks", "failures"):
        if name not in counts:
            raise ValueError(f"no '{name} = N' line: the bench did not finish")
    if counts["checks"] == 0:
        raise ValueError("the bench made no checks")
    if counts["failures"] > counts["checks"]:
        raise ValueError(f"{counts['failures']} failures in {counts['checks']} checks")

    # The bench shows its first failures, so their lines must agree with the count
    shown = sum(1 for line in text.splitlines() if FAIL.match(line.strip()))
    if shown != min(counts["failures"], SHOWN_FAILURES):
        raise ValueError(f"{shown} FAIL lines for {counts['failures']} failures")
    return counts["failures"], counts["checks"]


def kit_sources(pdk_root=None):
    """The kit's Verilog models of its standard cells, which must exist."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set, so the kit's clock gate has no model")
    paths = [Path(pdk_root) / KIT_VERILOG / name for name in KIT_SOURCES]
    for path in paths:
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    return paths


def run(folder, sources=None, pdk_root=None):
    """Compile and simulate the bench in folder, and return its output."""
    sources = sources or [ROOT / source for source in SOURCES]
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "ticab_cal_tb.vvp"
    print("logic: compiling with iverilog", flush=True)
    command = ["iverilog", "-g2012", "-Wall", *KIT_DEFINES, "-s", "ticab_cal_tb", "-o", str(image)]
    command += [str(source) for source in kit_sources(pdk_root) + list(sources)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    print("logic: simulating with vvp", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "sim.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp failed with code {simulated.returncode}:\n{simulated.stderr}")
    return simulated.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_work"))
    try:
        text = run(folder)
        failed, checks = failures(text)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if FAIL.match(line):
            print(f"logic: {line}")
    print(f"logic: {checks} checks, log in {folder / 'sim.log'}")
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
