"""Bench figures from synthetic records with known answers."""

import math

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


def write_loop(folder, seconds_hz):
    freq = np.logspace(0, 8, 321)
    for k, second in enumerate(seconds_hz):
        loop_gain = two_pole(freq, 1e5, 10.0, second)
        write_complex(folder / f"loop_{k}", freq, {"v(out)": -loop_gain, "v(inn)": np.ones_like(loop_gain)})


def analytic_margin(dc_gain, first_hz, second_hz):
    freq = np.logspace(0, 8, 200001)
    magnitude = np.abs(two_pole(freq, dc_gain, first_hz, second_hz))
    crossing = freq[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(crossing / first_hz) + math.atan(crossing / second_hz))


def test_loop_margin_and_sign(tmp_path):
    write_loop(tmp_path, [1e6, 1e6, 1e6])
    assert benches.loop(tmp_path)["pm_deg"] == pytest.approx(analytic_margin(1e5, 10.0, 1e6), abs=0.3)


@pytest.mark.parametrize("seconds", [[0.4e6, 2e6, 2e6], [2e6, 2e6, 0.4e6]])
def test_loop_picks_lowest_in_either_order(tmp_path, seconds):
    write_loop(tmp_path, seconds)
    assert benches.loop(tmp_path)["pm_deg"] == pytest.approx(analytic_margin(1e5, 10.0, 0.4e6), abs=0.3)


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


def write_system(folder, done_s=150e-6, code=42, error_v=0.3e-3, supply_a=180e-6, starts=DECIDE_STARTS_S):
    t = np.linspace(0, 250e-6, 25001)
    vdd = np.clip(t / 10e-6, 0, 1) * 5.0
    dvdd = np.full_like(t, 1.8)
    rst_n = np.where(t >= 8.4e-6, 1.8, 0.0)
    cal_done = np.where(t >= done_s, 1.8, 0.0)
    comp_off = np.zeros_like(t)
    out = 2.5 + np.full_like(t, error_v)
    for start, level in zip(starts, DECIDE_OUT_V):
        comp_off[(t >= start) & (t < start + 6e-6)] = 1.8
        out[(t >= start - 1e-6) & (t < start + 1e-6)] = 2.5 + level
    columns = {"time": t, "v(vdd)": vdd, "v(dvdd)": dvdd, "v(inp)": np.full_like(t, 2.5),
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


# trim search figures
class IdealTrim:
    """A buffer whose offset falls by one step a code, with the half step only in calibration."""

    def __init__(self, offset, step):
        self.offset, self.step = offset, step

    def decide(self, code):
        return self.offset - code * self.step + self.step / 2 > 0

    def offset_mv(self, code, vcm=None):
        return self.offset - code * self.step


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
