"""Datasheet readers and generator on known records and a small synthetic run."""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ticab import datasheet

CASES = Path(__file__).resolve().parent / "cases"
DATASHEET = CASES / "datasheet"
CORNERS = ["tt", "ss_cold"]


def write(path, columns):
    """A wrdata file of real vectors, header first."""
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_complex(path, freq, columns):
    """A wrdata file with a real frequency and complex vectors as two columns each."""
    path.parent.mkdir(parents=True, exist_ok=True)
    header = ["frequency"] + [name for name in columns for _ in range(2)]
    lines = [" ".join(header)]
    for i, f in enumerate(freq):
        values = [f] + [part for name in columns for part in (columns[name][i].real, columns[name][i].imag)]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


# Complex .ac columns, on a file that ngspice wrote
def test_bode_of_ngspice_rc_lowpass():
    from ticab import measure

    vectors = measure.read_wrdata(CASES / "rc_ac.txt")
    freq = np.real(vectors["frequency"])
    decibels, degrees = datasheet.bode(vectors["v(out)"] / vectors["v(in)"])
    for at in (100.0, 1000.0):
        k = int(np.argmin(abs(freq - at)))
        x = 2 * math.pi * at * 1e3 * 1e-6
        assert decibels[k] == pytest.approx(-10 * math.log10(1 + x * x), abs=1e-3)
        assert degrees[k] == pytest.approx(-math.degrees(math.atan(x)), abs=0.01)


def test_bode_unwraps_past_180():
    freq = np.logspace(-2, 9, 111)
    loop_gain = 1e4 / ((1 + 1j * freq / 10) * (1 + 1j * freq / 1e6) * (1 + 1j * freq / 2e6))
    _, degrees = datasheet.bode(loop_gain)
    assert degrees[0] == pytest.approx(0, abs=1)
    assert degrees[-1] == pytest.approx(-270, abs=2)
    assert np.all(np.diff(degrees) < 1e-9)


# Gain over common mode
def write_gain(folder, gains_db, levels):
    for k, (value, level) in enumerate(zip(gains_db, levels)):
        drive = 10e-3 / 10 ** (value / 20)
        write(folder / f"gain_{k}", {"v-sweep": [-5e-3, 5e-3], "v(out)": [level + 0.005, level - 0.005], "vdiff": [0.0, -drive]})


def test_gain_curve_levels_and_gains(tmp_path):
    levels = [0.5 + k * 0.5 for k in range(9)]
    gains = [90.0 + k for k in range(9)]
    write_gain(tmp_path, gains, levels)
    got_levels, got_gains = datasheet.gain_curve(tmp_path)
    assert got_levels == pytest.approx(levels, abs=1e-9)
    assert got_gains == pytest.approx(gains, abs=1e-6)


def test_gain_curve_missing_point_fails(tmp_path):
    write_gain(tmp_path, [100.0] * 8, [2.5] * 8)
    with pytest.raises(ValueError):
        datasheet.gain_curve(tmp_path)


# Loop gain at the point of lowest margin
def two_pole(freq, second_pole_hz):
    s = 2j * np.pi * np.asarray(freq)
    return 1e5 / ((1 + s / 10) * (1 + s / second_pole_hz))


def write_loop(folder, second_poles):
    freq = np.logspace(0, 8, 161)
    for k, pole in enumerate(second_poles):
        inn = np.ones(len(freq), dtype=complex)
        write_complex(folder / f"loop_{k}", freq, {"v(out)": -two_pole(freq, pole) * inn, "v(inn)": inn,
                                                   "vcm": np.full(len(freq), 0.5 + 0.1 * k, dtype=complex)})
    return freq


@pytest.mark.parametrize("poles,worst", [((3e6, 0.5e6, 3e6), 1), ((0.5e6, 3e6, 3e6), 0), ((3e6, 3e6, 0.5e6), 2)])
def test_loop_curve_takes_lowest_margin_in_any_order(tmp_path, poles, worst):
    freq = write_loop(tmp_path, poles)
    got_freq, loop_gain, margin, _, level = datasheet.loop_curve(tmp_path, points=3)
    assert got_freq == pytest.approx(freq)
    assert loop_gain == pytest.approx(two_pole(freq, poles[worst]), rel=1e-9)
    assert margin < 45
    assert level == pytest.approx(0.5 + 0.1 * worst)


