"""Tests of the model fit and of the Verilog-A model itself."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from ticab import measure, model

CASES = Path(__file__).parent / "cases"
VDD = 5.0


def synthetic_offsets(vos, step, errors):
    """Offsets in mV at every code from a known offset, step and group errors, as ticab_trimdac adds them."""
    units = np.array([count for _, count in model.GROUPS], float)
    weights = units * (1 + np.asarray(errors)) * step / 2
    return {code: (vos - float(model.steering(code) @ weights)) * 1e3 for code in range(64)}


# Decoding of the trim code

@pytest.mark.parametrize("code", range(64))
def test_steered_units_follow_the_code(code):
    units = np.array([count for _, count in model.GROUPS])
    assert model.steering(code) @ units == 2 * code - 63


def test_segments_are_a_thermometer_of_the_upper_bits():
    assert list(model.steering(8)) == [-1, -1, -1, 1, -1, -1, -1, -1, -1, -1]
    assert list(model.steering(7)) == [1, 1, 1, -1, -1, -1, -1, -1, -1, -1]
    assert list(model.steering(41)) == [1, -1, -1, 1, 1, 1, 1, 1, -1, -1]


# Offset, step and group errors

def test_group_errors_are_recovered():
    errors = [0.02, -0.01, 0.005, 0.01, -0.02, 0.0, 0.015, -0.005, 0.03, -0.01]
    fitted = model.fit_groups(synthetic_offsets(1.3e-3, 0.46e-3, errors))
    assert fitted["vos"] == pytest.approx(1.3e-3, rel=1e-6)
    assert fitted["step"] == pytest.approx(0.46e-3 * (1 + np.dot(errors, [1, 2, 4] + [8] * 7) / 63), rel=1e-6)
    scale = 0.46e-3 / fitted["step"]
    for (name, _), error in zip(model.GROUPS, errors):
        assert fitted[f"error_{name}"] == pytest.approx((1 + error) * scale - 1, abs=1e-9)
    assert fitted["residual_mv"] < 1e-9


def test_rising_offsets_fail_the_group_fit():
    offsets = {code: -value for code, value in synthetic_offsets(0.0, 0.46e-3, [0.0] * 10).items()}
    with pytest.raises(model.ModelError, match="does not fall"):
        model.fit_groups(offsets)


def test_group_fit_needs_every_code():
    offsets = synthetic_offsets(0.0, 0.46e-3, [0.0] * 10)
    del offsets[17]
    with pytest.raises(model.ModelError, match="every code"):
        model.fit_groups(offsets)


def test_trim_step_and_middle_from_the_ends():
    fitted = model.fit_trim({0: 15.0, 32: 0.3, 63: -13.0})
    assert fitted["step"] == pytest.approx(28.0 / 63 * 1e-3)
    assert fitted["vos"] == pytest.approx(1.0e-3)
    assert fitted["range"] == pytest.approx(14.0e-3)


def test_trim_fit_without_the_top_code_fails():
    with pytest.raises(ValueError, match="code 63"):
        model.fit_trim({0: 15.0, 32: 0.3})


# Gain over common mode

def test_gain_knees_are_recovered():
    levels = model.cm_levels(VDD)
    gain = 110.0 + 20 * np.log10(model.roll_off(levels, VDD, 0.8, 0.5, 0.25))
    fitted = model.fit_gain(levels, gain, VDD)
    assert fitted["plateau_db"] == pytest.approx(110.0, abs=0.01)
    assert fitted["knee_low"] == pytest.approx(0.8, abs=0.005)
    assert fitted["knee_high"] == pytest.approx(0.5, abs=0.005)
    assert fitted["knee_width"] == pytest.approx(0.25, abs=0.005)


def test_roll_off_falls_at_the_rail_named():
    low, high = model.roll_off([0.5, 4.5], VDD, 0.8, 0.3, 0.2)
    assert low < high < 1


def test_garbled_gain_fails():
    with pytest.raises(model.ModelError, match="garbled"):
        model.fit_gain(model.cm_levels(VDD), [100.0] * 8 + [math.nan], VDD)


# Output stage

def test_output_currents_take_the_load_into_the_nmos():
    currents = model.output_currents([0.5, 2.5, 4.5], [60e-6, 120e-6, 194e-6], VDD)
    assert currents == pytest.approx([math.sqrt(60e-6 * 160e-6), 120e-6, math.sqrt(194e-6 * 94e-6)])


def test_output_device_without_current_fails():
    with pytest.raises(model.ModelError, match="no current"):
        model.output_currents([4.5], [0.0], VDD)


def test_quiescent_current_and_its_slope():
    levels = np.array(model.cm_levels(VDD))
    iq, slope = model.fit_iq(levels, 120e-6 * np.exp(0.07 * (levels - VDD / 2)), VDD)
    assert iq == pytest.approx(120e-6)
    assert slope == pytest.approx(0.07)


def test_on_resistance_of_each_device():
    high, low = VDD - 5.5e-3, 7.0e-3
    p, n = model.on_resistance((high, low), VDD)
    assert p == pytest.approx(5.5e-3 / ((high - VDD / 2) / 20e3))
    assert n == pytest.approx(7.0e-3 / ((VDD / 2 - low) / 20e3))


def test_swing_outside_the_supply_fails():
    with pytest.raises(model.ModelError, match="inside"):
        model.on_resistance((VDD + 0.01, 0.01), VDD)


def test_current_limit_where_out_moves():
    force = np.linspace(0, 10e-3, 11)
    out = np.where(force <= 3e-3, 2.5, 2.5 - (force - 3e-3) * 1e3)
    assert model.current_limit(force, out, 2.5, 0.5) == pytest.approx(3.5e-3)
    assert model.current_limit(force, 5 - out, 2.5, 0.5) == pytest.approx(3.5e-3)


def test_current_limit_never_reached_fails():
    with pytest.raises(model.ModelError, match="stays within"):
        model.current_limit(np.linspace(0, 1e-3, 5), np.full(5, 2.5), 2.5, 0.5)


def test_current_limit_moved_at_rest_fails():
    with pytest.raises(model.ModelError, match="already"):
        model.current_limit(np.linspace(0, 1e-3, 5), np.full(5, 1.0), 2.5, 0.5)


# Slew

@pytest.mark.parametrize("sign", [1, -1])
def test_slew_of_a_ramp(sign):
    t = np.linspace(0, 10e-6, 2001)
    out = 2.0 + sign * np.clip((t - 1e-6) * 0.6e6, 0, 1.0)
    assert model.slew_rate(t, out, 1e-6, 1.0) == pytest.approx(0.6e6, rel=1e-3)


def test_slew_that_never_arrives_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(model.ModelError, match="never reaches"):
        model.slew_rate(t, np.full(101, 2.0), 1e-6, 1.0)


# Loop gain

FIXED = {name: value for name, (value, _) in model.FIXED.items()}
FIXED.update(c1=2e-12, iq_out=120e-6, i_source_max=35e-3, i_sink_max=22e-3)


def test_small_signal_meets_the_dc_gain():
    p = dict(FIXED, gm1=74e-6, gm2=2.1e-3, r1=1e8)
    low = model.small_signal([1e-3], p)[0]
    assert abs(low) == pytest.approx(model.dc_gain(p), rel=1e-4)
    assert low.real > 0


def test_loop_fit_recovers_the_transconductances():
    p = dict(FIXED, gm1=74e-6, gm2=2.1e-3, r1=1.0)
    p["r1"] = 10 ** (110 / 20) / model.dc_gain(p)
    freq = np.logspace(0, 8, 161)
    fitted = model.fit_loop(freq, model.small_signal(freq, p), 110.0, FIXED)
    assert fitted["gm1"] == pytest.approx(74e-6, rel=1e-3)
    assert fitted["gm2"] == pytest.approx(2.1e-3, rel=1e-3)
    assert fitted["r1"] == pytest.approx(p["r1"], rel=1e-3)


def test_loop_fit_without_points_in_band_fails():
    freq = np.logspace(0, 2, 21)
    with pytest.raises(model.ModelError, match="points"):
        model.fit_loop(freq, 1e5 / (1 + 1j * freq), 100.0, FIXED)


# Agreement

def test_settle_error_in_both_directions():
    assert model.settle_error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert model.settle_error_pct(3.0, 2.5) == pytest.approx(20.0)


def test_settle_error_against_nothing_fails():
    with pytest.raises(model.ModelError):
        model.settle_error_pct(2.0, 0.0)
    with pytest.raises(model.ModelError):
        model.settle_error_pct(math.nan, 2.0)


# Decks

def test_model_replaces_the_transistors(tmp_path):
    text = model.model_deck(CASES / "model_swap.sp", tmp_path / "fit.spice", {"vdd": 5.0})
    assert f".include {tmp_path / 'fit.spice'}" in text
    assert "netlist/" not in text
    assert ".subckt ticab_normal" in text
    assert ".param vdd=5.0" in text


def test_deck_without_the_analog_netlist_fails(tmp_path):
    with pytest.raises(model.ModelError, match="does not include"):
        model.model_deck(CASES / "divider.sp", tmp_path / "fit.spice", {})


# The Verilog-A model in ngspice

NEEDED = [tool for tool in ("openvaf", "ngspice") if shutil.which(tool) is None]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if NEEDED:
        pytest.fail(f"{', '.join(NEEDED)} not installed")
    return model.compile_model(tmp_path_factory.mktemp("osdi"))


def operating_points(folder, osdi, params, codes, cal, dvdd=1.8):
    """One unity-gain buffer a code, each with its own control levels, in one operating point."""
    include = model.write_model(folder, params, "test")
    lines = ["* model codes", f".include {include}", f"vdd vdd 0 {VDD}", f"vdvdd dvdd 0 {dvdd}",
             f"vin inp 0 {VDD / 2}", f"vcal cal 0 {dvdd * cal}"]
    for index, code in enumerate(codes):
        bits = " ".join(f"t{index}_{k}" for k in range(6))
        lines += [f"vt{index}_{k} t{index}_{k} 0 {dvdd * ((code >> k) & 1)}" for k in range(6)]
        lines += [f"x{index} inp out{index} out{index} cmp{index} {bits} cal 0 cal 0 0 vdd dvdd 0 ticab_analog",
                  f"rl{index} out{index} mid 20k"]
    lines += [f"vmid mid 0 {VDD / 2}", ".control", "op",
              "print " + " ".join(f"v(out{i}) v(cmp{i})" for i in range(len(codes))), ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    (folder / "codes.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(line.replace(" ", "").split("=") for line in run.stdout.splitlines() if line.startswith("v("))
    return ([float(values[f"v(out{i})"]) for i in range(len(codes))],
            [float(values[f"v(cmp{i})"]) for i in range(len(codes))])


def test_model_offset_follows_its_unit_groups(compiled, tmp_path):
    errors = [0.03, -0.02, 0.01, 0.02, -0.01, 0.0, 0.015, -0.03, 0.01, 0.02]
    params = dict(FIXED, gm1=74e-6, gm2=2.1e-3, r1=1e8, slew_up=7.6e-6, slew_down=7.6e-6, i_bias=68e-6,
                  iq_slope=0.06, r_on_p=44.0, r_on_n=57.0, knee_low=0.8, knee_high=0.5, knee_width=0.28,
                  vos=2.0e-3, step=0.46e-3)
    params.update({f"error_{name}": error for (name, _), error in zip(model.GROUPS, errors)})
    codes = [0, 7, 8, 31, 32, 41, 63]
    outs, _ = operating_points(tmp_path, compiled, params, codes, cal=0)
    expected = synthetic_offsets(2.0e-3, 0.46e-3, errors)
    for code, out in zip(codes, outs):
        assert (out - VDD / 2) * 1e3 == pytest.approx(expected[code], abs=0.005)


def test_cmp_reads_the_sign_with_the_half_step(compiled, tmp_path):
    params = dict(FIXED, gm1=74e-6, gm2=2.1e-3, r1=1e8, slew_up=7.6e-6, slew_down=7.6e-6, i_bias=68e-6,
                  iq_slope=0.0, r_on_p=44.0, r_on_n=57.0, knee_low=0.8, knee_high=0.5, knee_width=0.28,
                  vos=0.1e-3, step=0.46e-3)
    params.update({f"error_{name}": 0.0 for name, _ in model.GROUPS})

    # With cal high the offset is vos - (code - 31.5) step + step / 2: positive at 32, negative at 33
    _, cmps = operating_points(tmp_path, compiled, params, [31, 32, 33], cal=1)
    assert cmps[0] > 1.7 and cmps[1] > 1.7 and cmps[2] < 0.1


def test_model_card_round_trip(tmp_path):
    params = dict(FIXED, gm1=74e-6, vos=-1.25e-3)
    assert model.read_card(model.write_model(tmp_path, params, "test")) == pytest.approx(params, rel=1e-7)


def test_garbled_model_card_fails(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(".model ticab_fit ticab gm1=7e-5 vos=abc\n")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_card(path)
    with pytest.raises(model.ModelError, match="missing"):
        model.read_card(tmp_path / "none.spice")


def test_quiescent_current_is_the_one_at_mid_supply():
    levels = np.array(model.cm_levels(VDD))
    currents = 120e-6 * np.exp(0.07 * (levels - VDD / 2))
    currents[0] *= 0.5
    iq, slope = model.fit_iq(levels, currents, VDD)
    assert iq == pytest.approx(120e-6)
    assert slope > 0.07


def test_quiescent_current_without_mid_supply_fails():
    with pytest.raises(model.ModelError, match="mid-supply"):
        model.fit_iq([0.5, 1.0, 4.5], [1e-4, 1e-4, 1e-4], VDD)


# Open-loop decide and the gate capacitance

def test_decide_window_ends_where_the_first_out_leaves_the_span():
    t = np.linspace(0, 8e-6, 801)
    fast = 2.5 + np.clip(t - 2e-6, 0, None) * 0.25e6
    slow = 2.5 - np.clip(t - 2e-6, 0, None) * 0.1e6
    assert model.decide_window(t, (fast, slow), 2e-6, 8e-6, 0.5) == pytest.approx(4e-6, abs=2e-8)
    assert model.decide_window(t, (slow, fast), 2e-6, 8e-6, 0.5) == pytest.approx(4e-6, abs=2e-8)
    assert model.decide_window(t, (slow,), 2e-6, 8e-6, 0.5) == pytest.approx(7e-6, abs=2e-8)


def test_decide_window_that_never_leaves_runs_to_the_end():
    t = np.linspace(0, 8e-6, 801)
    assert model.decide_window(t, (np.full(801, 2.5),), 2e-6, 8e-6, 0.5) == 8e-6


def test_decide_window_outside_the_record_fails():
    t = np.linspace(0, 8e-6, 801)
    with pytest.raises(model.ModelError, match="not inside"):
        model.decide_window(t, (np.full(801, 2.5),), 2e-6, 9e-6, 0.5)


def test_decide_window_of_a_jump_fails():
    t = np.linspace(0, 8e-6, 801)
    with pytest.raises(model.ModelError, match="within"):
        model.decide_window(t, (np.where(t > 2.01e-6, 4.0, 2.5),), 2e-6, 8e-6, 0.5)


def test_decide_area_of_a_ramp():
    t = np.linspace(0, 8e-6, 801)
    upper = 2.5 + np.clip(t - 2e-6, 0, None) * 0.1e6
    lower = 2.5 - np.clip(t - 2e-6, 0, None) * 0.1e6
    area = model.decide_area(t, upper, lower, 2e-6, 6e-6)
    assert area == pytest.approx(0.2e6 * (4e-6) ** 2 / 2, rel=1e-6)
    assert model.decide_area(t, lower, upper, 2e-6, 6e-6) == pytest.approx(-area)


def test_decide_area_of_garbled_out_fails():
    t = np.linspace(0, 8e-6, 801)
    broken = np.full(801, 2.5)
    broken[400] = math.nan
    with pytest.raises(ValueError):
        model.decide_area(t, broken, np.full(801, 2.5), 2e-6, 6e-6)


def test_trim_difference_follows_the_unit_groups():
    errors = [0.03, -0.02, 0.01, 0.02, -0.01, 0.0, 0.015, -0.03, 0.01, 0.02]
    params = {"step": 0.46e-3}
    params.update({f"error_{name}": error for (name, _), error in zip(model.GROUPS, errors)})
    offsets = synthetic_offsets(0.0, 0.46e-3, errors)
    assert model.trim_difference(params, 30, 34) * 1e3 == pytest.approx(offsets[30] - offsets[34], rel=1e-9)
    assert model.trim_difference(params, 34, 30) == pytest.approx(-model.trim_difference(params, 30, 34))
    assert model.trim_difference({"step": 0.46e-3}, 30, 34) == pytest.approx(4 * 0.46e-3)


def test_c1_of_an_area_inverse_to_it():
    assert model.fit_c1(lambda c1: 3e-18 / c1, 1.5e-6) == pytest.approx(2e-12, rel=1e-3)
    assert model.fit_c1(lambda c1: 3e-18 / c1, 0.5e-6) == pytest.approx(6e-12, rel=1e-3)


def test_c1_where_the_area_bends():
    # Area as c1 to the power -0.8: the answer is (k / target) to the power 1.25
    c1 = model.fit_c1(lambda c1: 1e-16 * c1 ** -0.8, 2e-6, tolerance=1e-5, iterations=100)
    assert c1 == pytest.approx((1e-16 / 2e-6) ** 1.25, rel=1e-3)


def test_c1_of_an_area_of_the_wrong_sign_fails():
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_c1(lambda c1: -3e-18 / c1, 1.5e-6)
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_c1(lambda c1: 3e-18 / c1, -1.5e-6)


def test_c1_that_does_not_settle_fails():
    # An area that grows with c1 drives every step further away
    with pytest.raises(model.ModelError, match="did not settle"):
        model.fit_c1(lambda c1: 1e-6 * (c1 / 1e-12), 1e-6, iterations=4)


# Search and the sense latch of the Verilog-A model

PARAMS = dict(FIXED, gm1=74e-6, gm2=2.1e-3, r1=1e8, slew_up=7.6e-6, slew_down=7.6e-6, i_bias=68e-6, iq_slope=0.0,
              r_on_p=44.0, r_on_n=57.0, knee_low=0.8, knee_high=0.5, knee_width=0.28, vos=0.1e-3, step=0.46e-3,
              tau_track=20e-9, tau_latch=40e-9)
PARAMS.update({f"error_{name}": 0.0 for name, _ in model.GROUPS})


def run_deck(folder, osdi, params, body, commands):
    """One model deck with its own sources, and the name = value lines that it prints."""
    folder.mkdir(parents=True, exist_ok=True)
    include = model.write_model(folder, params, "test")
    lines = ["* model test", f".include {include}", f"vdd vdd 0 {VDD}", "vdvdd dvdd 0 1.8"] + body
    lines += [".control"] + commands + [".endc", ".end"]
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    (folder / "test.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    values = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().isidentifier():
            values[name.strip()] = float(value.split()[0])
    return values


def buffer_out(folder, osdi, search, cal):
    body = ["vin inp 0 1.0", f"vcal cal 0 {1.8 * cal}", f"vsearch search 0 {1.8 * search}",
            "x1 inp out out cmp 0 0 0 0 0 dvdd cal 0 search 0 0 vdd dvdd 0 ticab_analog", "rl out mid 20k",
            f"vmid mid 0 {VDD / 2}"]
    return run_deck(folder, osdi, PARAMS, body, ["op", "let out_v = v(out)", "print out_v"])["out_v"]


def test_search_holds_the_input_at_mid_supply(compiled, tmp_path):
    # Track: cal low and search high, so out follows mid-supply and not inp at 1 V
    assert buffer_out(tmp_path / "normal", compiled, search=0, cal=0) == pytest.approx(1.0, abs=0.01)
    assert buffer_out(tmp_path / "track", compiled, search=1, cal=0) == pytest.approx(VDD / 2, abs=0.01)


def latch_run(folder, osdi, above_v, tau_latch=40e-9):
    """cmp with out forced at mid-supply plus above_v, strobe high from 1 to 3 us; out drops 0.5 V below
    mid-supply at 2 us, and cal falls at 4 us."""
    mid = VDD / 2
    body = [f"vout out 0 pwl(0 {mid + above_v} 2u {mid + above_v} 2.001u {mid - 0.5})",
            f"vin inp 0 {mid}", "vcal cal 0 pwl(0 1.8 4u 1.8 4.001u 0)", "vstrobe strobe 0 pwl(0 0 1u 0 1.001u 1.8 3u 1.8 3.001u 0)",
            "x1 inp out out cmp 0 0 0 0 0 dvdd cal 0 cal strobe 0 vdd dvdd 0 ticab_analog"]
    commands = ["tran 1n 5u 0 1n", "meas tran edge_v find v(cmp) at=0.999u", "meas tran hold_v find v(cmp) at=2.9u",
                "meas tran released_v find v(cmp) at=3.5u", "meas tran idle_v find v(cmp) at=4.9u",
                "meas tran full_s when v(cmp)=1.62 rise=1", "meas tran low_s when v(cmp)=0.18 fall=1"]
    return run_deck(folder, osdi, dict(PARAMS, tau_latch=tau_latch), body, commands)


def regeneration_time(start, tau, full=0.8):
    """Time for the latch state to grow from start to full, from its equation."""
    def rate(t, x):
        return (np.tanh(3 * x) - x) / (2 * tau)

    def reached(t, x):
        return x[0] - full

    reached.terminal = True
    return solve_ivp(rate, (0, 1e-5), [start], events=reached, rtol=1e-9, atol=1e-12).t_events[0][0]


@pytest.mark.parametrize("tau", [40e-9, 80e-9])
def test_latch_regenerates_a_small_sense_level(compiled, tmp_path, tau):
    # 0.1 mV above mid-supply leaves cmp within 1 % of half of dvdd while strobe is low
    values = latch_run(tmp_path, compiled, 0.1e-3, tau)
    start = np.tanh(0.1e-3 / PARAMS["v_sense"])
    assert values["edge_v"] == pytest.approx(0.9 * (1 + start), abs=1e-3)
    assert values["full_s"] - 1e-6 == pytest.approx(regeneration_time(start, tau), rel=0.1)
    assert values["hold_v"] > 1.75
    assert values["released_v"] < 0.05
    assert values["idle_v"] < 0.05


def test_latch_regenerates_low_below_mid_supply(compiled, tmp_path):
    values = latch_run(tmp_path, compiled, -0.1e-3)
    start = np.tanh(0.1e-3 / PARAMS["v_sense"])
    assert values["low_s"] - 1e-6 == pytest.approx(regeneration_time(start, 40e-9), rel=0.1)
    assert values["hold_v"] < 0.05


# Power-down and wake

def synthetic_wake(fall=1e-6, tau=0.3e-6, kick=10e-3, end=10e-6):
    """pd falling at fall, and out settling onto inp from kick above it with time constant tau."""
    t = np.linspace(0, end, 10001)
    pd = np.where(t < fall, 1.8, 0.0)
    inp = np.full(t.shape, 3.0)
    out = inp + np.where(t < fall, 0.0, kick * np.exp(-(t - fall) / tau))
    return t, out, inp, pd


def test_wake_time_of_a_known_settling():
    t, out, inp, pd = synthetic_wake()
    assert model.wake_time(t, out, inp, pd, 1.8) == pytest.approx(0.3e-6 * math.log(5), rel=2e-3)
    t, out, inp, pd = synthetic_wake(tau=0.6e-6)
    assert model.wake_time(t, out, inp, pd, 1.8) == pytest.approx(0.6e-6 * math.log(5), rel=2e-3)


def test_wake_time_below_inp():
    t, out, inp, pd = synthetic_wake(kick=-10e-3)
    assert model.wake_time(t, out, inp, pd, 1.8) == pytest.approx(0.3e-6 * math.log(5), rel=2e-3)


def test_wake_time_counts_from_the_falling_edge():
    t, out, inp, pd = synthetic_wake(fall=2e-6)
    pd = np.where(t < 0.5e-6, 0.0, pd)
    assert model.wake_time(t, out, inp, pd, 1.8) == pytest.approx(0.3e-6 * math.log(5), rel=2e-3)


def test_wake_without_one_falling_edge_fails():
    t, out, inp, pd = synthetic_wake()
    with pytest.raises(model.ModelError, match="0 times"):
        model.wake_time(t, out, inp, np.full(t.shape, 1.8), 1.8)
    with pytest.raises(model.ModelError, match="2 times"):
        model.wake_time(t, out, inp, np.where((t > 4e-6) & (t < 5e-6), 1.8, pd), 1.8)


def test_wake_that_never_settles_fails():
    t, out, inp, pd = synthetic_wake(tau=20e-6)
    with pytest.raises(ValueError, match="not settled"):
        model.wake_time(t, out, inp, pd, 1.8)


def test_garbled_wake_fails():
    t, out, inp, pd = synthetic_wake()
    out[5000] = math.nan
    with pytest.raises(ValueError):
        model.wake_time(t, out, inp, pd, 1.8)
    with pytest.raises(ValueError):
        model.wake_time(t, out[:-1], inp, pd, 1.8)


def supply_record(fall=1e-6, delay=0.4e-6, leak=10e-9, awake=190e-6):
    """Supply current that leaks until delay after pd falls, then ramps to awake over 100 ns."""
    t = np.linspace(0, 5e-6, 5001)
    pd = np.where(t < fall, 1.8, 0.0)
    supply = leak + (awake - leak) * np.clip((t - fall - delay) / 100e-9, 0, 1)
    return t, supply, pd


def test_start_time_at_the_level():
    t, supply, pd = supply_record()
    assert model.start_time(t, supply, pd, 1.8, 95e-6) == pytest.approx(0.45e-6, abs=2e-9)
    assert model.start_time(t, supply, pd, 1.8, 19e-6) == pytest.approx(0.41e-6, abs=2e-9)
    t, supply, pd = supply_record(delay=0.8e-6)
    assert model.start_time(t, supply, pd, 1.8, 95e-6) == pytest.approx(0.85e-6, abs=2e-9)


def test_start_time_skips_the_spike_of_the_level_shifters():
    t, supply, pd = supply_record()
    supply = np.where((t > 1.0e-6) & (t < 1.01e-6), 400e-6, supply)
    assert model.start_time(t, supply, pd, 1.8, 95e-6) == pytest.approx(0.45e-6, abs=2e-9)


def test_start_time_through_an_overshoot():
    t, supply, pd = supply_record()
    supply = supply + np.where((t > 1.5e-6) & (t < 1.7e-6), 300e-6, 0.0)
    assert model.start_time(t, supply, pd, 1.8, 95e-6) == pytest.approx(0.45e-6, abs=2e-9)


def test_start_time_of_a_supply_already_up_fails():
    t, supply, pd = supply_record()
    with pytest.raises(model.ModelError, match="already"):
        model.start_time(t, np.full(t.shape, 190e-6), pd, 1.8, 95e-6)


def test_start_time_of_a_bias_that_never_starts_fails():
    t, supply, pd = supply_record()
    with pytest.raises(model.ModelError, match="never started"):
        model.start_time(t, np.full(t.shape, 10e-9), pd, 1.8, 95e-6)
    with pytest.raises(model.ModelError, match="never started"):
        model.start_time(t, np.where((t > 1.0e-6) & (t < 1.01e-6), 400e-6, 10e-9), pd, 1.8, 95e-6)


def leak_points(r_p, r_n, low=2e-9, high=VDD - 3e-9):
    """Current into out from the circuit at a point near each rail, from known leakage resistances."""
    return [(out, (VDD - out) / r_p - out / r_n) for out in (low, high)]


def test_off_resistances_are_recovered():
    low, high = leak_points(60e9, 180e9)
    assert model.off_resistances(VDD, low, high) == pytest.approx((60e9, 180e9), rel=1e-6)
    low, high = leak_points(180e9, 60e9)
    assert model.off_resistances(VDD, low, high) == pytest.approx((180e9, 60e9), rel=1e-6)


def test_off_resistances_with_the_points_swapped_fail():
    low, high = leak_points(60e9, 180e9)
    with pytest.raises(model.ModelError, match="near each rail"):
        model.off_resistances(VDD, high, low)


def test_off_resistances_of_a_current_of_the_wrong_sign_fail():
    (out_low, into_low), high = leak_points(60e9, 180e9)
    with pytest.raises(model.ModelError, match="no positive"):
        model.off_resistances(VDD, (out_low, -into_low), high)


def test_garbled_leakage_fails():
    low, (out_high, _) = leak_points(60e9, 180e9)
    with pytest.raises(model.ModelError, match="garbled"):
        model.off_resistances(VDD, low, (out_high, math.nan))
    with pytest.raises(model.ModelError, match="garbled"):
        model.off_resistances(VDD, low, (out_high,))


# The Verilog-A model in power-down

PD_PARAMS = dict(PARAMS, i_pd=11e-9, tau_wake=0.6e-6, r_off_p=60e9, r_off_n=180e9)


def test_power_down_current_and_leakage(compiled, tmp_path):
    # out held by a 1 Ohm load at 0 V, then at vdd: the current into that load is the leakage from each rail
    values = {}
    for name, level in (("low", 0.0), ("high", VDD)):
        body = [f"vin inp 0 {VDD / 2}", "vpd pd 0 1.8", f"vload load 0 {level}", "rload out load 1",
                "x1 inp out out cmp 0 0 0 0 0 dvdd 0 0 0 0 pd vdd dvdd 0 ticab_analog"]
        values[name] = run_deck(tmp_path / name, compiled, PD_PARAMS, body,
                                ["op", "let supply = -i(vdd)", "let load = i(vload)", "print supply load"])
    assert values["low"]["load"] == pytest.approx(VDD / 60e9, rel=0.01)
    assert values["high"]["load"] == pytest.approx(-VDD / 180e9, rel=0.01)
    assert values["high"]["supply"] == pytest.approx(11e-9, rel=0.01)
    assert values["low"]["supply"] == pytest.approx(11e-9 + VDD / 60e9, rel=0.01)


def test_power_down_holds_cmp_low(compiled, tmp_path):
    body = [f"vout out 0 {VDD / 2 + 0.1}", f"vin inp 0 {VDD / 2}", "vcal cal 0 1.8", "vpd pd 0 1.8",
            "x1 inp out out cmp 0 0 0 0 0 dvdd cal 0 cal 0 pd vdd dvdd 0 ticab_analog"]
    values = run_deck(tmp_path, compiled, PD_PARAMS, body, ["op", "let cmp_v = v(cmp)", "print cmp_v"])
    assert values["cmp_v"] < 0.05


@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
def test_model_wakes_after_ln2_of_its_time_constant(compiled, tmp_path, tau):
    include = model.write_model(tmp_path, dict(PD_PARAMS, tau_wake=tau), "test")
    text = model.WAKE_DECK.format(include=include, vdd=VDD, dvdd=1.8, mid=VDD / 2, source=VDD / 2 + 0.5, fall=1e-6,
                                  fall_ramp=1.005e-6, end=11e-6)
    vectors = measure.read_wrdata(model.run_model(tmp_path, text, compiled, "wake") / "wake")
    t, supply, pd = vectors["time"], -vectors["i(vdd)"], vectors["v(pd)"]
    awake = float(np.mean(supply[t > 10e-6]))
    assert awake > 100e-6
    assert model.start_time(t, supply, pd, 1.8, awake / 2) == pytest.approx(tau * math.log(2), rel=0.05)
    assert float(np.mean(supply[(t > 0.1e-6) & (t < 0.9e-6)])) == pytest.approx(11e-9 + 2.5 / 60e9, rel=0.02)

    # out slews 0.5 V at the slew current into cc, so it cannot be within the band before that
    woken = model.wake_time(t, vectors["v(out)"], vectors["v(src)"], pd, 1.8)
    assert woken > tau * math.log(2) + 0.5 * PD_PARAMS["cc"] / PD_PARAMS["slew_up"]
    assert woken < 10e-6
