import pytest

from zanvik import bench_flow

SETUP_RDY = """max_delay/setup group rdy

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
ctrl_n[10] (output)                     1.4987    1.3182    0.1805 (MET)
"""
SETUP_GATED = """max_delay/setup group gated3

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
_095_/D (sg13g2_dlhq_1)                 1.1595    1.1825   -0.0230 (VIOLATED)
"""
HOLD = """min_delay/hold group gated clock

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
_065_/A_N (sg13g2_nand2b_1)             0.2222   10.0069    9.7847 (MET)

min_delay/hold group gated1

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
_101_/D (sg13g2_dlhq_1)                 0.1645    0.3561    0.1916 (MET)
worst slack min 0.1916
"""
COUNTS = """slew_violations = 0
capacitance_violations = 1
fanout_violations = 0
antenna_violations = 2
die_area_um2 = 13383.0
"""
ROUTE = """[INFO DRT-0199]   Number of violations = 44.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
"""


def corner_log(setup_worst="-0.0230"):
    return SETUP_RDY + SETUP_GATED + f"worst slack max {setup_worst}\n" + HOLD + COUNTS


def test_known_answer():
    found = bench_flow.routed_figures(corner_log(), corner_log(), ROUTE, "sar_power_mw = 0.20293\n")
    assert found["setup_slack_ns"] == pytest.approx(-0.0230)
    assert found["hold_slack_ns"] == pytest.approx(0.1916)
    # router 0, antennas once, one capacitance violation at each corner
    assert found["violations"] == 4
    assert found["area_um2"] == pytest.approx(13383.0)
    assert found["power_uw"] == pytest.approx(202.93)


def test_worst_picked_in_both_orders():
    forward = SETUP_RDY + SETUP_GATED + "worst slack max -0.0230\n"
    backward = SETUP_GATED + SETUP_RDY + "worst slack max -0.0230\n"
    assert bench_flow.worst_slack(forward, "max") == pytest.approx(-0.0230)
    assert bench_flow.worst_slack(backward, "max") == pytest.approx(-0.0230)
    assert bench_flow.worst([0.3, -0.1, 0.2]) == bench_flow.worst([0.2, 0.3, -0.1]) == -0.1


def test_setup_rows_are_not_read_as_hold():
    assert bench_flow.group_slacks(corner_log(), "min") == {"gated clock": pytest.approx(9.7847),
                                                             "gated1": pytest.approx(0.1916)}


def test_worst_slack_must_agree_with_the_groups():
    with pytest.raises(ValueError):
        bench_flow.worst_slack(corner_log(setup_worst="0.1805"), "max")


def test_missing_reports_fail():
    with pytest.raises(ValueError):
        bench_flow.worst_slack(HOLD, "max")
    with pytest.raises(ValueError):
        bench_flow.worst_slack(SETUP_RDY + SETUP_GATED, "max")
    with pytest.raises(ValueError):
        bench_flow.route_violations("")
    with pytest.raises(ValueError):
        bench_flow.routed_figures(corner_log(), corner_log().replace("antenna_violations = 2\n", ""),
                                  ROUTE, "sar_power_mw = 0.2\n")
    with pytest.raises(ValueError):
        bench_flow.routed_figures(corner_log(), corner_log(), ROUTE, "")


def test_garbled_figures_fail():
    with pytest.raises(ValueError):
        bench_flow.figures("antenna_violations = many\n", ["antenna_violations"])
    with pytest.raises(ValueError):
        bench_flow.figures("die_area_um2 = nan\n", ["die_area_um2"])
    with pytest.raises(ValueError):
        bench_flow.figures("fanout_violations = 0\nfanout_violations = 0\n", ["fanout_violations"])
    with pytest.raises(ValueError):
        bench_flow.worst_slack(SETUP_RDY.replace("0.1805 (MET)", "0.1805 (VIOLATED)")
                               + "worst slack max 0.1805\n", "max")
    with pytest.raises(ValueError):
        bench_flow.worst_slack(SETUP_RDY.replace("0.1805 (MET)", "NaN (MET)")
                               + "worst slack max 0.1805\n", "max")


def test_router_count_is_the_last():
    assert bench_flow.route_violations(ROUTE) == 0
    assert bench_flow.route_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 7.\n") == 7
