import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# detailed route violations
def test_clean_route_counts_no_violation():
    assert flow.count_violations(text("route_drc_clean.rpt"), text("route_clean.log")) == 0


def test_each_violation_is_counted_once():
    assert flow.count_violations(text("route_drc_two.rpt"), text("route_two.log")) == 2


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow.FlowError):
        flow.count_violations(text("route_drc_clean.rpt"), text("route_two.log"))
    with pytest.raises(flow.FlowError):
        flow.count_violations(text("route_drc_two.rpt"), text("route_clean.log"))


def test_log_without_a_final_count_fails():
    with pytest.raises(flow.FlowError):
        flow.count_violations(text("route_drc_clean.rpt"), "[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_violations(text("route_drc_garbled.rpt"), text("route_two.log"))


# slack at each corner
def test_met_slacks_are_the_least_of_each_table():
    slacks = flow.worst_slacks(text("corners_met.rpt"))
    assert slacks == {
        ("slow", "setup"): pytest.approx(1.987),
        ("slow", "hold"): pytest.approx(0.294),
        ("fast", "setup"): pytest.approx(5.717),
        ("fast", "hold"): pytest.approx(0.143),
    }


def test_negative_slack_is_kept_wherever_its_group_stands():
    slacks = flow.worst_slacks(text("corners_missed.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(-0.417)
    assert slacks[("fast", "hold")] == pytest.approx(-0.052)
    assert slacks[("slow", "hold")] == pytest.approx(0.294)


@pytest.mark.parametrize("name", ["corners_cut.rpt", "corners_garbled.rpt", "corners_no_paths.rpt",
                                  "corners_twice.rpt"])
def test_slack_report_that_cannot_be_read_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text(name))


def test_empty_slack_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_file(tmp_path / "6_corners.rpt")


def test_bench_without_reports_exits_non_zero(tmp_path, capsys):
    assert flow.main(["--workdir", str(tmp_path), "--reuse"]) != 0
    assert "violations =" not in capsys.readouterr().out


def test_bench_prints_each_figure_from_the_reports(tmp_path, capsys):
    reports = tmp_path / flow.REPORTS
    logs = tmp_path / flow.LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(text("route_drc_two.rpt"))
    (logs / "5_2_route.log").write_text(text("route_two.log"))
    (reports / "6_corners.rpt").write_text(text("corners_missed.rpt"))

    assert flow.main(["--workdir", str(tmp_path), "--reuse"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 2" in lines
    assert "setup_slack_slow_ns = -0.417" in lines
    assert "hold_slack_slow_ns = 0.294" in lines
    assert "setup_slack_fast_ns = 5.717" in lines
    assert "hold_slack_fast_ns = -0.052" in lines
