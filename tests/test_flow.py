import os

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
PATHS = {"setup": "from _591_/Q(track_fall) to trk", "hold": "from _548_/Q(net40) to _548_/D(net40)"}


def slack_lines(values):
    """Report lines from {corner: {check: slack}}, in the order given."""
    return [f"{corner} {check} {value} {PATHS[check]}" for corner, checks in values.items()
            for check, value in checks.items()]


def test_known_slack(tmp_path):
    path = slack_report(tmp_path, slack_lines({"slow": {"setup": 48.1915, "hold": 0.1407},
                                               "fast": {"setup": 49.4563, "hold": 0.2918}}))
    assert flow.worst_slacks(path) == (48.1915, 0.1407)


def test_negative_slack(tmp_path):
    path = slack_report(tmp_path, slack_lines({"slow": {"setup": 12.5, "hold": 0.3},
                                               "fast": {"setup": 40.0, "hold": -0.0421}}))
    assert flow.worst_slacks(path) == (12.5, -0.0421)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_of_both_corners(tmp_path, order, worse):
    values = {"slow": {"setup": 30.0, "hold": 0.5}, "fast": {"setup": 45.0, "hold": 0.2}}
    values[worse] = {"setup": -1.25, "hold": -0.05}
    lines = [f"{corner} {check} {values[corner][check]} from start_{corner}_{check} to end_{corner}_{check}"
             for corner in order for check in ("setup", "hold")]
    worst = flow.worst_paths(slack_report(tmp_path, lines))
    assert worst == {"setup": (-1.25, worse, f"start_{worse}_setup", f"end_{worse}_setup"),
                     "hold": (-0.05, worse, f"start_{worse}_hold", f"end_{worse}_hold")}


def test_path_of_each_check(tmp_path):
    path = slack_report(tmp_path, ["slow setup 47.8846 from _591_/Q(track_fall) to trk",
                                   "slow hold 0.6776 from rst_n to _566_/RESET_B(net36)",
                                   "fast setup 49.4640 from _591_/Q(track_fall) to trk",
                                   "fast hold 0.2917 from _548_/Q(net40) to _548_/D(net40)"])
    assert flow.worst_paths(path) == {"setup": (47.8846, "slow", "_591_/Q(track_fall)", "trk"),
                                      "hold": (0.2917, "fast", "_548_/Q(net40)", "_548_/D(net40)")}


