"""Tests of the measurement functions."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ticab import measure

CASES = Path(__file__).parent / "cases"


# wrdata files

def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_read_wrdata_complex_from_ngspice():
    data = measure.read_wrdata(CASES / "rc_ac.txt")
    assert sorted(data) == ["frequency", "v(in)", "v(out)"]
    assert data["frequency"].dtype == float
    assert np.iscomplexobj(data["v(out)"])
    pole = 1 / (2 * math.pi * 1e3 * 1e-6)
    expected = 1 / (1 + 1j * data["frequency"] / pole)
    assert np.allclose(data["v(out)"], expected, rtol=1e-6)
    assert np.allclose(data["v(in)"], 1.0)
    assert data["v(out)"].imag[0] < 0


def test_read_wrdata_real(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 -2\n 1e-6 1.5e+00 -2.5E-1\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(a)"].dtype == float
    assert np.array_equal(data["time"], [0, 1e-6])
    assert np.array_equal(data["v(b)"], [-2, -0.25])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" time v(a)\n", "no data"),
        (" 0 1\n 1 2\n", "no header"),
        (" time v(a)\n 0 1\n 1\n", "columns"),
        (" time v(a)\n 0 1 2\n", "columns"),
        (" time v(a)\n 0 x\n", "parse"),
        (" time v(a)\n 0 nan\n", "parse"),
        (" time v(a)\n 0 1_0\n", "parse"),
        (" time v(a)\n 0 1.0.0\n", "parse"),
        (" frequency v(a) v(a) frequency v(b) v(b)\n 1 2 3 1 4 5\n", "wr_singlescale"),
        (" time v(a) v(a) v(a)\n 0 1 2 3\n", "more than two"),
    ],
)
def test_read_wrdata_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(write(tmp_path, text))


# Settling

def overshoot_record(sign):
    """Step at t = 1 s to 1 + 0.5*sign, ramping linearly to 1 at t = 3 s."""
    t = np.linspace(0, 10, 1001)
    y = np.where(t < 1, 0.0, 1 + sign * np.clip(0.5 - 0.25 * (t - 1), 0, None))
    return t, y


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_from_either_side(sign):
    t, y = overshoot_record(sign)
    # The ramp reaches 1 +- 0.1 at t = 2.6 s
    assert measure.settle_time(t, y, 1.0, 0.1) == pytest.approx(1.6, abs=1e-9)


def test_settle_time_counts_from_t0():
    t, y = overshoot_record(1)
    assert measure.settle_time(t, y, 0.5, 0.1) == pytest.approx(2.1, abs=1e-9)


def test_settle_time_given_final():
    t, y = overshoot_record(1)
    # Around 1.05 the ramp leaves the band at 1.15, at t = 2.4 s
    assert measure.settle_time(t, y, 1.0, 0.1, final=1.05) == pytest.approx(1.4, abs=1e-9)


def test_settle_time_first_order():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 20001)
    y = 1 - np.exp(-t / tau)
    assert measure.settle_time(t, y, 0.0, 0.01, final=1.0) == pytest.approx(tau * math.log(100), rel=1e-4)


def test_settle_time_already_in_band():
    t = np.linspace(0, 1, 101)
    assert measure.settle_time(t, np.full_like(t, 2.0), 0.2, 0.01) == 0.0


def test_settle_time_not_settled():
    t = np.linspace(0, 1, 101)
    with pytest.raises(ValueError, match="not settled"):
        measure.settle_time(t, t.copy(), 0.0, 0.01, final=1.0)
    # In band only at the very last point
    y = np.where(t < 0.99, 0.0, 1.0)
    with pytest.raises(ValueError, match="not settled"):
        measure.settle_time(t, y, 0.0, 0.01)


@pytest.mark.parametrize("t0", [-0.1, 10.5])
def test_settle_time_t0_outside(t0):
    t, y = overshoot_record(1)
    with pytest.raises(ValueError, match="outside"):
        measure.settle_time(t, y, t0, 0.1)


def test_settle_time_bad_arrays():
    t, y = overshoot_record(1)
    with pytest.raises(ValueError, match="shape"):
        measure.settle_time(t, y[:-1], 1.0, 0.1)
    with pytest.raises(ValueError, match="increasing"):
        measure.settle_time(t[::-1], y, 1.0, 0.1)
    repeated = t.copy()
    repeated[5] = repeated[4]
    with pytest.raises(ValueError, match="increasing"):
        measure.settle_time(repeated, y, 1.0, 0.1)
    with pytest.raises(ValueError, match="band"):
        measure.settle_time(t, y, 1.0, 0.0)
    broken = y.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError, match="finite"):
        measure.settle_time(t, broken, 1.0, 0.1)


# Loop gain

def two_pole(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_unity_crossing_one_pole():
    freq = np.logspace(0, 6, 121)
    loop_gain = 1000 / (1 + 1j * freq / 10)
    assert measure.unity_crossing(freq, loop_gain) == pytest.approx(10 * math.sqrt(1000**2 - 1), rel=1e-3)


def test_unity_crossing_first_fall_in_log():
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    loop_gain = np.array([2.0, 0.5, 2.0, 0.5])
    assert measure.unity_crossing(freq, loop_gain) == pytest.approx(math.sqrt(10), rel=1e-12)


def test_unity_crossing_never():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(ValueError, match="never"):
        measure.unity_crossing(freq, np.full(31, 3.0))
    with pytest.raises(ValueError, match="never"):
        measure.unity_crossing(freq, np.full(31, 0.3))


def test_unity_crossing_bad_arrays():
    freq = np.logspace(0, 3, 31)
    loop_gain = 100 / (1 + 1j * freq)
    with pytest.raises(ValueError, match="shape"):
        measure.unity_crossing(freq[:-1], loop_gain)
    with pytest.raises(ValueError, match="increasing"):
        measure.unity_crossing(freq[::-1], loop_gain)
    with pytest.raises(ValueError, match="positive"):
        measure.unity_crossing(np.linspace(0, 1000, 31), loop_gain)


@pytest.mark.parametrize("second", [2e5, 5e4])
def test_phase_margin_two_pole(second):
    gain, first = 1e4, 10.0
    freq = np.logspace(0, 7, 701)
    crossing = brentq(lambda f: abs(two_pole(f, gain, first, second)) - 1, 1e3, 1e7)
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    margin = measure.phase_margin_deg(freq, two_pole(freq, gain, first, second))
    assert margin == pytest.approx(expected, abs=0.2)
    assert measure.unity_crossing(freq, two_pole(freq, gain, first, second)) == pytest.approx(crossing, rel=2e-3)


def test_phase_margin_negative_through_wrap():
    # Three poles put the phase past -180 degrees before the crossing
    freq = np.logspace(0, 6, 601)
    loop_gain = 1e4 / ((1 + 1j * freq / 10) * (1 + 1j * freq / 1e3) ** 2)
    crossing = brentq(lambda f: abs(1e4 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e3) ** 2)) - 1, 1e2, 1e6)
    expected = 180 - math.degrees(math.atan(crossing / 10) + 2 * math.atan(crossing / 1e3))
    assert expected < 0
    assert measure.phase_margin_deg(freq, loop_gain) == pytest.approx(expected, abs=0.5)


def test_phase_margin_rejects_bad_start():
    freq = np.logspace(0, 7, 701)
    loop_gain = two_pole(freq, 1e4, 10.0, 2e5)
    with pytest.raises(ValueError, match="positive gain"):
        measure.phase_margin_deg(freq, -loop_gain)
    with pytest.raises(ValueError, match="positive gain"):
        measure.phase_margin_deg(freq, two_pole(freq, 3.0, 10.0, 2e5))
    with pytest.raises(ValueError, match="never"):
        measure.phase_margin_deg(freq[:100], loop_gain[:100])


def test_gain_db():
    assert measure.gain_db(1000.0, 1.0) == pytest.approx(60.0)
    assert measure.gain_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.gain_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-4)
    assert measure.gain_db(1000j, -1.0) == pytest.approx(60.0)
    assert measure.gain_db(3 + 4j, 0.5j) == pytest.approx(20.0)


@pytest.mark.parametrize("vout, vdiff", [(1.0, 0.0), (0.0, 1.0), (0j, 1.0), (1.0, float("nan")), ([1.0, 2.0], 1.0)])
def test_gain_db_rejects(vout, vdiff):
    with pytest.raises(ValueError):
        measure.gain_db(vout, vdiff)


# Worst of a set

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_worst(values):
    assert measure.worst(values, "min") == 1.0
    assert measure.worst(values, "max") == 3.0


def test_worst_signed():
    assert measure.worst([-5.0, 4.0], "max") == 4.0
    assert measure.worst([4.0, -5.0], "min") == -5.0


@pytest.mark.parametrize("values, kind", [([], "min"), ([1.0, float("nan")], "max"), ([1.0], "mean"), ([1.0], "MAX")])
def test_worst_rejects(values, kind):
    with pytest.raises(ValueError):
        measure.worst(values, kind)


def test_netlist_lines_join_continuations():
    text = "+ stray\nx1 a b\n+ c sub\n* note\nx2 d\n+e sub2\n"
    assert measure.netlist_lines(text) == ["+ stray", "x1 a b  c sub", "* note", "x2 d e sub2"]
    assert measure.netlist_lines("") == []


# Binary raw files

def write_raw(path, columns, flags="real", points=None):
    """A binary raw file as ngspice's write command makes it."""
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names]
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())
    return path


