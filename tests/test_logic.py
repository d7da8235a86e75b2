"""Failure count of the logic testbench."""

import pytest

from ticab import logic

PASSED = """logic bench: every code from 0 to 63
logic bench: reset in every phase
checks = 116342
failures = 0
tb/ticab_cal_tb.sv:248: $finish called at 143377500000 (1ps)
"""

FAILED = """logic bench: every code from 0 to 63
FAIL at 95750 ns: offset -16.0000 mV, edge 94: comp_off 0, expected 1
FAIL at 96750 ns: offset -16.0000 mV, edge 95: trim 2, expected 4
checks = 5000
failures = 2
"""


def test_passing_output():
    assert logic.failures(PASSED) == (0, 116342)


def test_failing_output():
    assert logic.failures(FAILED) == (2, 5000)


def test_many_failures_show_the_first_forty():
    lines = [f"FAIL at {k} ns: trim wrong" for k in range(logic.SHOWN_FAILURES)]
    text = "\n".join(lines + ["checks = 9000", "failures = 812"])
    assert logic.failures(text) == (812, 9000)


@pytest.mark.parametrize("text, message", [
    ("", "bench did not finish"),
    (PASSED.replace("failures = 0\n", ""), "failures = N"),
    (PASSED.replace("checks = 116342\n", ""), "checks = N"),
    (PASSED.replace("failures = 0", "failures = zero"), "failures = N"),
    (PASSED.replace("checks = 116342", "checks = 0"), "no checks"),
    (PASSED + "failures = 0\n", "twice"),
    (FAILED.replace("failures = 2", "failures = 1"), "FAIL lines"),
    (FAILED.replace("failures = 2", "failures = 6000"), "6000 failures"),
])
def test_incomplete_or_garbled_output_fails(text, message):
    with pytest.raises(ValueError, match=message):
        logic.failures(text)


def test_bench_passes_on_the_logic(tmp_path):
    failed, checks = logic.failures(logic.run(tmp_path))
    assert failed == 0
    assert checks > 400000


def test_bench_catches_an_ignored_decision(tmp_path):
    # Keep every trial bit whatever cmp says
    assert mutated_bench(tmp_path, "trim[bit_index] <= cmp;", "trim[bit_index] <= trim[bit_index];") > 0


def mutated_bench(tmp_path, old, new):
    """Failures of the bench on the logic with one line changed."""
    rtl = (logic.ROOT / "rtl" / "ticab_cal.sv").read_text()
    changed = rtl.replace(old, new, 1)
    assert changed != rtl
    source = tmp_path / "ticab_cal.sv"
    source.write_text(changed)
    failed, _ = logic.failures(logic.run(tmp_path, [logic.ROOT / "tb" / "ticab_cal_tb.sv", source]))
    return failed


def test_bench_catches_a_clock_that_runs_in_power_down(tmp_path):
    assert mutated_bench(tmp_path, "assign run = release_sync[1] && !(phase == OFF && down);",
                         "assign run = release_sync[1];") > 0


def test_bench_catches_power_down_without_a_reconnect_cycle(tmp_path):
    assert mutated_bench(tmp_path, "phase <= LEAVE;", "phase <= OFF;") > 0


def test_bench_catches_a_request_taken_during_a_search(tmp_path):
    assert mutated_bench(tmp_path, "end else if (request) begin", "end else if (request || 1'b1) begin") > 0


def test_bench_catches_a_wait_one_cycle_short_after_power_down(tmp_path):
    assert mutated_bench(tmp_path, "count     <= 5'd1;", "count     <= 5'd2;") > 0


def test_missing_kit_model_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        logic.run(tmp_path, pdk_root=tmp_path / "nokit")


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        logic.run(tmp_path)


def test_compile_error_fails(tmp_path):
    source = tmp_path / "ticab_cal.sv"
    source.write_text("module ticab_cal (input logic clk\n")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        logic.run(tmp_path, [logic.ROOT / "tb" / "ticab_cal_tb.sv", source])
