import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
cam_model = model_bench.cam_model


def case(name):
    return (CASES / f"model_{name}.log").read_text()


def periphery():
    log = case("periphery")
    return dict(zip(model_bench.PERIPHERY, model_bench.figures_of(log, model_bench.PERIPHERY, "periphery")))


def tables():
    found = model_bench.parse_tables(case("periphery"))
    found.update(model_bench.code_tables(model_bench.parse_tables(case("replica"))))
    return found


# FIGURES

def test_reference_figures():
    assert model_bench.figures_of(case("reference"), ["f_mv", "d_mv", "msen_ns"], "reference") == [398.826, 4.551,
                                                                                                     1.34846]


def test_periphery_figures():
    figures = periphery()
    assert figures["pre_ns"] == pytest.approx(0.356606)
    assert figures["compare_ns"] == pytest.approx(0.43789)
    assert figures["pre_ns"] < figures["compare_ns"]


def test_missing_figure_fails():
    log = case("reference").replace("d_mv = 4.551\n", "")
    with pytest.raises(RuntimeError, match="d_mv"):
        model_bench.figures_of(log, ["f_mv", "d_mv"], "reference")


@pytest.mark.parametrize("value", ["4.551x", "nan", "inf"])
def test_garbled_figure_fails(value):
    log = case("reference").replace("d_mv = 4.551", f"d_mv = {value}")
    with pytest.raises((RuntimeError, ValueError)):
        model_bench.figures_of(log, ["f_mv", "d_mv"], "reference")


def test_garbled_table_fails():
    with pytest.raises(RuntimeError, match="garbled"):
        model_bench.parse_tables(case("replica").replace("table replica_cap_c0 1.5 3.3", "table replica_cap_c0 1.5 3.x"))


# REPLICA

def test_codes_add_their_bits():
    found = tables()
    caps = {code: dict(found[f"replica_cap_c{code}"]) for code in range(8)}
    for code in range(8):
        expected = caps[0][1.5] + sum(caps[weight][1.5] - caps[0][1.5] for weight in (1, 2, 4) if code & weight)
        assert caps[code][1.5] == pytest.approx(expected)
    assert caps[7][1.5] > caps[4][1.5] > caps[2][1.5] > caps[1][1.5] > caps[0][1.5]


def test_missing_code_fails():
    text = "\n".join(line for line in case("replica").splitlines() if not line.startswith("table replica_cap_c4 "))
    with pytest.raises(RuntimeError, match="replica_cap_c4"):
        model_bench.code_tables(model_bench.parse_tables(text))


def test_replica_line_from_the_case():
    replica = model_bench.replica_parameters(tables(), periphery(), 2)
    assert replica.current(1.8) > 50e-6  # six pulldowns drawn from the line, positive
    assert 25e-15 < replica.cap(1.6) < 60e-15
    assert replica.v_compare == pytest.approx(1.80275)


def test_detector_from_the_case():
    detector = model_bench.detector_parameters(tables(), 1.78266)
    assert 0.12 < detector.trip_drop < 0.2
    assert 0.2e-9 < detector.lag < 0.5e-9
    assert detector.delay(1e9) == pytest.approx(0.536589e-9)


def test_detector_with_a_ramp_missing_fails():
    text = "\n".join(line for line in case("periphery").splitlines() if not line.startswith("table trip_drop 3e+09"))
    with pytest.raises(RuntimeError, match="trip_drop"):
        model_bench.detector_parameters(model_bench.parse_tables(text), 1.78)


def test_sense_time_from_the_cases():
    figures = periphery()
    detector = model_bench.detector_parameters(tables(), figures["vddp_v"])
    compare = 5e-9 + figures["compare_ns"] * 1e-9
    early = cam_model.sense_time(model_bench.replica_parameters(tables(), figures, 0), detector, compare)[0]
    late = cam_model.sense_time(model_bench.replica_parameters(tables(), figures, 7), detector, compare)[0]
    # tt reference deck: msen 1.348 ns after the edge at code 2
    assert 1.2e-9 < early - 5e-9 < late - 5e-9 < 1.45e-9


# HEADER

def test_trim_corner_header():
    header = "* ss\n.option seed=1 klu\n.temp -40\n.param vdd=1.62\n"
    assert model_bench.at_trim_corner(header) == "* ss\n.option seed=1 klu\n.temp 25\n.param vdd=1.8\n"


@pytest.mark.parametrize("header", ["* ss\n.temp -40\n", "* ss\n.param vdd=1.62\n", ".temp 1\n.temp 2\n.param vdd=1\n"])
def test_trim_corner_header_without_both_fails(header):
    with pytest.raises(RuntimeError):
        model_bench.at_trim_corner(header)


# BLOCKS AND MARGIN

def test_block_tables():
    found = model_bench.parse_tables(case("blocks"))
    assert sorted(found) == ["cap_fall", "cap_match", "leak", "pulldown", "sense_kick"]
    line = model_bench.line_parameters(found, model_bench.figures_of(case("blocks"), model_bench.KICKS, "blocks"))
    assert line.pulldown(1.8) > 10e-6
    assert 10e-15 < line.cap_fall(1.8) < 40e-15


@pytest.mark.parametrize("name", ["pulldown", "leak", "cap_fall", "cap_match", "sense_kick"])
def test_empty_block_table_fails(name):
    text = "\n".join(line for line in case("blocks").splitlines() if not line.startswith(f"table {name} "))
    kicks = model_bench.figures_of(text, model_bench.KICKS, "blocks")
    with pytest.raises(RuntimeError, match=name):
        model_bench.line_parameters(model_bench.parse_tables(text), kicks)


def test_trim_code_follows_the_rule():
    # (t_msen, f, d, ...) per code: code 0 reads d above T, code 1 is the first correct one
    results = {code: (0, 0.1 + 0.05 * code, 0.01, 0, 0, 0) for code in range(8)}
    results[0] = (0, 0.3, 0.2, 0, 0, 0)
    assert model_bench.model_trim_code(results, 0.15) == 1 + model_bench.margin.GUARD_CODES
    assert model_bench.model_trim_code({code: (0, 0.1, 0.01, 0, 0, 0) for code in range(8)}, 0.15) is None
