# ==============================================================================
# test_flow.py    Report parsers of the OpenROAD flow bench
# ==============================================================================

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack by corner
# ------------------------------------------------------------------------------

def test_corner_slack_takes_worst_group():
    slacks = flow.corner_slacks(case("corner_slack.rpt"))
    assert slacks == {
        "setup_slack_slow_ns": pytest.approx(0.1520),
        "hold_slack_slow_ns":  pytest.approx(0.2239),
        "setup_slack_fast_ns": pytest.approx(1.4901),
        "hold_slack_fast_ns":  pytest.approx(0.0636),
    }


def test_corner_slack_follows_corner_names():
    swapped = (case("corner_slack.rpt").replace("corner slow", "corner other")
               .replace("corner fast", "corner slow").replace("corner other", "corner fast"))
    slacks = flow.corner_slacks(swapped)
    assert slacks["setup_slack_slow_ns"] == pytest.approx(1.4901)
    assert slacks["setup_slack_fast_ns"] == pytest.approx(0.1520)
    assert slacks["hold_slack_slow_ns"] == pytest.approx(0.0636)
    assert slacks["hold_slack_fast_ns"] == pytest.approx(0.2239)


def test_corner_slack_keeps_sign():
    text = case("corner_slack.rpt").replace("tap                                     2.6587",
                                            "tap                                    -2.6587")
    assert flow.corner_slacks(text)["setup_slack_slow_ns"] == pytest.approx(-2.6587)


def test_corner_slack_truncated_fails():
    text = case("corner_slack.rpt")
    with pytest.raises(flow.FlowError, match="fast"):
        flow.corner_slacks(text[:text.index("corner fast hold")])


def test_corner_slack_garbled_fails():
    text = case("corner_slack.rpt").replace("0.5847", "n/a")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.corner_slacks(text)


def test_corner_slack_repeated_table_fails():
    text = case("corner_slack.rpt")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slacks(text + text)


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

def test_derate_from_sdc():
    assert flow.derate_pct(case("final.sdc")) == pytest.approx(5.0)


def test_derate_takes_least_margin():
    text = case("final.sdc").replace("-late 1.0500", "-late 1.0300")
    assert flow.derate_pct(text) == pytest.approx(3.0)
    text = case("final.sdc").replace("-early 0.9500", "-early 0.9000")
    assert flow.derate_pct(text) == pytest.approx(5.0)


def test_derate_missing_side_fails():
    text = case("final.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(flow.FlowError, match="late"):
        flow.derate_pct(text)


def test_derate_on_cells_only_fails():
    text = case("final.sdc").replace("set_timing_derate -", "set_timing_derate -cell_delay -")
    with pytest.raises(flow.FlowError, match="net"):
        flow.derate_pct(text)


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_route_violations_counted():
    metrics = json.loads(case("route_metrics.json"))
    assert flow.route_violations(case("route_drc.rpt"), metrics) == 2


def test_route_violations_clean():
    assert flow.route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


def test_route_violations_disagreeing_fails():
    with pytest.raises(flow.FlowError, match="agree|violations"):
        flow.route_violations("", {"detailedroute__route__drc_errors": 2})


def test_route_violations_missing_metric_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(case("route_drc.rpt"), {"detailedroute__route__wirelength": 1})


def test_route_violations_garbled_fails():
    with pytest.raises(flow.FlowError, match="no violation"):
        flow.route_violations("violations: lots\n", {"detailedroute__route__drc_errors": 0})


# ------------------------------------------------------------------------------
# Power and cells
# ------------------------------------------------------------------------------

def test_power_by_corner():
    assert flow.power_mw(case("finish.rpt"), "fast") == pytest.approx(45.0)
    assert flow.power_mw(case("finish.rpt"), "slow") == pytest.approx(29.3)


def test_power_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="typ"):
        flow.power_mw(case("finish.rpt"), "typ")


def test_power_truncated_fails():
    text = case("finish.rpt")
    with pytest.raises(flow.FlowError, match="Total"):
        flow.power_mw(text[:text.rindex("Total")], "fast")


def test_power_parts_must_add_up():
    text = case("finish.rpt").replace("2.73e-02   1.77e-02   4.77e-06   4.50e-02",
                                      "2.73e-02   1.77e-02   4.77e-06   9.00e-02")
    with pytest.raises(flow.FlowError, match="add up"):
        flow.power_mw(text, "fast")


def test_cells_leave_out_fill():
    cells, area = flow.cell_usage(case("report.log"))
    assert cells == 10140
    assert area == pytest.approx(126385.66)


def test_cells_truncated_fails():
    text = case("report.log")
    with pytest.raises(flow.FlowError):
        flow.cell_usage(text[:text.index("  Total")])


# ------------------------------------------------------------------------------
# Whole folder
# ------------------------------------------------------------------------------

def flow_folder(root):
    layout = {
        ("reports", "5_route_drc.rpt"): "route_drc.rpt",
        ("reports", "6_corner_slack.rpt"): "corner_slack.rpt",
        ("reports", "6_finish.rpt"): "finish.rpt",
        ("logs", "5_2_route.json"): "route_metrics.json",
        ("logs", "6_report.log"): "report.log",
        ("results", "6_final.sdc"): "final.sdc",
    }
    for (kind, name), source in layout.items():
        folder = root / kind / flow.PLATFORM / flow.DESIGN / "base"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, folder / name)
    return root


def test_figures_of_a_folder(tmp_path):
    values = flow.figures(flow_folder(tmp_path))
    assert values["route_violations"] == 2
    assert values["setup_slack_slow_ns"] == pytest.approx(0.1520)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0636)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["logic_cells"] == 10140
    assert values["logic_power_mw"] == pytest.approx(45.0)


def test_figures_missing_report_fails(tmp_path):
    root = flow_folder(tmp_path)
    (root / "reports" / flow.PLATFORM / flow.DESIGN / "base" / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(root)


def test_figures_garbled_metrics_fail(tmp_path):
    root = flow_folder(tmp_path)
    (root / "logs" / flow.PLATFORM / flow.DESIGN / "base" / "5_2_route.json").write_text("{\"detailed")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.figures(root)
