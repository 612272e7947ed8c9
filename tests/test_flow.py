# ------------------------------------------------------------------------------
# test_flow.py    known answers for the flow bench's report reader
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SPEC  = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow  = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

KNOWN = {
    ("setup", "slow"): 0.42,
    ("hold",  "slow"): 0.12,
    ("setup", "fast"): 1.05,
    ("hold",  "fast"): -0.03,
}


def case(name):
    return (CASES / name).read_text()


def finished_top(folder, top="lustrel_tx", route="route_clean"):
    """A finished run of one top laid out as the flow leaves it."""
    reports, logs = flow.folders(folder, top)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / f"{route}_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / f"{route}.json", logs / "5_2_route.json")
    shutil.copy(CASES / "route_antenna_clean.log", logs / "5_2_route.log")
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / "final.json", logs / "6_report.json")
    return reports, logs


# ------------------------------------------------------------------------------
# Slack by corner
# ------------------------------------------------------------------------------

def test_corner_slack_known():
    assert flow.corner_slacks(case("corner_slack.rpt")) == pytest.approx(KNOWN)


def test_corner_slack_sign_kept():
    slacks = flow.corner_slacks(case("corner_slack.rpt"))
    assert slacks["hold", "fast"] == pytest.approx(-0.03)
    assert slacks["hold", "slow"] == pytest.approx(0.12)


def test_corner_slack_worst_row_last():
    assert flow.corner_slacks(case("corner_slack_reversed.rpt")) == pytest.approx(KNOWN)


def test_corner_slack_missing_section():
    text = case("corner_slack.rpt")
    cut = text.index("==========================================================================\n"
                     "finish fast report_checks -path_delay min")
    with pytest.raises(flow.FlowError, match="fast report_checks -path_delay min"):
        flow.corner_slacks(text[:cut])


def test_corner_slack_garbled_row():
    text = case("corner_slack.rpt").replace("ck250                                   0.12",
                                            "ck250                                   0.1x")
    with pytest.raises(flow.FlowError, match="cannot parse"):
        flow.corner_slacks(text)


def test_corner_slack_empty_table():
    text = case("corner_slack.rpt").replace("asynchronous                            2.90\n", "") \
                                   .replace("path delay                              1.64\n", "") \
                                   .replace("ck250                                   1.05\n", "") \
                                   .replace("clk                                     4.20\n", "")
    with pytest.raises(flow.FlowError, match="no path group"):
        flow.corner_slacks(text)


# ------------------------------------------------------------------------------
# Final report
# ------------------------------------------------------------------------------

def test_finish_known():
    assert flow.finish_slacks(case("finish.rpt")) == pytest.approx({"setup": 0.42, "hold": -0.03})


def test_finish_status_against_sign():
    text = case("finish.rpt").replace("-0.03   slack (VIOLATED)", "-0.03   slack (MET)")
    with pytest.raises(flow.FlowError, match="marked MET"):
        flow.finish_slacks(text)


def test_finish_garbled_worst():
    text = case("finish.rpt").replace("worst slack max 0.42", "worst slack max n/a")
    with pytest.raises(flow.FlowError, match="report_worst_slack"):
        flow.finish_slacks(text)


def test_finish_missing_hold_section():
    text = case("finish.rpt").replace("finish report_checks -path_delay min",
                                      "finish report_checks -path_delay minimum")
    with pytest.raises(flow.FlowError, match="is missing"):
        flow.finish_slacks(text)


# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------

def test_route_clean():
    assert flow.route_violations(case("route_clean.json"), case("route_clean_drc.rpt")) == 0


def test_route_two():
    assert flow.route_violations(case("route_two.json"), case("route_two_drc.rpt")) == 2


def test_route_count_disagrees():
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.route_violations(case("route_two.json"), case("route_clean_drc.rpt"))


def test_route_garbled_metrics():
    with pytest.raises(flow.FlowError, match="route metrics"):
        flow.route_violations(case("route_clean.json")[:-5], "")
    with pytest.raises(flow.FlowError, match="violation count"):
        flow.route_violations('{"detailedroute__route__wirelength": 81234}', "")


