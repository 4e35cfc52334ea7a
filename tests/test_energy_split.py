import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import energy_split  # noqa: E402

ROW = """* a row
.subckt cam_row VDD VDDP VSS ml_out
xbit0 ml wl VDD VSS cam_cell
xbit1 ml wl VDD VSS cam_cell
xpre ml pre_n VDDP ml_precharge
cml ml VSS 9f
xsa ml msen VDDP VSS match_sa
.ends cam_row
"""

RULES = [(r"xbit\d+", "cells"), (r"xpre", "ml_precharge"), (r"xsa", "match_sa")]


def test_split_level_moves_each_block_onto_its_own_source():
    text, sources = energy_split.split_level(ROW, "cam_row", RULES)
    lines = text.splitlines()
    assert "xbit1 ml wl VDD_cells VSS cam_cell" in lines
    assert "xpre ml pre_n VDDP_ml_precharge ml_precharge" in lines
    assert "cml ml VSS 9f" in lines
    assert lines[-4:] == ["vsplit_cells_VDD VDD VDD_cells 0", "vsplit_ml_precharge_VDDP VDDP VDDP_ml_precharge 0",
                          "vsplit_match_sa_VDDP VDDP VDDP_match_sa 0", ".ends cam_row"]
    assert sources == ["vsplit_cells_VDD", "vsplit_ml_precharge_VDDP", "vsplit_match_sa_VDDP"]


def test_split_level_passes_a_lower_level_on():
    text, sources = energy_split.split_level(ROW, "cam_row", [(r"xbit\d+|xpre|xsa", None)])
    assert "xsa ml msen VDDP VSS match_sa" in text.splitlines()
    assert sources == []


def test_split_level_refuses_an_element_with_no_block():
    garbled = ROW.replace("xsa ml", "xsense ml")
    with pytest.raises(ValueError, match="xsense"):
        energy_split.split_level(garbled, "cam_row", RULES)


def test_split_level_refuses_a_netlist_without_its_subcircuit():
    with pytest.raises(ValueError, match="cam_row"):
        energy_split.split_level(ROW.replace(".ends cam_row\n", ""), "cam_row", RULES)


def test_current_names_follow_every_copy_of_the_row():
    names = energy_split.current_names("cam_row", ["vsplit_match_sa_VDDP"])
    assert len(names) == 16
    assert names[15] == ("i(v.xdut.xarray.xword15.vsplit_match_sa_VDDP)", "match_sa")


def test_split_table_sums_each_block_at_the_supply_level():
    currents = [("i(a)", "match_sa"), ("i(b)", "match_sa"), ("i(c)", "power_gate")]
    figures = {"vdd_level": 2.0, "search_pj": 1.5, "errors": 0.0, "split0": 0.25e-12, "split1": 0.25e-12,
               "split2": -0.1e-12}
    energy, total, errors = energy_split.split_table(figures, currents)
    assert energy["match_sa"] == pytest.approx(1.0)
    assert energy["power_gate"] == pytest.approx(-0.2)
    assert energy["cells"] == 0.0
    assert (total, errors) == (1.5, 0.0)


def test_split_table_names_a_missing_figure():
    figures = {"vdd_level": 1.8, "search_pj": 9.0, "errors": 0.0}
    with pytest.raises(RuntimeError, match="split0"):
        energy_split.split_table(figures, [("i(a)", "match_sa")])


def test_parse_figures_picks_the_echoed_figures_only():
    text = "vdd_level           =  1.800000e+00\nsearch_pj = 9.28624\nnoise line\nsplit3 = -1.5e-13\n"
    assert energy_split.parse_figures(text) == {"vdd_level": 1.8, "search_pj": 9.28624, "split3": -1.5e-13}


def test_window_is_the_decks_own_measured_cycle():
    deck = "meas tran charge integ i(vdd_macro) from=35.000n to=45.000n\n"
    assert energy_split.window_of(deck) == (35.0, 45.0)
    with pytest.raises(ValueError):
        energy_split.window_of("meas tran charge integ i(vbuf) from=35n to=45n\n")


def test_split_deck_refuses_a_deck_with_no_measures(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    deck = "* title\nvdd_macro vdd 0 {vdd}\n.tran 0.1n 45n\n.end\n"
    with pytest.raises(ValueError, match="save"):
        energy_split.split_deck(deck, [("i(a)", "match_sa")], (35.0, 45.0))


def test_build_refuses_a_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setattr(energy_split, "DECK", tmp_path / "energy.sp")
    with pytest.raises(FileNotFoundError, match="energy.sp"):
        energy_split.build()


# THE EXTRACTED ROW
def test_row_block_goes_by_the_nets_an_element_touches():
    block = energy_split.row_block
    assert block("X3 xbit12_db xbit12_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25".split()) == "cells"
    assert block("X111 VDDP pre_n ml VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15".split()) == "ml_precharge"
    assert block("X110 VDDP pre_n xsa_ref VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15".split()) == "match_sa"
    assert block("Cw2 VDD bl0 5.91e-17".split()) == "write_driver"
    assert block("Cw5 VDD slb3 5.91e-17".split()) == "sl_driver"
    assert block("Cw7 VDDP ml 1e-17".split()) == "ml_precharge"
    assert block("Cw0 VDD VDDP 1.371e-17".split()) == "row_rails"


def test_row_block_refuses_a_net_with_no_block():
    with pytest.raises(ValueError, match="a_12_34#"):
        energy_split.row_block("Cw9 VDD a_12_34# 1e-17".split())


def test_write_csv_ends_with_the_macro_supply(tmp_path):
    energy = {block: 0.0 for block, _, _ in energy_split.BLOCKS}
    energy["match_sa"] = 2.5
    path = tmp_path / "split.csv"
    energy_split.write_csv(energy, 2.5, path)
    lines = path.read_text().splitlines()
    assert lines[0] == "block,label,count,pj"
    assert "match_sa,match_sa,16,2.5000" in lines
    assert lines[-1] == "search_pj,macro supply,,2.5000"
