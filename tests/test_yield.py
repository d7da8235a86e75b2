"""Tests of the yield run: mismatch from the trim samples, seed draws, counting and the system figures."""

import math

import numpy as np
import pytest

from ticab import measure, yield_run



def samples(codes, step=0.46, carry=0.1):
    return [{"code": float(code), "step_mv": step, "carry_error_steps": carry} for code in codes]


# Mismatch from the trim bench

def test_offset_before_trim_from_code_and_step():
    codes = [30, 33] * 10
    result = yield_run.sigmas(samples(codes))
    assert result["offset_mean_mv"] == pytest.approx(0.0)
    spread = np.var([(code - 31.5) * 0.46 for code in codes], ddof=1) - 0.46 ** 2 / 12
    assert result["offset_sigma_mv"] == pytest.approx(math.sqrt(spread))


def test_offset_mean_keeps_its_sign():
    assert yield_run.sigmas(samples([40] * 12))["offset_mean_mv"] == pytest.approx(8.5 * 0.46)
    assert yield_run.sigmas(samples([23] * 12))["offset_mean_mv"] == pytest.approx(-8.5 * 0.46)


def test_unit_sigma_scales_with_the_carry_error():
    small = yield_run.sigmas(samples(range(25, 37), carry=0.05))["unit_sigma"]
    large = yield_run.sigmas(samples(range(25, 37), carry=0.10))["unit_sigma"]
    assert large == pytest.approx(2 * small)
    assert small == pytest.approx(0.05 / yield_run.worst_carry_scale())


def test_worst_carry_of_unit_errors():
    # One segment carry alone moves 15 units (rms sqrt(15) = 3.9); the worst of the 15 carries lies above it
    assert 4.0 < yield_run.worst_carry_scale() < 10.0


def test_too_few_samples_fail():
    with pytest.raises(ValueError, match="at least 10"):
        yield_run.sigmas(samples([32] * 9))


def test_sample_at_the_end_of_the_range_fails():
    with pytest.raises(ValueError, match="end of the range"):
        yield_run.sigmas(samples([32] * 11 + [63]))


def test_sample_without_a_figure_fails():
    broken = samples([32] * 12)
    del broken[4]["carry_error_steps"]
    with pytest.raises(ValueError, match="sample 5 has no carry_error_steps"):
        yield_run.sigmas(broken)


def test_figures_of_a_log():
    text = "trim: loaded, searching\noffset_mv = 0.011\ncode = 36\nstep_mv = 0.464381\n"
    assert measure.parse_figures(text) == {"offset_mv": 0.011, "code": 36.0, "step_mv": 0.464381}


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="cannot read"):
        measure.parse_figures("code = 3x6\n")


def test_trim_samples_in_sample_order(tmp_path):
    for number, code in ((2, 40), (10, 30), (1, 36)):
        folder = tmp_path / "spec" / "trim" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = {code}\n")
    assert [entry["code"] for entry in yield_run.trim_samples(tmp_path, "tt")] == [36, 40, 30]


def test_trim_samples_of_a_carries_run_and_not_of_another_corner(tmp_path):
    for name, code in (("tt_carries_1.0_sample_2", 40), ("tt_carries_1.0_sample_1", 36), ("ss_cold_sample_1", 9),
                       ("tt_cold_sample_3", 7)):
        folder = tmp_path / "spec" / "trim" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = {code}\n")
    assert [entry["code"] for entry in yield_run.trim_samples(tmp_path, "tt")] == [36, 40]


def test_missing_trim_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no trim samples"):
        yield_run.trim_samples(tmp_path, "tt")


def test_mismatch_file_round_trip(tmp_path):
    path = tmp_path / "mismatch.toml"
    entry = yield_run.sigmas(samples(range(25, 37)))
    yield_run.write_mismatch({"tt": dict(entry, commit="abc1234")}, path)
    loaded = yield_run.load_mismatch("tt", path)
    assert loaded["unit_sigma"] == pytest.approx(entry["unit_sigma"], rel=1e-5)
    assert loaded["commit"] == "abc1234"
    assert "--corner tt" in loaded["run"]
    with pytest.raises(ValueError, match="no mismatch for ff_hot"):
        yield_run.load_mismatch("ff_hot", path)


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        yield_run.load_mismatch("tt", tmp_path / "none.toml")


# Seed draws

MISMATCH = {"offset_mean_mv": 0.5, "offset_sigma_mv": 3.0, "step_mean_mv": 0.46, "step_sigma_mv": 0.01,
            "unit_sigma": 0.012}


