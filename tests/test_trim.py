"""Tests of the trim DAC figures."""

import math

import pytest

from ticab import search, trim

STEP = 0.45


class FakeDac:
    """Offset that falls by one step a code, with extra width given to chosen steps.

    widths maps the code below a step to its width in units of STEP, so {31: 1.5} makes
    the step from 31 to 32 one and a half units wide.
    """

    def __init__(self, offset, widths=None):
        self.offset, self.widths = offset, widths or {}
        self.calls = []

    def level(self, code):
        return self.offset - STEP * sum(self.widths.get(lower, 1.0) for lower in range(code))

    def decide(self, code):
        return self.level(code) + STEP / 2 > 0

    def offset_mv(self, code, vcm=None):
        self.calls.append(code)
        return self.level(code)

    def over_temperature(self, code, known=None):
        # Every offset 5 % smaller from -40 to 85 C, plus 1 mV that does not move
        offsets = {}
        for temp in trim.CURVE_TEMPERATURES:
            scale = 1 - 0.0004 * (temp - 27)
            offsets[temp] = {"code": self.level(code) * scale + 1}
            if temp in trim.TEMPERATURES:
                offsets[temp].update({0: self.level(0) * scale + 1, trim.TOP: self.level(trim.TOP) * scale + 1})
        return offsets

    def gm_ratio(self, code):
        return 1.5


def offsets_of(dac):
    return trim.transfer(dac.offset_mv, range(64))


# Carry and cell widths

def test_carry_error_of_a_wide_major_carry():
    dac = FakeDac(10.0, {31: 1.6})
    offsets = offsets_of(dac)

    # The wide carry also stretches the end-to-end step
    step = trim.nominal_step(offsets)
    assert step == pytest.approx(STEP * 63.6 / 63)
    errors = trim.carry_errors(offsets, trim.CARRIES, step)
    assert errors[31] == pytest.approx(1.6 * 63 / 63.6 - 1)
    assert errors[15] == pytest.approx(63 / 63.6 - 1)
    assert trim.worst_error(errors) == (31, pytest.approx(0.5849, abs=1e-4))


def test_narrow_carry_is_a_positive_error():
    offsets = offsets_of(FakeDac(0.0, {47: 0.7}))
    step = trim.nominal_step(offsets)
    errors = trim.carry_errors(offsets, trim.CARRIES, step)
    assert errors[47] == pytest.approx(0.7 * 63 / 62.7 - 1)
    assert trim.worst_error(errors) == (47, pytest.approx(0.2967, abs=1e-4))


@pytest.mark.parametrize("first, second", [(7, 55), (55, 7)])
def test_worst_carry_in_either_order(first, second):
    offsets = offsets_of(FakeDac(5.0, {first: 1.3, second: 0.6}))
    step = trim.nominal_step(offsets)
    code, error = trim.worst_error(trim.carry_errors(offsets, trim.CARRIES, step))
    assert code == second
    assert error == pytest.approx(1 - 0.6 * 63 / 62.9)


def test_cell_of_the_found_code():
    offsets = offsets_of(FakeDac(0.0, {31: 1.5}))
    step = trim.nominal_step(offsets)
    assert trim.cell_steps(offsets, 31, step) == pytest.approx(1.5 * 63 / 63.5)
    assert trim.cell_steps(offsets, 30, step) == pytest.approx(63 / 63.5)


def test_cell_of_the_top_code_is_the_step_below():
    offsets = offsets_of(FakeDac(0.0, {62: 2.0}))
    step = trim.nominal_step(offsets)
    assert trim.cell_steps(offsets, 63, step) == pytest.approx(2.0 * 63 / 64)


def test_carries_cover_the_major_ones():
    assert {7, 15, 31, 47, 55} <= set(trim.CARRIES)
    assert all((code + 1) % 4 == 0 for code in trim.CARRIES)


# Missing and bad values

def test_missing_offset_fails():
    offsets = offsets_of(FakeDac(1.0))
    del offsets[32]
    with pytest.raises(ValueError, match="no offset at code 32"):
        trim.carry_errors(offsets, trim.CARRIES, STEP)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.1"])
def test_bad_offset_fails(bad):
    offsets = offsets_of(FakeDac(1.0))
    offsets[16] = bad
    with pytest.raises(ValueError, match="code 16"):
        trim.carry_errors(offsets, trim.CARRIES, STEP)


def test_rising_offset_fails():
    offsets = {0: -1.0, 63: 1.0}
    with pytest.raises(ValueError, match="does not fall"):
        trim.nominal_step(offsets)


@pytest.mark.parametrize("step", [0.0, -STEP, math.nan])
def test_bad_step_fails(step):
    with pytest.raises(ValueError, match="step"):
        trim.cell_steps(offsets_of(FakeDac(1.0)), 10, step)