# ------------------------------------------------------------------------------
# Slew, capacitance and fanout
# ------------------------------------------------------------------------------

def test_design_rules_known():
    assert flow.design_rules(case("finish.rpt")) == {
        "slew_violations": 0, "cap_violations": 0, "fanout_violations": 1}


def test_design_rules_missing_section():
    text = case("finish.rpt")
    start = text.index("==========================================================================\n"
                       "finish max_fanout_violation_count")
    end = text.index("==========================================================================\n"
                     "finish max_cap_violation_count")
    with pytest.raises(flow.FlowError, match="max_fanout_violation_count' is missing"):
        flow.design_rules(text[:start] + text[end:])


def test_design_rules_garbled_count():
    text = case("finish.rpt").replace("max slew violation count 0", "max slew violation count none")
    with pytest.raises(flow.FlowError, match="max_slew_violation_count: cannot parse"):
        flow.design_rules(text)


def test_design_rules_count_without_violator():
    text = case("finish.rpt").replace("max cap violation count 0", "max cap violation count 3")
    with pytest.raises(flow.FlowError, match="'max capacitance' against a count of 3"):
        flow.design_rules(text)


def test_design_rules_violator_without_count():
    text = case("finish.rpt").replace("max fanout violation count 1", "max fanout violation count 0")
    with pytest.raises(flow.FlowError, match="'max fanout' against a count of 0"):
        flow.design_rules(text)


# ------------------------------------------------------------------------------
# Antennas after routing
# ------------------------------------------------------------------------------

def antenna_metrics(nets):
    return f'{{"detailedroute__antenna__violating__nets": {nets}}}'


def test_antenna_clean():
    assert flow.antenna_violations(case("route_antenna_clean.log"), antenna_metrics(0), True) == 0


def test_antenna_two():
    assert flow.antenna_violations(case("route_antenna_two.log"), antenna_metrics(2), True) == 2


def test_antenna_repair_lines_not_counted():
    # the repair loop's own count (1 violation, 4 diodes) comes before the final check
    assert flow.antenna_violations(case("route_antenna_clean.log"), antenna_metrics(0), True) == 0
    with pytest.raises(flow.FlowError, match="count 1 antenna nets"):
        flow.antenna_violations(case("route_antenna_clean.log"), antenna_metrics(1), True)


def test_antenna_missing_check():
    text = "\n".join(line for line in case("route_antenna_two.log").splitlines()
                     if "ANT-0001" not in line)
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(text, antenna_metrics(2), True)


def test_antenna_missing_report():
    with pytest.raises(flow.FlowError, match="antenna report after routing is missing"):
        flow.antenna_violations(case("route_antenna_clean.log"), antenna_metrics(0), False)


def test_antenna_garbled_metrics():
    with pytest.raises(flow.FlowError, match="route metrics"):
        flow.antenna_violations(case("route_antenna_two.log"), antenna_metrics(2)[:-3], True)


# ------------------------------------------------------------------------------
# Whole top and worst over tops
# ------------------------------------------------------------------------------

def test_read_top(tmp_path):
    finished_top(tmp_path)
    figures = flow.read_top(tmp_path, "lustrel_tx")
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.42)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.03)
    assert figures["route_violations"] == 0
    assert figures["fanout_violations"] == 1
    assert figures["slew_violations"] == 0
    assert figures["antenna_violations"] == 0
    assert figures["cells"] == 9612
    assert figures["area_um2"] == pytest.approx(178302.4)


def test_read_top_missing_report(tmp_path):
    reports, _ = finished_top(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.FlowError, match="6_corner_slack.rpt is missing"):
        flow.read_top(tmp_path, "lustrel_tx")


def test_read_top_missing_design_rule_section(tmp_path):
    reports, _ = finished_top(tmp_path)
    final = reports / "6_finish.rpt"
    final.write_text(final.read_text().replace("finish max_cap_violation_count",
                                               "finish max_cap_violation_total"))
    with pytest.raises(flow.FlowError, match="max_cap_violation_count' is missing"):
        flow.read_top(tmp_path, "lustrel_tx")


