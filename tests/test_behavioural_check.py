import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import behavioural_check as check  # noqa: E402
import make_benches as benches  # noqa: E402

SCRIPT = ROOT / "scripts" / "behavioural_check.py"


def run_script(out, path=None):
    env = dict(os.environ)
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)], capture_output=True, text=True,
                          env=env, timeout=60)


def read_stimulus(path):
    """{bench: [command fields]}, each command a list of strings."""
    lines = path.read_text().splitlines()
    found, index = {}, 1
    while lines[index] != "end":
        _, name, count, _, _ = lines[index].split()
        found[name] = [line.split() for line in lines[index + 2:index + 2 + int(count)]]
        index += 2 + int(count)
    return found


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("behavioural")
    result = run_script(out)
    assert result.returncode == 0, result.stderr
    return out, result.stdout


def test_clean_run_reads_every_vector_right(clean_run):
    _, stdout = clean_run
    assert "vectors = 32" in stdout.splitlines()
    assert "errors = 0" in stdout.splitlines()


def test_stimulus_holds_every_checked_command(clean_run):
    out, _ = clean_run
    stimulus = read_stimulus(out / "stimulus.txt")
    for name, deck in (("function", benches.function_deck()), ("wake", benches.wake_deck())):
        expected = {round((time - check.LATE_READ - benches.FIRST_EDGE) / benches.PERIOD): vector
                    for time, vector in check.deck_checks(deck)}
        written = {index: int(fields[8], 16) for index, fields in enumerate(stimulus[name]) if fields[7] == "1"}
        assert written == expected


@pytest.mark.parametrize("output", ["", "result function vectors 26 errors 0\n",
                                    "result function vectors 26 errors 0\nresult wake vectors 6 errors x\n",
                                    "Segmentation fault\n"])
def test_bad_simulator_output_fails(tmp_path, output):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "vvp"
    fake.write_text(f"#!/bin/sh\nprintf '{output}'\n")
    fake.chmod(0o755)
    result = run_script(tmp_path / "out", f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode != 0
    assert "errors =" not in result.stdout


def test_missing_simulator_fails(tmp_path):
    result = run_script(tmp_path / "out", str(tmp_path))
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr


def test_planted_wrong_vector_is_counted(clean_run, tmp_path):
    out, _ = clean_run
    lines = (out / "stimulus.txt").read_text().splitlines()
    planted = next(index for index, line in enumerate(lines) if line.split()[7:8] == ["1"])
    fields = lines[planted].split()
    fields[8] = f"{int(fields[8], 16) ^ 0x0100:04x}"
    lines[planted] = " ".join(fields)
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("\n".join(lines) + "\n")

    output = check.simulate(stimulus, tmp_path)
    results = check.read_results(output, [check.function_bench(), check.wake_bench()])
    assert sum(errors for _, errors in results.values()) == 1
