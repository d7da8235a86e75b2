"""Bench figures from synthetic records with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from ticab import benches, search, trim


def write(path, columns):
    """A wrdata file of real vectors, header first."""
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_complex(path, freq, columns):
    """A wrdata file with a real scale and complex vectors as two columns each."""
    header = ["frequency"] + [name for name in columns for _ in range(2)]
    lines = [" ".join(header)]
    for i, f in enumerate(freq):
        values = [f] + [part for name in columns for part in (columns[name][i].real, columns[name][i].imag)]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


# gain
def write_gain(folder, gains_db):
    for k, value in enumerate(gains_db):
        drive = 10e-3 / 10 ** (value / 20)
        write(folder / f"gain_{k}", {"v-sweep": [-5e-3, 5e-3], "v(out)": [2.495, 2.505], "vdiff": [0.0, drive]})


def test_gain_known_slope(tmp_path):
    write_gain(tmp_path, [100.0] * 9)
    assert benches.gain(tmp_path)["gain_db"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("where", [0, 8])
def test_gain_picks_lowest_in_either_order(tmp_path, where):
    values = [110.0] * 9
    values[where] = 85.0
    write_gain(tmp_path, values)
    assert benches.gain(tmp_path)["gain_db"] == pytest.approx(85.0, abs=1e-6)


def test_gain_rejects_output_moving_against_input(tmp_path):
    write_gain(tmp_path, [100.0] * 9)
    write(tmp_path / "gain_4", {"v-sweep": [-5e-3, 5e-3], "v(out)": [2.505, 2.495], "vdiff": [0.0, 1e-7]})
    with pytest.raises(ValueError, match="against"):
        benches.gain(tmp_path)


def test_gain_missing_point_fails(tmp_path):
    write_gain(tmp_path, [100.0] * 8)
    with pytest.raises(ValueError):
        benches.gain(tmp_path)


# loop
def two_pole(freq, dc_gain, first_hz, second_hz):
    s = 1j * freq
    return dc_gain / ((1 + s / first_hz) * (1 + s / second_hz))


def write_loop(folder, seconds_hz, levels=None):
    freq = np.logspace(0, 8, 321)
    if levels is None:
        levels = [0.5 + 0.25 * k for k in range(len(seconds_hz))]
    for k, (second, level) in enumerate(zip(seconds_hz, levels)):
        loop_gain = two_pole(freq, 1e5, 10.0, second)
        write_complex(folder / f"loop_{k}", freq, {"v(out)": -loop_gain, "v(inn)": np.ones_like(loop_gain),
                                                   "vcm": np.full(len(freq), level, dtype=complex)})


def analytic_crossing(dc_gain, first_hz, second_hz):
    freq = np.logspace(0, 8, 200001)
    magnitude = np.abs(two_pole(freq, dc_gain, first_hz, second_hz))
    return freq[np.argmin(np.abs(magnitude - 1))]


def analytic_margin(dc_gain, first_hz, second_hz):
    crossing = analytic_crossing(dc_gain, first_hz, second_hz)
    return 180 - math.degrees(math.atan(crossing / first_hz) + math.atan(crossing / second_hz))


def test_loop_margin_sign_and_crossing(tmp_path):
    write_loop(tmp_path, [1e6, 1e6, 1e6])
    figures = benches.loop(tmp_path, points=3)
    assert figures["pm_deg"] == pytest.approx(analytic_margin(1e5, 10.0, 1e6), abs=0.3)
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(analytic_crossing(1e5, 10.0, 1e6), rel=0.02)


@pytest.mark.parametrize("seconds, level", [([0.4e6, 2e6, 2e6], 0.5), ([2e6, 2e6, 0.4e6], 1.0)])
def test_loop_picks_lowest_in_either_order(tmp_path, seconds, level):
    write_loop(tmp_path, seconds)
    figures = benches.loop(tmp_path, points=3)
    assert figures["pm_deg"] == pytest.approx(analytic_margin(1e5, 10.0, 0.4e6), abs=0.3)
    assert figures["pm_vcm"] == pytest.approx(level)
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(analytic_crossing(1e5, 10.0, 0.4e6), rel=0.02)


def test_loop_missing_level_fails(tmp_path):
    write_loop(tmp_path, [1e6, 1e6])
    with pytest.raises(ValueError):
        benches.loop(tmp_path, points=3)


def test_loop_extra_level_fails(tmp_path):
    write_loop(tmp_path, [1e6] * 4)
    with pytest.raises(ValueError, match="more than 3"):
        benches.loop(tmp_path, points=3)


def test_loop_levels_out_of_order_fail(tmp_path):
    write_loop(tmp_path, [1e6, 1e6, 1e6], levels=[0.5, 1.5, 1.0])
    with pytest.raises(ValueError, match="do not rise"):
        benches.loop(tmp_path, points=3)


def test_loop_record_without_level_fails(tmp_path):
    write_loop(tmp_path, [1e6, 1e6, 1e6])
    freq = np.logspace(0, 8, 321)
    loop_gain = two_pole(freq, 1e5, 10.0, 1e6)
    write_complex(tmp_path / "loop_1", freq, {"v(out)": -loop_gain, "v(inn)": np.ones_like(loop_gain)})
    with pytest.raises(ValueError, match="vcm"):
        benches.loop(tmp_path, points=3)


def test_loop_deck_writes_every_level():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "loop.sp").read_text()
    indices = next(line for line in deck.splitlines() if line.startswith("foreach k")).split()[2:]
    assert indices == [str(k) for k in range(benches.LOOP_POINTS)]


# step
def write_step(folder, rise_tau, fall_tau):
    t = np.linspace(0, 45e-6, 45001)
    out = np.full_like(t, 2.0)
    rising = (t >= 5e-6) & (t < 25e-6)
    out[rising] = 3.0 - np.exp(-(t[rising] - 5e-6) / rise_tau)
    top = 3.0 - math.exp(-20e-6 / rise_tau)
    falling = t >= 25e-6
    out[falling] = 2.0 + (top - 2.0) * np.exp(-(t[falling] - 25e-6) / fall_tau)
    write(folder / "step", {"time": t, "v(out)": out, "v(inp)": out})


@pytest.mark.parametrize("rise_tau, fall_tau", [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)])
def test_step_slower_edge_in_either_order(tmp_path, rise_tau, fall_tau):
    write_step(tmp_path, rise_tau, fall_tau)
    figures = benches.step(tmp_path)
    expected = max(rise_tau, fall_tau) * math.log(1 / 2e-3) * 1e6
    assert figures["settle_us"] == pytest.approx(expected, rel=0.01)


def test_step_edges_not_swapped(tmp_path):
    write_step(tmp_path, 0.3e-6, 0.5e-6)
    figures = benches.step(tmp_path)
    assert figures["settle_rise_us"] == pytest.approx(0.3 * math.log(500), rel=0.01)
    assert figures["settle_fall_us"] == pytest.approx(0.5 * math.log(500), rel=0.01)


def test_step_garbled_record_fails(tmp_path):
    (tmp_path / "step").write_text("time v(out) v(inp)\n0 2.0 2.0\n1e-6 two 2.0\n")
    with pytest.raises(ValueError):
        benches.step(tmp_path)


# psrr
def test_psrr_known_rejection(tmp_path):
    freq = np.logspace(1, 6, 101)
    vout = 1e-3 * freq / 1e3 + 0j
    write_complex(tmp_path / "psrr", freq, {"v(out)": vout})
    figures = benches.psrr(tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["psrr_10k_db"] == pytest.approx(40.0, abs=0.01)


def test_psrr_outside_sweep_fails():
    with pytest.raises(ValueError):
        benches.rejection_db(np.array([2e3, 1e6]), np.array([1e-3, 1e-2]), 1e3)


# system
DECIDE_STARTS_S = [50e-6 + 16e-6 * k for k in range(6)]
DECIDE_OUT_V = [0.02, -0.61, 0.3, -0.05, 0.0, 0.1]


def write_system(folder, done_s=150e-6, code=42, error_v=0.3e-3, supply_a=180e-6, starts=DECIDE_STARTS_S,
                 inp_search=2.5, tau_s=None):
    """A power-up and calibration; with tau_s, inp moves from inp_search to 2.5 V at cal_done and out follows."""
    t = np.linspace(0, 250e-6, 25001)
    vdd = np.clip(t / 10e-6, 0, 1) * 5.0
    dvdd = np.full_like(t, 1.8)
    rst_n = np.where(t >= 8.4e-6, 1.8, 0.0)
    cal_done = np.where(t >= done_s, 1.8, 0.0)
    comp_off = np.zeros_like(t)
    inp = np.full_like(t, 2.5)
    out = 2.5 + np.full_like(t, error_v)
    if tau_s is not None:
        before, after = t < done_s, t >= done_s
        inp[before] = inp_search
        out[before] = inp_search + error_v
        out[after] = 2.5 + error_v + (inp_search - 2.5) * np.exp(-(t[after] - done_s) / tau_s)
    for start, level in zip(starts, DECIDE_OUT_V):
        comp_off[(t >= start) & (t < start + 6e-6)] = 1.8
        out[(t >= start - 1e-6) & (t < start + 1e-6)] = 2.5 + level
    columns = {"time": t, "v(vdd)": vdd, "v(dvdd)": dvdd, "v(inp)": inp,
               "v(out)": out, "v(rst_n)": rst_n, "v(cal)": 0 * t,
               "v(comp_off)": comp_off, "v(cal_done)": cal_done, "v(cmp)": 0 * t}
    for k in range(6):
        columns[f"v(trim{k})"] = np.full_like(t, 1.8 if (code >> k) & 1 else 0.0)
    columns["i(vvdd)"] = np.full_like(t, -supply_a)
    columns["v(x1.xoutput.plate_p)"] = np.where((t > 20e-6) & (t < 21e-6), 5.2, 3.8)
    columns["v(x1.xoutput.plate_n)"] = np.where((t > 30e-6) & (t < 31e-6), -0.3, 1.0)
    write(folder / "system", columns)


def test_system_known_figures(tmp_path):
    write_system(tmp_path)
    figures = benches.system(tmp_path)
    assert figures["cal_time_us"] == pytest.approx(150 - 9, abs=0.02)
    assert figures["offset_mv"] == pytest.approx(0.3, rel=1e-6)
    assert figures["iq_ua"] == pytest.approx(180, rel=1e-6)
    assert figures["code"] == 42
    assert figures["plate_p_max_v"] == pytest.approx(5.2)
    assert figures["plate_n_min_v"] == pytest.approx(-0.3)


def test_system_decide_starts(tmp_path):
    write_system(tmp_path)
    figures = benches.system(tmp_path)
    for k, level in enumerate(DECIDE_OUT_V, 1):
        assert figures[f"decide_start_mv_{k}"] == pytest.approx(level * 1e3, abs=1e-6)
    assert figures["decide_start_worst_mv"] == pytest.approx(610, abs=1e-6)


def test_system_missing_decide_fails(tmp_path):
    write_system(tmp_path, starts=DECIDE_STARTS_S[:5])
    with pytest.raises(ValueError, match="5 decide phases"):
        benches.system(tmp_path)


def test_system_offset_is_absolute(tmp_path):
    write_system(tmp_path, error_v=-0.4e-3)
    assert benches.system(tmp_path)["offset_mv"] == pytest.approx(0.4, rel=1e-6)


def test_system_without_cal_done_fails(tmp_path):
    write_system(tmp_path, done_s=1.0)
    with pytest.raises(ValueError, match="never rises"):
        benches.system(tmp_path)


def test_system_undecided_trim_fails(tmp_path):
    write_system(tmp_path)
    path = tmp_path / "system"
    vectors = benches.measure.read_wrdata(path)
    vectors["v(trim3)"] = np.full_like(vectors["time"], 0.9)
    write(path, vectors)
    with pytest.raises(ValueError, match="trim3 ends undecided"):
        benches.system(tmp_path)


@pytest.mark.parametrize("inp_search", [0.5, 4.5])
def test_system_reads_offset_after_input_moves(tmp_path, inp_search):
    write_system(tmp_path, tau_s=1e-6, inp_search=inp_search)
    figures = benches.system(tmp_path)
    assert figures["inp_search_v"] == pytest.approx(inp_search)
    assert figures["settled_us"] == pytest.approx(math.log(2.0 / 20e-6), abs=0.05)
    assert figures["offset_mv"] == pytest.approx(0.3, abs=1e-4)


def test_system_output_still_moving_in_window_fails(tmp_path):
    write_system(tmp_path, tau_s=2.5e-6, inp_search=0.5)
    with pytest.raises(ValueError, match="still moves"):
        benches.system(tmp_path)


def test_system_record_too_short_fails(tmp_path):
    write_system(tmp_path, done_s=240e-6)
    with pytest.raises(ValueError, match="record ends"):
        benches.system(tmp_path)


# supply dip
def write_dip(folder, first=41, during=32, final=37, error_v=0.3e-3, second_done_s=347e-6, end_s=380e-6):
    t = np.linspace(0, end_s, int(end_s / 20e-9) + 1)
    vdd = np.interp(t, [0, 10e-6, 180e-6, 182e-6, 202e-6, 204e-6, 1], [0, 5, 5, 3.9, 3.9, 5, 5])
    held = (t >= 181.6e-6) & (t < 202.5e-6)
    rst_n = np.where((t >= 8.4e-6) & ~held, 1.8, 0.0)
    cal_done = np.where(((t >= 152e-6) & (t < 181.6e-6)) | (t >= second_done_s), 1.8, 0.0)
    code = np.where(t < 181.6e-6, first, np.where(t < 202.5e-6, during, np.where(t < second_done_s - 16e-6, 50, final)))
    columns = {"time": t, "v(vdd)": vdd, "v(dvdd)": np.full_like(t, 1.8), "v(inp)": np.full_like(t, 2.5),
               "v(out)": 2.5 + np.where(t >= second_done_s, error_v, 0.02), "v(rst_n)": rst_n, "v(cal_done)": cal_done}
    for k in range(6):
        columns[f"v(trim{k})"] = np.where((code.astype(int) >> k) & 1, 1.8, 0.0)
    write(folder / "dip", columns)


def test_dip_known_figures(tmp_path):
    write_dip(tmp_path)
    figures = benches.dip(tmp_path)
    assert figures["code_first"] == 41
    assert figures["reset_code"] == 32
    assert figures["reset_code_error"] == 0
    assert figures["code"] == 37
    assert figures["offset_mv"] == pytest.approx(0.3, rel=1e-6)
    assert figures["dip_us"] == pytest.approx(20.9, abs=0.05)
    assert figures["recal_time_us"] == pytest.approx(347 - (202 + 2 * 0.6 / 1.1), abs=0.02)


def test_dip_code_kept_through_reset(tmp_path):
    write_dip(tmp_path, during=41)
    figures = benches.dip(tmp_path)
    assert figures["reset_code"] == 41
    assert figures["reset_code_error"] == 9


def test_dip_offset_is_absolute(tmp_path):
    write_dip(tmp_path, error_v=-0.4e-3)
    assert benches.dip(tmp_path)["offset_mv"] == pytest.approx(0.4, rel=1e-6)


def test_dip_without_second_calibration_fails(tmp_path):
    write_dip(tmp_path, second_done_s=1.0)
    with pytest.raises(ValueError, match="2 reset releases and 1 ends"):
        benches.dip(tmp_path)


def test_dip_record_too_short_fails(tmp_path):
    write_dip(tmp_path, end_s=360e-6)
    with pytest.raises(ValueError, match="record ends"):
        benches.dip(tmp_path)


def test_dip_missing_vector_fails(tmp_path):
    write_dip(tmp_path)
    text = (tmp_path / "dip").read_text().replace("v(cal_done)", "v(done)", 1)
    (tmp_path / "dip").write_text(text)
    with pytest.raises(ValueError, match="no vector v\\(cal_done\\)"):
        benches.dip(tmp_path)


# late dvdd
def write_late(folder, bumps=((25e-6, 5e-3),), release_s=45e-6, end_s=None, hold_fall_s=30e-6):
    """vdd up from the start, dvdd rising from 20 us, errors of out from inp as (time, volts) bumps of 1 us."""
    end_s = release_s + 10e-9 if end_s is None else end_s
    t = np.linspace(0, end_s, int(round(end_s / 10e-9)) + 1)
    dvdd = np.clip((t - 20e-6) / 30e-6, 0, 1) * 1.8
    inp = np.full_like(t, 1.0)
    out = inp + 0.2e-3
    out[t < 4e-6] = 4.4
    for when, size in bumps:
        out[(t >= when) & (t < when + 1e-6)] = 1.0 + size
    columns = {"time": t, "v(vdd)": np.full_like(t, 4.5), "v(dvdd)": dvdd, "v(inp)": inp, "v(out)": out,
               "v(rst_n)": np.where(t >= release_s, 1.8, 0.0), "v(x1.hold)": np.where(t < hold_fall_s, 4.5, 0.0)}
    write(folder / "late_dvdd", columns)


def test_late_dvdd_known_figures(tmp_path):
    write_late(tmp_path)
    figures = benches.late_dvdd(tmp_path)
    assert figures["tracking_mv"] == pytest.approx(5.0, rel=1e-6)
    assert figures["worst_at_us"] == pytest.approx(25.0, abs=0.02)
    assert figures["release_us"] == pytest.approx(45.0, abs=0.02)
    assert figures["hold_release_dvdd_v"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("bumps", [((15e-6, 3e-3), (35e-6, -7e-3)), ((15e-6, -7e-3), (35e-6, 3e-3))])
def test_late_dvdd_picks_worst_in_either_order(tmp_path, bumps):
    write_late(tmp_path, bumps=bumps)
    figures = benches.late_dvdd(tmp_path)
    assert figures["tracking_mv"] == pytest.approx(7.0, rel=1e-6)
    assert figures["worst_at_us"] == pytest.approx(15.0 if bumps[0][1] < 0 else 35.0, abs=0.02)


def test_late_dvdd_ignores_the_start_and_the_end(tmp_path):
    write_late(tmp_path, bumps=((8e-6, 50e-3), (25e-6, 5e-3), (46e-6, 80e-3)), end_s=50e-6)
    assert benches.late_dvdd(tmp_path)["tracking_mv"] == pytest.approx(5.0, rel=1e-6)


def test_late_dvdd_without_release_fails(tmp_path):
    write_late(tmp_path, release_s=1.0, end_s=60e-6)
    with pytest.raises(ValueError, match="never released"):
        benches.late_dvdd(tmp_path)


def test_late_dvdd_release_before_window_fails(tmp_path):
    write_late(tmp_path, bumps=(), release_s=8e-6)
    with pytest.raises(ValueError, match="before the window"):
        benches.late_dvdd(tmp_path)


def test_late_dvdd_missing_vector_fails(tmp_path):
    write_late(tmp_path)
    text = (tmp_path / "late_dvdd").read_text().replace("v(out)", "v(output)", 1)
    (tmp_path / "late_dvdd").write_text(text)
    with pytest.raises(ValueError, match="no vector v\\(out\\)"):
        benches.late_dvdd(tmp_path)


# trim search figures
class IdealTrim:
    """A buffer whose offset falls by one step a code, with the half step only in calibration."""

    def __init__(self, offset, step):
        self.offset, self.step = offset, step

    def decide(self, code):
        return self.offset - code * self.step + self.step / 2 > 0

    def offset_mv(self, code, vcm=None):
        return self.offset - code * self.step

    def over_temperature(self, code, known=None):
        flat = {0: self.offset_mv(0), trim.TOP: self.offset_mv(trim.TOP), "code": self.offset_mv(code)}
        return {temp: dict(flat) for temp in trim.CURVE_TEMPERATURES}

    def gm_ratio(self, code):
        return 1.2


@pytest.mark.parametrize("edge", [20, 41])
@pytest.mark.parametrize("side", [-0.01, 0.01])
def test_trim_centres_residual_at_a_step_edge(edge, side):
    step = 0.45
    offset = (edge - 0.5 + side) * step
    figures = trim.run(IdealTrim(offset, step), 5.0)
    assert figures["code"] == search.expected_code(offset, step, step / 2)
    assert figures["offset_mv"] <= step / 2 + 1e-9
    assert figures["step_mv"] == pytest.approx(step)
    assert figures["range_mv"] == pytest.approx(63 * step / 2)
    assert figures["offset_temp_mv"] == pytest.approx(figures["offset_mv"])
    assert figures["step_drift_pct"] == pytest.approx(0.0, abs=1e-9)


# psrr_ripple
def write_ripple(folder, out_amplitude=0.5e-3, shift=0.3e-3, supply_amplitude=0.05, stop=42e-6):
    t = np.linspace(0.0, stop, 84001)
    w = 2 * np.pi * 1e6
    vdd = 5.0 + supply_amplitude * np.sin(w * t)
    out = 2.5 + out_amplitude * np.sin(w * t + 1.0) + shift * (t > 10e-6)
    write(folder / "psrr_ripple", {"time": t, "v(out)": out, "v(out_quiet)": np.full_like(t, 2.5),
                                    "v(vdd)": vdd, "v(vdd_quiet)": np.full_like(t, 5.0)})


def test_ripple_known_rejection_and_shift(tmp_path):
    write_ripple(tmp_path)
    figures = benches.psrr_ripple(tmp_path)
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["mean_shift_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["mean_shift_signed_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["ripple_in_mv_pp"] == pytest.approx(100.0, rel=1e-3)
    assert figures["ripple_out_mv_pp"] == pytest.approx(1.0, rel=1e-3)


def test_ripple_negative_shift_keeps_its_sign(tmp_path):
    write_ripple(tmp_path, shift=-0.3e-3)
    figures = benches.psrr_ripple(tmp_path)
    assert figures["mean_shift_signed_mv"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["mean_shift_mv"] == pytest.approx(0.3, abs=1e-3)


def test_ripple_rejection_falls_with_more_output(tmp_path):
    write_ripple(tmp_path, out_amplitude=1e-3)
    assert benches.psrr_ripple(tmp_path)["rejection_db"] == pytest.approx(34.0, abs=0.03)


def test_ripple_tone_needs_whole_periods():
    t = np.linspace(0.0, 2.5e-6, 5001)
    with pytest.raises(ValueError, match="whole number"):
        benches.tone(t, np.sin(2 * np.pi * 1e6 * t), 1e6)


def test_ripple_short_record_fails(tmp_path):
    write_ripple(tmp_path, stop=30e-6)
    with pytest.raises(ValueError, match="window"):
        benches.psrr_ripple(tmp_path)


def test_ripple_missing_vector_fails(tmp_path):
    t = np.linspace(0.0, 42e-6, 1001)
    write(tmp_path / "psrr_ripple", {"time": t, "v(out)": t, "v(vdd)": t, "v(vdd_quiet)": t})
    with pytest.raises(ValueError, match="out_quiet"):
        benches.psrr_ripple(tmp_path)


def test_ripple_without_supply_ripple_fails(tmp_path):
    write_ripple(tmp_path, supply_amplitude=0.0)
    with pytest.raises(ValueError, match="no supply ripple"):
        benches.psrr_ripple(tmp_path)


# modes
def write_modes(folder, mode=1, first=41, final=37, error_v=0.3e-3, second_done_s=380e-6, end_s=420e-6,
                power_down_high=True, excursion_v=1.2, extra_request=False):
    """First calibration done at 152 us, the event at 190 us (pd held 40 us, or a 5 us request), then the second."""
    t = np.linspace(0, end_s, int(end_s / 20e-9) + 1)
    event, pd_end = 190e-6, 230e-6
    pd = np.where((mode == 1) & (t >= event) & (t < pd_end), 1.8, 0.0)
    request = np.where((mode == 2) & (t >= event) & (t < event + 5e-6), 1.8, 0.0)
    if extra_request:
        request = np.where((t >= 200e-6) & (t < 205e-6), 1.8, request)
    cal_done = np.where(((t >= 152e-6) & (t < 193e-6)) | (t >= second_done_s), 1.8, 0.0)
    power_down = np.where(power_down_high & (mode == 1) & (t >= 194e-6) & (t < 232e-6), 1.8, 0.0)
    code = np.where(t < 193e-6, first, np.where(t < second_done_s - 16e-6, 32, final))
    out = 2.5 + np.where(t >= second_done_s, error_v, 0.0)
    out = np.where((t > 250e-6) & (t < 251e-6), 2.5 + excursion_v, out)
    supply = np.where((t >= 195e-6) & (t < pd_end), -10e-9, -191e-6) if mode == 1 else np.full_like(t, -191e-6)
    columns = {"time": t, "v(vdd)": np.full_like(t, 5.0), "v(dvdd)": np.full_like(t, 1.8), "v(inp)": np.full_like(t, 2.5),
               "v(out)": out, "v(rst_n)": np.full_like(t, 1.8), "v(pd)": pd, "v(cal_req)": request,
               "v(power_down)": power_down, "v(cal_done)": cal_done, "i(vvdd)": supply}
    for k in range(6):
        columns[f"v(trim{k})"] = np.where((code.astype(int) >> k) & 1, 1.8, 0.0)
    write(folder / "modes", columns)


@pytest.mark.parametrize("mode, start_s", [(1, 230e-6), (2, 190e-6)])
def test_modes_known_figures(tmp_path, mode, start_s):
    write_modes(tmp_path, mode=mode)
    figures = benches.modes(tmp_path)
    assert figures["mode"] == mode
    assert figures["recal_time_us"] == pytest.approx((380e-6 - start_s) * 1e6, abs=0.02)
    assert figures["done_low_us"] == pytest.approx(187.0, abs=0.02)
    assert figures["offset_mv"] == pytest.approx(0.3, rel=1e-6)
    assert figures["excursion_v"] == pytest.approx(1.2, rel=1e-6)
    assert figures["code_first"] == 41
    assert figures["code"] == 37
    assert ("idd_pd_ua" in figures) == (mode == 1)


def test_modes_supply_current_in_power_down(tmp_path):
    write_modes(tmp_path, mode=1)
    assert benches.modes(tmp_path)["idd_pd_ua"] == pytest.approx(0.01, rel=1e-6)


def test_modes_offset_is_absolute(tmp_path):
    write_modes(tmp_path, error_v=-0.4e-3)
    assert benches.modes(tmp_path)["offset_mv"] == pytest.approx(0.4, rel=1e-6)


def test_modes_without_a_second_calibration_fails(tmp_path):
    write_modes(tmp_path, second_done_s=1.0)
    with pytest.raises(ValueError, match="1 ends of calibration"):
        benches.modes(tmp_path)


def test_modes_with_two_events_fails(tmp_path):
    write_modes(tmp_path, mode=2, extra_request=True)
    with pytest.raises(ValueError, match="not one event"):
        benches.modes(tmp_path)


def test_modes_buffer_left_on_in_power_down_fails(tmp_path):
    write_modes(tmp_path, mode=1, power_down_high=False)
    with pytest.raises(ValueError, match="power_down is not high"):
        benches.modes(tmp_path)


def test_modes_record_too_short_fails(tmp_path):
    write_modes(tmp_path, end_s=400e-6)
    with pytest.raises(ValueError, match="record ends"):
        benches.modes(tmp_path)


def test_modes_missing_vector_fails(tmp_path):
    write_modes(tmp_path)
    text = (tmp_path / "modes").read_text().replace("v(cal_req)", "v(other)")
    (tmp_path / "modes").write_text(text)
    with pytest.raises(ValueError, match="cal_req"):
        benches.modes(tmp_path)


# pd
def write_raw(path, columns):
    """A binary raw file of real vectors, as ngspice's write command makes it."""
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = ["Title: pd", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())


