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
DELAYS = """slow rdy to output 1.439 ns (dac 1.275, long 1.246, code 1.439), smp/pd to output 1.257 ns
slow q setup 0.013 ns, q hold 0.573 ns
slow rdy to DONE 0.717 ns, to D 0.656 ns, D before DONE by 0.016 ns at least
typ  rdy to output 0.895 ns (dac 0.788, long 0.769, code 0.895), smp/pd to output 0.771 ns
typ  rdy to DONE 0.453 ns, to D 0.415 ns, D before DONE by 0.007 ns at least
fast rdy to output 0.577 ns (dac 0.510, long 0.499, code 0.577), smp/pd to output 0.503 ns
fast rdy to DONE 0.302 ns, to D 0.276 ns, D before DONE by 0.004 ns at least
slowhigh rdy to output 0.464 ns (dac 0.402, long 0.382, code 0.464), smp/pd to output 1.344 ns
slowhigh rdy to DONE 0.464 ns, to D 0.425 ns, D before DONE by 0.003 ns at least
"""
ROUTE = """[INFO DRT-0199]   Number of violations = 44.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
"""


def corner_log(setup_worst="-0.0230"):
    return SETUP_RDY + SETUP_GATED + f"worst slack max {setup_worst}\n" + HOLD + COUNTS


def test_known_answer():
    found = bench_flow.routed_figures(corner_log(), corner_log(), ROUTE, "sar_power_mw = 0.20293\n", DELAYS)
    assert found["setup_slack_ns"] == pytest.approx(-0.0230)
    assert found["hold_slack_ns"] == pytest.approx(0.1916)
    # router 0, antennas once, one capacitance violation at each corner
    assert found["violations"] == 4
    assert found["area_um2"] == pytest.approx(13383.0)
    assert found["power_uw"] == pytest.approx(202.93)
    assert found["tck_dac_slow_ns"] == pytest.approx(1.275)
    assert found["tck_code_fast_ns"] == pytest.approx(0.577)
    assert found["tclr_slow_ns"] == pytest.approx(1.257)
    assert "tck_dac_typ_ns" not in found
    assert found["rdy_to_control_slow_ns"] == pytest.approx(1.275)
    assert found["rdy_to_control_fast_ns"] == pytest.approx(0.510)
    assert found["rdy_to_done_slow_ns"] == pytest.approx(0.717)
    assert found["rdy_to_done_fast_ns"] == pytest.approx(0.302)
    assert "rdy_to_done_typ_ns" not in found


def test_handshake_delays_in_either_order():
    lines = DELAYS.splitlines()
    backward = "\n".join(reversed(lines)) + "\n"
    assert bench_flow.handshake_delays(backward) == bench_flow.handshake_delays(DELAYS)


def test_missing_or_garbled_handshake_delays_fail():
    done_lines = [line for line in DELAYS.splitlines() if "DONE" in line]
    with pytest.raises(ValueError):
        bench_flow.handshake_delays(DELAYS.replace(done_lines[2] + "\n", ""))
    with pytest.raises(ValueError):
        bench_flow.handshake_delays(DELAYS.replace("to D 0.656", "to D n/a"))
    with pytest.raises(ValueError):
        bench_flow.handshake_delays(DELAYS + done_lines[0] + "\n")
    with pytest.raises(ValueError):
        bench_flow.handshake_delays(DELAYS.replace("rdy to DONE 0.302", "rdy to DONE -0.302"))
    with pytest.raises(ValueError):
        bench_flow.handshake_delays(DELAYS.replace("slow rdy to DONE 0.717", "slow rdy to DONE inf"))


def test_delays_in_either_corner_order():
    lines = DELAYS.splitlines()
    backward = "\n".join(reversed(lines)) + "\n"
    assert bench_flow.routed_delays(backward) == bench_flow.routed_delays(DELAYS)


def test_missing_or_garbled_delays_fail():
    with pytest.raises(ValueError):
        bench_flow.routed_delays(DELAYS.replace("fast rdy", "fast_hot rdy"))
    with pytest.raises(ValueError):
        bench_flow.routed_delays("\n".join(DELAYS.splitlines()[:3]))
    with pytest.raises(ValueError):
        bench_flow.routed_delays(DELAYS.replace("dac 1.275", "dac n/a"))
    with pytest.raises(ValueError):
        bench_flow.routed_delays(DELAYS.replace("code 1.439", "code 1.400"))
    with pytest.raises(ValueError):
        bench_flow.routed_delays(DELAYS + DELAYS.splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        bench_flow.routed_delays(DELAYS.replace("1.257 ns", "inf ns"))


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
                                  ROUTE, "sar_power_mw = 0.2\n", DELAYS)
    with pytest.raises(ValueError):
        bench_flow.routed_figures(corner_log(), corner_log(), ROUTE, "", DELAYS)
    with pytest.raises(ValueError):
        bench_flow.routed_figures(corner_log(), corner_log(), ROUTE, "sar_power_mw = 0.2\n", "")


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


def test_routed_figures_without_the_delays_log_leave_out_only_the_delays():
    found = bench_flow.routed_figures(corner_log(), corner_log(), ROUTE, "sar_power_mw = 0.20293\n", None)
    assert found["power_uw"] == pytest.approx(202.93)
    assert not [name for name in found if name.startswith(("tck_", "tclr_", "rdy_to_"))]
    with_delays = bench_flow.routed_figures(corner_log(), corner_log(), ROUTE, "sar_power_mw = 0.20293\n", DELAYS)
    assert [name for name in with_delays if name.startswith("tck_")]
