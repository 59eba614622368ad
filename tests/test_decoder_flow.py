import pytest

from vilvec.decoder_flow import (TIMING_TCL, cell_figures, corner_slacks, gate_results, read_report,
                                 route_violations, worst_slacks)
from vilvec.measure import MeasurementError

CASES = "tests/cases/"


def case(name):
    return read_report(CASES + name, name)


# timing of one corner

def test_known_corner_logs_give_their_slacks():
    assert corner_slacks(case("decoder_timing_slow.log"), "slow") == {"setup": 0.5081, "hold": 0.4365}
    assert corner_slacks(case("decoder_timing_fast.log"), "fast") == {"setup": 2.5827, "hold": 0.1840}


def test_log_of_the_other_corner_fails():
    with pytest.raises(MeasurementError, match="not of corner fast"):
        corner_slacks(case("decoder_timing_slow.log"), "fast")


def test_garbled_slack_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        corner_slacks(case("decoder_timing_garbled.log"), "slow")


@pytest.mark.parametrize("text, message", [
    ("corner slow\nworst slack max 0.5\n", "0 lines start with 'worst slack min'"),
    ("corner slow\nworst slack max 0.5\nworst slack min 0.2\nworst slack min 0.3\n", "2 lines"),
    ("corner slow\nworst slack max INF\nworst slack min 0.2\n", "not finite"),
    ("corner slow\nworst slack max 0.5\nworst slack min 1e+30\n", "no path was timed"),
    ("corner slow\nworst slack max 0.5 ns\nworst slack min 0.2\n", "unreadable line"),
    ("corner slow\n[ERROR STA-0110] only one of -early and -late.\n", "STA-0110"),
])
def test_incomplete_or_failed_timing_log_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        corner_slacks(text, "slow")


def test_missing_timing_log_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        read_report(CASES + "no_such_timing.log", "timing at slow")


# worst of the corners

def test_worst_of_two_corners_in_both_orders():
    slow = {"setup": -0.120, "hold": 0.436}
    fast = {"setup": 2.583, "hold": 0.184}
    for by_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, hold = worst_slacks(by_corner)
        assert setup == ("slow", -0.120)
        assert hold == ("fast", 0.184)


def test_worst_hold_can_be_at_the_slow_corner():
    setup, hold = worst_slacks({"fast": {"setup": 0.3, "hold": 0.25}, "slow": {"setup": 0.9, "hold": -0.05}})
    assert setup == ("fast", 0.3)
    assert hold == ("slow", -0.05)


def test_no_corner_fails():
    with pytest.raises(MeasurementError):
        worst_slacks({})


def test_derate_is_two_commands():
    lines = [line.split() for line in TIMING_TCL.format(liberty="l", odb="o", sdc="s", spef="p", early=0.95,
                                                        late=1.05, corner="slow").splitlines()]
    derates = [line for line in lines if line and line[0] == "set_timing_derate"]
    assert derates == [["set_timing_derate", "-early", "0.95"], ["set_timing_derate", "-late", "1.05"]]


# detailed routing

def test_known_route_report_counts_its_violations():
    assert route_violations(case("decoder_route_drc.rpt"), case("decoder_route.log")) == 2


def test_clean_route_is_an_empty_report_and_a_final_count_of_zero():
    log = "[INFO DRT-0199]   Number of violations = 8.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert route_violations("", log) == 0


def test_empty_report_with_violations_in_the_log_fails():
    with pytest.raises(MeasurementError, match="ends at 2"):
        route_violations("", case("decoder_route.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(MeasurementError, match="no violation count"):
        route_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_garbled_route_report_fails():
    with pytest.raises(MeasurementError, match="unreadable line 6"):
        route_violations(case("decoder_route_drc_garbled.rpt"), case("decoder_route.log"))


def test_missing_route_report_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        read_report(CASES + "no_such_route_drc.rpt", "route report")


# cells and the gate-level bench

def test_cell_figures():
    assert cell_figures("cells 1356\narea_um2 13653.36\n") == (1356, 13653.36)
    with pytest.raises(MeasurementError):
        cell_figures("cells 13x6\narea_um2 13653.36\n")
    with pytest.raises(MeasurementError):
        cell_figures("cells 1356\n")


def test_gate_results():
    text = "vectors = 2048\nfailures = 3\nunknown_outputs = 1\n"
    assert gate_results(text, 2048) == (3, 1)
    with pytest.raises(MeasurementError, match="ran 2048 of 4096"):
        gate_results(text, 4096)
    with pytest.raises(MeasurementError):
        gate_results("vectors = 2048\nunknown_outputs = 0\n", 2048)
