import bisect
import math
from dataclasses import dataclass

STEPS = 2000  # integration steps over one evaluate window


class ModelError(ValueError):
    pass


class Table:
    """A quantity against a voltage, interpolated linearly and held flat past either end."""

    def __init__(self, points, name):
        points = sorted((float(volts), float(value)) for volts, value in points)
        if len(points) < 2:
            raise ModelError(f"{name}: fewer than two points")
        if any(not math.isfinite(number) for point in points for number in point):
            raise ModelError(f"{name}: a point is not a finite number")
        if any(left[0] == right[0] for left, right in zip(points, points[1:])):
            raise ModelError(f"{name}: two points at one voltage")
        self.name = name
        self.volts = [volts for volts, _ in points]
        self.values = [value for _, value in points]

    def __call__(self, volts):
        if volts <= self.volts[0]:
            return self.values[0]
        if volts >= self.volts[-1]:
            return self.values[-1]
        index = bisect.bisect_right(self.volts, volts)
        v0, v1 = self.volts[index - 1], self.volts[index]
        y0, y1 = self.values[index - 1], self.values[index]
        return y0 + (y1 - y0) * (volts - v0) / (v1 - v0)


@dataclass
class LineParameters:
    pulldown: Table  # A against V_ML, compare node at 0
    leak: Table  # A against V_ML, compare node at its recovering weak high
    cap_fall: Table  # F against V_ML, one cell mismatched
    cap_match: Table  # F against V_ML, every cell matched
    v_release: float  # V, line level at the pre_n mid point
    release_kick: float  # V, drop from the pre_n mid point to just before msen less leakage (negative: rises)
    sense_kick: Table  # V against V_ML, drop from just before msen to the msen mid point
    cells: int = 16


@dataclass
class Timing:
    t_pre: float  # s, pre_n mid point
    t_mismatch: float  # s, the mismatched compare node at half its level
    t_msen: float  # s, msen mid point

    def check(self):
        if not self.t_pre <= self.t_mismatch <= self.t_msen:
            raise ModelError(f"timing out of order: {self}")


# EQUATIONS

def discharge(v_start, duration, current, cap, steps=STEPS):
    """V_ML after duration (s) of dV/dt = -current(V) / cap(V), from v_start (V). Fourth-order Runge-Kutta."""
    if duration < 0:
        raise ModelError("negative duration")
    if duration == 0:
        return v_start

    def slope(volts):
        return -current(volts) / cap(volts)

    step = duration / steps
    volts = v_start
    for _ in range(steps):
        k1 = slope(volts)
        k2 = slope(volts + step * k1 / 2)
        k3 = slope(volts + step * k2 / 2)
        k4 = slope(volts + step * k3)
        volts += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return volts


def matched_current(line, leaking):
    """A drawn from the line by `leaking` matched cells."""
    return lambda volts: leaking * line.leak(volts)


def mismatched_current(line):
    """A drawn from the line by one mismatched cell and the other cells matched."""
    return lambda volts: line.pulldown(volts) + (line.cells - 1) * line.leak(volts)


def droop(line, timing):
    """d (V): a matched line's drop from the pre_n mid point to msen."""
    timing.check()
    start = line.v_release - line.release_kick
    volts = discharge(start, timing.t_msen - timing.t_pre, matched_current(line, line.cells), line.cap_match)
    return line.v_release - (volts - line.sense_kick(volts))


def fall(line, timing):
    """f (V): the drop of a line with one mismatch, which conducts from t_mismatch, over the same window."""
    timing.check()
    start = line.v_release - line.release_kick
    volts = discharge(start, timing.t_mismatch - timing.t_pre, matched_current(line, line.cells), line.cap_fall)
    volts = discharge(volts, timing.t_msen - timing.t_mismatch, mismatched_current(line), line.cap_fall)
    return line.v_release - (volts - line.sense_kick(volts))


def margin(line, timing):
    """f - d (V) at msen."""
    return fall(line, timing) - droop(line, timing)


def sense_sides(fall_volts, droop_volts, threshold):
    """(f - T, T - d), in the unit of the arguments."""
    return fall_volts - threshold, threshold - droop_volts


def error_pct(model, reference):
    """100 |model - reference| / |reference|."""
    if not (math.isfinite(model) and math.isfinite(reference)):
        raise ModelError("a margin is not a finite number")
    if reference == 0:
        raise ModelError("the reference margin is zero")
    return 100 * abs(model - reference) / abs(reference)
