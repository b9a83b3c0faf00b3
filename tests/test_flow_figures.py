# ==============================================================================
# test_flow_figures.py    flow figures from route log and STA reports
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def paths_reversed(text):
    head, *paths = text.split("Startpoint:")
    return head + "".join("Startpoint:" + path for path in reversed(paths))


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_route_takes_the_last_count():
    assert figures.route_violations(case("flow_route.log")) == 0
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 7.")
    assert figures.route_violations(text) == 7


def test_route_without_completion_fails():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(figures.ReportError):
        figures.route_violations(text)


def test_route_garbled_count_fails():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(figures.ReportError):
        figures.route_violations(text)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
# The case holds a setup path at 1.921 ns and a hold path at 0.474 ns.

def test_slack_is_the_worst_in_either_order():
    text = case("flow_timing.rpt")
    assert figures.worst_slack(text) == pytest.approx(0.474)
    assert figures.worst_slack(paths_reversed(text)) == pytest.approx(0.474)


def test_negative_setup_slack_wins_in_either_order():
    text = case("flow_timing.rpt").replace("1.921   slack (MET)", "-1.921   slack (VIOLATED)")
    assert figures.worst_slack(text) == pytest.approx(-1.921)
    assert figures.worst_slack(paths_reversed(text)) == pytest.approx(-1.921)


def test_slack_garbled_line_fails():
    text = case("flow_timing.rpt").replace("0.474   slack (MET)", "0.4.74   slack (MET)")
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text)


def test_slack_without_hold_paths_fails():
    text = case("flow_timing.rpt").split("Startpoint: trial_bit")[0]
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_total_in_microwatts():
    assert figures.total_power_uw(case("flow_power.rpt")) == pytest.approx(88.071, abs=0.001)


def test_power_with_default_activity_fails():
    text = case("flow_power.rpt").replace("unannotated     0", "unannotated    12")
    with pytest.raises(figures.ReportError):
        figures.total_power_uw(text)


def test_power_garbled_total_fails():
    text = case("flow_power.rpt").replace("8.8071e-05", "n/a")
    with pytest.raises(figures.ReportError):
        figures.total_power_uw(text)


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def make_run(root):
    (root / "sta").mkdir()
    route = root / figures.ROUTE_LOG
    route.parent.mkdir(parents=True)
    route.write_text(case("flow_route.log"))
    (root / figures.SLOW_REPORT).write_text(case("flow_timing.rpt"))
    (root / figures.FAST_REPORT).write_text(paths_reversed(case("flow_timing.rpt")))
    (root / figures.POWER_REPORT).write_text(case("flow_power.rpt"))
    (root / figures.AFTER_DONE_REPORT).write_text(case("flow_power_after_done.rpt"))


def test_run_prints_the_figures(tmp_path, capsys):
    make_run(tmp_path)
    assert figures.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "slack_slow_ns = 0.474", "slack_fast_ns = 0.474", "power_uw = 88.07",
        "power_after_done_uw = 0.5293"]


def test_run_with_a_missing_report_fails(tmp_path, capsys):
    make_run(tmp_path)
    (tmp_path / figures.FAST_REPORT).unlink()
    assert figures.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "fast.rpt" in captured.err


# ------------------------------------------------------------------------------
# Record of the power after done
# ------------------------------------------------------------------------------

def test_run_writes_the_record_that_cal_reads(tmp_path):
    make_run(tmp_path)
    record = tmp_path / "record.txt"
    assert figures.main([str(tmp_path), "--record", str(record)]) == 0
    assert record.read_text().startswith("# generated by flow/figures.py")
    assert figures.read_record(record) == pytest.approx(0.5293, abs=1e-4)


def test_committed_record_reads():
    assert 0 < figures.read_record() < 10


@pytest.mark.parametrize("text", [
    "",
    "# header only\n",
    "power_after_done_uw = \n",
    "power_after_done_uw = 0.5x3\n",
    "power_after_done_uw = -0.53\n",
    "power_after_done_uw = 0.53\npower_after_done_uw = 0.53\n",
    "power_uw = 0.53\n"])
def test_garbled_record_fails(tmp_path, text):
    record = tmp_path / "record.txt"
    record.write_text(text)
    with pytest.raises(figures.ReportError):
        figures.read_record(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.read_record(tmp_path / "absent.txt")
