from pathlib import Path

import pytest

from measure import MeasureError
from measure.flow import (annotation, antenna_violations, corner_paths, design, drc_violations, power_mw,
                          worst)

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
SLOW = (CASES / "flow_sta_slow.txt").read_text()
TYPICAL = (CASES / "flow_sta_typical.txt").read_text()

ABOUT = {
    "setup": "rising edge-triggered flip-flop clocked by {clock}",
    "hold": "rising edge-triggered flip-flop clocked by {clock}",
    "recovery": "recovery check against rising-edge clock {clock}",
    "removal": "removal check against rising-edge clock {clock}",
}


def path(check, clock, slack, start="a_reg", end="b_reg"):
    kind = "max" if check in ("setup", "recovery") else "min"
    group = "asynchronous" if check in ("recovery", "removal") else clock
    verdict = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: {start}\n            (rising edge-triggered flip-flop clocked by {clock})\n"
            f"Endpoint: {end}\n          ({ABOUT[check].format(clock=clock)})\n"
            f"Path Group: {group}\nPath Type: {kind}\n\n    Delay      Time   Description\n"
            f"-------------------------------------------------------------\n"
            f"{slack:17.4f}   slack ({verdict})\n\n\n")


def session(corner, setup_ref2=5.0, hold_ref2=0.3, setup_fb2=7.0, hold_fb2=0.4, extra=""):
    return (f"corner {corner}\n" + path("setup", "ref2", setup_ref2, end=f"setup_{corner}")
            + path("hold", "ref2", hold_ref2, end=f"hold_{corner}") + path("setup", "fb2", setup_fb2)
            + path("hold", "fb2", hold_fb2) + extra)


def test_drc_count_from_report_and_log():
    assert drc_violations(REPORT, ROUTE_LOG) == 3
    assert drc_violations("", ROUTE_LOG.replace("= 3.", "= 0.")) == 0


def test_drc_report_and_log_must_agree():
    with pytest.raises(MeasureError, match="log ends at 3"):
        drc_violations(REPORT.split("violation type: Short")[0], ROUTE_LOG)


def test_drc_garbled_or_unfinished():
    with pytest.raises(MeasureError, match="unread line"):
        drc_violations(REPORT + "violations: many\n", ROUTE_LOG)
    with pytest.raises(MeasureError, match="did not finish"):
        drc_violations(REPORT, ROUTE_LOG.replace("Complete detail routing", "Start detail routing"))
    with pytest.raises(MeasureError, match="no violation count"):
        drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_takes_the_last_check():
    assert antenna_violations(ROUTE_LOG) == 1
    with pytest.raises(MeasureError):
        antenna_violations("[INFO GRT-0012] Found 2 antenna violations.\n")


def test_paths_of_a_real_report():
    paths = corner_paths(SLOW)
    assert len(paths) == 6
    setup = worst(paths, "setup")
    assert setup.slack_ns == pytest.approx(0.6239, rel=1e-9)
    assert (setup.corner, setup.check, setup.clock) == ("slow", "setup", "ref2")
    assert (setup.start, setup.end) == ("u_gray_sync.out[10]$_DFF_PN0_", "u_sequencer.state[6]$_DFF_PN0_")
    hold = worst(paths, "hold")
    assert hold.slack_ns == pytest.approx(0.2986, rel=1e-9)
    assert (hold.check, hold.clock) == ("removal", "ref2")
    assert hold.end == "u_sequencer.last_count[5]$_DFFE_PN0P_"


def test_worst_corner_in_both_orders():
    for slow_slack, fast_slack, expected in ((-0.2, 0.4, "slow"), (0.4, -0.2, "fast")):
        paths = corner_paths(session("slow", setup_ref2=slow_slack)) + corner_paths(session("fast", setup_ref2=fast_slack))
        chosen = worst(paths, "setup")
        assert chosen.corner == expected
        assert chosen.end == f"setup_{expected}"
        assert chosen.slack_ns == pytest.approx(-0.2, rel=1e-9)


