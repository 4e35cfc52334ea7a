import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pin_caps  # noqa: E402

FIGURES = {"clk_cap_ff": 18.64, "rst_n_cap_ff": 3.96, "sleep_cap_ff": 2.56, "se_cap_ff": 4.13, "we_cap_ff": 4.14,
           "key_cap_ff": 1.61, "addr_cap_ff": 1.61, "wdata_cap_ff": 1.61, "trim_cap_ff": 1.11,
           "least_cap_ff": 1.10, "floor_ff": 0.0032, "idle_errors": 0}


def log_text(figures=FIGURES):
    lines = ["before              =  1.50320e-14 at=  4.65000e-08", "key0 rise 1.60816 fall 1.60823"]
    return "\n".join(lines + [f"{name} = {value}" for name, value in figures.items()]) + "\n"


def write_run(folder, text, corner="tt"):
    path = folder / "spec" / "pin_caps" / corner / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_a_complete_run_passes_and_prints_every_group(tmp_path, capsys):
    write_run(tmp_path, log_text())
    assert pin_caps.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| key[15:0] | 1.61 |" in out and "| clk | 18.64 |" in out
    rows = [line for line in out.splitlines() if line.startswith("| ")]
    assert len(rows) == len(pin_caps.CAPACITANCES) + 1


def test_a_missing_figure_fails(tmp_path):
    figures = dict(FIGURES)
    del figures["trim_cap_ff"]
    with pytest.raises(pin_caps.RunError, match="trim_cap_ff was printed 0 times"):
        pin_caps.read_figures(log_text(figures))
    write_run(tmp_path, log_text(figures))
    assert pin_caps.main([str(tmp_path)]) == 1


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(pin_caps.RunError, match="not a number"):
        pin_caps.read_figures(log_text(FIGURES | {"key_cap_ff": "failed"}))
    with pytest.raises(pin_caps.RunError, match="nan"):
        pin_caps.read_figures(log_text(FIGURES | {"key_cap_ff": "nan"}))


def test_a_run_that_never_started_or_ran_twice_fails(tmp_path):
    with pytest.raises(pin_caps.RunError, match="0 run logs"):
        pin_caps.run_log(tmp_path)
    assert pin_caps.main([str(tmp_path)]) == 1
    write_run(tmp_path, log_text())
    write_run(tmp_path, log_text(), corner="ss")
    assert pin_caps.main([str(tmp_path)]) == 1


def test_a_run_cut_short_fails(tmp_path):
    text = log_text()
    write_run(tmp_path, text[:text.index("least_cap_ff")])
    assert pin_caps.main([str(tmp_path)]) == 1


def test_a_command_taken_fails():
    with pytest.raises(pin_caps.RunError, match="took a command"):
        pin_caps.check(FIGURES | {"idle_errors": 1})


def test_a_zero_or_negative_edge_fails():
    with pytest.raises(pin_caps.RunError, match="an edge took"):
        pin_caps.check(FIGURES | {"least_cap_ff": 0.0})


def test_a_floor_near_the_figures_fails():
    with pytest.raises(pin_caps.RunError, match="still pin"):
        pin_caps.check(FIGURES | {"floor_ff": 0.05})
