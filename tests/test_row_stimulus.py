import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import margin  # noqa: E402
import row  # noqa: E402
import row_stimulus  # noqa: E402

TABLE = json.loads((ROOT / "benches" / "row_stimulus.json").read_text())


def test_the_table_was_written_from_the_sources_as_they_are():
    stale = [path for path, digest in TABLE["inputs"].items() if row_stimulus.digest(path) != digest]
    assert not stale, f"run make row-stimulus: {', '.join(stale)} changed since the table was written"
    assert sorted(TABLE["inputs"]) == sorted(row_stimulus.INPUTS)


def test_the_table_holds_every_corner_of_the_row_configuration():
    locked = (ROOT / "signoff" / "cam_row.limits.toml").read_text()
    corners = [line.split('"')[1] for line in locked.splitlines() if line.startswith("name = ") and "margin" not in line]
    assert sorted(TABLE["corners"]) == sorted(corners)


def test_every_signal_starts_at_zero_and_rises_in_time():
    for entry in TABLE["corners"].values():
        for name, points in entry["signals"].items():
            times = [time for time, _ in points]
            assert times[0] == 0 and times == sorted(times) and len(set(times)) == len(times), name
            assert times[-1] >= margin.MARGIN.stop_ns - 0.1, name


def test_simplify_keeps_the_corners_of_a_ramp():
    times = [index * 0.1e-9 for index in range(101)]
    values = [min(1.8, max(0.0, (time - 4e-9) * 1.8e9)) for time in times]
    points = row_stimulus.simplify(times, values, 0.002)
    assert points == [[0.0, 0.0], [4.0, 0.0], [5.0, 1.8], [10.0, 1.8]]


def test_the_deck_drives_each_column_by_its_key_bit():
    stimulus = TABLE["corners"]["tt"]
    text = row.deck(stimulus, stimulus["vdd"], flat=True)
    assert f"vsl0 sl0_src 0 {row.pwl(stimulus['signals']['sl0'])}" in text
    assert f"vsl2 sl2_src 0 {row.pwl(stimulus['signals']['sl2'])}" in text
    assert f"vsl3 sl3_src 0 {row.pwl(stimulus['signals']['sl2'])}" in text
    assert f"rsl3 sl3_src sl3 {row.DRIVER_OHMS}" in text
    assert ".ic v(xword0.xbit0_d)=1.8 " in text and ".ic v(xword1.xbit0_d)=0 " in text


def test_a_corner_missing_from_the_table_fails():
    with pytest.raises(RuntimeError, match="nokit_corner"):
        row.stimulus_for(TABLE, "nokit_corner", 1.8, 25)


def test_a_table_recorded_at_another_supply_fails():
    with pytest.raises(RuntimeError, match="recorded at 1.62"):
        row.stimulus_for(TABLE, "ss", 1.98, -40)
    assert row.stimulus_for(TABLE, "ss", 1.62, -40) is TABLE["corners"]["ss"]


def test_a_garbled_trace_file_fails(tmp_path):
    path = tmp_path / "row_stimulus.txt"
    path.write_text(" time v(vddp) v(msen)\n 0 1.8 0\n 1e-9 1.8\n")
    with pytest.raises(RuntimeError, match="wrdata"):
        row_stimulus.read_traces(path)


def test_a_trace_file_is_read_by_name_from_time_zero(tmp_path):
    path = tmp_path / "row_stimulus.txt"
    path.write_text(" time v(vddp) v(msen)\n 2e-13 1.8 0\n 1e-9 1.79 1.8\n")
    traces = row_stimulus.read_traces(path)
    assert traces["msen"] == ([0.0, 2e-13, 1e-9], [0.0, 0.0, 1.8])
    assert traces["vddp"][1] == [1.8, 1.8, 1.79]