def test_loop_curve_sign_of_return_ratio(tmp_path):
    write_loop(tmp_path, (3e6, 3e6, 3e6))
    _, loop_gain, _, _, _ = datasheet.loop_curve(tmp_path, points=3)
    assert loop_gain[0].real > 1e4


# Supply rejection
def test_psrr_curve_known_rejection(tmp_path):
    freq = np.logspace(1, 6, 51)
    vout = -1e-3 * (1 + 1j * freq / 1e3)
    write_complex(tmp_path / "psrr", freq, {"v(out)": vout})
    got_freq, rejection = datasheet.psrr_curve(tmp_path)
    assert got_freq == pytest.approx(freq)
    assert rejection[0] == pytest.approx(60.0, abs=0.01)
    assert rejection[np.argmin(abs(freq - 1e3))] == pytest.approx(60 - 10 * math.log10(2), abs=0.01)
    assert rejection[-1] < rejection[0]


def test_psrr_curve_without_output_fails(tmp_path):
    write_complex(tmp_path / "psrr", [10.0, 100.0], {"v(vdd)": np.array([1, 1], dtype=complex)})
    with pytest.raises(ValueError, match="v\\(out\\)"):
        datasheet.psrr_curve(tmp_path)


# Step
def test_step_curve_about_middle(tmp_path):
    t = np.linspace(0, 45e-6, 451)
    inp = np.where((t >= 5e-6) & (t < 25e-6), 3.0, 2.0)
    out = inp - 1e-3
    write(tmp_path / "step", {"time": t, "v(out)": out, "v(inp)": inp})
    got_t, got_out, got_inp = datasheet.step_curve(tmp_path)
    assert got_t == pytest.approx(t)
    assert got_inp.max() == pytest.approx(0.5) and got_inp.min() == pytest.approx(-0.5)
    assert got_out - got_inp == pytest.approx(np.full(len(t), -1e-3), abs=1e-12)


# Power-up and calibration
def write_system(folder, codes):
    t = np.linspace(0, 250e-6, len(codes))
    dvdd = np.full(len(t), 1.8)
    columns = {"time": t, "v(vdd)": np.minimum(t / 10e-6, 1) * 5, "v(dvdd)": dvdd, "v(inp)": np.full(len(t), 2.5),
               "v(out)": np.full(len(t), 2.5), "v(rst_n)": np.where(t > 8e-6, 1.8, 0), "v(cal)": np.zeros(len(t)),
               "v(comp_off)": np.zeros(len(t)), "v(cal_done)": np.where(t > 150e-6, 1.8, 0)}
    for bit in range(6):
        columns[f"v(trim{bit})"] = np.array([1.8 if code >> bit & 1 else 0.0 for code in codes])
    write(folder / "system", columns)


def test_system_curve_code_from_bits(tmp_path):
    codes = [32, 48, 40, 33, 1, 62]
    write_system(tmp_path, codes)
    assert list(datasheet.system_curve(tmp_path)["code"]) == codes


def test_system_curve_missing_bit_fails(tmp_path):
    write_system(tmp_path, [32, 32])
    text = (tmp_path / "system").read_text().replace("v(trim5)", "v(trimx)")
    (tmp_path / "system").write_text(text)
    with pytest.raises(ValueError, match="trim5"):
        datasheet.system_curve(tmp_path)


# Rows at each corner
VALUES = [("gain", "tt", 98.0, "dB", "schematic"), ("gain", "ss_cold", 96.0, "dB", "schematic"),
          ("offset_cal", "tt sample 1", 0.2, "mV", "schematic"), ("offset_cal", "tt sample 2", 0.5, "mV", "schematic"),
          ("offset_cal", "ss_cold sample 2", 0.1, "mV", "schematic"), ("offset_cal", "ss_cold sample 1", 0.4, "mV", "schematic")]