def test_worst_clock_in_both_orders():
    assert worst(corner_paths(session("fast", hold_ref2=0.1, hold_fb2=0.2)), "hold").clock == "ref2"
    assert worst(corner_paths(session("fast", hold_ref2=0.2, hold_fb2=0.1)), "hold").clock == "fb2"


def test_setup_and_hold_kept_apart_in_both_orders():
    small_hold = corner_paths(session("slow", setup_ref2=0.5, hold_ref2=0.05, hold_fb2=2.0))
    assert worst(small_hold, "setup").slack_ns == pytest.approx(0.5, rel=1e-9)
    assert worst(small_hold, "hold").slack_ns == pytest.approx(0.05, rel=1e-9)
    small_setup = corner_paths(session("slow", setup_ref2=0.05, hold_ref2=0.5, hold_fb2=2.0))
    assert worst(small_setup, "setup").slack_ns == pytest.approx(0.05, rel=1e-9)
    assert worst(small_setup, "hold").slack_ns == pytest.approx(0.5, rel=1e-9)


def test_recovery_and_removal_count_in_both_orders():
    for recovery, expected in ((0.1, "recovery"), (9.0, "setup")):
        paths = corner_paths(session("slow", setup_ref2=1.0, extra=path("recovery", "ref2", recovery)))
        assert worst(paths, "setup").check == expected
    for removal, expected in ((0.1, "removal"), (9.0, "hold")):
        paths = corner_paths(session("fast", hold_ref2=0.2, hold_fb2=0.3, extra=path("removal", "fb2", removal)))
        assert worst(paths, "hold").check == expected


def test_missing_clock_or_corner_fails():
    only_ref2 = "corner slow\n" + path("setup", "ref2", 1.0) + path("hold", "ref2", 0.1)
    with pytest.raises(MeasureError, match="clock fb2"):
        corner_paths(only_ref2)
    with pytest.raises(MeasureError, match="corner lines"):
        corner_paths(session("slow").replace("corner slow\n", ""))
    with pytest.raises(MeasureError, match="no paths"):
        corner_paths("corner slow\nNo paths found.\n")


def test_garbled_path_fails():
    with pytest.raises(MeasureError, match="unread path"):
        corner_paths(session("slow").replace("slack (MET)", "slack", 1))
    with pytest.raises(MeasureError, match="marked"):
        corner_paths(session("slow").replace("slack (MET)", "slack (VIOLATED)", 1))
    with pytest.raises(MeasureError):
        worst([], "hold")


def test_annotation():
    assert annotation(SLOW) == 57
    with pytest.raises(MeasureError, match="part of their parasitics"):
        annotation(SLOW.replace("Found 0 partially", "Found 12 partially"))
    with pytest.raises(MeasureError):
        annotation("corner slow\n")


def test_power_and_area():
    assert power_mw(TYPICAL) == pytest.approx(1.664972, rel=1e-9)
    found = design(TYPICAL)
    assert found["area_um2"] == pytest.approx(15902.752, rel=1e-9)
    assert found["cells"] == 1497
    assert found["core_area_um2"] == pytest.approx(33615.99, rel=1e-9)
    assert found["die_area_um2"] == pytest.approx(35690.766, rel=1e-9)


def test_power_and_area_missing_or_garbled():
    with pytest.raises(MeasureError, match="total power"):
        power_mw(TYPICAL.replace("Total                1.2", "Total                x.2"))
    with pytest.raises(MeasureError, match="watts"):
        power_mw("Total 1 2 3 4 100.0%\n")
    with pytest.raises(MeasureError, match="core_area_um2"):
        design(TYPICAL.replace("core area", "core size"))
    with pytest.raises(MeasureError, match="order"):
        design(TYPICAL.replace("die area 35690.766", "die area 3569.0766"))