def test_read_raw_known_vectors(tmp_path):
    t = np.linspace(0.0, 1e-6, 11)
    path = write_raw(tmp_path / "a.raw", {"time": t, "v(x1.n)": 2 * t, "i(vdd)": -t})
    data = measure.read_raw(path)
    assert sorted(data) == ["i(vdd)", "time", "v(x1.n)"]
    assert np.array_equal(data["v(x1.n)"], 2 * t)
    assert np.array_equal(data["i(vdd)"], -t)


def test_read_raw_from_ngspice(tmp_path):
    deck = tmp_path / "rc_step.sp"
    deck.write_text((CASES / "rc_step.sp").read_text())
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    data = measure.read_raw(tmp_path / "rc_step.raw")
    assert sorted(data) == ["i(vin)", "time", "v(in)", "v(out)"]
    t, out = data["time"], data["v(out)"]
    late = t > 3e-3
    assert np.allclose(out[late], 1 - np.exp(-(t[late] - 1e-3) / 1e-3), atol=2e-3)


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_raw(tmp_path / "none.raw")


def test_read_raw_truncated_data_fails(tmp_path):
    t = np.linspace(0.0, 1e-6, 11)
    path = write_raw(tmp_path / "a.raw", {"time": t, "v(n)": t}, points=12)
    with pytest.raises(ValueError, match="bytes of data"):
        measure.read_raw(path)