def test_read_top_missing_antenna_report(tmp_path):
    reports, _ = finished_top(tmp_path)
    (reports / "drt_antennas.log").unlink()
    with pytest.raises(flow.FlowError, match="antenna report"):
        flow.read_top(tmp_path, "lustrel_tx")


def test_read_top_reports_disagree(tmp_path):
    reports, _ = finished_top(tmp_path)
    final = reports / "6_finish.rpt"
    final.write_text(final.read_text().replace("worst slack max 0.42", "worst slack max 0.21"))
    with pytest.raises(flow.FlowError, match="worst setup slack"):
        flow.read_top(tmp_path, "lustrel_tx")


def test_worst_both_orders():
    first = {"setup_slack_slow_ns": 0.42, "hold_slack_slow_ns": 0.12,
             "setup_slack_fast_ns": 1.05, "hold_slack_fast_ns": -0.03, "route_violations": 0,
             "slew_violations": 2, "cap_violations": 0, "fanout_violations": 1,
             "antenna_violations": 0}
    second = {"setup_slack_slow_ns": -0.25, "hold_slack_slow_ns": 0.30,
              "setup_slack_fast_ns": 2.10, "hold_slack_fast_ns": 0.04, "route_violations": 3,
              "slew_violations": 0, "cap_violations": 0, "fanout_violations": 4,
              "antenna_violations": 1}
    expected = {"setup_slack_slow_ns": -0.25, "hold_slack_slow_ns": 0.12,
                "setup_slack_fast_ns": 1.05, "hold_slack_fast_ns": -0.03, "route_violations": 3,
                "slew_violations": 2, "cap_violations": 0, "fanout_violations": 4,
                "antenna_violations": 1}
    assert flow.worst([first, second]) == pytest.approx(expected)
    assert flow.worst([second, first]) == pytest.approx(expected)


def test_worst_needs_a_top():
    with pytest.raises(flow.FlowError):
        flow.worst([])


# ------------------------------------------------------------------------------
# Top with a hardened block
# ------------------------------------------------------------------------------

def test_read_design_folds_block(tmp_path):
    finished_top(tmp_path, "lustrel_rx")
    reports, logs = finished_top(tmp_path, "rx_lane", route="route_two")
    # both lane reports give 0.30 ns of setup slack
    for name in ("6_corner_slack.rpt", "6_finish.rpt"):
        report = reports / name
        report.write_text(report.read_text().replace("0.42", "0.30"))
    parts = {}
    figures = flow.read_design(tmp_path, "lustrel_rx", parts)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.30)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.03)
    assert figures["route_violations"] == 2
    assert figures["fanout_violations"] == 2
    assert parts["rx_lane"]["fanout_violations"] == 1
    assert parts["rx_lane"]["route_violations"] == 2
    assert figures["cells"] == 17 * 9612
    assert figures["area_um2"] == pytest.approx(17 * 178302.4)


def test_read_design_missing_block(tmp_path):
    finished_top(tmp_path, "lustrel_rx")
    with pytest.raises(flow.FlowError, match="rx_lane"):
        flow.read_design(tmp_path, "lustrel_rx")


# ------------------------------------------------------------------------------
# CPU by step
# ------------------------------------------------------------------------------

def test_step_cpu():
    logs = {
        "3_3_place_gp.log:lustrel_tx": "Elapsed time: 0:19.10[h:]min:sec. "
                                       "CPU time: user 18.50 sys 0.30 (99%).",
        "3_5_place_dp.log:lustrel_tx": "CPU time: user 10.00 sys 1.00 (99%).",
        "5_2_route.log:lustrel_tx":    "CPU time: user 300.00 sys 2.00 (99%).",
        "flow.log:lustrel_tx":         "CPU time: user 999.00 sys 0.00 (99%).",
    }
    assert flow.step_cpu(logs) == pytest.approx({"place": 29.8, "route": 302.0})
