"""Slack and violations read from the flow's reports."""

import json
from pathlib import Path

import pytest

from ticab import flow

CASE = Path(__file__).parent / "cases" / "flow" / "6_finish.rpt"
POWER_CASE = Path(__file__).parent / "cases" / "flow" / "power_down.rpt"
METRICS = {"finish__timing__setup__ws": 797.237, "finish__timing__hold__ws": 0.172816}
RULE = "=" * 74
DASH = "-" * 74


def section(title, body):
    return f"\n{RULE}\nfinish {title}\n{DASH}\n{body}\n"


def path(slack, corner="fast"):
    state = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: rst_n (input port clocked by clk)\nCorner: {corner}\n\n"
            f"                                  0.55   data required time\n"
            f"-----------------------------------------------------------------------------\n"
            f"                                  {slack:.2f}   slack ({state})\n\n")


def report(setup=(797.24, 798.40), hold=(0.17, 0.23), worst_max=797.24):
    return (section("report_worst_slack", f"worst slack max {worst_max:.2f}")
            + section("report_checks -path_delay min", "".join(path(s) for s in hold))
            + section("report_checks -path_delay max", "".join(path(s, "slow") for s in setup)))


def lyrdb(items):
    entries = "".join(f"<item><category>'met1.2'</category><values><value>edge</value></values></item>"
                      for _ in range(items))
    return (f"<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><categories/>"
            f"<cells/><items>{entries}</items></report-database>")


def test_flow_report_excerpt():
    text = CASE.read_text()
    assert flow.worst_slack(text, METRICS, "setup") == pytest.approx(797.237)
    assert flow.worst_slack(text, METRICS, "hold") == pytest.approx(0.17)


def test_hold_and_setup_are_not_swapped():
    text = report(setup=(12.5,), hold=(0.4,), worst_max=12.5)
    metrics = {"finish__timing__setup__ws": 20.0, "finish__timing__hold__ws": 1.0}
    assert flow.worst_slack(text, metrics, "setup") == pytest.approx(12.5)
    assert flow.worst_slack(text, metrics, "hold") == pytest.approx(0.4)


@pytest.mark.parametrize("order", [(0.31, -0.05), (-0.05, 0.31)])
def test_worst_hold_path_in_both_orders(order):
    metrics = {"finish__timing__setup__ws": 900.0, "finish__timing__hold__ws": 0.31}
    assert flow.worst_slack(report(hold=order), metrics, "hold") == pytest.approx(-0.05)


@pytest.mark.parametrize("order", [(3.5, 1.25), (1.25, 3.5)])
def test_worst_setup_path_in_both_orders(order):
    metrics = {"finish__timing__setup__ws": 3.5, "finish__timing__hold__ws": 1.0}
    assert flow.worst_slack(report(setup=order, worst_max=3.5), metrics, "setup") == pytest.approx(1.25)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_metrics_below_the_report_win(kind):
    metrics = {"finish__timing__setup__ws": -2.0, "finish__timing__hold__ws": -2.0}
    assert flow.worst_slack(report(), metrics, kind) == pytest.approx(-2.0)


def test_missing_section_fails():
    text = section("report_worst_slack", "worst slack max 797.24") + section(
        "report_checks -path_delay max", path(797.24))
    with pytest.raises(ValueError, match="path_delay min"):
        flow.worst_slack(text, METRICS, "hold")


def test_section_without_paths_fails():
    text = report().replace(path(0.17) + path(0.23), "No paths found.\n")
    with pytest.raises(ValueError, match="lists no path"):
        flow.worst_slack(text, METRICS, "hold")


@pytest.mark.parametrize("garble", ["0.17   slack (MET", "abc   slack (MET)", "-0.17   slack (MET)",
                                    "0.17   slack (VIOLATED)"])
def test_garbled_slack_fails(garble):
    text = report().replace("0.17   slack (MET)", garble)
    with pytest.raises(ValueError):
        flow.worst_slack(text, METRICS, "hold")


@pytest.mark.parametrize("metrics", [{}, {"finish__timing__setup__ws": "n/a", "finish__timing__hold__ws": None},
                                     {"finish__timing__setup__ws": float("nan"),
                                      "finish__timing__hold__ws": float("nan")}])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_missing_metric_fails(metrics, kind):
    with pytest.raises(ValueError, match="metric"):
        flow.worst_slack(report(), metrics, kind)


def test_missing_summary_line_fails():
    text = report().replace("worst slack max 797.24", "")
    with pytest.raises(ValueError, match="worst slack max"):
        flow.worst_slack(text, METRICS, "setup")


def test_section_of_another_stage_fails():
    text = report().replace("finish report_checks -path_delay min", "cts report_checks -path_delay min")
    with pytest.raises(ValueError, match="not of stage finish"):
        flow.worst_slack(text, METRICS, "hold")


DRC_REPORT = ("violation type: Short\n\tsrcs: net12 net13\n\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer met1\n"
              "violation type: EOL\n\tsrcs: net7\n\tbbox = ( 2.0, 8.1 ) - ( 2.1, 8.2 ) on Layer met2\n")


