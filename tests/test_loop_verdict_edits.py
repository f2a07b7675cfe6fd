"""Edits of the loop bench's verdicts that its tests must catch."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EDITS = sorted((ROOT / "tests" / "cases" / "verdict_edits").glob("loop_*.patch"))
TESTS = ["tests/test_loop_verdict.py", "tests/test_loop_stimulus.py"]


def copy_tree(folder):
    shutil.copytree(ROOT / "hopquad", folder / "hopquad", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "tests").mkdir()
    for name in TESTS:
        shutil.copy(ROOT / name, folder / name)
    shutil.copy(ROOT / "pytest.ini", folder / "pytest.ini")


def run_tests(folder):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *TESTS],
                          cwd=folder, capture_output=True, text=True, timeout=300)


def test_every_edit_is_marked_as_a_test_bug():
    assert len(EDITS) >= 4
    for path in EDITS:
        assert path.read_text().startswith("Deliberate test bug:"), path.name


def test_the_copy_passes_unedited(tmp_path):
    copy_tree(tmp_path)
    result = run_tests(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]


@pytest.mark.parametrize("edit", EDITS, ids=[path.stem for path in EDITS])
def test_edit_fails_the_verdict_tests(tmp_path, edit):
    copy_tree(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(edit)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    print(f"{edit.stem}: applied to a copy, running {' '.join(TESTS)}", flush=True)
    result = run_tests(tmp_path)
    assert result.returncode == 1, result.stdout[-2000:]
    assert "failed" in result.stdout
