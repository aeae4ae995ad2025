import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import talbit_flow as flow  # noqa: E402

VIOLATION = """violation type: Short
    srcs: net12 net14
    bbox = ( 30.1, 40.2 ) - ( 30.3, 40.4 ) on Layer Metal2
"""


def router_files(tmp_path, listed, counted):
    report, metrics = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.json"
    report.write_text(VIOLATION * listed)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 5,
                                   "detailedroute__route__drc_errors": counted}))
    return report, metrics


@pytest.mark.parametrize("count", [0, 3])
def test_route_violations_are_counted(tmp_path, count):
    assert flow.route_violations(*router_files(tmp_path, count, count)) == count


def test_route_counts_that_disagree_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="counted"):
        flow.route_violations(*router_files(tmp_path, 0, 2))


def test_missing_route_report_fails(tmp_path):
    report, metrics = router_files(tmp_path, 0, 0)
    report.unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(report, metrics)


def test_route_metrics_without_a_count_fail(tmp_path):
    report, metrics = router_files(tmp_path, 0, 0)
    metrics.write_text("{}")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, metrics)


def test_slacks_keep_their_sign():
    printed = "OpenROAD 26Q2\nsetup_slack_ns = -0.7013\nhold_slack_ns = 0.5211\nStartpoint: rst_n\n"
    assert flow.slacks(printed) == {"setup_slack_ns": -0.7013, "hold_slack_ns": 0.5211}


@pytest.mark.parametrize("printed", [
    "setup_slack_ns = -0.7013\n",
    "setup_slack_ns = -0.7013\nhold_slack_ns = nan\n",
    "setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\nhold_slack_ns = 0.5\n",
])
def test_missing_or_garbled_slack_fails(printed):
    with pytest.raises(flow.FlowError):
        flow.slacks(printed)


def test_the_flow_without_its_scripts_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    monkeypatch.delenv("FLOW_HOME")
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
