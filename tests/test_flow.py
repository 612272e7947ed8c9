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
# Whole top and worst over tops
# ------------------------------------------------------------------------------

def test_read_top(tmp_path):
    finished_top(tmp_path)
    figures = flow.read_top(tmp_path, "lustrel_tx")
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.42)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.03)
    assert figures["route_violations"] == 0
    assert figures["cells"] == 9612
    assert figures["area_um2"] == pytest.approx(178302.4)


def test_read_top_missing_report(tmp_path):
    reports, _ = finished_top(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.FlowError, match="6_corner_slack.rpt is missing"):
        flow.read_top(tmp_path, "lustrel_tx")


def test_read_top_reports_disagree(tmp_path):
    reports, _ = finished_top(tmp_path)
    final = reports / "6_finish.rpt"
    final.write_text(final.read_text().replace("worst slack max 0.42", "worst slack max 0.21"))
    with pytest.raises(flow.FlowError, match="worst setup slack"):
        flow.read_top(tmp_path, "lustrel_tx")


def test_worst_both_orders():
    first = {"setup_slack_slow_ns": 0.42, "hold_slack_slow_ns": 0.12,
             "setup_slack_fast_ns": 1.05, "hold_slack_fast_ns": -0.03, "route_violations": 0}
    second = {"setup_slack_slow_ns": -0.25, "hold_slack_slow_ns": 0.30,
              "setup_slack_fast_ns": 2.10, "hold_slack_fast_ns": 0.04, "route_violations": 3}
    expected = {"setup_slack_slow_ns": -0.25, "hold_slack_slow_ns": 0.12,
                "setup_slack_fast_ns": 1.05, "hold_slack_fast_ns": -0.03, "route_violations": 3}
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
    figures = flow.read_design(tmp_path, "lustrel_rx")
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.30)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.03)
    assert figures["route_violations"] == 2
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