@pytest.mark.parametrize("order", [1, -1])
def test_corner_worst_in_both_orders(order):
    values = VALUES[::order]
    assert datasheet.corner_worst(values, "offset_cal", CORNERS, "max") == {"tt": (0.5, "tt sample 2"), "ss_cold": (0.4, "ss_cold sample 1")}
    assert datasheet.corner_worst(values, "offset_cal", CORNERS, "min") == {"tt": (0.2, "tt sample 1"), "ss_cold": (0.1, "ss_cold sample 2")}


def test_corner_worst_unknown_corner_fails():
    with pytest.raises(ValueError, match="nokit_corner"):
        datasheet.corner_worst([("gain", "nokit_corner", 1.0, "dB", "schematic")], "gain", CORNERS, "min")


def test_offsets_sorted_by_seed_per_corner():
    assert datasheet.offsets(VALUES, "offset_cal", CORNERS) == {"tt": [(1, 0.2), (2, 0.5)], "ss_cold": [(1, 0.4), (2, 0.1)]}


def test_offsets_refuse_a_place_without_sample():
    with pytest.raises(ValueError, match="not a mismatch sample"):
        datasheet.offsets(VALUES + [("offset_cal", "tt", 0.3, "mV", "schematic")], "offset_cal", CORNERS)


def test_number_format():
    assert datasheet.number(98.357, "dB") == "98.4"
    assert datasheet.number(55.043, "deg") == "55.0"
    assert datasheet.number(142.505, "us") == "142.5"
    assert datasheet.number(0.0064646, "mV") == "0.00646"
    assert datasheet.number(1.0) == "1"


# Leaves of a bench
def cells_text(extracted, schematic):
    lines = ["* The cells of bench test"]
    for cell in extracted:
        lines += [f"* {cell}, extracted by Magic", f".subckt {cell} a b", ".ends"]
    for cell in schematic:
        lines += [f"* {cell}", f".subckt {cell} a b", ".ends"]
    return "\n".join(lines) + "\n"


def test_bench_cells_split(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cells_text(["ticab_input", "ticab_summing"], ["ticab_bias"]))
    extracted, schematic = datasheet.bench_cells(path)
    assert extracted == {"ticab_input", "ticab_summing"} and schematic == {"ticab_bias"}
    assert datasheet.describe_cells(extracted, schematic, {"ticab_input", "ticab_summing"}) == "drawn leaves extracted"
    assert datasheet.describe_cells(set(), schematic, {"ticab_input"}) == "schematic"
    assert datasheet.describe_cells({"ticab_input"}, schematic, {"ticab_input", "ticab_summing"}) == "extracted ticab_input"


def test_bench_cells_untitled_subckt_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ticab_bias a b\n.ends\n")
    with pytest.raises(ValueError, match="ticab_bias"):
        datasheet.bench_cells(path)


# Model parameters
def test_model_parameters_per_corner():
    parameters = datasheet.read_model(DATASHEET / "run", CORNERS)
    assert list(parameters) == ["gain_db", "ugf_hz", "slew_v_per_us"]
    assert parameters["ugf_hz"] == {"tt": 8.0e5, "ss_cold": 6.0e5}
    assert parameters["slew_v_per_us"]["ss_cold"] == 0.5


def test_model_missing_corner_names_the_log():
    with pytest.raises(datasheet.Missing, match="ff_hot.*command.log"):
        datasheet.read_model(DATASHEET / "run", CORNERS + ["ff_hot"])


def test_model_garbled_line_fails(tmp_path):
    shutil.copytree(DATASHEET / "run", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("param_ugf_hz = 8.0e5", "param_ugf_hz = fast"))
    with pytest.raises(datasheet.Missing, match="param_ugf_hz"):
        datasheet.read_model(tmp_path / "run", CORNERS)


def test_model_parameter_at_one_corner_only_fails(tmp_path):
    shutil.copytree(DATASHEET / "run", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text() + "param_extra = 1\n")
    with pytest.raises(datasheet.Missing, match="extra"):
        datasheet.read_model(tmp_path / "run", CORNERS)


