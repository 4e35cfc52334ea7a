import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import cam_model  # noqa: E402

NS = 1e-9
FF = 1e-15
UA = 1e-6


def flat(value, name="flat"):
    return cam_model.Table([(0.0, value), (2.0, value)], name)


def line(pulldown=10 * UA, leak=0.0, cap=20 * FF, release=0.0, sense=0.0, v_release=1.8):
    return cam_model.LineParameters(pulldown=flat(pulldown), leak=flat(leak), cap_fall=flat(cap), cap_match=flat(cap),
                                    v_release=v_release, release_kick=release, sense_kick=flat(sense))


# TABLE

def test_table_interpolates_and_holds_its_ends():
    table = cam_model.Table([(1.0, 10.0), (0.0, 0.0), (2.0, 30.0)], "test")
    assert table(0.5) == pytest.approx(5.0)
    assert table(1.5) == pytest.approx(20.0)
    assert table(-1.0) == 0.0
    assert table(3.0) == 30.0


@pytest.mark.parametrize("points", [[], [(1.0, 2.0)], [(1.0, 2.0), (1.0, 3.0)], [(0.0, 1.0), (1.0, math.nan)]])
def test_table_refuses_bad_points(points):
    with pytest.raises(cam_model.ModelError):
        cam_model.Table(points, "bad")


# DISCHARGE

def test_constant_current_falls_linearly():
    # 10 uA into 20 fF is 0.5 V/ns
    for duration, expected in [(0.2 * NS, 1.7), (0.5 * NS, 1.55), (1.0 * NS, 1.3)]:
        assert cam_model.discharge(1.8, duration, flat(10 * UA), flat(20 * FF)) == pytest.approx(expected, abs=1e-9)


def test_twice_the_current_halves_the_time():
    current = cam_model.Table([(0.8, 0.0), (1.8, 20 * UA)], "pulldown")
    double = cam_model.Table([(0.8, 0.0), (1.8, 40 * UA)], "pulldown")
    slow = cam_model.discharge(1.8, 1.0 * NS, current, flat(20 * FF))
    fast = cam_model.discharge(1.8, 0.5 * NS, double, flat(20 * FF))
    assert fast == pytest.approx(slow, abs=1e-6)
    assert cam_model.discharge(1.8, 1.0 * NS, double, flat(20 * FF)) < slow - 0.05


def test_discharge_follows_a_voltage_dependent_current():
    # I = g (V - 0.8) decays exponentially toward 0.8 V with tau = C / g
    conductance, cap = 20 * UA, 20 * FF
    current = cam_model.Table([(0.8, 0.0), (1.8, conductance)], "pulldown")
    volts = cam_model.discharge(1.8, 1.0 * NS, current, flat(cap))
    assert volts == pytest.approx(0.8 + math.exp(-1.0 * NS * conductance / cap), abs=1e-6)


def test_discharge_refuses_negative_time():
    with pytest.raises(cam_model.ModelError):
        cam_model.discharge(1.8, -1 * NS, flat(1 * UA), flat(20 * FF))


# FALL, DROOP AND MARGIN

def test_fall_counts_only_from_the_mismatch():
    timing = cam_model.Timing(t_pre=15.0 * NS, t_mismatch=15.2 * NS, t_msen=15.6 * NS)
    assert cam_model.fall(line(), timing) == pytest.approx(0.2, abs=1e-9)  # 0.5 V/ns for 0.4 ns
    assert cam_model.droop(line(), timing) == pytest.approx(0.0, abs=1e-12)


def test_droop_adds_kicks_and_leakage():
    timing = cam_model.Timing(t_pre=15.0 * NS, t_mismatch=15.2 * NS, t_msen=16.0 * NS)
    matched = line(leak=1 * UA / 16, release=0.010, sense=0.030)
    # 1 uA over 1 ns into 20 fF is 50 mV
    assert cam_model.droop(matched, timing) == pytest.approx(0.010 + 0.030 + 0.050, abs=1e-9)


def test_signs_and_ordering():
    timing = cam_model.Timing(t_pre=15.0 * NS, t_mismatch=15.2 * NS, t_msen=16.0 * NS)
    leaky = line(leak=0.5 * UA / 16)
    fall, droop = cam_model.fall(leaky, timing), cam_model.droop(leaky, timing)
    assert fall > droop > 0
    assert cam_model.margin(leaky, timing) == pytest.approx(fall - droop)
    assert cam_model.droop(line(leak=-0.5 * UA / 16), timing) < 0  # a line that gains charge rises


def test_sense_kick_is_read_at_the_line_level():
    timing = cam_model.Timing(t_pre=15.0 * NS, t_mismatch=15.2 * NS, t_msen=15.6 * NS)
    kicked = line()
    kicked.sense_kick = cam_model.Table([(1.0, 0.010), (1.8, 0.050)], "sense_kick")
    # the mismatched line is at 1.6 V before msen and takes 40 mV, the matched line stays at 1.8 V and takes 50 mV
    assert cam_model.fall(kicked, timing) == pytest.approx(0.2 + 0.040, abs=1e-9)
    assert cam_model.droop(kicked, timing) == pytest.approx(0.050, abs=1e-9)


