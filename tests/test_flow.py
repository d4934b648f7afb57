import shutil
from pathlib import Path

import pytest

from rowmend import flow
from rowmend.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def routed(tmp_path, drc="flow_drc_two.rpt", route="flow_route.json"):
    """Report and log folders of a routed run, built from the cases."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    return reports, logs


# ROUTING REPORTS
def test_drc_records_are_counted():
    assert flow.routing_drc(case("flow_drc_two.rpt")) == 2
    assert flow.routing_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(MeasureError, match="not part of a violation record"):
        flow.routing_drc(case("flow_drc_garbled.rpt"))


def test_last_antenna_check_counts():
    assert flow.antenna_nets(case("flow_route.log")) == 1


def test_routing_log_without_antenna_check_fails():
    with pytest.raises(MeasureError, match="no antenna check"):
        flow.antenna_nets("[INFO DRT-0199]   Number of violations = 0.\n")


def test_every_kind_of_violation_is_summed(tmp_path):
    kinds = flow.violations(*routed(tmp_path))
    assert kinds == {"routing DRC": 2, "antenna": 1, "slew": 4, "capacitance": 8, "fanout": 16}
    assert sum(kinds.values()) == 31


def test_missing_drc_report_fails(tmp_path):
    reports, logs = routed(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(MeasureError, match="5_route_drc.rpt is missing"):
        flow.violations(reports, logs)


def test_drc_report_and_metric_must_agree(tmp_path):
    (tmp_path / "route.json").write_text(case("flow_route.json").replace('"detailedroute__route__drc_errors": 2',
                                                                         '"detailedroute__route__drc_errors": 4'))
    reports, logs = routed(tmp_path)
    shutil.copy(tmp_path / "route.json", logs / "5_2_route.json")
    with pytest.raises(MeasureError, match="lists 2 violations"):
        flow.violations(reports, logs)


def test_garbled_metrics_fail(tmp_path):
    reports, logs = routed(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__drv__max_slew": 4,')
    with pytest.raises(MeasureError, match="not JSON"):
        flow.violations(reports, logs)


def test_missing_driver_count_fails(tmp_path):
    reports, logs = routed(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__drv__max_slew": 4, "finish__timing__drv__max_cap": 8}')
    with pytest.raises(MeasureError, match="no count finish__timing__drv__max_fanout"):
        flow.violations(reports, logs)


# TIMING
def test_corner_slacks_known_answer():
    assert flow.corner_slacks(case("flow_sta_slow.log"), "slow") == (5.8517, 0.3603)
    assert flow.corner_slacks(case("flow_sta_fast.log"), "fast") == (7.2118, 0.1533)


def test_negative_slack_keeps_its_sign():
    assert flow.corner_slacks(case("flow_sta_negative.log"), "fast") == (7.2118, -0.0420)


def test_worst_over_corners_in_both_orders():
    assert flow.worst({"slow": (5.85, 0.36), "fast": (7.21, 0.15)}) == (5.85, 0.15)
    assert flow.worst({"slow": (7.21, 0.15), "fast": (5.85, 0.36)}) == (5.85, 0.15)
    assert flow.worst({"fast": (5.85, -0.04), "slow": (7.21, 0.15)}) == (5.85, -0.04)


def test_missing_corner_fails():
    with pytest.raises(MeasureError, match="fast corner was not timed"):
        flow.worst({"slow": (5.85, 0.36)})


def test_wrong_corner_fails():
    with pytest.raises(MeasureError, match="timed slow, not fast"):
        flow.corner_slacks(case("flow_sta_slow.log"), "fast")


def test_untimed_corner_fails():
    with pytest.raises(MeasureError, match="no setup path was timed"):
        flow.corner_slacks(case("flow_sta_untimed.log"), "fast")


def test_unannotated_parasitics_fail():
    with pytest.raises(MeasureError, match="31 drivers"):
        flow.corner_slacks(case("flow_sta_unannotated.log"), "slow")


def test_garbled_slack_fails():
    with pytest.raises(MeasureError, match="is not a number"):
        flow.corner_slacks(case("flow_sta_garbled.log"), "slow")


def test_empty_timing_log_fails():
    with pytest.raises(MeasureError, match="no corner"):
        flow.corner_slacks("", "slow")


# FLOW
def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    home = tmp_path / "flow_home"
    home.mkdir()
    shutil.copy(CASES / "flow_failing.mk", home / "Makefile")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main([]) == 1
    output = capsys.readouterr().out
    assert "the flow failed (make exit 2)" in output
    assert "setup_slack_ns" not in output


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main([]) == 1
    assert "FLOW_HOME" in capsys.readouterr().out


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out
