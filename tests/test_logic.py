import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

# The router's report after one iteration on the trim register's global route (detailed_route
# -droute_end_iter 0), with its four violations
ROUTE_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:clknet_0_ld
\tbbox = (6.8000, 14.5500) - (7.0600, 14.9500) on Layer met2
violation type: Metal Spacing
\tsrcs: net:clknet_0_ld
\tbbox = (6.8000, 14.6300) - (7.0600, 14.9500) on Layer met2
violation type: Metal Spacing
\tsrcs: net:clknet_1_0__leaf_ld
\tbbox = (13.4250, 6.7600) - (13.7150, 6.8550) on Layer met1
violation type: Metal Spacing
\tsrcs: net:clknet_0_ld
\tbbox = (6.8000, 14.9500) - (6.9900, 15.1150) on Layer met2
"""


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def write_route(tmp_path, report, log):
    (tmp_path / "drc.rpt").write_text(report)
    (tmp_path / "route.log").write_text(log)
    return tmp_path / "drc.rpt", tmp_path / "route.log"


# figures

def test_figures_read():
    figures = logic.read_figures("seed = 3\nchecks = 3218\nfailures = 2\n", ["checks", "failures"], "bench")
    assert figures == {"checks": 3218, "failures": 2}


def test_real_figure_read():
    assert logic.read_figures("setup_slack_slow_ns = -0.1250\n", ["setup_slack_slow_ns"], "sta") == {
        "setup_slack_slow_ns": -0.125}


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="prints no failures"):
        logic.read_figures("checks = 3218\n", ["checks", "failures"], "bench")


def test_garbled_figure_fails():
    with pytest.raises(logic.BenchError, match="failures reads '1x'"):
        logic.read_figures("checks = 3218\nfailures = 1x\n", ["checks", "failures"], "bench")


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.read_figures("failures = 0\nfailures = 3\n", ["failures"], "bench")


# router's report

def test_known_route_report(tmp_path):
    assert logic.route_violations(*write_route(tmp_path, ROUTE_REPORT, route_log(9, 4))) == 4


def test_clean_route_report(tmp_path):
    assert logic.route_violations(*write_route(tmp_path, "", route_log(4, 0))) == 0


def test_route_count_is_the_last_one(tmp_path):
    with pytest.raises(logic.BenchError, match="lists 4 violations, the router's log 9"):
        logic.route_violations(*write_route(tmp_path, ROUTE_REPORT, route_log(4, 9)))


def test_garbled_route_report_fails(tmp_path):
    report = ROUTE_REPORT.replace("\tbbox = (6.8000, 14.6300)", "\tbbox = (6.8000 14.6300)")
    with pytest.raises(logic.BenchError, match="drc.rpt:6 is not a violation record"):
        logic.route_violations(*write_route(tmp_path, report, route_log(4)))


def test_route_record_without_place_fails(tmp_path):
    report = ROUTE_REPORT.replace("\tbbox = (6.8000, 14.6300) - (7.0600, 14.9500) on Layer met2\n", "")
    with pytest.raises(logic.BenchError, match="3 places for 4 violations"):
        logic.route_violations(*write_route(tmp_path, report, route_log(4)))


def test_missing_route_report_fails(tmp_path):
    (tmp_path / "route.log").write_text(route_log(0))
    with pytest.raises(logic.BenchError, match="cannot read the router's report"):
        logic.route_violations(tmp_path / "drc.rpt", tmp_path / "route.log")


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="no count of violations"):
        logic.route_violations(*write_route(tmp_path, "", "[INFO DRT-0180] Post processing.\n"))


# antennas and constraints

ANTENNAS = "[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {pins} pin violations.\n" \
           "check_antennas done\n"


def test_antenna_counts_read():
    assert logic.antenna_violations(ANTENNAS.format(nets=3, pins=5)) == (3, 5)
    assert logic.antenna_violations(ANTENNAS.format(nets=0, pins=0)) == (0, 0)


def test_antenna_check_that_did_not_finish_fails():
    with pytest.raises(logic.BenchError, match="check_antennas"):
        logic.antenna_violations(ANTENNAS.format(nets=0, pins=0).replace("check_antennas done\n", ""))
    with pytest.raises(logic.BenchError, match="check_antennas"):
        logic.antenna_violations("check_antennas done\n")


def test_unconstrained_endpoints_read():
    text = "Warning: There are 5 unconstrained endpoints.\n  trim[0]\ncheck_setup done\n"
    assert logic.unconstrained_endpoints(text) == 5
    assert logic.unconstrained_endpoints("Warning: There is 1 unconstrained endpoint.\ncheck_setup done\n") == 1
    assert logic.unconstrained_endpoints("check_setup done\n") == 0


def test_unfinished_check_setup_fails():
    with pytest.raises(logic.BenchError, match="check_setup did not finish"):
        logic.unconstrained_endpoints("Warning: There are 5 unconstrained endpoints.\n")