# Yield
def test_yield_table():
    rows = datasheet.read_yield(DATASHEET / "yield.md", CORNERS)
    assert rows == [{"corner": "tt", "seeds": 500, "passing": "500", "worst_mv": 0.31},
                    {"corner": "ss_cold", "seeds": 500, "passing": "499", "worst_mv": 1.02}]


def test_yield_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.Missing, match="yield.md is missing"):
        datasheet.read_yield(tmp_path / "yield.md", CORNERS)


@pytest.mark.parametrize("old,new,message", [
    ("## Result", "## Results", "no section ## Result"),
    ("Worst residual (mV)", "Worst residual", "columns"),
    ("| ss_cold | 500", "| nokit | 500", "nokit"),
    ("| 0.31 |", "| low |", "cannot parse"),
    ("| tt | 500 |", "| tt | 0 |", "0 seeds"),
])
def test_yield_garbled_fails(tmp_path, old, new, message):
    path = tmp_path / "yield.md"
    text = (DATASHEET / "yield.md").read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.Missing, match=message):
        datasheet.read_yield(path, CORNERS)


# README parts
def test_readme_parts_and_pins():
    sections = datasheet.readme_sections(DATASHEET / "README.md")
    assert datasheet.readme_part(sections, "", "README.md") == "TICAB is a test buffer."
    pins = datasheet.pin_table(sections["Ports of ticab_analog"], "README.md")
    assert "| inp | analog | input | 0 to vdd | Buffer input |" in pins
    assert "| cal | digital | input | 0 to dvdd | Calibration |" in pins
    assert "| vdd, vss | supply | supply | 4.5 to 5.5 V |" in pins
    assert pins.endswith("ticab_cal adds clk.")


def test_port_table_with_a_short_line_fails(tmp_path):
    text = "| Port | Direction | Level | Meaning |\n|---|---|---|---|\n| inp | input | Buffer input |\n"
    with pytest.raises(datasheet.Missing, match="3 cells, not 4"):
        datasheet.pin_table(text, tmp_path / "README.md")


def test_readme_missing_section_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text((DATASHEET / "README.md").read_text().replace("## Calibration sequence", "## Start-up"))
    with pytest.raises(datasheet.Missing, match="Calibration sequence"):
        datasheet.readme_part(datasheet.readme_sections(path), "Calibration sequence", path)


