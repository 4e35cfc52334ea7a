#!/usr/bin/env python3
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from model_bench import DEFAULT_TRIM, cam_model, margin  # noqa: E402

SCALES = (1, 2, 3, 4, 5, 6)  # both offset sigmas in units of the measured ones
MACROS = 100_000
WORDS = 16
SEED = 1
GRID_POINTS = 81  # trip offsets at which the model is evaluated
EDGE_STEP = 0.1e-3  # V, how closely the last trip offset that still fires msen is found


class RecordError(RuntimeError):
    pass


@dataclasses.dataclass
class TripCurve:
    offsets: numpy.ndarray  # V added to the detector's trip drop, rising
    falls: numpy.ndarray  # V, f at each offset's msen
    droops: numpy.ndarray  # V, d at each offset's msen
    no_msen: float = math.inf  # V, trip offsets above this fire no msen within the model's window


# TRIP OFFSET THROUGH THE MODEL

def moved_detector(detector, replica, offset):
    """The detector with its trip drop moved by offset (V). A trip above the replica line's level at the compare edge
    is held at that level, so the detector trips at the edge."""
    return dataclasses.replace(detector, trip_drop=max(detector.trip_drop + offset, detector.vddp - replica.v_compare))


def fires(replica, detector, t_compare, offset):
    try:
        cam_model.sense_time(replica, moved_detector(detector, replica, offset), t_compare)
    except cam_model.ModelError:
        return False
    return True


def trip_curve(replica, detector, line, t_pre, t_compare, low, high, points=GRID_POINTS):
    """f and d against the trip offset from low to high (V), each through the model's own msen. Where the replica line
    no longer reaches a late trip within the model's window, the curve ends at the last offset that fires msen."""
    no_msen = math.inf
    if not fires(replica, detector, t_compare, high):
        if not fires(replica, detector, t_compare, 0.0):
            raise RecordError("the detector fires no msen at its own trip")
        good, bad = 0.0, high
        while bad - good > EDGE_STEP:
            middle = (good + bad) / 2
            good, bad = (middle, bad) if fires(replica, detector, t_compare, middle) else (good, middle)
        no_msen = high = good
    if not low < high:
        raise RecordError(f"the trip offsets run from {low * 1000:.1f} to {high * 1000:.1f} mV")

    offsets = numpy.linspace(low, high, points)
    falls, droops = [], []
    for offset in offsets:
        t_msen, _ = cam_model.sense_time(replica, moved_detector(detector, replica, offset), t_compare)
        timing = cam_model.Timing(t_pre=t_pre, t_mismatch=t_compare, t_msen=t_msen)
        falls.append(cam_model.fall(line, timing))
        droops.append(cam_model.droop(line, timing))
    return TripCurve(offsets, numpy.array(falls), numpy.array(droops), no_msen)


# MONTE CARLO

def draws(macros=MACROS, seed=SEED):
    """Standard normal draws: one trip offset for each macro and one threshold offset for each of its words."""
    generator = numpy.random.default_rng(seed)
    return generator.standard_normal(macros), generator.standard_normal((macros, WORDS))


def count_wrong(curve, threshold, trip, sense):
    """(one-mismatch reads wrong, matched reads wrong, macros without msen) for trip offsets (V, one per macro) and
    threshold offsets (V, one per word). A macro without msen reads every word wrong."""
    silent = trip > curve.no_msen
    outside = (trip < curve.offsets[0]) | ((trip > curve.offsets[-1]) & ~silent)
    if outside.any():
        raise RecordError(f"{int(outside.sum())} trip offsets lie outside the evaluated "
                          f"{curve.offsets[0] * 1000:.1f} to {curve.offsets[-1] * 1000:.1f} mV")
    fall = numpy.interp(trip, curve.offsets, curve.falls)[:, None]
    droop = numpy.interp(trip, curve.offsets, curve.droops)[:, None]
    thresholds = threshold + sense
    silent = silent[:, None]
    mismatch_wrong = (fall <= thresholds) | silent
    matched_wrong = (droop >= thresholds) | silent
    return int(mismatch_wrong.sum()), int(matched_wrong.sum()), int(silent.sum())


# RECORD AT ONE CORNER

def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"model_records: {missing} is not set; this command runs under signoff", file=sys.stderr)
        return 2
    runner = margin.Runner(folder, header, netlist)
    vdd, _ = runner.corner()
    trip_sigma = model_bench.TRIP_SIGMA.get(os.environ.get("SIGNOFF_PROCESS", ""), model_bench.TRIP_SIGMA_OTHER)

    results, detector, line, tables, figures = model_bench.predict(runner, vdd)
    threshold_log = model_bench.run_deck(runner, "model_threshold", margin.threshold_deck())
    (threshold_mv,) = model_bench.figures_of(threshold_log, ["threshold_mv"], "the sense threshold run")
    threshold = threshold_mv / 1000

    # MARGIN AGAINST CODE
    for code, (_, fall, droop, *_) in results.items():
        print(f"margin_c{code}_mv = {(fall - droop) * 1000:.2f}")
    t_msen, fall, droop, *_ = results[DEFAULT_TRIM]
    above, below = cam_model.sense_sides(fall * 1000, droop * 1000, threshold_mv)
    print(f"msen_ns = {t_msen * 1e9:.4f}")
    print(f"f_mv = {fall * 1000:.2f}")
    print(f"d_mv = {droop * 1000:.2f}")
    print(f"t_mv = {threshold_mv:.2f}")
    print(f"f_minus_t_mv = {above:.2f}")
    print(f"t_minus_d_mv = {below:.2f}")

    # The periphery run's timing, as predict() takes it.
    edge, t_pre, t_compare = model_bench.periphery_times(figures)
    replica = model_bench.replica_parameters(tables, figures, DEFAULT_TRIM)
    own_msen, _ = cam_model.sense_time(replica, detector, t_compare)
    if abs(own_msen - edge - t_msen) > 1e-12:
        raise RecordError(f"msen at the detector's own trip is {(own_msen - edge) * 1e9:.4f} ns here and "
                          f"{t_msen * 1e9:.4f} ns in the model")

    # WRONG DECISIONS AGAINST THE OFFSETS
    trip, sense = draws()
    reach = max(SCALES) * trip_sigma
    curve = trip_curve(replica, detector, line, t_pre, t_compare, trip.min() * reach, trip.max() * reach)
    print(f"trip_sigma_mv = {trip_sigma * 1000:.2f}")
    print(f"sense_sigma_mv = {model_bench.SENSE_SIGMA * 1000:.2f}")
    if math.isfinite(curve.no_msen):
        print(f"no_msen_trip_mv = {curve.no_msen * 1000:.1f}")
    for scale in SCALES:
        mismatch_wrong, matched_wrong, silent = count_wrong(curve, threshold, trip * scale * trip_sigma,
                                                            sense * scale * model_bench.SENSE_SIGMA)
        print(f"wrong_k{scale} = {mismatch_wrong + matched_wrong}")
        print(f"mismatch_wrong_k{scale} = {mismatch_wrong}")
        print(f"matched_wrong_k{scale} = {matched_wrong}")
        print(f"no_msen_macros_k{scale} = {silent}")
        print(f"decisions_k{scale} = {2 * sense.size}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
