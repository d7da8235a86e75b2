"""Calibration of the Verilog-A model through the logic, for one seed or over the yield seeds."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ticab import benches, cal, measure, model, search, trim

ROOT = Path(__file__).resolve().parent.parent
MISMATCH = ROOT / "model" / "mismatch.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
SEEDS = 500
LIMIT_MV = 1.0
WORKERS = 3
BINS_MV = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.5, 2.0, math.inf)
CENTRE = (1 << search.BITS) / 2 - 0.5
PLATES = ("v(x1.xoutput.plate_p)", "v(x1.xoutput.plate_n)")


# Whole circuit on the model

def system_deck(include, vdd, dvdd):
    """The system bench with the model in place of the transistors; the model has no Miller plates to probe."""
    text = model.model_deck(ROOT / "benches" / "system.sp", include, {"vdd": vdd, "dvdd": dvdd})
    for probe in PLATES:
        if probe not in text:
            raise ValueError(f"benches/system.sp no longer probes {probe}")
        text = text.replace(f" {probe}", "")
    return text


def system_figures(folder, window=benches.VALID_AFTER_DONE_S):
    """Calibration time, residual offset, supply current and code, as the system bench reads them."""
    path = folder / "system"
    return benches.calibration(measure.read_wrdata(path), path, window)


def run_system(folder, params, osdi, vdd, dvdd, title, keep=True):
    """One power-up and calibration; keep=False drops the waveforms once read, about 2 MB a seed."""
    folder.mkdir(parents=True, exist_ok=True)
    include = model.write_model(folder, params, title)
    model.run_model(folder, system_deck(include, vdd, dvdd), osdi, "system")
    figures = system_figures(folder)
    if not keep:
        (folder / "system").unlink()
    return figures


# Mismatch from the trim runs

def worst_carry_scale(draws=4000, seed=1):
    """RMS of the trim bench's worst carry error, in steps, for unit errors of sigma 1."""
    rng = np.random.default_rng(seed)
    units = np.array([count for _, count in model.GROUPS], float)
    sides = np.array([model.steering(code) for code in range(64)])
    worst = np.empty(draws)
    for k in range(draws):
        weights = units + rng.normal(0.0, np.sqrt(units))
        offsets = -(sides @ weights)
        step = (offsets[0] - offsets[63]) / 63
        errors = [(offsets[c] - offsets[c + 1]) / step - 1.0 for c in trim.CARRIES]
        worst[k] = np.max(np.abs(errors))
    return float(np.sqrt(np.mean(worst ** 2)))


def sigmas(samples):
    """Offset before trim, step and unit mismatch from the figures of the trim bench's samples."""
    if len(samples) < 10:
        raise ValueError(f"{len(samples)} trim samples; the sigmas need at least 10")
    for index, figures in enumerate(samples, 1):
        missing = [name for name in ("code", "step_mv", "carry_error_steps") if name not in figures]
        if missing:
            raise ValueError(f"sample {index} has no {', '.join(missing)}")
        if not 0 < figures["code"] < 63:
            raise ValueError(f"sample {index} ends at code {figures['code']:g}, at the end of the range")
    steps = np.array([figures["step_mv"] for figures in samples])
    before = np.array([(figures["code"] - CENTRE) * figures["step_mv"] for figures in samples])
    carries = np.array([figures["carry_error_steps"] for figures in samples])

    # The search's code places the offset within one step, so the spread of before holds step**2/12 of rounding
    spread = max(before.var(ddof=1) - steps.mean() ** 2 / 12, 0.0)
    return {
        "samples": len(samples),
        "offset_mean_mv": float(before.mean()),
        "offset_sigma_mv": float(math.sqrt(spread)),
        "step_mean_mv": float(steps.mean()),
        "step_sigma_mv": float(steps.std(ddof=1)),
        "carry_rms_steps": float(np.sqrt(np.mean(carries ** 2))),
        "unit_sigma": float(np.sqrt(np.mean(carries ** 2)) / worst_carry_scale()),
    }


def trim_samples(folder, corner):
    """Figures of each sample of a trim run at one corner, plain or with --at carries=1."""
    name = re.compile(rf"{re.escape(corner)}(_carries_[0-9.]+)?_sample_([0-9]+)")
    numbered = []
    for path in (Path(folder) / "spec" / "trim").glob("*/command.log"):
        match = name.fullmatch(path.parent.name)
        if match:
            numbered.append((int(match.group(2)), path))
    logs = [path for _, path in sorted(numbered)]
    if not logs:
        raise ValueError(f"no trim samples of {corner} under {folder}/spec/trim")
    return [measure.parse_figures(path.read_text()) for path in logs]