# A whole synthetic run
TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(run, partial_values=False):
    """A two-corner run with every bench that the datasheet reads."""
    shutil.copytree(DATASHEET / "run", run)
    (run / "netlists").mkdir()
    (run / "netlists" / "ticab_input.spice").write_text("* extracted\n")
    (run / "netlists" / "ticab_bias.schematic.spice").write_text("* schematic\n")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "not_run": []}))
    cells = cells_text(["ticab_input"], ["ticab_bias"])
    cases = {"gain": CORNERS, "loop": CORNERS, "step": CORNERS, "psrr": CORNERS, "system": CORNERS,
             "trim": [f"{corner}_sample_{seed}" for corner in CORNERS for seed in (1, 2)], "bias": ["tt_ramp_us_1"]}
    for bench, names in cases.items():
        for name in names:
            (run / "spec" / bench / name).mkdir(parents=True)
            text = cells_text([], ["ticab_bias"]) if bench == "bias" else cells
            (run / "spec" / bench / name / "cells.spice").write_text(text)
    for corner in CORNERS:
        folder = run / "spec"
        write_gain(folder / "gain" / corner, [100.0 + k for k in range(9)], [0.5 + k * 0.5 for k in range(9)])
        write_loop(folder / "loop" / corner, [3e6] * 10 + [2e6] + [3e6] * 24)
        t = np.linspace(0, 45e-6, 451)
        inp = np.where((t >= 5e-6) & (t < 25e-6), 3.0, 2.0)
        write(folder / "step" / corner / "step", {"time": t, "v(out)": inp, "v(inp)": inp})
        freq = np.logspace(1, 6, 51)
        write_complex(folder / "psrr" / corner / "psrr", freq, {"v(out)": 1e-3 * (1 + 1j * freq / 1e3)})
        write_system(folder / "system" / corner, [32] * 10 + [48] * 10 + [40] * 10)
    for case in cases["trim"]:
        code = 30 + int(case[-1])
        (run / "spec" / "trim" / case / "curves.csv").write_text(
            "curve,x,offset_mv,code\n" + "".join(f"cm,{0.5 + k * 0.5},{0.1 * k - 0.4},{code}\n" for k in range(9))
            + "".join(f"temp,{t},{0.005 * (t - 27)},{code}\n" for t in (-40, 27, 85)))
    rows = [("Open-loop DC gain", "at least 80", "96", "dB", "ss_cold", "met on the schematic"),
            ("Offset after calibration", "at most 1", "0.5", "mV", "tt sample 2", "met on the schematic"),
            ("Offset over common mode", "at most 2", "0.4", "mV", "tt sample 1", "met on the schematic (stretch)"),
            ("Offset over temperature", "at most 1", "0.34", "mV", "tt sample 1", "met on the schematic"),
            ("Phase margin", "at least 45", "50", "deg", "tt", "met on the schematic"),
            ("Settling", "at most 8", "3", "us", "tt", "met on the schematic"),
            ("PSRR at 1 kHz", "at least 45", "60", "dB", "tt", "met on the schematic"),
            ("PSRR at 10 kHz", "at least 30", "40", "dB", "tt", "met on the schematic (stretch)"),
            ("Bias start-up", "at most 20", "1.1", "us", "tt ramp_us=1", "met on the schematic"),
            ("Model settling against transistors", "at most 15", "", "%", "", "not measured")]
    (run / "spec" / "table.md").write_text(TABLE_HEAD + "".join(
        f"| {about} | {limit} | {worst} | {unit} | {where} | | | {status} |\n" for about, limit, worst, unit, where, status in rows))
    values = VALUES + [(row, f"{c} sample {seed}", 0.4, "mV", "schematic")
                       for row in ("offset_cm", "offset_temp") for c in CORNERS for seed in (1, 2)] \
        + [("phase_margin", c, 50.0, "deg", "schematic") for c in CORNERS] \
        + [("settling", c, 3.0, "us", "schematic") for c in CORNERS] \
        + [("psrr_1k", c, 60.0, "dB", "schematic") for c in CORNERS] \
        + [("psrr_10k", c, 40.0, "dB", "schematic") for c in CORNERS] \
        + [("bias_startup", "tt ramp_us=1", 1.1, "us", "schematic")]
    write_mode_logs(run)
    if partial_values:
        values = [value for value in values if value[0] != "settling"]
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},{unit},{netlist}\n" for row, where, value, unit, netlist in values))


def write_mode_logs(run, recal=(114.5, 112.5), skip=()):
    """Logs of the pd bench at each corner, of the modes bench (power-down at each corner, requests at tt alone) and
    of the flow."""
    spec = run / "spec"
    logs = {}
    for k, corner in enumerate(CORNERS):
        logs[f"pd/{corner}"] = f"idd_pd_ua = {0.01 * (k + 1)}\nidvdd_pd_ua = 0.0001\nout_leak_na = {0.1 * (k + 1)}\n" \
                               f"wake_us = {1.8 + k}\n"
        for sample in (1, 2):
            logs[f"modes/{corner}_mode_1_sample_{sample}"] = f"mode = 1\nrecal_time_us = {145.5 + sample}\n"
    for sample, time in enumerate(recal, 1):
        logs[f"modes/tt_mode_2_sample_{sample}"] = f"mode = 2\nrecal_time_us = {time}\nexcursion_v = {2.4 + 0.05 * sample}\n"
    logs["flow/tt"] = "flow: done\nsetup_slack_ns = 796.3\npd_current_ua = 1.785\n"
    for name, text in logs.items():
        if name in skip:
            continue
        (spec / name).mkdir(parents=True, exist_ok=True)
        (spec / name / ("command.log" if name.startswith("flow") else "post.log")).write_text(text)


