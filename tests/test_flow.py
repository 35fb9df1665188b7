import pytest

from ashkip_meas import flow
from ashkip_meas.wrdata import MeasurementError

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 135.
[INFO DRT-0195] Start 3rd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {final}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 21.1, 30.2 ) - ( 21.3, 30.4 ) on Layer met1
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def routed(folder, final, listed):
    log = write(folder, "5_2_route.log", ROUTE_LOG.format(final=final))
    report = write(folder, "5_route_drc.rpt", VIOLATION * listed)
    return log, report


def slack_report(folder, lines):
    return write(folder, "6_corner_slack.rpt", "\n".join(lines) + "\n")


# routing violations
def test_clean_route(tmp_path):
    assert flow.drc_violations(*routed(tmp_path, 0, 0)) == 0


def test_violations_left(tmp_path):
    assert flow.drc_violations(*routed(tmp_path, 2, 2)) == 2


def test_report_disagrees_with_log(tmp_path):
    with pytest.raises(MeasurementError, match="listed"):
        flow.drc_violations(*routed(tmp_path, 0, 1))


def test_route_unfinished(tmp_path):
    log = write(tmp_path, "5_2_route.log", "[INFO DRT-0195] Start 0th optimization iteration.\n")
    report = write(tmp_path, "5_route_drc.rpt", "")
    with pytest.raises(MeasurementError, match="no violation count"):
        flow.drc_violations(log, report)


def test_drc_report_missing(tmp_path):
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(final=0))
    with pytest.raises(MeasurementError, match="no such file"):
        flow.drc_violations(log, str(tmp_path / "5_route_drc.rpt"))


# slack
def test_known_slack(tmp_path):
    path = slack_report(tmp_path, ["slow setup 48.1915", "slow hold 0.1407",
                                   "fast setup 49.4563", "fast hold 0.2918"])
    assert flow.worst_slacks(path) == (48.1915, 0.1407)


def test_negative_slack(tmp_path):
    path = slack_report(tmp_path, ["slow setup 12.5", "slow hold 0.3", "fast setup 40.0", "fast hold -0.0421"])
    assert flow.worst_slacks(path) == (12.5, -0.0421)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_of_both_corners(tmp_path, order, worse):
    values = {"slow": {"setup": 30.0, "hold": 0.5}, "fast": {"setup": 45.0, "hold": 0.2}}
    values[worse] = {"setup": -1.25, "hold": -0.05}
    lines = [f"{corner} {check} {values[corner][check]}" for corner in order for check in ("setup", "hold")]
    assert flow.worst_slacks(slack_report(tmp_path, lines)) == (-1.25, -0.05)


def test_slack_report_missing(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        flow.worst_slacks(str(tmp_path / "6_corner_slack.rpt"))


@pytest.mark.parametrize("lines, message", [
    (["slow setup 48.19", "slow hold 0.14"], "no slack for fast setup, fast hold"),
    (["slow setup 48.19", "slow hold 0.14", "fast setup 49.4", "fast hold n/a"], "not a number"),
    (["slow setup 48.19", "slow hold 0.14", "fast setup 49.4", "worst slack min 0.29"], "not a corner slack"),
    (["slow setup 48.19", "slow hold 0.14", "nokit setup 49.4", "fast hold 0.29"], "not a corner slack"),
    (["slow setup 48.19", "slow hold 0.14", "fast setup 1e+30", "fast hold 0.29"], "no constrained setup path"),
    (["slow setup 48.19", "slow hold 0.14", "fast setup INF", "fast hold 0.29"], "no constrained setup path"),
    (["slow setup 48.19", "slow hold 0.14", "slow hold 0.12", "fast setup 49.4", "fast hold 0.29"], "twice"),
    ([""], "no slack for"),
])
def test_garbled_slack_report(tmp_path, lines, message):
    with pytest.raises(MeasurementError, match=message):
        flow.worst_slacks(slack_report(tmp_path, lines))


def test_main_prints_figures(tmp_path, capsys):
    routed(tmp_path, 0, 0)
    slack_report(tmp_path, ["fast setup 49.4563", "fast hold 0.2918", "slow setup 48.1915", "slow hold 0.1407"])
    assert flow.main([str(tmp_path), str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "drc_violations = 0", "setup_slack_ns = 48.1915", "hold_slack_ns = 0.1407"]


def test_main_fails_without_reports(tmp_path, capsys):
    assert flow.main([str(tmp_path), str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err