def load_mismatch(corner, path=MISMATCH):
    if not Path(path).is_file():
        raise ValueError(f"{path} is missing; write it with python3 -m ticab.yield_run sigmas")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        raise ValueError(f"{path} has no mismatch for {corner}")
    entry = table[corner]
    for name in ("offset_mean_mv", "offset_sigma_mv", "step_mean_mv", "step_sigma_mv", "unit_sigma"):
        if not isinstance(entry.get(name), (int, float)) or not math.isfinite(entry[name]):
            raise ValueError(f"{path}: {corner}.{name} is missing or not a number")
    return entry


def write_mismatch(entries, path=MISMATCH):
    lines = ["# Mismatch of TICAB for the yield run, from the trim bench's samples with the core extracted",
             "# Generated by python3 -m ticab.yield_run sigmas; run it again rather than editing this file", ""]
    for corner, entry in entries.items():
        lines.append(f"[{corner}]")
        lines.append(f'run = "signoff sim signoff/ticab.toml trim --corner {corner} --samples {entry["samples"]} --at carries=1"')
        lines += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value!r}".replace("'", '"')
                  for name, value in entry.items()]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def draw(seed, mismatch, nominal):
    """One seed's offset, step and unit group errors."""
    rng = np.random.default_rng(seed)
    params = dict(nominal)
    params["vos"] = rng.normal(mismatch["offset_mean_mv"], mismatch["offset_sigma_mv"]) * 1e-3
    params["step"] = rng.normal(mismatch["step_mean_mv"], mismatch["step_sigma_mv"]) * 1e-3
    for name, units in model.GROUPS:
        params[f"error_{name}"] = rng.normal(0.0, mismatch["unit_sigma"] / math.sqrt(units))
    params["error_half"] = rng.normal(0.0, mismatch["unit_sigma"])
    return params


def histogram(offsets, bins=BINS_MV):
    counts = np.histogram(np.asarray(offsets, float), bins=np.asarray(bins, float))[0]
    rows = []
    for low, high, count in zip(bins[:-1], bins[1:], counts):
        label = f"{low:.1f} to {high:.1f} mV" if math.isfinite(high) else f"{low:.1f} mV or more"
        rows.append((label, int(count)))
    return rows


def summary(offsets, failed, limit=LIMIT_MV):
    """Share of seeds at the limit or less; a seed that did not calibrate counts against it."""
    seeds = len(offsets) + len(failed)
    if seeds == 0:
        raise ValueError("no seeds")
    passed = sum(1 for value in offsets if value <= limit)
    worst = max(offsets) if offsets else math.nan
    return {"seeds": seeds, "passed": passed, "share": passed / seeds, "worst_mv": worst, "failed": len(failed)}


def yield_corner(corner, seeds=SEEDS, workers=WORKERS):
    mismatch = load_mismatch(corner)

    # Fit in a process of its own, since libngspice runs once a process
    if subprocess.run([sys.executable, "-m", "ticab.model", "--corner", corner], cwd=ROOT).returncode != 0:
        raise model.ModelError(f"the fit at {corner} failed")
    fitted = ROOT / "build" / "model" / corner
    nominal, osdi = model.read_card(fitted / "ticab_model.spice"), fitted / "ticab.osdi"
    limits = cal.corners()[corner]
    vdd, dvdd = limits["vdd"], limits["params"]["dvdd"]
    folder = ROOT / "build" / "yield" / corner

    def one(seed):
        try:
            return seed, run_system(folder / f"seed{seed}", draw(seed, mismatch, nominal), osdi, vdd, dvdd,
                                    f"TICAB model at {corner}, yield seed {seed}", keep=False), None
        except (ValueError, model.ModelError) as error:
            return seed, None, str(error)

    print(f"yield: {corner}, {seeds} seeds on {workers} cores", flush=True)
    offsets, failed = [], []
    rows = ["seed,vos_mv,step_mv,code,offset_mv,cal_time_us"]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for seed, figures, error in pool.map(one, range(1, seeds + 1)):
            drawn = draw(seed, mismatch, nominal)
            if figures is None:
                failed.append(seed)
                rows.append(f"{seed},{drawn['vos'] * 1e3:.4f},{drawn['step'] * 1e3:.4f},,,")
                print(f"yield: {corner} seed {seed} failed: {error}", flush=True)
            else:
                offsets.append(figures["offset_mv"])
                rows.append(f"{seed},{drawn['vos'] * 1e3:.4f},{drawn['step'] * 1e3:.4f},{figures['code']},"
                            f"{figures['offset_mv']:.4f},{figures['cal_time_us']:.2f}")
            if seed % 50 == 0:
                print(f"yield: {corner}, {seed} of {seeds} seeds run", flush=True)
    (folder / "seeds.csv").write_text("\n".join(rows) + "\n")
    result = summary(offsets, failed)
    print(f"{corner}: {result['passed']} of {result['seeds']} seeds at {LIMIT_MV} mV or less "
          f"({100 * result['share']:.1f} %), worst {result['worst_mv']:.3f} mV, {result['failed']} failed")
    for label, count in histogram(offsets):
        print(f"  {label:>18}  {count:4d}  {'#' * math.ceil(count / 5)}")
    return result