def write_core_run(core_run):
    (core_run / "netlists").mkdir(parents=True)
    (core_run / "netlists" / "ticab_input.spice").write_text("* extracted\n")
    (core_run / "report.json").write_text(json.dumps({"verdict": "PASS", "not_run": []}))
    for corner in CORNERS:
        (core_run / "spec" / "core" / corner).mkdir(parents=True)
        (core_run / "spec" / "core" / corner / "cells.spice").write_text(cells_text(["ticab_input"], []))
    (core_run / "spec" / "table.md").write_text(TABLE_HEAD + "| Core gain | at least 60 | 72 | dB | ss_cold | | | met |\n")
    (core_run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ncore_gain,tt,75.2,dB,layout\ncore_gain,ss_cold,72.1,dB,layout\n")


def write_analog_run(analog_run):
    (analog_run / "netlists").mkdir(parents=True)
    (analog_run / "netlists" / "ticab_analog.spice").write_text("* extracted\n")
    (analog_run / "report.json").write_text(json.dumps({"verdict": "PASS", "not_run": [],
                                                        "figures": {"ticab_analog.area_um2": 830265.4}}))
    for corner in CORNERS:
        (analog_run / "spec" / "loop" / corner).mkdir(parents=True)
        (analog_run / "spec" / "loop" / corner / "cells.spice").write_text(cells_text(["ticab_analog"], []))
    (analog_run / "spec" / "table.md").write_text(
        TABLE_HEAD + "| Phase margin of the drawn block | at least 45 | 49.5 | deg | ss_cold | | | met |\n")
    (analog_run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ndrawn_phase_margin,tt,54.5,deg,layout\ndrawn_phase_margin,ss_cold,49.5,deg,layout\n")


@pytest.fixture
def synthetic(tmp_path):
    write_run(tmp_path / "run")
    write_core_run(tmp_path / "core")
    write_analog_run(tmp_path / "analog")
    out = tmp_path / "doc"
    out.mkdir()
    (out / "ticab_input_layout.png").write_bytes(b"png")
    (out / "ticab_analog_layout.png").write_bytes(b"png")
    return tmp_path


def build(root, **changes):
    arguments = {"run": root / "run", "core_run": root / "core", "config": DATASHEET / "config.toml",
                 "core_config": DATASHEET / "core.toml", "readme": DATASHEET / "README.md",
                 "yield_path": DATASHEET / "yield.md", "out": root / "doc", "analog_run": root / "analog",
                 "analog_config": DATASHEET / "analog.toml", "lef": DATASHEET / "block.lef", "commit": "abc1234"}
    arguments.update(changes)
    return datasheet.build(**arguments)


def test_build_whole_datasheet(synthetic):
    from PIL import Image

    assert build(synthetic) == []
    text = (synthetic / "doc" / "datasheet.md").read_text()
    head = "\n".join(text.splitlines()[:3])
    assert "generated by `make datasheet`" in head and "abc1234" in head
    assert "| Open-loop DC gain | 80 dB or more | 98.0 | 96.0 | drawn leaves extracted | met |" in text
    assert "| Offset after calibration | 1 mV or less | 0.500 | 0.400 | drawn leaves extracted | met |" in text
    assert "| Bias start-up | 20 us or less | 1.10 |  | schematic | met |" in text
    assert "| Core gain | 60 dB or more | 75.2 | 72.1 | extracted | met |" in text
    assert 'In the Netlists column, "drawn leaves extracted" that ticab_input were simulated' in text
    assert "| ugf_hz | 8e+05 | 6e+05 |" in text
    assert "| ss_cold | 500 | 499 | 1.02 |" in text
    assert "1995.0 by 416.2 um (0.83 mm2)" in text
    assert "| Phase margin of the drawn block | 45 deg or more | 54.5 | 49.5 | extracted | met |" in text
    assert "| out | output | signal | met3 |" in text and "| vss | inout | ground | met4 |" in text
    assert "(ticab_analog_layout.png)" in text and "(ticab_input_layout.png)" in text
    for name in ("gain", "loop", "step", "powerup", "psrr", "offset", "offset_curves"):
        path = synthetic / "doc" / f"datasheet_{name}.png"
        assert f"(datasheet_{name}.png)" in text
        description = Image.open(path).text["Description"]
        assert "make datasheet" in description and "abc1234" in description and "extracted layout" in description


def test_build_without_model_names_it(synthetic):
    shutil.rmtree(synthetic / "run" / "spec" / "model")
    with pytest.raises(datasheet.Missing, match="model.*tt.*command.log"):
        build(synthetic)
    assert not (synthetic / "doc" / "datasheet.md").exists()


def test_build_without_yield_names_it(synthetic):
    with pytest.raises(datasheet.Missing, match="yield"):
        build(synthetic, yield_path=synthetic / "yield.md")


def test_build_partial_states_the_gaps(synthetic):
    shutil.rmtree(synthetic / "run" / "spec" / "model")
    left_out = build(synthetic, yield_path=synthetic / "yield.md", partial=True)
    assert len(left_out) == 2
    text = (synthetic / "doc" / "datasheet.md").read_text()
    assert "It is incomplete" in text.splitlines()[2]
    assert text.count("Not in this datasheet") == 2


def test_build_without_the_modes_logs(synthetic):
    shutil.rmtree(synthetic / "run" / "spec" / "modes")
    with pytest.raises(datasheet.Missing, match="recal_time_us"):
        build(synthetic)
    assert build(synthetic, partial=True) == ["the figures of the modes (the pd, modes and flow benches' logs)"]
    assert "the run holds no figures of the modes" in (synthetic / "doc" / "datasheet.md").read_text()


def test_build_row_without_values_fails(synthetic):
    shutil.rmtree(synthetic / "run")
    write_run(synthetic / "run", partial_values=True)
    with pytest.raises(datasheet.Missing, match="settling"):
        build(synthetic)


def test_build_row_unknown_to_config_fails(synthetic):
    table = synthetic / "run" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Phase margin |", "| Phase margin at ff |"))
    with pytest.raises(datasheet.Missing, match="Phase margin at ff"):
        build(synthetic)


def test_build_run_older_than_config_fails(synthetic, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((DATASHEET / "config.toml").read_text() + '\n[[spec]]\nname = "later"\nfigure = "gain.later_db"\nmin = 1\nabout = "Later row"\n')
    with pytest.raises(datasheet.Missing, match="later"):
        build(synthetic, config=config)


def test_build_partial_run_fails(synthetic):
    (synthetic / "run" / "report.json").write_text(json.dumps({"verdict": "OPEN", "not_run": ["loop"]}))
    with pytest.raises(datasheet.Missing, match="not a whole run"):
        build(synthetic)


def test_build_missing_layout_picture_fails(synthetic):
    (synthetic / "doc" / "ticab_input_layout.png").unlink()
    with pytest.raises(datasheet.Missing, match="ticab_input_layout.png"):
        build(synthetic)


def test_main_reports_missing_run(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "nothing"), "--commit", "abc1234", "--out", str(tmp_path)]) == 1
    assert "report.json" in capsys.readouterr().err


def test_logic_benches_name_no_analog_netlist(tmp_path):
    for bench, label in (("logic", "RTL in Icarus"), ("flow", "routed logic")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}")
        assert datasheet.row_netlists(tmp_path, bench, "tt", {"ticab_input"}) == label


def test_analog_bench_without_leaves_fails(tmp_path):
    folder = tmp_path / "spec" / "gain" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench gain")
    with pytest.raises(datasheet.Missing, match="no leaf cells"):
        datasheet.row_netlists(tmp_path, "gain", "tt", {"ticab_input"})


def test_offset_curves_of_every_sample(synthetic):
    found = datasheet.offset_curves(synthetic / "run", CORNERS)
    assert sorted(found) == sorted(CORNERS)
    assert len(found["tt"]) == 2
    assert found["tt"][0]["cm"][0] == (0.5, -0.4)
    assert found["tt"][0]["temp"][-1] == (85.0, pytest.approx(0.29))


def test_offset_curves_missing_fail(synthetic):
    (synthetic / "run" / "spec" / "trim" / "tt_sample_1" / "curves.csv").unlink()
    with pytest.raises(FileNotFoundError):
        datasheet.offset_curves(synthetic / "run", CORNERS)
    shutil.rmtree(synthetic / "run" / "spec" / "trim")
    with pytest.raises(datasheet.Missing, match="curves"):
        datasheet.offset_curves(synthetic / "run", CORNERS)


# Modes
@pytest.mark.parametrize("recal", [(114.5, 112.5), (112.5, 114.5)])
def test_modes_worst_of_samples_in_either_order(tmp_path, recal):
    write_mode_logs(tmp_path, recal=recal)
    table, logic = datasheet.read_modes(tmp_path, CORNERS)
    cells = {(mode, title): values for mode, title, unit, values in table}
    assert cells[("Recalibration", "From a cal_req edge to cal_done")] == {"tt": 114.5}
    assert cells[("Power-down", "Current from vdd")] == pytest.approx({"tt": 0.01, "ss_cold": 0.02})
    assert cells[("Power-down", "From pd falling to cal_done, after a new search")] == {"tt": 147.5, "ss_cold": 147.5}
    assert logic == pytest.approx(1.785)


def test_modes_table_leaves_a_corner_without_runs_empty(tmp_path):
    write_mode_logs(tmp_path)
    text = datasheet.modes_text(*datasheet.read_modes(tmp_path, CORNERS), CORNERS)
    assert "| Recalibration | From a cal_req edge to cal_done | us | 114.5 |  |" in text
    assert f"{datasheet.number(1.785)} uA from dvdd" in text and datasheet.number(1.785).startswith("1.7")


@pytest.mark.parametrize("skip, message", [(("flow/tt",), "flow"), (("pd/tt", "pd/ss_cold"), "idd_pd_ua")])
def test_modes_missing_log_fails(tmp_path, skip, message):
    write_mode_logs(tmp_path, skip=skip)
    with pytest.raises(datasheet.Missing, match=message):
        datasheet.read_modes(tmp_path, CORNERS)


def test_modes_garbled_log_fails(tmp_path):
    write_mode_logs(tmp_path)
    (tmp_path / "spec" / "pd" / "tt" / "post.log").write_text("idd_pd_ua = 0.0x1\n")
    with pytest.raises(datasheet.Missing, match="cannot read"):
        datasheet.read_modes(tmp_path, CORNERS)


def test_modes_log_without_its_figure_fails(tmp_path):
    write_mode_logs(tmp_path)
    (tmp_path / "spec" / "pd" / "tt" / "post.log").write_text("wake_us = 1.8\n")
    with pytest.raises(datasheet.Missing, match="no idd_pd_ua"):
        datasheet.read_modes(tmp_path, CORNERS)


def test_lef_pins_and_size():
    block, size, pins = datasheet.read_lef(DATASHEET / "block.lef")
    assert block == "ticab_analog" and size == (1995.015, 416.17)
    assert pins == [("inp", "input", "signal", ["met3"]), ("out", "output", "signal", ["met3"]),
                    ("vss", "inout", "ground", ["met4"])]


@pytest.mark.parametrize("old, new, message", [
    ("    DIRECTION OUTPUT ;\n", "", "pin out has no direction"),
    ("  SIZE 1995.015 BY 416.170 ;", "  SIZE 1995.015 416.170 ;", "cannot read the size"),
    ("  END vss\n", "", "pin vss is not ended"),
    ("MACRO ticab_analog", "MACRO", "not a LEF view"),
    ("  PIN out\n", "", "DIRECTION outside a pin"),
])
def test_lef_garbled_fails(tmp_path, old, new, message):
    path = tmp_path / "block.lef"
    text = (DATASHEET / "block.lef").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet.Missing, match=message):
        datasheet.read_lef(path)


def test_build_without_the_lef_fails(synthetic):
    with pytest.raises(datasheet.Missing, match="cannot read the LEF view"):
        build(synthetic, lef=synthetic / "absent.lef")


def test_build_without_the_block_picture_fails(synthetic):
    (synthetic / "doc" / "ticab_analog_layout.png").unlink()
    with pytest.raises(datasheet.Missing, match="ticab_analog_layout.png is missing"):
        build(synthetic)
