import importlib.util
import math
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_records = load("model_records", "benches/model_records.py")
tables = load("model_records_tables", "scripts/model_records_tables.py")
model_bench = model_records.model_bench
cam_model = model_records.cam_model


# MONTE CARLO ON A MADE-UP LINE

def straight_curve(no_msen=math.inf):
    """f rises by 0.1 V for each volt of trip offset from 0.3 V at none, and d stays at 0.05 V."""
    offsets = numpy.linspace(-1.0, 1.0, 5)
    return model_records.TripCurve(offsets, 0.3 + 0.1 * offsets, numpy.full(5, 0.05), no_msen)


def test_offsets_that_leave_both_sides_read_nothing_wrong():
    trip = numpy.array([-0.5, 0.0, 0.5])
    sense = numpy.zeros((3, 16))
    assert model_records.count_wrong(straight_curve(), 0.2, trip, sense) == (0, 0, 0)


def test_each_side_counts_its_own_words():
    trip = numpy.zeros(2)
    sense = numpy.zeros((2, 16))
    sense[0, 3] = 0.11  # threshold 0.31 V, above f = 0.3 V
    sense[1, :2] = -0.16  # threshold 0.04 V, below d = 0.05 V
    sense[1, 2] = -0.14  # threshold 0.06 V, still above d
    assert model_records.count_wrong(straight_curve(), 0.2, trip, sense) == (1, 2, 0)


def test_f_is_interpolated_at_the_trip_offset():
    # f = 0.3 + 0.1 * -0.75 = 0.225 V: a threshold offset of 0.02 V stays below it and 0.03 V does not
    trip = numpy.array([-0.75, -0.75])
    sense = numpy.zeros((2, 16))
    sense[0, 0], sense[1, 0] = 0.02, 0.03
    assert model_records.count_wrong(straight_curve(), 0.2, trip, sense) == (1, 0, 0)


def test_a_macro_without_msen_reads_every_word_wrong():
    trip = numpy.array([0.0, 1.5])
    sense = numpy.zeros((2, 16))
    assert model_records.count_wrong(straight_curve(no_msen=1.0), 0.2, trip, sense) == (16, 16, 1)


@pytest.mark.parametrize("offset", [-1.5, 1.5])
def test_a_trip_outside_the_curve_fails(offset):
    with pytest.raises(model_records.RecordError, match="outside"):
        model_records.count_wrong(straight_curve(), 0.2, numpy.array([0.0, offset]), numpy.zeros((2, 16)))


def test_draws_repeat_with_the_seed():
    trip, sense = model_records.draws(1000)
    again, _ = model_records.draws(1000)
    other, _ = model_records.draws(1000, seed=model_records.SEED + 1)
    assert sense.shape == (1000, 16)
    assert numpy.array_equal(trip, again)
    assert not numpy.array_equal(trip, other)
    assert abs(trip.mean()) < 0.1 and 0.9 < trip.std() < 1.1


# TRIP OFFSET THROUGH THE MODEL

def case_model():
    """The replica, detector and line of the model bench's tt cases, and (t_pre, t_compare)."""
    def case(name):
        return (CASES / f"model_{name}.log").read_text()

    log = case("periphery")
    figures = dict(zip(model_bench.PERIPHERY, model_bench.figures_of(log, model_bench.PERIPHERY, "periphery")))
    found = model_bench.parse_tables(log)
    found.update(model_bench.code_tables(model_bench.parse_tables(case("replica"))))
    blocks = case("blocks")
    line = model_bench.line_parameters(model_bench.parse_tables(blocks),
                                       model_bench.figures_of(blocks, model_bench.KICKS, "blocks"))
    edge = model_bench.REFERENCE.edge_ns * 1e-9
    replica = model_bench.replica_parameters(found, figures, 2)
    detector = model_bench.detector_parameters(found, figures["vddp_v"])
    return replica, detector, line, (edge + figures["pre_ns"] * 1e-9, edge + figures["compare_ns"] * 1e-9)


def test_a_trip_above_the_line_is_held_at_its_start():
    replica, detector, _, _ = case_model()
    moved = model_records.moved_detector(detector, replica, -1.0)
    assert moved.vddp - moved.trip_drop == pytest.approx(replica.v_compare)
    assert model_records.moved_detector(detector, replica, 0.01).trip_drop == pytest.approx(detector.trip_drop + 0.01)


def test_trip_curve_of_the_cases():
    replica, detector, line, (t_pre, t_compare) = case_model()
    curve = model_records.trip_curve(replica, detector, line, t_pre, t_compare, -0.3, 1.0, points=5)
    # The replica line settles near 1.05 V, so a late trip fires no msen, and the curve ends where it last does.
    assert 0.3 < curve.no_msen < 0.73
    assert curve.offsets[-1] == curve.no_msen
    assert numpy.all(numpy.diff(curve.falls) > 0)
    assert numpy.all(numpy.abs(curve.droops - curve.droops[0]) < 0.005)

    t_msen, _ = cam_model.sense_time(replica, detector, t_compare)
    nominal = cam_model.fall(line, cam_model.Timing(t_pre, t_compare, t_msen))
    assert curve.falls[0] < nominal < curve.falls[-1]


