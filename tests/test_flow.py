"""Report parsing of the assembler's flow script."""

from pathlib import Path

import pytest

from levelstamp import flow
from levelstamp.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_known_slack():
    assert flow.worst_slack(case("timing_slow.log")) == {"setup": 4.4975, "hold": 0.4487}


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slack(case("timing_failing.log")) == {"setup": -0.25, "hold": -0.031}


@pytest.mark.parametrize("name", ["timing_garbled.log", "timing_no_hold.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(FlowError):
        flow.worst_slack(case(name))


def test_slack_reported_twice_fails():
    with pytest.raises(FlowError):
        flow.worst_slack(case("timing_slow.log") + "slack setup 9.0000\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_text(tmp_path / "timing_slow.log")


def test_worst_over_corners_in_both_orders():
    slow = flow.worst_slack(case("timing_slow.log"))
    fast = flow.worst_slack(case("timing_fast.log"))
    expected = {"setup": 4.4975, "hold": 0.1135}
    assert flow.worst_over_corners({"slow": slow, "fast": fast}) == expected
    assert flow.worst_over_corners({"slow": fast, "fast": slow}) == expected
    failing = flow.worst_slack(case("timing_failing.log"))
    assert flow.worst_over_corners({"slow": slow, "fast": failing}) == {"setup": -0.25, "hold": -0.031}
    assert flow.worst_over_corners({"slow": failing, "fast": slow}) == {"setup": -0.25, "hold": -0.031}


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_over_corners({"slow": flow.worst_slack(case("timing_slow.log"))})


def test_route_violations():
    assert flow.route_violations(case("route_clean.log"), "") == 0
    assert flow.route_violations(case("route_two.log"), case("route_two.rpt")) == 2
    assert flow.route_violations(case("route_clean.log"), case("route_two.rpt")) == 2


@pytest.mark.parametrize("log, report", [
    ("route_unfinished.log", ""),
    ("antenna_clean.log", ""),
    ("route_clean.log", "Metal Spacing near code[1]\n"),
])
def test_bad_route_report_fails(log, report):
    with pytest.raises(FlowError):
        flow.route_violations(case(log), report)


def test_antenna_violations():
    assert flow.antenna_violations(case("antenna_clean.log")) == {"net": 0, "pin": 0}
    assert flow.antenna_violations(case("antenna_three.log")) == {"net": 2, "pin": 3}


def test_missing_antenna_count_fails():
    with pytest.raises(FlowError):
        flow.antenna_violations(case("antenna_three.log").splitlines()[1])


def test_klayout_violations():
    assert flow.klayout_violations(case("drc_clean.lyrdb")) == 0
    assert flow.klayout_violations(case("drc_three.lyrdb")) == 3


@pytest.mark.parametrize("text", [case("drc_garbled.lyrdb"), "", "<report-database/>"])
def test_bad_klayout_report_fails(text):
    with pytest.raises(FlowError):
        flow.klayout_violations(text)


def test_flow_without_orfs_prints_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--work", str(tmp_path / "flow")]) == 1
    assert "=" not in capsys.readouterr().out


def test_signoff_helpers_found_beside_the_command(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    command = tmp_path / "bin" / "signoff"
    command.write_text("")
    (tmp_path / "sdc.tcl").write_text("proc at_mean_arrival {clock} {}\n")
    monkeypatch.setattr(flow.shutil, "which", lambda name: str(command))
    assert flow.signoff_sdc() == str(tmp_path / "sdc.tcl")


def test_signoff_helpers_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(flow.shutil, "which", lambda name: None)
    with pytest.raises(flow.FlowError):
        flow.signoff_sdc()
    (tmp_path / "bin").mkdir()
    command = tmp_path / "bin" / "signoff"
    command.write_text("")
    monkeypatch.setattr(flow.shutil, "which", lambda name: str(command))
    with pytest.raises(flow.FlowError):
        flow.signoff_sdc()