def test_timing_out_of_order_fails():
    with pytest.raises(cam_model.ModelError):
        cam_model.fall(line(), cam_model.Timing(t_pre=15.0 * NS, t_mismatch=16.5 * NS, t_msen=16.0 * NS))


# SENSE SIDES AND ERROR

def test_sense_sides():
    assert cam_model.sense_sides(300.0, 40.0, 120.0) == (180.0, 80.0)
    assert cam_model.sense_sides(40.0, 300.0, 120.0) == (-80.0, -180.0)


def test_error_pct_in_both_orders():
    assert cam_model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert cam_model.error_pct(100.0, 110.0) == pytest.approx(100 * 10 / 110)
    assert cam_model.error_pct(90.0, 100.0) == pytest.approx(10.0)


@pytest.mark.parametrize("model, reference", [(100.0, 0.0), (math.nan, 100.0), (100.0, math.inf)])
def test_error_pct_refuses_bad_margins(model, reference):
    with pytest.raises(cam_model.ModelError):
        cam_model.error_pct(model, reference)


# REPLICA AND DETECTOR

def detector(drop=0.2, lag=1e-15, delay=0.5 * NS, vddp=1.8):
    return cam_model.Detector(vddp=vddp, trip_drop=drop, lag=lag,
                              delay=cam_model.Table([(1e8, delay), (1e10, delay)], "delay"))


def test_sense_time_of_a_constant_current():
    # 60 uA into 30 fF is 2 V/ns, so a 200 mV trip takes 0.1 ns, and 0.5 ns of delay follows
    replica = cam_model.Replica(current=flat(60 * UA), cap=flat(30 * FF), v_compare=1.8)
    t_msen, slope = cam_model.sense_time(replica, detector(), 5 * NS)
    assert t_msen == pytest.approx(5.6 * NS, abs=2e-12)
    assert slope == pytest.approx(2e9, rel=1e-6)
    doubled = cam_model.Replica(current=flat(60 * UA), cap=flat(60 * FF), v_compare=1.8)
    assert cam_model.sense_time(doubled, detector(), 5 * NS)[0] == pytest.approx(5.7 * NS, abs=2e-12)


def test_a_lagging_detector_trips_later():
    replica = cam_model.Replica(current=flat(60 * UA), cap=flat(30 * FF), v_compare=1.8)
    # the copy of a 2 V/ns ramp seen through 0.3 ns has dropped 0.6 V when t - 0.3 (1 - exp(-t / 0.3)) = 0.3 ns,
    # at t = 0.5524 ns, against 0.3 ns with no lag
    t_msen, _ = cam_model.sense_time(replica, detector(lag=0.3 * NS, drop=0.6), 5 * NS)
    assert t_msen == pytest.approx(6.0524 * NS, abs=2e-12)


def test_a_line_that_never_trips_fails():
    replica = cam_model.Replica(current=flat(0.0), cap=flat(30 * FF), v_compare=1.8)
    with pytest.raises(cam_model.ModelError):
        cam_model.sense_time(replica, detector(), 5 * NS)


def test_fit_detector_finds_the_lag():
    lag, drop = 0.25 * NS, 0.18
    ramps = []
    for slope in (0.1e9, 1e9, 3e9):
        # the line's drop where a lagging copy has dropped by `drop`, by bisection
        low, high = 0.0, 2.0
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if cam_model.ramp_trip(middle, slope, lag) < drop else (low, middle)
        ramps.append((slope, low))
    fitted = cam_model.fit_detector(ramps, 1.8, [(1e9, 0.5 * NS), (3e9, 0.5 * NS)])
    assert fitted.lag == pytest.approx(lag, abs=2e-12)
    assert fitted.trip_drop == pytest.approx(drop, abs=1e-3)


@pytest.mark.parametrize("ramps", [[(1e9, 0.3)], [(1e9, 0.3), (0.0, 0.2)], [(1e9, 0.3), (3e9, -0.1)]])
def test_fit_detector_refuses_bad_ramps(ramps):
    with pytest.raises(cam_model.ModelError):
        cam_model.fit_detector(ramps, 1.8, [(1e9, 0.5 * NS), (3e9, 0.5 * NS)])


# SENSE OFFSET

def test_combined_sigma():
    # 24 mV of trip at 2 V/ns is 12 ps; a line falling 1 V/ns moves 12 mV in it, with 5 mV of threshold 13 mV
    assert cam_model.combined_sigma(0.005, 0.024, 2e9, 1e9) == pytest.approx(0.013)
    assert cam_model.combined_sigma(0.005, 0.024, 2e9, 0.0) == pytest.approx(0.005)
    with pytest.raises(cam_model.ModelError):
        cam_model.combined_sigma(0.005, 0.024, 0.0, 1e9)


def test_reads_in_both_orders():
    assert cam_model.reads(0.3, 0.05, 0.15)
    assert not cam_model.reads(0.05, 0.3, 0.15)
    assert not cam_model.reads(0.1, 0.05, 0.15)
    assert not cam_model.reads(0.3, 0.2, 0.15)
