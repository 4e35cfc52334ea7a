import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_current_sources(patch, tmp_path):
    targets = [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]
    assert targets
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