def test_draw_is_fixed_by_its_seed():
    first, again, other = (yield_run.draw(seed, MISMATCH, {"gm1": 1.0}) for seed in (7, 7, 8))
    assert first == again
    assert first["vos"] != other["vos"]
    assert first["gm1"] == 1.0


def test_draw_spreads_as_the_sigmas():
    draws = [yield_run.draw(seed, MISMATCH, {}) for seed in range(1, 2001)]
    vos = np.array([d["vos"] for d in draws]) * 1e3
    assert vos.mean() == pytest.approx(0.5, abs=0.2)
    assert vos.std() == pytest.approx(3.0, rel=0.06)
    segment = np.array([d["error_segment3"] for d in draws])
    bit0 = np.array([d["error_bit0"] for d in draws])
    assert segment.std() == pytest.approx(0.012 / math.sqrt(8), rel=0.06)
    assert bit0.std() == pytest.approx(0.012, rel=0.06)


# Counting

def test_summary_counts_failures_against_the_yield():
    result = yield_run.summary([0.2, 1.0, 1.2], failed=[7])
    assert result == {"seeds": 4, "passed": 2, "share": 0.5, "worst_mv": 1.2, "failed": 1}
    assert yield_run.summary([1.2, 1.0, 0.2], failed=[])["worst_mv"] == 1.2


def test_summary_of_nothing_fails():
    with pytest.raises(ValueError):
        yield_run.summary([], [])


def test_histogram_bins():
    rows = dict(yield_run.histogram([0.05, 0.15, 0.95, 1.2, 2.5, 7.0]))
    assert rows["0.0 to 0.1 mV"] == 1
    assert rows["0.1 to 0.2 mV"] == 1
    assert rows["0.9 to 1.0 mV"] == 1
    assert rows["1.0 to 1.5 mV"] == 1
    assert rows["2.0 mV or more"] == 2
    assert sum(rows.values()) == 6


# System figures of the model's run

def write_system(folder, offset_v=0.3e-3, code=37, done_s=151.5e-6, vectors=None):
    t = np.linspace(0, 250e-6, 2501)
    vdd = np.minimum(t / 10e-6, 1.0) * 5.0
    signals = {
        "v(vdd)": vdd, "v(dvdd)": np.full_like(t, 1.8), "v(inp)": np.full_like(t, 2.5),
        "v(out)": 2.5 + offset_v + 0 * t, "v(rst_n)": np.where(t > 8.4e-6, 1.8, 0.0),
        "v(cal)": 0 * t, "v(comp_off)": 0 * t, "v(cal_done)": np.where(t > done_s, 1.8, 0.0),
        "v(cmp)": 0 * t, "i(vvdd)": np.full_like(t, -190e-6),
    }
    signals.update({f"v(trim{k})": np.where(t > 100e-6, 1.8 * ((code >> k) & 1), 0.0) for k in range(6)})
    names = vectors or list(signals)
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9g}" for value in [t[i]] + [signals[n][i] for n in names]) for i in range(len(t))]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "system").write_text("\n".join(lines) + "\n")


def test_system_figures(tmp_path):
    write_system(tmp_path, offset_v=-0.3e-3, code=37)
    figures = yield_run.system_figures(tmp_path)
    assert figures["offset_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["code"] == 37
    assert figures["iq_ua"] == pytest.approx(190.0)
    assert figures["cal_time_us"] == pytest.approx(151.5 - 9.0, abs=0.2)


def test_system_figures_without_cal_done_fail(tmp_path):
    write_system(tmp_path, done_s=1.0)
    with pytest.raises(ValueError, match="never rises"):
        yield_run.system_figures(tmp_path)


def test_system_figures_without_a_vector_fail(tmp_path):
    write_system(tmp_path, vectors=["v(vdd)", "v(dvdd)", "v(rst_n)", "v(cal_done)"])
    with pytest.raises(ValueError, match="no vector v\\(out\\)"):
        yield_run.system_figures(tmp_path)


def test_system_deck_drops_the_plates(tmp_path):
    text = yield_run.system_deck(tmp_path / "fit.spice", 5.0, 1.8)
    assert "xoutput" not in text
    assert f".include {tmp_path / 'fit.spice'}" in text
    assert "d_cosim" in text


def test_undecided_trim_bit_fails(tmp_path):
    write_system(tmp_path, code=0)
    text = (tmp_path / "system").read_text().splitlines()
    names = text[0].split()
    column = names.index("v(trim4)")
    rows = [line.split() for line in text[1:]]
    for row in rows[1500:]:
        row[column] = "0.9"
    (tmp_path / "system").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ValueError, match="trim4 ends undecided"):
        yield_run.system_figures(tmp_path)