def pd_record(leak_low=2e-9, leak_high=-5e-9, x2_bump=0.03, x2_dip=0.0, x1_kick=0.3, x1_dip=0.05, wake_tau=1e-6,
              idd_awake=191e-6, cmp=0.0, drop=()):
    """Power-down from 20 to 120 us, out forced up at 60 us and down at 120 us, on a 0.1 us grid."""
    t = np.round(np.arange(0.0, 180.05e-6, 0.1e-6), 12)
    inside = (t > 20.0e-6) & (t < 120.05e-6)
    pd = np.where(inside, 1.8, 0.0)
    pd_h = np.where((t > 20.5e-6) & (t < 120.05e-6), 5.0, 0.0)
    idd = np.where(t < 20.0e-6, -191e-6, np.where(t < 120.05e-6, -10e-9, -idd_awake))
    forced = np.interp(t, [0, 60e-6, 61e-6, 120e-6, 121e-6, 180e-6], [0, 0, 5, 5, 0, 0])
    force = np.where(t < 60e-6, leak_low, leak_high)
    x2_node = np.full(len(t), 2.0)
    x2_node[(t > 60e-6) & (t < 60.5e-6)] = 5.0 + x2_bump
    x2_node[(t > 120e-6) & (t < 120.5e-6)] = -x2_dip
    x1_node = np.where(inside & (t > 20.1e-6), -x1_kick, 1.0)
    x1_node[inside & (t > 21e-6)] = 1.0
    x1_node[inside & (t > 22.5e-6)] = -x1_dip
    since = np.clip(t - 120.05e-6, 0.0, None)
    out = 2.5 + np.where(t >= 120.05e-6, 0.01 * np.exp(-since / wake_tau), 0.0)
    columns = {"time": t, "v(vdd)": np.full(len(t), 5.0), "v(dvdd)": np.full(len(t), 1.8), "v(pd)": pd,
               "v(x1.pd_h)": pd_h, "i(vdd)": idd, "i(vdvdd)": np.where(inside, -1e-10, -1e-6),
               "v(cmp)": np.full(len(t), cmp), "v(out_force)": forced, "v(x2.pd_h)": np.full(len(t), 5.0),
               "i(vforce)": force, "v(x2.xcore.node)": x2_node, "v(x1.xcore.node)": x1_node,
               "v(out)": out, "v(inp)": np.full(len(t), 2.5)}
    for name in drop:
        del columns[name]
    return columns


