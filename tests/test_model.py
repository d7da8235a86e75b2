"""Tests of the model fit and of the Verilog-A model itself."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ticab import model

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
FIXED.update(iq_out=120e-6, i_source_max=35e-3, i_sink_max=22e-3)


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
        lines += [f"x{index} inp out{index} out{index} cmp{index} {bits} cal 0 vdd dvdd 0 ticab_analog",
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