def test_slack_report_missing(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        flow.worst_slacks(str(tmp_path / "6_corner_slack.rpt"))


SLOW = [f"slow setup 48.19 {PATHS['setup']}", f"slow hold 0.14 {PATHS['hold']}"]


@pytest.mark.parametrize("lines, message", [
    (SLOW, "no slack for fast setup, fast hold"),
    (SLOW + [f"fast setup 49.4 {PATHS['setup']}", f"fast hold n/a {PATHS['hold']}"], "not a number"),
    (SLOW + [f"fast setup 49.4 {PATHS['setup']}", "worst slack min 0.29"], "not a corner slack"),
    (SLOW + [f"nokit setup 49.4 {PATHS['setup']}", f"fast hold 0.29 {PATHS['hold']}"], "not a corner slack"),
    (SLOW + ["fast setup 49.4", f"fast hold 0.29 {PATHS['hold']}"], "not a corner slack"),
    (SLOW + ["fast setup 49.4 from trk", f"fast hold 0.29 {PATHS['hold']}"], "not a corner slack"),
    (SLOW + [f"fast setup 49.4 {PATHS['setup']} and more", f"fast hold 0.29 {PATHS['hold']}"],
     "not a corner slack"),
    (SLOW + ["fast setup 1e+30 from none to none", f"fast hold 0.29 {PATHS['hold']}"], "no constrained setup path"),
    (SLOW + ["fast setup INF from none to none", f"fast hold 0.29 {PATHS['hold']}"], "no constrained setup path"),
    (SLOW + [f"slow hold 0.12 {PATHS['hold']}", f"fast setup 49.4 {PATHS['setup']}", f"fast hold 0.29 {PATHS['hold']}"],
     "twice"),
    ([""], "no slack for"),
])
def test_garbled_slack_report(tmp_path, lines, message):
    with pytest.raises(MeasurementError, match=message):
        flow.worst_slacks(slack_report(tmp_path, lines))


# unconstrained endpoints
def unconstrained_report(folder, corner, lines):
    return write(folder, f"6_unconstrained_{corner}.rpt", "".join(line + "\n" for line in lines))


def test_no_unconstrained_endpoint(tmp_path):
    path = unconstrained_report(tmp_path, "slow", ["checked at slow"])
    assert flow.unconstrained_at(path, "slow") == []


@pytest.mark.parametrize("lines, names", [
    (["Warning: There is 1 unconstrained endpoint.", "  cmp_clk"], ["cmp_clk"]),
    (["Warning: There are 3 unconstrained endpoints.", "  cmp_clk", "  narrow", "  ovr"], ["cmp_clk", "narrow", "ovr"]),
])
def test_unconstrained_listed(tmp_path, lines, names):
    path = unconstrained_report(tmp_path, "fast", lines + ["checked at fast"])
    assert flow.unconstrained_at(path, "fast") == names


@pytest.mark.parametrize("slow, fast", [(["  ovr"], []), ([], ["  ovr"])], ids=["slow_worse", "fast_worse"])
def test_unconstrained_worst_corner(tmp_path, slow, fast):
    for corner, names in [("slow", slow), ("fast", fast)]:
        header = ["Warning: There is 1 unconstrained endpoint."] if names else []
        unconstrained_report(tmp_path, corner, header + names + [f"checked at {corner}"])
    names, corner = flow.unconstrained_endpoints(str(tmp_path))
    assert names == ["ovr"] and corner == ("slow" if slow else "fast")


@pytest.mark.parametrize("lines, message", [
    ([], "no closing line"),
    (["Warning: There is 1 unconstrained endpoint.", "  cmp_clk"], "no closing line"),
    (["checked at fast"], "no closing line"),
    (["checked at slow", "checked at slow"], "not a check_setup count"),
    (["Warning: There are 2 unconstrained endpoints.", "  cmp_clk", "checked at slow"], "1 endpoints listed"),
    (["Warning: There is 1 unconstrained endpoint.", "  cmp_clk", "  ovr", "checked at slow"], "2 endpoints listed"),
    (["Warning: There are 1 output ports missing set_output_delay.", "  ovr", "checked at slow"],
     "not a check_setup count"),
    (["Warning: There is 1 unconstrained endpoint.", "cmp_clk", "checked at slow"], "not an endpoint"),
    (["Warning: There are two unconstrained endpoints.", "  a", "  b", "checked at slow"], "not a check_setup count"),
])
def test_garbled_unconstrained_report(tmp_path, lines, message):
    path = unconstrained_report(tmp_path, "slow", lines)
    with pytest.raises(MeasurementError, match=message):
        flow.unconstrained_at(path, "slow")


def test_unconstrained_report_missing(tmp_path):
    unconstrained_report(tmp_path, "slow", ["checked at slow"])
    with pytest.raises(MeasurementError, match="no such file"):
        flow.unconstrained_endpoints(str(tmp_path))


# figures
def finished(folder, unconstrained=()):
    routed(folder, 0, 0)
    slack_report(folder, ["fast setup 49.4563 from _591_/Q(track_fall) to trk",
                          "fast hold 0.2918 from _548_/Q(net40) to _548_/D(net40)",
                          "slow setup 48.1915 from cmp to _552_/D(net7)",
                          "slow hold 0.1407 from rst_n to _566_/RESET_B(net36)"])
    for corner in ("slow", "fast"):
        header = ["Warning: There is 1 unconstrained endpoint."] if unconstrained else []
        unconstrained_report(folder, corner, header + [f"  {name}" for name in unconstrained] + [f"checked at {corner}"])


def test_main_prints_figures(tmp_path, capsys):
    finished(tmp_path)
    assert flow.main([str(tmp_path), str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == [
        "drc_violations = 0", "setup_slack_ns = 48.1915", "hold_slack_ns = 0.1407", "unconstrained_endpoints = 0"]
    assert captured.err.splitlines() == [
        "flow: worst setup slack 48.1915 ns at slow, from cmp to _552_/D(net7)",
        "flow: worst hold slack 0.1407 ns at slow, from rst_n to _566_/RESET_B(net36)"]


def test_main_names_unconstrained(tmp_path, capsys):
    finished(tmp_path, ["cmp_clk"])
    assert flow.main([str(tmp_path), str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "unconstrained_endpoints = 1" in captured.out.splitlines()
    assert "flow: unconstrained at slow: cmp_clk" in captured.err.splitlines()


def test_main_fails_without_reports(tmp_path, capsys):
    assert flow.main([str(tmp_path), str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_main_fails_without_unconstrained_report(tmp_path, capsys):
    finished(tmp_path)
    os.remove(tmp_path / "6_unconstrained_fast.rpt")
    assert flow.main([str(tmp_path), str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_unconstrained_fast.rpt: no such file" in captured.err
