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


ROW = """.subckt cam_row VDD VSS sl0 ml
* wiring
X0 sl0 d x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.174 pd=1.78 as=0.165 ps=1.15 w=0.6 l=0.15
Cw0 ml VSS 2e-15
.ends
"""


def test_the_scaled_row_multiplies_widths_junctions_and_wiring():
    text = mismatch.scaled_row(ROW, 14, "cam_row_loads")
    assert text.startswith(".subckt cam_row_loads VDD VSS sl0 ml\n")
    assert "w=8.4 " in text and "l=0.15" in text
    assert "ad=2.436 " in text and "as=2.31 " in text and "pd=24.92 " in text and "ps=16.1 " in text
    assert "Cw0 ml VSS 2.8e-14" in text


def test_the_scale_is_the_factor_given():
    assert "w=1.2 " in mismatch.scaled_row(ROW, 2, "double")
    assert "w=1.8 " in mismatch.scaled_row(ROW, 3, "triple")


@pytest.mark.parametrize("line", ["R0 ml VSS 100", "Cw1 ml VSS", "X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                                  "+ w=1"])
def test_a_line_that_can_not_be_scaled_fails(line):
    with pytest.raises(RuntimeError):
        mismatch.scaled_row(ROW.replace("* wiring", line), 14, "loads")


def test_a_row_without_its_header_fails():
    with pytest.raises(RuntimeError):
        mismatch.scaled_row(ROW.split("\n", 1)[1], 14, "loads")


ARRAY = """.subckt cam_array VDD VSS sl0 pre_n match0 match1 match2 match3
xword0 VDD VSS sl0 pre_n match0 cam_row
xword1 VDD VSS sl0 pre_n match1 cam_row
xword2 VDD VSS sl0 pre_n match2 cam_row
xword3 VDD VSS sl0 pre_n match3 cam_row
csl0 sl0 VSS 2f
.ends cam_array
"""


def test_the_loaded_array_keeps_two_words_and_one_scaled_row():
    text = mismatch.loaded_array(ARRAY, ROW, load_words=14)
    assert text.startswith(".subckt cam_array_loads VDD VSS sl0 pre_n match0 match1 match2 match3\n")
    assert "xword0 VDD VSS sl0 pre_n match0 cam_row\n" in text and "xword1 VDD VSS sl0 pre_n match1 cam_row\n" in text
    assert "xword2 VDD VSS sl0 pre_n match2 cam_row_loads\n" in text
    assert "xword3" not in text
    assert "cmatch_loads match2 VSS 130f" in text and "csl0 sl0 VSS 2f" in text
    assert ".subckt cam_row_loads " in text


def test_an_array_without_word_2_fails():
    with pytest.raises(RuntimeError):
        mismatch.loaded_array(ARRAY.replace("xword2", "xother"), ROW)


def test_the_row_is_found_in_an_included_file(tmp_path):
    (tmp_path / "row.spice").write_text(ROW)
    (tmp_path / "cells.spice").write_text(f"* cells\n.include {tmp_path / 'row.spice'}\n")
    assert mismatch.subckt_text(tmp_path / "cells.spice", "cam_row").startswith(".subckt cam_row VDD")
    with pytest.raises(RuntimeError):
        mismatch.subckt_text(tmp_path / "cells.spice", "cam_cell")


def test_the_search_deck_runs_one_search_on_the_loaded_array(tmp_path):
    (tmp_path / "cells.spice").write_text(ROW)
    deck = mismatch.search_deck(tmp_path / "cells.spice", 2)
    assert "tran 20p 10n 0 50p uic" in deck and " cam_array_loads\n" in deck
    assert "from=12n" not in deck and "at=9.5n" in deck
    load = mismatch.LOAD_WORD
    assert f".ic v(xarray.xword2.xbit8.d)={{vdd*{(load >> 8) & 1}}}" in deck
    assert "xword3" not in deck