def test_trip_curve_without_room_fails():
    replica, detector, line, (t_pre, t_compare) = case_model()
    with pytest.raises(model_records.RecordError):
        model_records.trip_curve(replica, detector, line, t_pre, t_compare, 0.9, 1.0, points=3)


# TABLES

def record_figures():
    """One corner's figures: wrong decisions from k = 4 on, and 62 macros without msen at k = 6."""
    figures = {f"margin_c{code}_mv": 400.0 + code for code in range(8)}
    figures.update(f_minus_t_mv=243.38, t_minus_d_mv=167.58)
    for scale in range(1, 7):
        mismatch, matched = (11 * scale, 159 * scale) if scale >= 4 else (0, 0)
        figures.update({f"wrong_k{scale}": mismatch + matched, f"mismatch_wrong_k{scale}": mismatch,
                        f"matched_wrong_k{scale}": matched, f"decisions_k{scale}": 3.2e6,
                        f"no_msen_macros_k{scale}": 62 if scale == 6 else 0})
    return figures


FIGURES = record_figures()
CORNERS = [("tt_1v80_25", "tt", 1.8, 25.0), ("ss_1v62_m40", "ss", 1.62, -40.0)]


def log_text(figures):
    return "".join(f"{name} = {value:g}\n" for name, value in figures.items())


def write_runs(folder, logs):
    for corner, text in logs.items():
        path = folder / "spec" / "model_records" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)


def test_tables_from_two_runs():
    text, missing = tables.tables(CORNERS, {name: dict(FIGURES) for name, *_ in CORNERS})
    assert missing == []
    assert "| tt | 1.80 | 25 | 400.0 | 401.0 | 402.0 | 403.0 | 404.0 | 405.0 | 406.0 | 407.0 | 243.4 | 167.6 |" in text
    assert ("| ss | 1.62 | -40 | 3,200,000 | 0 | 0 | 0 | 680 (44 + 636) | 850 (55 + 795) | 1,020 (66 + 954) | "
            "62 at k = 6 |") in text


def test_corners_of_the_configuration():
    found = tables.corners(ROOT / "benches" / "model_records.toml")
    assert len(found) == 27
    assert ("tt_1v80_25", "tt", 1.8, 25.0) in found
    assert {(process, vdd, temp) for _, process, vdd, temp in found} == {
        (process, vdd, temp) for process in ("tt", "ss", "ff") for vdd in (1.62, 1.8, 1.98) for temp in (-40, 25, 85)}


def test_a_missing_figure_fails(tmp_path, capsys):
    figures = dict(FIGURES)
    del figures["matched_wrong_k5"]
    write_runs(tmp_path, {"tt_1v80_25": log_text(FIGURES), "ss_1v62_m40": log_text(figures)})
    config = tmp_path / "records.toml"
    config.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp:g}\n'
                              for name, process, vdd, temp in CORNERS))
    out = tmp_path / "tables.md"
    assert tables.main([str(config), str(tmp_path), "--out", str(out)]) == 1
    assert "ss_1v62_m40.matched_wrong_k5" in capsys.readouterr().err
    row = next(line for line in out.read_text().splitlines() if line.startswith("| ss | 1.62 | -40 | 3,200,000"))
    assert row.split(" | ")[8] == "missing"


def test_a_corner_without_a_log_fails(tmp_path, capsys):
    write_runs(tmp_path, {"tt_1v80_25": log_text(FIGURES)})
    text, missing = tables.tables(CORNERS, tables.read_runs(tmp_path, [name for name, *_ in CORNERS]))
    assert missing == ["ss_1v62_m40 (no figures)"]
    assert "| ss | 1.62 | -40 | missing |" in text


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_a_figure_that_is_not_finite_fails(value):
    runs = {name: dict(FIGURES) for name, *_ in CORNERS}
    runs["tt_1v80_25"]["t_minus_d_mv"] = float(value)
    _, missing = tables.tables(CORNERS, runs)
    assert missing == ["tt_1v80_25.t_minus_d_mv"]


def test_a_garbled_log_fails(tmp_path):
    write_runs(tmp_path, {"tt_1v80_25": "wrong_k1 = 12x\n"})
    with pytest.raises(tables.TableError, match="tt_1v80_25"):
        tables.read_runs(tmp_path, ["tt_1v80_25"])


def test_counts_that_do_not_add_up_fail():
    runs = {name: dict(FIGURES) for name, *_ in CORNERS}
    runs["tt_1v80_25"]["wrong_k4"] += 1
    with pytest.raises(tables.TableError, match="not"):
        tables.tables(CORNERS, runs)


def test_a_configuration_without_corners_fails(tmp_path):
    config = tmp_path / "records.toml"
    config.write_text('include = "signoff/cam16x16.toml"\n')
    assert tables.main([str(config), "--corners"]) == 1