def compare(corner, seed):
    """Whole circuit on the transistors (make cal) and on the model fitted to the same draw."""
    name, number = cal.parse(corner, str(seed))
    run = subprocess.run([sys.executable, "-m", "ticab.cal", name, str(number)], cwd=ROOT,
                         capture_output=True, text=True)
    print(run.stdout, end="")
    if run.returncode != 0:
        raise model.ModelError(f"make cal failed: {run.stderr.strip()}")
    transistors = benches.system(ROOT / "build" / "cal" / f"{name}_seed{number}")
    params, _, osdi = model.corner_run(name, number)
    limits = cal.corners()[name]
    figures = run_system(ROOT / "build" / "model" / f"{name}_seed{number}" / "system", params, osdi,
                         limits["vdd"], limits["params"]["dvdd"], f"TICAB model at {name}, seed {number}")
    print(f"{'figure':<14}{'transistors':>14}{'model':>14}")
    for key in ("code", "offset_mv", "cal_time_us", "release_us", "done_us", "iq_ua"):
        print(f"{key:<14}{transistors[key]:>14.4g}{figures[key]:>14.4g}")
    return transistors, figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ticab.yield_run")
    commands = parser.add_subparsers(dest="command")
    run = commands.add_parser("yield", help="calibration yield of the model over the fixed seeds (the default)")
    run.add_argument("corners", nargs="*", default=list(CORNERS))
    run.add_argument("--seeds", type=int, default=SEEDS)
    run.add_argument("--workers", type=int, default=WORKERS)
    one = commands.add_parser("model", help="the fit at one corner, or the fit to one seed's draw and its whole "
                              "circuit with the logic beside make cal's run of that seed")
    one.add_argument("corner")
    one.add_argument("seed", nargs="?")
    table = commands.add_parser("sigmas", help="write model/mismatch.toml from the trim runs, each given as its "
                                "corner, the commit that it ran on and its --out folder")
    table.add_argument("runs", nargs="+", metavar="CORNER COMMIT RUN_FOLDER")
    args = parser.parse_args(argv[1:] or ["yield"])

    try:
        if args.command == "yield":
            if args.seeds < 1 or args.workers < 1:
                raise ValueError("seeds and workers must be positive")
            results = {}
            for corner in args.corners:
                results[cal.parse(corner, "1")[0]] = yield_corner(cal.parse(corner, "1")[0], args.seeds, args.workers)
            print("| Corner | Seeds | At 1.0 mV or less | Worst residual (mV) |")
            for corner, result in results.items():
                print(f"| {corner} | {result['seeds']} | {result['passed']} ({100 * result['share']:.1f} %) | "
                      f"{result['worst_mv']:.3f} |")
            failed = sum(result["failed"] for result in results.values())
            if failed:
                print(f"yield: {failed} seeds did not run to the end; they count as failing", file=sys.stderr)
                return 1
        elif args.command == "model" and args.seed is None:
            # With no mismatch the offset sits on the first decision's threshold, so only the fit runs
            name = cal.parse(args.corner, "1")[0]
            if subprocess.run([sys.executable, "-m", "ticab.model", "--corner", name], cwd=ROOT).returncode != 0:
                raise model.ModelError(f"the fit at {name} failed")
        elif args.command == "model":
            compare(args.corner, args.seed)
        else:
            if len(args.runs) % 3:
                raise ValueError("give each trim run as CORNER COMMIT RUN_FOLDER")
            entries = {}
            for corner, commit, folder in zip(args.runs[0::3], args.runs[1::3], args.runs[2::3]):
                name = cal.parse(corner, "1")[0]
                entries[name] = dict(sigmas(trim_samples(folder, name)), commit=commit)
            write_mismatch(entries)
            print(f"wrote {MISMATCH}")
    except ValueError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 2
    except model.ModelError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
