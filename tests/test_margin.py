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


def test_at_supply_scales_levels_and_keeps_times():
    assert margin.at_supply("dc", [1], 1.62) == ["1.62"]
    assert margin.at_supply("pulse", [0, 1, "4.95n", "0.1n"], 1.98) == ["0", "1.98", "4.95n", "0.1n"]
    assert margin.at_supply("pwl", [0, 1, "11n", 1, "11.1n", 0], 1.8) == [0, "1.8", "11n", "1.8", "11.1n", "0"]


def test_supply_alters_move_every_supplied_source():
    lines = margin.supply_alters(1.62)
    assert "alter vdd_macro dc=1.62" in lines
    assert not any("vdd_periphery" in line for line in lines)
    assert any(line.startswith("alter @vclk[pulse] = [ 0 1.62 ") for line in lines)
    key = margin.KEY
    first, second = 1 - (key & 1), key & 1
    assert f"alter @vkey0[pwl] = [ 0 {1.62 * first:.6g} 11n {1.62 * first:.6g} 11.1n {1.62 * second:.6g} ]" in lines


def test_trim_alters_follow_the_code_bits():
    assert margin.trim_alters(6, 1.8) == ["alter vtrim0 dc=0", "alter vtrim1 dc=1.8", "alter vtrim2 dc=1.8"]


def test_margin_deck_chooses_as_the_trim_rule():
    deck = margin.margin_deck(1.62, -40)
    for first in margin.CODES:
        assert f"if $found eq {first}\nset chosen = {margin.choose_code({first: True})}\nend" in deck
    assert f"set chosen = {max(margin.CODES)}" in deck  # no correct code


def test_margin_deck_searches_at_25_c_then_moves_to_the_corner():
    deck = margin.margin_deck(1.62, -40)
    trim = deck.index(f"option temp={margin.TRIM_TEMP}")
    corner = deck.index("option temp=-40")
    assert trim < deck.index("alter vdd_macro dc=1.8") < corner < deck.index("alter vdd_macro dc=1.62")
    assert deck.index("echo \"f_mv_c0 = ") < corner < deck.index("echo \"f_mv_corner = ") < deck.index("echo \"f_mv_mid = ")


def test_measures_tag_every_name():
    lines = margin.measures("_mid")
    for line in lines:
        if line.startswith(("meas ", "let ")):
            name = line.split()[2] if line.startswith("meas") else line.split()[1]
            assert name.endswith("_mid"), line


def test_one_search_holds_the_key_from_the_start_and_reads_that_search():
    deck = margin.search_deck(2, timeline=margin.ONE_SEARCH)
    second = margin.KEY & 1
    assert f"vkey0 key0_src 0 pwl(0 {{vdd*{second}}})" in deck
    assert "tran 20p 10n 0 50p uic" in deck and "tran 20p 20n" not in deck
    assert "at=9.5n" in deck and "from=2n" in deck and "(t_msen - 5n)" in deck
    assert "at=19.5n" not in deck and "from=12n" not in deck


def test_two_searches_change_the_key_between_them():
    deck = margin.search_deck(2, timeline=margin.TWO_SEARCHES)
    first, second = 1 - (margin.KEY & 1), margin.KEY & 1
    assert f"vkey0 key0_src 0 pwl(0 {{vdd*{first}}} 11n {{vdd*{first}}} 11.1n {{vdd*{second}}})" in deck
    assert "tran 20p 20n 0 50p uic" in deck and "at=19.5n" in deck and "(t_msen - 15n)" in deck


def test_margin_deck_runs_the_margin_timeline_everywhere():
    deck = margin.margin_deck(1.62, -40)
    step = margin.MARGIN.step()
    assert deck.count(step) == len(margin.CODES) + 2
    assert f"alter @vkey0[pwl] = [ 0 {1.62 * (margin.KEY & 1):.6g} ]" in deck
