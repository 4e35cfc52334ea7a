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


# REPLICA AND SENSE ENABLE

@dataclass
class Replica:
    current: Table  # A against the replica line, six pulldowns on and the rest matched
    cap: Table  # F against the replica line at one trim code
    v_compare: float  # V, replica line when its compare nodes fall


@dataclass
class Detector:
    vddp: float  # V, the supply that the mirror and its reference run on
    trip_drop: float  # V below VDDP that the detector's input must reach, slowly
    lag: float  # s, first-order lag of the detector behind the line
    delay: Table  # s from trip_n to the msen mid point, against the line's falling slope (V/s)


def ramp_trip(drop, slope, lag):
    """The static trip drop that a detector with this lag needs, to trip when a line falling at slope (V/s) from
    the top has dropped by drop (V)."""
    elapsed = drop / slope
    return slope * (elapsed - lag * (1 - math.exp(-elapsed / lag)))


def fit_detector(ramps, vddp, delays, lags=None):
    """A Detector from forced ramps [(slope V/s, drop at trip_n V)]: the lag that makes the ramps agree best on one
    static trip drop, and their mean static drop. delays: [(slope, s)]."""
    if len(ramps) < 2:
        raise ModelError("the detector needs at least two ramps")
    if any(slope <= 0 or drop <= 0 for slope, drop in ramps):
        raise ModelError(f"a ramp without a fall: {ramps}")
    lags = lags or [index * 1e-12 for index in range(1, 1001)]

    def spread(lag):
        drops = [ramp_trip(drop, slope, lag) for slope, drop in ramps]
        mean = sum(drops) / len(drops)
        return sum((value - mean) ** 2 for value in drops), mean

    best = min(lags, key=lambda lag: spread(lag)[0])
    return Detector(vddp=vddp, trip_drop=spread(best)[1], lag=best, delay=Table(delays, "detector delay"))


def sense_time(replica, detector, t_compare, limit=3e-9, steps=STEPS):
    """(t_msen, line slope at the trip) for a replica line that starts falling at t_compare (s). The line and the
    detector's lagging copy of it are integrated until the copy has dropped by the trip drop, and the detector's
    delay at the line's slope there follows."""
    step = limit / steps

    # A lag shorter than the step is taken as none, which keeps the copy's equation stable.
    def slopes(state):
        volts, seen = state
        line = -replica.current(volts) / replica.cap(volts)
        return line, line if detector.lag < step else (volts - seen) / detector.lag

    state = (replica.v_compare, replica.v_compare)
    for index in range(steps):
        k1 = slopes(state)
        k2 = slopes(tuple(value + step * rate / 2 for value, rate in zip(state, k1)))
        k3 = slopes(tuple(value + step * rate / 2 for value, rate in zip(state, k2)))
        k4 = slopes(tuple(value + step * rate for value, rate in zip(state, k3)))
        after = tuple(value + step * (a + 2 * b + 2 * c + d) / 6 for value, a, b, c, d in zip(state, k1, k2, k3, k4))
        level = detector.vddp - detector.trip_drop
        if after[1] <= level:
            share = (state[1] - level) / (state[1] - after[1]) if state[1] != after[1] else 1.0
            rate = (state[0] - after[0]) / step
            return t_compare + (index + share) * step + detector.delay(rate), rate
        state = after
    raise ModelError(f"the replica line does not reach the detector's trip within {limit * 1e9:g} ns")


def slope_at(line, timing, mismatched, step=5e-12):
    """dV/dt (V/s, positive falling) of f or d at msen, from two evaluations around it."""
    early = Timing(timing.t_pre, timing.t_mismatch, max(timing.t_mismatch, timing.t_msen - step))
    late = Timing(timing.t_pre, timing.t_mismatch, timing.t_msen + step)
    figure = fall if mismatched else droop
    return (figure(line, late) - figure(line, early)) / (late.t_msen - early.t_msen)


def combined_sigma(sense_sigma, trip_sigma, trip_slope, line_slope):
    """V: the sense amplifier's offset and the detector's trip offset, carried through msen onto a line that moves at
    line_slope, added in quadrature."""
    if trip_slope <= 0:
        raise ModelError("the replica line is not falling at the trip")
    timing_sigma = trip_sigma / trip_slope
    return math.hypot(sense_sigma, line_slope * timing_sigma)


def reads(fall_volts, droop_volts, threshold):
    """True where the one-mismatch line reads as a miss and the matched line as a hit."""
    return fall_volts > threshold > droop_volts
