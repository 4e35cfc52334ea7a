import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import flow_bench  # noqa: E402
import logic_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# SIMULATOR LOGS

def test_figure_from_simulator_log():
    assert logic_bench.read_figure(read_case("logic_sim.log"), "failures") == 3


def test_last_figure_wins_and_longer_names_are_other_figures():
    text = "failures = 7\nfailures_total = 9\nfailures = 2\n"
    assert logic_bench.read_figure(text, "failures") == 2


def test_missing_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="no 'reset_unknowns"):
        logic_bench.read_figure(read_case("logic_sim.log"), "reset_unknowns")


def test_garbled_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.read_figure("failures = x3\n", "failures")


# TIMING

def test_slacks_per_corner_and_worst():
    slacks = flow_bench.read_slacks(read_case("logic_timing.log"))
    assert slacks["slow"] == {"setup": 0.1101, "hold": 0.0420}
    assert slacks["fast"] == {"setup": 0.3219, "hold": -0.0087}
    assert flow_bench.worst_slacks(slacks) == (0.1101, -0.0087)


def test_worst_is_taken_whichever_corner_holds_it():
    text = ("corner slow\nworst slack max 0.5\nworst slack min -0.2\n"
            "corner fast\nworst slack max -0.3\nworst slack min 0.1\n")
    assert flow_bench.worst_slacks(flow_bench.read_slacks(text)) == (-0.3, -0.2)
    text = ("corner fast\nworst slack max 0.5\nworst slack min -0.2\n"
            "corner slow\nworst slack max -0.3\nworst slack min 0.1\n")
    assert flow_bench.worst_slacks(flow_bench.read_slacks(text)) == (-0.3, -0.2)


def test_missing_corner_fails():
    text = "corner slow\nworst slack max 0.5\nworst slack min 0.2\n"
    with pytest.raises(flow_bench.FlowError, match="corner fast"):
        flow_bench.read_slacks(text)


def test_garbled_slack_fails():
    text = read_case("logic_timing.log").replace("worst slack min 0.0420", "worst slack min INF")
    with pytest.raises(flow_bench.FlowError, match="garbled"):
        flow_bench.read_slacks(text)


# ROUTING

def test_route_violations_counted():
    assert flow_bench.count_route_violations(read_case("logic_route_drc.rpt")) == 2


def test_empty_report_is_clean():
    assert flow_bench.count_route_violations("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(flow_bench.FlowError, match="unexpected line"):
        flow_bench.count_route_violations("Total violations: 4\n")