def test_route_violations_counted():
    log = "[INFO DRT-0199]   Number of violations = 10.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow.route_violations(DRC_REPORT, log) == 2
    assert flow.route_violations("", log.replace("= 2.", "= 0.")) == 0


@pytest.mark.parametrize("listed, logged", [(2, 5), (5, 2)])
def test_worst_route_count_in_both_orders(listed, logged):
    drc = DRC_REPORT * (listed // 2) + DRC_REPORT.split("violation type: EOL")[0] * (listed % 2)
    log = f"[INFO DRT-0199]   Number of violations = {logged}.\n"
    assert flow.route_violations(drc, log) == 5


def test_route_log_without_count_fails():
    with pytest.raises(ValueError, match="Number of violations"):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_violations_last_check():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    assert flow.antenna_violations(log) == 1
    with pytest.raises(ValueError, match="antenna"):
        flow.antenna_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


@pytest.mark.parametrize("items, count", [(3, "1\n"), (1, "3\n"), (0, "0\n")])
def test_drc_count_worst_of_both(items, count):
    assert flow.drc_violations(lyrdb(items), count) == max(items, int(count))


@pytest.mark.parametrize("database, count", [("<report-database><items/>", "0"),
                                             ("<other><categories/><items/></other>", "0"),
                                             ("<report-database><categories/></report-database>", "0"),
                                             (None, "none"), (None, "")])
def test_garbled_drc_fails(database, count):
    with pytest.raises(ValueError):
        flow.drc_violations(database or lyrdb(0), count)


def power_report(internal=2.27e-06, switching=3.68e-07, leakage=3.00e-06, total=5.63e-06,
                 library="sky130_fd_sc_hd__ff_100C_1v95"):
    return (f"library {library}\ngated register clock pins 32\n"
            "Group                  Internal  Switching    Leakage      Total\n"
            "                          Power      Power      Power      Power (Watts)\n"
            "----------------------------------------------------------------\n"
            f"Total                  {internal:.2e}   {switching:.2e}   {leakage:.2e}   {total:.2e} 100.0%\n"
            "                          40.2%       6.5%      53.2%\n")


def test_power_down_report_excerpt():
    # 3.48 uW and 2.65 uW of it leakage, at 1.95 V
    current, leakage = flow.power_down_current(POWER_CASE.read_text())
    assert current == pytest.approx(1.785, abs=0.001)
    assert leakage == pytest.approx(1.359, abs=0.001)


def test_power_down_total_and_leakage_are_not_swapped():
    current, leakage = flow.power_down_current(
        power_report(internal=1.0e-07, switching=0.0, leakage=9.0e-07, total=1.0e-06))
    assert current == pytest.approx(0.5128, abs=1e-4)
    assert leakage == pytest.approx(0.4615, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("", "library"),
    (power_report(library="sky130_fd_sc_hd__tt_025C_1v80"), "not sky130_fd_sc_hd__ff_100C_1v95"),
    (power_report().replace("Group ", "Groups "), "header"),
    (power_report().replace("Total   ", "Totals  "), "0 Total lines"),
    (power_report().replace("5.63e-06", "5.63e-O6"), "0 Total lines"),
    (power_report() + power_report().split("\n", 2)[2], "2 Total lines"),
    (power_report(total=1.13e-05), "add up"),
    (power_report(leakage=-3.0e-06, total=-3.63e-07), "negative"),
])
def test_garbled_power_report_fails(text, message):
    with pytest.raises(ValueError, match=message):
        flow.power_down_current(text)


def finished_run(folder, route_log="[INFO DRT-0199]   Number of violations = 0.\n"
                                   "[INFO ANT-0002] Found 0 net violations.\n"):
    reports = folder / "reports" / flow.RUN
    logs = folder / "logs" / flow.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(report())
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "6_drc.lyrdb").write_text(lyrdb(0))
    (reports / "6_drc_count.rpt").write_text("0\n")
    (logs / "6_report.json").write_text(json.dumps(METRICS))
    (logs / "5_2_route.log").write_text(route_log)
    (reports / "power_down.rpt").write_text(power_report())
    return reports, logs


def test_figures_of_a_finished_run(tmp_path):
    finished_run(tmp_path)
    setup, hold, counts, (current, leakage) = flow.figures(tmp_path)
    assert setup == pytest.approx(797.237)
    assert hold == pytest.approx(0.17)
    assert counts == {"route": 0, "antenna": 0, "drc": 0}
    assert current == pytest.approx(2.887, abs=0.001)
    assert leakage == pytest.approx(1.538, abs=0.001)


@pytest.mark.parametrize("name", ["reports/6_finish.rpt", "reports/5_route_drc.rpt", "reports/6_drc.lyrdb",
                                  "reports/6_drc_count.rpt", "logs/6_report.json", "logs/5_2_route.log",
                                  "reports/power_down.rpt"])
def test_missing_report_fails(tmp_path, name):
    finished_run(tmp_path)
    folder, file = name.split("/")
    (tmp_path / folder / flow.RUN / file).unlink()
    with pytest.raises(ValueError, match="missing"):
        flow.figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    _, logs = finished_run(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": 797.2')
    with pytest.raises(ValueError, match="garbled"):
        flow.figures(tmp_path)
