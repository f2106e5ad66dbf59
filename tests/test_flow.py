import pytest

from kaoda import flow

CASES = flow.ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# timing logs

def test_one_corner_reads_its_slacks_and_limits():
    timing = flow.corner_timing(case("flow_timing_slow.log"))
    assert timing == {"setup": 390.8669, "hold": 0.268, "slew": 0, "capacitance": 0, "fanout": 2}


def test_negative_hold_slack_keeps_its_sign():
    assert flow.corner_timing(case("flow_timing_fast.log"))["hold"] == -0.0125


def test_worst_corner_is_taken_in_either_order():
    slow = flow.corner_timing(case("flow_timing_slow.log"))
    fast = flow.corner_timing(case("flow_timing_fast.log"))
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        values = flow.worst_of(corners)
        assert values["setup_slack_ns"] == 390.7599
        assert values["hold_slack_ns"] == -0.0125
        assert values["limit_violations"] == 3


def test_a_run_stopped_by_an_error_raises():
    with pytest.raises(flow.FlowError, match="error"):
        flow.corner_timing(case("flow_timing_stopped.log"))


def test_a_log_without_slack_raises():
    text = case("flow_timing_slow.log").replace("worst slack min 0.2680\n", "")
    with pytest.raises(flow.FlowError, match="hold slack"):
        flow.corner_timing(text)


def test_unconstrained_design_raises():
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.corner_timing(case("flow_timing_inf.log"))


def test_missing_parasitics_raise_but_open_clock_loads_do_not():
    assert flow.unannotated_drivers(case("flow_timing_slow.log")) == []
    with pytest.raises(flow.FlowError, match="lack parasitics"):
        flow.corner_timing(case("flow_timing_unannotated.log"))


def test_no_corner_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


# router logs

def test_route_violations_are_the_last_count_and_match_the_report():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_route_count_against_an_empty_report_raises():
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations(case("flow_route.log"), "")


def test_unfinished_route_raises():
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.route_violations(case("flow_route_unfinished.log"), "")


def test_antenna_violations_come_from_the_last_check():
    assert flow.antenna_violations(case("flow_route.log")) == 3
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(case("flow_route_unfinished.log"))


def test_design_area():
    assert flow.design_area(case("flow_route.log")) == (80561.0, 47.0)


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_cell_count_leaves_out_the_fill():
    assert flow.cell_count(case("flow_route.log")) == 129 + 379 + 4866
    with pytest.raises(flow.FlowError, match="cell total"):
        flow.cell_count(case("flow_route_unfinished.log"))
