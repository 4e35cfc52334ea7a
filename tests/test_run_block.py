import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "run_block.py"
spec = importlib.util.spec_from_file_location("run_block", SCRIPT)
run_block = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_block)


def test_corner_table():
    assert run_block.corner_settings("ss") == ("ss", 1.62, -40)
    assert run_block.corner_settings("ff") == ("ff", 1.98, 85)
    assert run_block.corner_settings("fs") == ("fs", 1.62, 85)
    assert run_block.corner_settings("sf") == ("sf", 1.98, -40)
    assert run_block.corner_settings("tt") == ("tt", 1.8, 25)


def test_unknown_corner():
    with pytest.raises(run_block.BlockError):
        run_block.corner_settings("snf")


def test_assemble_prepends_corner():
    deck = run_block.assemble("title\nvdd a 0 {vdd}\n.end\n", "fs")
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert lines[1].endswith("sky130.lib.spice fs")
    assert ".temp 85" in lines and ".param vdd=1.62" in lines
    assert lines.index(".param vdd=1.62") < lines.index("vdd a 0 {vdd}")


def test_parse_figures():
    text = "write_rise_ns = 4.1e-01\nwrite_ns = 6.452530e-01\nerrors = 0.000000e+00\n"
    assert run_block.parse_figures(text, ["write_ns", "errors"]) == {"write_ns": 0.645253, "errors": 0.0}


def test_parse_takes_the_last_value():
    text = "droop_mv = 20\ndroop_mv = 70\n"
    assert run_block.parse_figures(text, ["droop_mv"]) == {"droop_mv": 70.0}


def test_missing_figure_fails():
    with pytest.raises(run_block.BlockError, match="errors"):
        run_block.parse_figures("write_ns = 0.5\n", ["write_ns", "errors"])


@pytest.mark.parametrize("value", ["0.5x", "nan", "inf", "="])
def test_garbled_figure_fails(value):
    with pytest.raises(run_block.BlockError):
        run_block.parse_figures(f"write_ns = {value}\nerrors = 0\n", ["write_ns", "errors"])


def test_error_in_log_fails():
    with pytest.raises(run_block.BlockError):
        run_block.check_log("Circuit: x\nError: unknown subckt\n")
    run_block.check_log("Circuit: x\nwrite_ns = 0.5\n")
