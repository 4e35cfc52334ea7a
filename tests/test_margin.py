import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import margin  # noqa: E402


def test_parse_figures_reads_names_and_numbers():
    text = "noise\nf_mv = 2.5e+02\n  d_mv = 31.5  \nmsen_ns = 1.25\n"
    assert margin.parse_figures(text) == {"f_mv": 250.0, "d_mv": 31.5, "msen_ns": 1.25}


def test_parse_figures_rejects_a_garbled_number():
    with pytest.raises(ValueError):
        margin.parse_figures("f_mv = 2.5x\n")


def test_need_names_what_is_missing():
    with pytest.raises(RuntimeError, match="d_mv"):
        margin.need({"f_mv": 1.0}, ["f_mv", "d_mv"], "a run")


def test_need_keeps_the_order_asked():
    assert margin.need({"a": 1.0, "b": 2.0}, ["b", "a"], "a run") == [2.0, 1.0]


def test_choose_code_adds_the_guard_to_the_lowest_correct_code():
    reads = {code: code >= 2 for code in range(8)}
    assert margin.choose_code(reads, guard=2) == 4


def test_choose_code_ignores_a_lone_failure_above_the_first_correct_code():
    reads = {0: False, 1: True, 2: False, 3: True}
    assert margin.choose_code(reads, guard=0, last=3) == 1


def test_choose_code_stops_at_the_last_code():
    reads = {code: code >= 6 for code in range(8)}
    assert margin.choose_code(reads, guard=2, last=7) == 7


def test_choose_code_with_no_correct_code():
    assert margin.choose_code({code: False for code in range(8)}) is None


def test_side_margins_signs_and_order():
    assert margin.side_margins(250.0, 30.0, 120.0) == (220.0, 130.0, 90.0)
    # a threshold above the fall shows as a negative upper side
    assert margin.side_margins(100.0, 30.0, 120.0) == (70.0, -20.0, 90.0)


def test_search_deck_sets_the_trim_pins_from_the_code():
    deck = margin.search_deck(5)
    assert "vtrim0 trim0 0 {vdd*1}" in deck
    assert "vtrim1 trim1 0 {vdd*0}" in deck
    assert "vtrim2 trim2 0 {vdd*1}" in deck


def test_search_deck_stores_a_far_end_single_mismatch_and_a_match():
    deck = margin.search_deck(0)
    key = margin.KEY
    assert margin.WORDS[0] == key ^ 1 and margin.WORDS[1] == key
    assert f".ic v(xarray.xword0.xbit0.d)={{vdd*{1 - (key & 1)}}}" in deck


def test_every_margin_function_that_the_model_bench_calls_exists():
    import re
    text = (Path(__file__).resolve().parent.parent / "benches/model_bench.py").read_text()
    for name in set(re.findall(r"\bmargin\.(\w+)", text)):
        assert hasattr(margin, name), name


def test_threshold_deck_is_the_sense_bench_without_its_title():
    deck = margin.threshold_deck()
    assert "threshold_mv" in deck
    assert not deck.lower().rstrip().endswith(".end")
