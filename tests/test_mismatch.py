import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402

SEARCH = {"f_mv": 300.0, "d_mv": 20.0, "msen_ns": 1.2, "droop_mv": 8.0, "read": 1.0}


def test_sides_take_the_threshold_between_fall_and_droop():
    figures = mismatch.sample_figures(SEARCH, {"threshold_mv": 130.0})
    assert figures["f_minus_t_mv"] == pytest.approx(170.0)
    assert figures["t_minus_d_mv"] == pytest.approx(110.0)
    assert figures["margin_mv"] == pytest.approx(280.0)
    assert figures["wrong_reads"] == 0


def test_a_wrong_read_is_counted():
    figures = mismatch.sample_figures(SEARCH | {"read": 0.0}, {"threshold_mv": 130.0})
    assert figures["wrong_reads"] == 1


def test_a_missing_figure_fails():
    search = dict(SEARCH)
    del search["d_mv"]
    with pytest.raises(RuntimeError):
        mismatch.sample_figures(search, {"threshold_mv": 130.0})
    with pytest.raises(RuntimeError):
        mismatch.sample_figures(SEARCH, {})


def test_the_threshold_deck_takes_another_seed():
    header = "* tt\n.param MC_MM_SWITCH=1\n.option seed=7 klu\n.temp 25\n"
    moved = mismatch.other_seed(header)
    assert f".option seed={7 + mismatch.THRESHOLD_SEED_OFFSET} klu" in moved
    assert moved.replace(str(7 + mismatch.THRESHOLD_SEED_OFFSET), "7") == header


def test_a_header_without_a_seed_fails():
    with pytest.raises(RuntimeError):
        mismatch.other_seed("* tt\n.temp 25\n")