def test_non_finite_error_fails():
    with pytest.raises(ValueError, match="code 7"):
        trim.worst_error({3: 0.1, 7: math.nan})
    with pytest.raises(ValueError):
        trim.worst_error({})


def test_code_outside_the_range_fails():
    with pytest.raises(ValueError, match="outside"):
        trim.transfer(FakeDac(1.0).offset_mv, [64])


# Whole sample

def test_run_reports_the_wide_cell_of_the_found_code():
    # An offset just inside the wide cell of code 31 leaves more than half a step
    dac = FakeDac(31.9 * STEP, {31: 1.8})
    figures = trim.run(dac, 5.0, trim.CARRIES)
    step = STEP * 63.8 / 63
    assert figures["code"] == 31
    assert figures["code"] == search.sar_search(dac.decide)
    assert figures["offset_mv"] == pytest.approx(0.9 * STEP)
    assert figures["step_mv"] == pytest.approx(step)
    assert figures["range_mv"] == pytest.approx(63 * step / 2)
    assert figures["cell_steps"] == pytest.approx(1.8 * STEP / step)
    assert figures["carry_error_steps"] == pytest.approx(1.8 * STEP / step - 1)
    assert figures["carry_code"] == 31


def test_run_measures_each_code_once_before_the_common_mode_sweep():
    dac = FakeDac(20.2 * STEP)
    trim.run(dac, 5.0, trim.CARRIES)
    measured = dac.calls[:-(trim.CM_POINTS - 1)]
    assert len(measured) == len(set(measured))
    assert {0, 63, 20, 21} | set(trim.CARRIES) <= set(measured)


def test_run_without_carries_measures_the_ends_and_the_code_only():
    dac = FakeDac(20.2 * STEP, {31: 1.8})
    figures = trim.run(dac, 5.0)
    assert sorted(dac.calls[:-(trim.CM_POINTS - 1)]) == [0, 20, 63]
    assert figures["code"] == 20
    assert not {"cell_steps", "carry_error_steps", "carry_code"} & set(figures)


