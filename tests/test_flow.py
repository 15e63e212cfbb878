import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def metrics(drc, antenna):
    return json.dumps({
        "detailedroute__route__net": 192,
        "detailedroute__route__drc_errors__iter:0": 28,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    })


# ROUTING VIOLATIONS

def test_drc_report_with_known_count():
    assert flow.drc_count(case("flow_route_drc_11.rpt")) == 11


def test_clean_drc_report_is_empty():
    assert flow.drc_count("") == 0


def test_violations_add_drc_and_antenna():
    assert flow.violations(case("flow_route_drc_11.rpt"), metrics(11, 2)) == 13
    assert flow.violations("", metrics(0, 3)) == 3


def test_clean_route_metrics_of_the_flow():
    assert flow.route_metrics(case("flow_route_metrics.json")) == {"drc": 0, "antenna": 0}
    assert flow.violations("", case("flow_route_metrics.json")) == 0


def test_report_and_metrics_that_disagree_fail():
    with pytest.raises(MeasureError, match="lists 11 violations, its metrics 0"):
        flow.violations(case("flow_route_drc_11.rpt"), metrics(0, 0))
    with pytest.raises(MeasureError, match="lists 0 violations, its metrics 4"):
        flow.violations("", metrics(4, 0))


@pytest.mark.parametrize("text", [
    "detailed_route crashed\n",
    "\tsrcs: net:_054_ net:trial\\[4\\]\nviolation type: Short\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(MeasureError, match="route DRC report"):
        flow.drc_count(text)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    "[0, 0]",
    json.dumps({"detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": 0}),
    metrics("0", 0),
    metrics(0, -1),
    metrics(0.5, 0),
    metrics(True, 0),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(MeasureError, match="route metrics"):
        flow.route_metrics(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="route DRC report not found"):
        flow.read_text(tmp_path / "5_route_drc.rpt", "route DRC report")


# SLACK

def test_timing_logs_of_the_flow():
    slow = flow.timing_figures(case("flow_timing_slow.log"), "slow")
    fast = flow.timing_figures(case("flow_timing_fast.log"), "fast")
    assert slow == {"setup_slack_ns": pytest.approx(1497.0997), "hold_slack_ns": pytest.approx(0.8498)}
    assert fast == {"setup_slack_ns": pytest.approx(1499.0124), "hold_slack_ns": pytest.approx(0.1974)}


def test_negative_slack_is_read_with_its_sign():
    text = "timing constraints_clean 1\ntiming unannotated_nets 0\ntiming setup_slack_ns -0.0312\ntiming hold_slack_ns -1.5e-2\n"
    assert flow.timing_figures(text, "fast") == {"setup_slack_ns": -0.0312, "hold_slack_ns": -0.015}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_both_orders(order):
    figures = {
        "slow": {"setup_slack_ns": 2.0, "hold_slack_ns": 0.9},
        "fast": {"setup_slack_ns": 3.5, "hold_slack_ns": -0.2},
    }
    worst = flow.worst_slacks({corner: figures[corner] for corner in order})
    assert worst["setup_slack_ns"] == (2.0, "slow")
    assert worst["hold_slack_ns"] == (-0.2, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_follows_the_values_not_the_names(order):
    figures = {
        "slow": {"setup_slack_ns": 4.0, "hold_slack_ns": 0.1},
        "fast": {"setup_slack_ns": 1.0, "hold_slack_ns": 0.3},
    }
    worst = flow.worst_slacks({corner: figures[corner] for corner in order})
    assert worst["setup_slack_ns"] == (1.0, "fast")
    assert worst["hold_slack_ns"] == (0.1, "slow")


def test_a_missing_corner_fails():
    with pytest.raises(MeasureError, match="exactly the corners"):
        flow.worst_slacks({"slow": {"setup_slack_ns": 1.0, "hold_slack_ns": 1.0}})


GOOD = "timing constraints_clean 1\ntiming unannotated_nets 0\ntiming setup_slack_ns 12.5\ntiming hold_slack_ns 0.25\n"


@pytest.mark.parametrize("text, message", [
    ("", "no constraints_clean, unannotated_nets, setup_slack_ns, hold_slack_ns"),
    (GOOD.replace("timing hold_slack_ns 0.25\n", ""), "no hold_slack_ns"),
    (GOOD.replace("0.25", "INF"), "hold_slack_ns is INF"),
    (GOOD.replace("0.25", "nan"), "hold_slack_ns is nan"),
    (GOOD.replace("12.5", "12,5"), "setup_slack_ns is not a number"),
    (GOOD + "timing hold_slack_ns 0.30\n", "hold_slack_ns printed twice"),
    (GOOD + "timing slack_ns 1\n", "unknown figure slack_ns"),
    (GOOD.replace("constraints_clean 1", "constraints_clean 0"), "unclocked or unconstrained"),
    (GOOD.replace("unannotated_nets 0", "unannotated_nets 2"), "2 nets have no parasitics"),
])
def test_garbled_timing_log_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        flow.timing_figures(text, "fast")


# TOOLS

def test_failing_tool_fails(tmp_path):
    with pytest.raises(MeasureError, match="exited with 3"):
        flow.run_logged(["sh", "-c", "exit 3"], tmp_path, tmp_path / "tool.log", 30, None)


def test_time_out_fails(tmp_path):
    with pytest.raises(MeasureError, match="timed out after 0.5 s"):
        flow.run_logged(["sleep", "30"], tmp_path, tmp_path / "tool.log", 0.5, None)


@pytest.mark.parametrize("folder", [ROOT, ROOT / "flow", ROOT / "flow" / "run", ROOT / "rtl"])
def test_run_folder_in_the_source_tree_is_refused(folder):
    with pytest.raises(MeasureError, match="outside the source tree"):
        flow.main(["--out", str(folder)])


def test_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="give --out"):
        flow.main([])