def test_pd_known_figures(tmp_path):
    write_raw(tmp_path / "pd.raw", pd_record())
    figures = benches.pd(tmp_path)
    assert figures["idd_pd_ua"] == pytest.approx(0.010, rel=1e-6)
    assert figures["idvdd_pd_ua"] == pytest.approx(1e-4, rel=1e-6)
    assert figures["out_leak_low_na"] == pytest.approx(2.0, rel=1e-6)
    assert figures["out_leak_high_na"] == pytest.approx(5.0, rel=1e-6)
    assert figures["out_leak_na"] == pytest.approx(5.0, rel=1e-6)
    assert figures["node_excess_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["entry_peak_mv"] == pytest.approx(300.0, abs=1e-6)
    assert figures["entry_node_excess_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["idd_awake_ua"] == pytest.approx(191.0, rel=1e-6)
    assert figures["wake_us"] == pytest.approx(math.log(5.0), rel=0.01)


def test_pd_wake_follows_the_settling(tmp_path):
    write_raw(tmp_path / "pd.raw", pd_record(wake_tau=2e-6))
    assert benches.pd(tmp_path)["wake_us"] == pytest.approx(2 * math.log(5.0), rel=0.01)


@pytest.mark.parametrize("low, high", [(2e-9, -50e-9), (50e-9, -2e-9)])
def test_pd_leakage_picks_worse_in_either_order(tmp_path, low, high):
    write_raw(tmp_path / "pd.raw", pd_record(leak_low=low, leak_high=high))
    assert benches.pd(tmp_path)["out_leak_na"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("bump, dip", [(0.04, 0.01), (0.01, 0.04)])
def test_pd_nodes_pick_either_rail(tmp_path, bump, dip):
    write_raw(tmp_path / "pd.raw", pd_record(x2_bump=bump, x2_dip=dip))
    assert benches.pd(tmp_path)["node_excess_mv"] == pytest.approx(40.0, abs=1e-6)


def test_pd_nodes_inside_the_rails_read_zero(tmp_path):
    write_raw(tmp_path / "pd.raw", pd_record(x2_bump=-0.5, x1_kick=-0.5, x1_dip=-0.5))
    figures = benches.pd(tmp_path)
    assert figures["node_excess_mv"] == 0.0
    assert figures["entry_peak_mv"] == 0.0
    assert figures["entry_node_excess_mv"] == 0.0


def test_pd_kick_at_entry_is_apart_from_what_stays(tmp_path):
    write_raw(tmp_path / "pd.raw", pd_record(x1_kick=0.02, x1_dip=0.2))
    figures = benches.pd(tmp_path)
    assert figures["entry_peak_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["entry_node_excess_mv"] == pytest.approx(200.0, abs=1e-6)


def test_pd_bias_that_does_not_start_again_fails(tmp_path):
    write_raw(tmp_path / "pd.raw", pd_record(idd_awake=10e-9))
    with pytest.raises(ValueError, match="did not start again"):
        benches.pd(tmp_path)


def test_pd_cmp_between_levels_fails(tmp_path):
    write_raw(tmp_path / "pd.raw", pd_record(cmp=0.9))
    with pytest.raises(ValueError, match="between the logic levels"):
        benches.pd(tmp_path)


def test_pd_level_shifter_that_does_not_pass_pd_fails(tmp_path):
    columns = pd_record()
    columns["v(x1.pd_h)"] = np.zeros(len(columns["time"]))
    write_raw(tmp_path / "pd.raw", columns)
    with pytest.raises(ValueError, match="did not pass pd"):
        benches.pd(tmp_path)


def test_pd_missing_vector_fails(tmp_path):
    write_raw(tmp_path / "pd.raw", pd_record(drop=["i(vforce)"]))
    with pytest.raises(ValueError, match="vforce"):
        benches.pd(tmp_path)


def test_pd_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        benches.pd(tmp_path)


def test_pd_garbled_record_fails(tmp_path):
    write_raw(tmp_path / "pd.raw", pd_record())
    path = tmp_path / "pd.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(ValueError, match="bytes of data"):
        benches.pd(tmp_path)


def test_pd_without_an_exit_fails(tmp_path):
    columns = pd_record()
    columns["v(pd)"] = np.where(columns["time"] > 20e-6, 1.8, 0.0)
    write_raw(tmp_path / "pd.raw", columns)
    with pytest.raises(ValueError, match="pd falling has 0 edges"):
        benches.pd(tmp_path)


# bias_check
BIAS_CELLS = """* cells
.subckt ticab_bias vdd vss m2_source vgs
X3 m2_source a vss sky130_fd_pr__res_high_po w=1 l=9.65
X7 a vss vss sky130_fd_pr__res_high_po w=1 l=9.65
X1 vgs b vss sky130_fd_pr__res_high_po w=1 l=9.65
X2 c b vss sky130_fd_pr__res_high_po w=1 l=9.65
X4 c vss vss sky130_fd_pr__res_high_po w=1 l=9.65
X9 vss vss vss sky130_fd_pr__res_high_po w=1 l=9.65
.ends
"""


def write_noise(folder, shares):
    """A one-point ASCII raw file of noise shares, and the cells that the run read."""
    names = ["frequency"] + [f"v(onoise_total_r.x2.{name}.rbody)" for name in shares]
    lines = ["Title: noise", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines += ["Values:", " 0\t0.000000e+00"] + [f"\t{value:.12e}" for value in shares.values()]
    (folder / "bias_noise.raw").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(BIAS_CELLS)


def test_bias_check_sums_each_chain(tmp_path):
    write_noise(tmp_path, {"x3": 3e-7, "x7": 4e-7, "x1": 1e-7, "x2": 2e-7, "x4": 2e-7, "x9": 5e-7})
    figures = benches.bias_check(tmp_path)
    assert figures["r1_noise_uv"] == pytest.approx(0.5)
    assert figures["r2_noise_uv"] == pytest.approx(0.3)


def test_bias_check_silent_resistor_fails(tmp_path):
    write_noise(tmp_path, {"x3": 0.0, "x7": 0.0, "x1": 1e-7, "x2": 2e-7, "x4": 2e-7, "x9": 5e-7})
    with pytest.raises(ValueError, match="R1 makes no noise"):
        benches.bias_check(tmp_path)


def test_bias_check_missing_share_fails(tmp_path):
    write_noise(tmp_path, {"x3": 3e-7, "x1": 1e-7, "x2": 2e-7, "x4": 2e-7})
    with pytest.raises(ValueError, match="no noise share"):
        benches.bias_check(tmp_path)