@pytest.mark.parametrize("given, expected", [(None, ()), ("0", ()), ("1", trim.CARRIES), ("1.0", trim.CARRIES)])
def test_carries_asked(monkeypatch, given, expected):
    if given is None:
        monkeypatch.delenv("SIGNOFF_CARRIES", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CARRIES", given)
    assert trim.carries_asked() == expected


@pytest.mark.parametrize("bad", ["2", "0.5", "yes", "", "nan"])
def test_carries_asked_garbled_fails(monkeypatch, bad):
    monkeypatch.setenv("SIGNOFF_CARRIES", bad)
    with pytest.raises(SystemExit):
        trim.carries_asked()


# Pair devices in a netlist

SCHEMATIC = """* ticab_input schematic
.subckt ticab_input inp_i inn_i ntop_l ntop_r pbot_l pbot_r ib_ntail ib_ptail vdd vss
XMP1 pbot_r inp_i tp vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=80 nf=8
+ ad=1 as=1
XMP2 pbot_l inn_i tp vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=80 nf=8
XMN1 ntop_r
+ inp_i tn vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=16 nf=4
XMN2 ntop_l inn_i tn vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=16 nf=4
.ends
.subckt ticab_other inp_i out vdd vss
XMN9 out inp_i vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1
.ends
"""

EXTRACTED = """.subckt ticab_input inp_i inn_i ntop_l ntop_r pbot_l pbot_r ib_ntail ib_ptail vdd vss
X0 ntop_r inp_i tn vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=2
X1 tn inp_i ntop_r vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X2 pbot_r inp_i tp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X4 ntop_l inn_i tn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
.ends
"""


def test_pair_devices_of_the_schematic():
    assert trim.pair_devices(SCHEMATIC) == {"nfet": ["xmn1"], "pfet": ["xmp1"]}


def test_pair_devices_of_the_extraction_are_fingers():
    assert trim.pair_devices(EXTRACTED) == {"nfet": ["x0", "x1"], "pfet": ["x2"]}


def test_pair_devices_missing_fails():
    with pytest.raises(ValueError, match="no NMOS or no PMOS"):
        trim.pair_devices(SCHEMATIC.replace("ticab_input", "ticab_elsewhere"))
    with pytest.raises(ValueError, match="no NMOS or no PMOS"):
        trim.pair_devices(EXTRACTED.replace("X2 pbot_r inp_i", "X2 pbot_r inn_i"))


TOP_CELL = """* ticab_analog, extracted by Magic
.subckt ticab_analog inp inn out cmp vdd dvdd vss
X22 xinsw_vmid search_h inp_i vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X58 xcore_ntop_r inp_i xcore_xinput_tn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
X86 pbot_r inp_i xcore_xinput_tp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X87 pbot_l inn_i xcore_xinput_tp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
.ends
"""


def test_pair_place_of_the_leaves_and_of_the_flat_top():
    assert trim.pair_place(EXTRACTED) == ("ticab_input", trim.PAIR)
    assert trim.pair_place(TOP_CELL) == ("ticab_analog", "x1")
    assert trim.pair_devices(TOP_CELL, "ticab_analog") == {"nfet": ["x58"], "pfet": ["x86"]}


def test_deck_leaves_out_the_project_netlists_for_the_top_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    leaves = trim.write_deck(tmp_path, 5.0, 1.8).read_text()
    assert "netlist/ticab_analog.spice" in leaves and "netlist/ticab_core.spice" in leaves
    top = trim.write_deck(tmp_path, 5.0, 1.8, top=True).read_text()
    assert "netlist/" not in top and ".include cells.spice" in top

# Drift over temperature

def test_drift_of_a_straight_line():
    temps = [-40.0, 27.0, 85.0]
    assert trim.drift_pct(temps, [10 * (1 + 0.001 * (t - 27)) for t in temps]) == pytest.approx(12.5)
    assert trim.drift_pct(temps, [-10 * (1 - 0.0006 * (t - 27)) for t in temps]) == pytest.approx(-7.5)


@pytest.mark.parametrize("values", [[1.0, math.nan, 1.0], [1.0, 1.0], [1.0, None, 2.0]])
def test_drift_of_bad_values_fails(values):
    with pytest.raises(ValueError):
        trim.drift_pct([-40.0, 27.0, 85.0], values)


def test_drift_through_zero_fails():
    with pytest.raises(ValueError, match="zero"):
        trim.drift_pct([-40.0, 27.0, 85.0], [-67.0, 0.0, 58.0])


def test_untrimmed_drift_in_mv():
    figures = trim.temperature_figures(temperature_offsets([0.1, 0.1, 0.1]))
    assert figures["untrimmed_drift_mv"] == pytest.approx(0.3, abs=0.01)


def temperature_offsets(found):
    """Step 0.5 mV falling 8 % over the range, untrimmed 6 mV rising 5 %, the found code's offsets given."""
    offsets = {}
    for temp, value in zip(trim.TEMPERATURES, found):
        step = 0.5 * (1 - 0.08 * (temp - 27) / 125)
        middle = 6.0 * (1 + 0.05 * (temp - 27) / 125)
        offsets[temp] = {0: middle + 31.5 * step, trim.TOP: middle - 31.5 * step, "code": value}
    return offsets


@pytest.mark.parametrize("found, worst", [([0.9, 0.1, -0.3], 0.9), ([-0.3, 0.1, -0.95], 0.95)])
def test_temperature_figures(found, worst):
    figures = trim.temperature_figures(temperature_offsets(found))
    assert figures["offset_temp_mv"] == pytest.approx(worst)
    assert figures["step_drift_pct"] == pytest.approx(-8.0, abs=0.3)
    assert figures["untrimmed_drift_pct"] == pytest.approx(5.0, abs=0.2)
    assert figures["untrimmed_mv"] == pytest.approx(6.0)


def test_temperature_figures_missing_code_fails():
    offsets = temperature_offsets([0.1, 0.1, 0.1])
    del offsets[85.0]["code"]
    with pytest.raises(ValueError, match="code"):
        trim.temperature_figures(offsets)


class SlopedDac(FakeDac):
    """Offset that grows towards the low common-mode end three times faster than towards the high end."""

    def offset_mv(self, code, vcm=None):
        base = super().offset_mv(code)
        if vcm is None:
            return base
        return base + (0.3 if vcm < 2.5 else 0.1) * (vcm - 2.5)


def test_run_reports_each_common_mode_end_and_the_new_figures():
    dac = SlopedDac(20.0 * STEP)
    figures = trim.run(dac, 5.0)
    assert figures["code"] == 20
    assert figures["offset_low_mv"] == pytest.approx(abs(-0.6))
    assert figures["offset_high_mv"] == pytest.approx(0.2)
    assert figures["offset_cm_mv"] == pytest.approx(0.6)
    assert figures["gm_ratio"] == 1.5
    assert figures["offset_temp_mv"] == pytest.approx(1.0)
    assert figures["step_drift_pct"] == pytest.approx(-5.0, abs=0.1)


def test_temperature_figures_take_the_worst_over_the_curve():
    offsets = temperature_offsets([0.1, 0.2, 0.1])
    offsets[50.0] = {"code": -0.7}
    offsets[-15.0] = {"code": 0.4}
    figures = trim.temperature_figures(offsets)
    assert figures["offset_temp_mv"] == pytest.approx(0.7)
    assert figures["step_drift_pct"] == pytest.approx(-8.0, abs=0.3)


def test_temperature_figures_need_two_fit_temperatures():
    offsets = temperature_offsets([0.1, 0.2, 0.1])
    for temp in (27.0, 85.0):
        offsets[temp] = {"code": offsets[temp]["code"]}
    with pytest.raises(ValueError, match="two temperatures"):
        trim.temperature_figures(offsets)


# Curves of the found code

def test_run_fills_the_curves_and_they_read_back(tmp_path):
    curves = {}
    figures = trim.run(SlopedDac(20.0 * STEP), 5.0, curves=curves)
    assert [x for x, _ in curves["cm"]][0] == pytest.approx(0.5)
    assert curves["cm"][0][1] == pytest.approx(-0.6)
    assert [x for x, _ in curves["temp"]] == list(trim.CURVE_TEMPERATURES)
    path = tmp_path / "curves.csv"
    trim.write_curves(path, figures["code"], curves)
    read, code = trim.read_curves(path)
    assert code == 20
    assert read["cm"][-1] == pytest.approx((4.5, 0.2))
    assert len(read["temp"]) == len(trim.CURVE_TEMPERATURES)


def test_curves_missing_or_garbled_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim.read_curves(tmp_path / "none.csv")
    path = tmp_path / "curves.csv"
    path.write_text("curve,x,offset_mv,code\ncm,0.5,abc,20\n")
    with pytest.raises(ValueError, match="cannot read"):
        trim.read_curves(path)
    path.write_text("curve,x,offset_mv,code\ncm,0.5,0.1,20\n")
    with pytest.raises(ValueError, match="missing"):
        trim.read_curves(path)
    with pytest.raises(ValueError, match="no temp curve"):
        trim.write_curves(path, 20, {"cm": [(0.5, 0.1)]})


class FakeSpice:
    """Records commands; offset 0.01 mV a degree from 27 C plus 1 mV for each step below code 63."""

    def __init__(self):
        self.commands, self.code, self.temp = [], 0, 27.0

    def command(self, line):
        self.commands.append(line)
        words = line.replace("=", " = ").split()
        if words[0] == "alter" and words[1].startswith("vt"):
            bit = int(words[1][2:])
            self.code = (self.code & ~(1 << bit)) | ((float(words[-1]) > 0) << bit)
        elif words[0] == "option" and words[1] == "temp":
            self.temp = float(words[-1])

    def value(self, name):
        if name == "v(out)":
            return 2.5 + 1e-5 * (self.temp - 27.0) + 1e-3 * (trim.TOP - self.code)
        if name == "v(inp)":
            return 2.5
        if name == "gm_device":
            return 1e-4
        raise KeyError(name)


def test_over_temperature_takes_the_corners_own_offsets_as_given():
    spice = FakeSpice()
    offsets = trim.Trim(spice, 5.0, 1.8, temp=85.0).over_temperature(20, {"code": 7.0, 0: 8.0, trim.TOP: 9.0})
    assert offsets[85.0] == {"code": 7.0, 0: 8.0, trim.TOP: 9.0}
    assert offsets[-40.0]["code"] == pytest.approx(-0.67 + 43) and offsets[-40.0][0] == pytest.approx(-0.67 + 63)
    assert offsets[50.0] == {"code": pytest.approx(0.23 + 43)}
    # eight operating points: the code at five other temperatures and codes 0 and 63 at two
    assert spice.commands.count("op") == 9
    assert "option temp=85.0" not in spice.commands[:-1] and spice.commands[-1] == "option temp=85.0"


def test_over_temperature_without_known_offsets_simulates_every_point():
    spice = FakeSpice()
    offsets = trim.Trim(spice, 5.0, 1.8, temp=27.0).over_temperature(20)
    assert spice.commands.count("op") == len(trim.CURVE_TEMPERATURES) + 2 * len(trim.TEMPERATURES)
    assert offsets[27.0]["code"] == pytest.approx(43)


def test_gm_ratio_reads_the_last_operating_point_again():
    spice = FakeSpice()
    blocks = trim.Trim(spice, 5.0, 1.8, pair={"nfet": ["x0"], "pfet": ["x2"]})
    blocks.offset_mv(20)
    assert blocks.gm_ratio(20) == pytest.approx(1.0)
    assert spice.commands.count("op") == 1
    blocks.gm_ratio(21)
    assert spice.commands.count("op") == 2


def test_gm_ratio_after_the_temperature_loop_simulates_again():
    spice = FakeSpice()
    blocks = trim.Trim(spice, 5.0, 1.8, temp=27.0, pair={"nfet": ["x0"], "pfet": ["x2"]})
    blocks.over_temperature(20)
    before = spice.commands.count("op")
    blocks.gm_ratio(20)
    assert spice.commands.count("op") == before + 1
