import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture
def fresh_clone(tmp_path):
    """The tracked files alone, as a new clone has them, with no build folder."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / name).is_file():
            shutil.copy2(ROOT / name, target)
    return tmp_path


def test_tt_builds_what_it_simulates(fresh_clone):
    plan = subprocess.run(["make", "-n", "tt"], cwd=fresh_clone, capture_output=True, text=True)
    assert plan.returncode == 0, plan.stderr
    lines = plan.stdout.splitlines()

    def first(text):
        found = [index for index, line in enumerate(lines) if text in line]
        assert found, f"make -n tt never runs {text!r}"
        return found[0]

    simulation = first("signoff sim")
    for step in ("layout/core.py", "signoff extract", "merge_fingers.py", "iverilog"):
        assert first(step) < simulation
