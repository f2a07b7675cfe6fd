"""Each deliberate edit of a bench verdict must fail the verdict tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EDITS = ROOT / "tests" / "cases" / "verdict_edits"

# edit, and the test file that must fail on it
CASES = {
    "ring_count_weakened": "tests/test_verdicts.py",
    "step_tolerance_wide": "tests/test_verdicts.py",
    "iq_tolerance_wide": "tests/test_verdicts.py",
    "kf_limits_swapped": "tests/test_verdicts.py",
    "kf_limits_first_band": "tests/test_verdicts.py",
    "lock_verdict_abs": "tests/test_verdicts.py",
    "check_currents_signed": "tests/test_verdicts.py",
    "monitor_error_signed": "tests/test_verdicts.py",
    "lock_time_fast_only": "tests/test_verdicts.py",
}


def copy_package(folder, test):
    """The package, pytest.ini and one test file in a folder of their own."""
    shutil.copytree(ROOT / "hopquad", folder / "hopquad", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    shutil.copy(ROOT / test, folder / test)
    shutil.copy(ROOT / "pytest.ini", folder / "pytest.ini")


def run_tests(folder, test):
    # Drop PYTHONPATH and the signoff variables, so that the copy's package is the one tested.
    env = {key: value for key, value in os.environ.items()
           if key != "PYTHONPATH" and not key.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                          cwd=folder, capture_output=True, text=True, timeout=300, env=env)
    return proc.returncode, proc.stdout + proc.stderr


def test_every_edit_is_listed_with_its_header():
    patches = sorted(path.stem for path in EDITS.glob("*.patch") if not path.stem.startswith("loop_"))
    assert patches == sorted(CASES)
    for name in CASES:
        first = (EDITS / f"{name}.patch").read_text().splitlines()[0]
        assert first.startswith("deliberate test bug: ")


def test_unedited_copy_passes(tmp_path):
    copy_package(tmp_path, "tests/test_verdicts.py")
    print(f"running tests/test_verdicts.py on an unedited copy in {tmp_path}")
    code, output = run_tests(tmp_path, "tests/test_verdicts.py")
    assert code == 0, output


@pytest.mark.parametrize("name", sorted(CASES))
def test_edit_fails_the_verdict_tests(tmp_path, name):
    test = CASES[name]
    copy_package(tmp_path, test)
    patch = EDITS / f"{name}.patch"
    applied = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stderr}"
    print(f"running {test} on a copy with {patch.name}")

    # a failed test, not a crash or a collection error, is the answer wanted
    code, output = run_tests(tmp_path, test)
    assert code == 1, f"{patch.name}: pytest exit code {code}\n{output[-3000:]}"
    assert " failed" in output, output[-3000:]
