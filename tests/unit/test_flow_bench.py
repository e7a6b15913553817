"""The flow bench's reading of the timing reports and the routing log."""

import pytest

from benches.flow import FlowError, read_timing, route_violations, worst


def report(corner="slow", unit="1ps", setup="-12.5", hold="3.25", cells="1834"):
    return (f"Units\n time {unit}\n capacitance 1fF\n resistance 1kohm\ncorner {corner}\ncells {cells}\n"
            f"setup_slack {setup}\nhold_slack {hold}\n\n== stop\nStartpoint: stop_q\n")


def test_known_answer_in_ps():
    assert read_timing(report()) == {"corner": "slow", "cells": 1834, "setup_ps": -12.5, "hold_ps": 3.25}


def test_slack_in_ns_is_scaled():
    read = read_timing(report(unit="1ns", setup="0.0125", hold="-0.002"))
    assert read["setup_ps"] == pytest.approx(12.5)
    assert read["hold_ps"] == pytest.approx(-2.0)


def test_worst_of_two_corners_in_both_orders():
    slow = read_timing(report("slow", setup="-12.5", hold="30"))
    fast = read_timing(report("fast", setup="40", hold="-4"))
    for reports in ([slow, fast], [fast, slow]):
        picked = worst(reports)
        assert (picked["setup_ps"], picked["setup_corner"]) == (-12.5, "slow")
        assert (picked["hold_ps"], picked["hold_corner"]) == (-4.0, "fast")
        assert picked["cells"] == 1834


def test_a_corner_missing_or_twice_fails():
    slow = read_timing(report("slow"))
    with pytest.raises(FlowError):
        worst([slow])
    with pytest.raises(FlowError):
        worst([slow, slow])


@pytest.mark.parametrize("text", [
    "",
    report().replace("setup_slack -12.5\n", ""),
    report().replace(" time 1ps\n", ""),
    report(setup="INF"),
    report(hold="abc"),
    report(corner="typical"),
    report() + "hold_slack 1.0\n",
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(FlowError):
        read_timing(text)


def test_route_violations_takes_the_last_count():
    log = ("[INFO DRT-0195] Start 0th optimization iteration.\n    Number of violations = 41.\n"
           "[INFO DRT-0195] Start 1st optimization iteration.\n    Number of violations = 3.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert route_violations(log) == 0
    assert route_violations(log + "    Number of violations = 7.\n") == 7


def test_routing_log_without_a_count_fails():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0180] Post processing.\n")
