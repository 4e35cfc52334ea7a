import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TRACES = datasheet_plots.TRACES


# VALUES.CSV
def test_read_values_gives_each_row_at_its_corner():
    values = datasheet_plots.read_values(CASES / "datasheet_values.csv")
    assert datasheet_plots.figure(values, "margin_mv", "ss") == pytest.approx(258.58)
    assert datasheet_plots.figure(values, "margin_mid_code_mv", "tt") == pytest.approx(395.98)
    assert len(values) == 4


def test_a_figure_missing_at_a_corner_fails():
    values = datasheet_plots.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(datasheet_plots.PlotError, match="margin_mid_code_mv at ss"):
        datasheet_plots.figure(values, "margin_mid_code_mv", "ss")


def test_an_empty_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmargin_mv,tt,,mV,schematic\n")
    with pytest.raises(datasheet_plots.PlotError, match="not a number"):
        datasheet_plots.read_values(path)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="missing"):
        datasheet_plots.read_values(tmp_path / "values.csv")


def test_a_missing_run_fails_the_command(tmp_path):
    assert datasheet_plots.main(["corners", str(tmp_path), str(tmp_path / "plot.png")]) == 1
    assert not (tmp_path / "plot.png").exists()


# WRDATA
def test_parse_wrdata_reads_every_column():
    waves = datasheet_plots.parse_wrdata((CASES / "datasheet_wrdata.txt").read_text(), TRACES)
    assert waves["time"] == pytest.approx([0, 5e-9, 7.2e-9])
    assert waves["v(xarray.xword0.ml)"] == pytest.approx([1.62, 1.5, 1.35])
    assert waves["v(msen)"][-1] == pytest.approx(1.62)


def test_parse_wrdata_fails_on_a_missing_trace():
    text = (CASES / "datasheet_wrdata.txt").read_text().replace("v(vddp)", "v(vdd)")
    with pytest.raises(datasheet_plots.PlotError, match="v\\(vddp\\)"):
        datasheet_plots.parse_wrdata(text, TRACES)


def test_parse_wrdata_fails_on_a_short_line():
    text = (CASES / "datasheet_wrdata.txt").read_text() + " 8.0e-09 1.6 1.3\n"
    with pytest.raises(datasheet_plots.PlotError, match="line 5"):
        datasheet_plots.parse_wrdata(text, TRACES)


def test_parse_wrdata_fails_without_time_points():
    header = (CASES / "datasheet_wrdata.txt").read_text().splitlines()[0]
    with pytest.raises(datasheet_plots.PlotError, match="no time point"):
        datasheet_plots.parse_wrdata(header + "\n", TRACES)


# ENERGY SPLIT AND TRIM
SPLIT = "block,label,count,pj\ncells,array cells,256,0.1720\nmatch_sa,match_sa,16,2.7235\nsearch_pj,macro supply,,2.8955\n"


def test_read_split_gives_the_blocks_and_the_macro_supply(tmp_path):
    path = tmp_path / "split.csv"
    path.write_text(SPLIT)
    blocks, total = datasheet_plots.read_split(path)
    assert blocks == [("array cells", 0.172), ("match_sa", 2.7235)]
    assert total == pytest.approx(2.8955)


def test_a_split_without_its_total_fails(tmp_path):
    path = tmp_path / "split.csv"
    path.write_text(SPLIT.rsplit("search_pj", 1)[0])
    with pytest.raises(datasheet_plots.PlotError, match="search_pj"):
        datasheet_plots.read_split(path)


def test_a_garbled_split_fails(tmp_path):
    path = tmp_path / "split.csv"
    path.write_text(SPLIT.replace("0.1720", "n/a"))
    with pytest.raises(datasheet_plots.PlotError, match="garbled"):
        datasheet_plots.read_split(path)


def test_a_missing_split_fails_the_command(tmp_path):
    assert datasheet_plots.main(["energy", str(tmp_path / "split.csv"), str(tmp_path / "plot.png")]) == 1


def test_a_missing_model_run_fails_the_command(tmp_path):
    assert datasheet_plots.main(["trim", str(tmp_path), str(tmp_path / "plot.png")]) == 1
