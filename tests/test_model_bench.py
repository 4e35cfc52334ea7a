import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
cam_model = model_bench.cam_model


def blocks_log():
    return (CASES / "model_blocks.log").read_text()


# FIGURES

def test_search_figures():
    log = (CASES / "model_search.log").read_text()
    assert model_bench.figures_of(log, ["f_mv", "d_mv", "msen_ns"], "search") == [569.86, 45.2, 1.8638]
    assert model_bench.figures_of(log, model_bench.TIMING, "search") == [15.3056, 15.4438, 16.8638, 10.3312]


def test_missing_figure_fails():
    log = (CASES / "model_search.log").read_text().replace("d_mv = 45.2\n", "")
    with pytest.raises(RuntimeError, match="d_mv"):
        model_bench.figures_of(log, ["f_mv", "d_mv"], "search")


@pytest.mark.parametrize("value", ["45.2x", "nan", "inf"])
def test_garbled_figure_fails(value):
    log = (CASES / "model_search.log").read_text().replace("d_mv = 45.2", f"d_mv = {value}")
    with pytest.raises((RuntimeError, ValueError)):
        model_bench.figures_of(log, ["f_mv", "d_mv"], "search")


# TABLES

def test_block_tables():
    tables = model_bench.parse_tables(blocks_log())
    assert sorted(tables) == ["cap_fall", "cap_match", "leak", "pulldown", "sense_kick"]
    assert tables["pulldown"][7] == (1.8, -1.88156e-05)
    line = model_bench.line_parameters(tables, model_bench.figures_of(blocks_log(), model_bench.KICKS, "blocks"))
    assert line.pulldown(1.8) == pytest.approx(18.8156e-6)  # drawn from the line, so positive
    assert line.cap_fall(1.8) == pytest.approx(16.7828e-15)
    assert line.leak(1.8) == pytest.approx(-0.520028e-9)
    assert line.sense_kick(1.84219) == pytest.approx(0.023112)
    assert line.sense_kick(1.3133) == pytest.approx(0.018912)
    assert line.v_release == pytest.approx(1.82811)


def test_garbled_table_fails():
    with pytest.raises(RuntimeError, match="garbled"):
        model_bench.parse_tables(blocks_log().replace("table leak 1.8 5.20028E-10", "table leak 1.8 5.2OO28E-10"))


@pytest.mark.parametrize("name", ["pulldown", "leak", "cap_fall", "cap_match", "sense_kick"])
def test_empty_table_fails(name):
    text = "\n".join(line for line in blocks_log().splitlines() if not line.startswith(f"table {name} "))
    kicks = model_bench.figures_of(text, model_bench.KICKS, "blocks")
    with pytest.raises(RuntimeError, match=name):
        model_bench.line_parameters(model_bench.parse_tables(text), kicks)


def test_single_point_table_fails():
    text = "\n".join(line for line in blocks_log().splitlines()
                     if not line.startswith("table pulldown ") or line.startswith("table pulldown 1.8 "))
    kicks = model_bench.figures_of(text, model_bench.KICKS, "blocks")
    with pytest.raises(cam_model.ModelError):
        model_bench.line_parameters(model_bench.parse_tables(text), kicks)


# MARGIN ERROR

def test_margin_from_the_cases():
    search = (CASES / "model_search.log").read_text()
    fall, droop = model_bench.figures_of(search, ["f_mv", "d_mv"], "search")
    pre, mismatch, sense, _ = model_bench.figures_of(search, model_bench.TIMING, "search")
    line = model_bench.line_parameters(model_bench.parse_tables(blocks_log()),
                                       model_bench.figures_of(blocks_log(), model_bench.KICKS, "blocks"))
    timing = cam_model.Timing(pre * 1e-9, mismatch * 1e-9, sense * 1e-9)
    model_margin = cam_model.margin(line, timing) * 1000
    assert 400 < model_margin < 700
    assert cam_model.error_pct(model_margin, fall - droop) < 15


def test_error_pct_in_both_orders():
    assert cam_model.error_pct(500.0, 400.0) == pytest.approx(25.0)
    assert cam_model.error_pct(400.0, 500.0) == pytest.approx(20.0)


# DECKS

def test_timing_goes_before_endc():
    deck = model_bench.with_timing("tran 20p 20n\n.endc\n")
    body, _, tail = deck.partition(".endc")
    assert "timing_mismatch" in body and 'echo "timing_release_ns = $&timing_release_ns"' in body
    assert tail == "\n"


def test_deck_without_control_fails():
    with pytest.raises(RuntimeError):
        model_bench.with_timing("tran 20p 20n\n")


def test_block_deck_follows_the_timeline():
    deck = model_bench.block_deck([5e-9, 5.1e-9, 6.5e-9])
    release = model_bench.RELEASE
    assert f"pwl(0 0 {release + 6.5e-9 - 0.15e-9:.4g} 0 {release + 6.5e-9 + 0.15e-9:.4g} {{vdd}})" in deck
    assert f"pwl(0 {{vdd}} {release + 5.1e-9 - 50e-12:.4g} {{vdd}} {release + 5.1e-9:.4g} 0)" in deck
    assert f"at={release + 5.75e-9:.4g}" in deck
    assert math.isclose(model_bench.MSEN_EDGE, 0.3e-9)