def test_read_raw_complex_data_fails(tmp_path):
    t = np.linspace(1.0, 10.0, 10)
    path = write_raw(tmp_path / "a.raw", {"frequency": t, "v(n)": t}, flags="complex")
    with pytest.raises(ValueError, match="only real"):
        measure.read_raw(path)


def test_read_raw_text_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("time v(n)\n0 1\n")
    with pytest.raises(ValueError, match="no binary section"):
        measure.read_raw(path)


def test_settle_from_an_edge_between_samples():
    t = np.linspace(0.0, 20e-6, 20001)
    edge = 2.00005e-6
    error = np.where(t < edge, 0.0, 0.01 * np.exp(-np.clip(t - edge, 0.0, None) / 1e-6))
    assert measure.settle_from(t, error, edge, 2e-3) == pytest.approx(1e-6 * math.log(5.0), rel=1e-3)
    assert measure.settle_from(t, -error, edge, 2e-3) == pytest.approx(1e-6 * math.log(5.0), rel=1e-3)


def test_settle_from_unsettled_record_fails():
    t = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(ValueError, match="not settled"):
        measure.settle_from(t, np.full_like(t, 0.01), 0.5e-6, 2e-3)


# Output PMOS current from a netlist

OUTPUT_SCHEMATIC = """.subckt ticab_output gate_p gate_n out comp_off pd pd_b vdd vss
XMPO out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=240 nf=8
+ sa=0 sb=0 sd=0 mult=1 m=1
XMSPP plate_p sw_off gate_p vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1
.ends
"""

OUTPUT_EXTRACTED = """.subckt ticab_output gate_p gate_n out comp_off pd pd_b vdd vss
X3 vdd gate_p out vdd sky130_fd_pr__pfet_g5v0d10v5 ad=4.35 pd=30.29 as=4.35 ps=30.29 w=30 l=1
X4 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=1
X5 out gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=15 l=1
X6 gate_p pd_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
.ends
"""


def test_output_pmos_of_the_schematic():
    assert measure.output_pmos(OUTPUT_SCHEMATIC) == "@m.x1.xoutput.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id]"


def test_output_pmos_of_the_extraction_sums_the_fingers():
    assert measure.output_pmos(OUTPUT_EXTRACTED) == (
        "@m.x1.xoutput.x3.msky130_fd_pr__pfet_g5v0d10v5[id]"
        " + @m.x1.xoutput.x4.msky130_fd_pr__pfet_g5v0d10v5[id]")


def test_output_pmos_missing_fails():
    with pytest.raises(ValueError, match="no PMOS from vdd to out"):
        measure.output_pmos(OUTPUT_SCHEMATIC.replace("ticab_output", "ticab_elsewhere"))
