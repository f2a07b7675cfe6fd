"""Planted edits of the control logic: each must fail the logic bench or the netlist check."""

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import logic, netcheck
from .bench import ROOT

LOGIC_EDITS = ROOT / "tests" / "cases" / "logic_edits"
NETLIST_EDITS = ROOT / "tests" / "cases" / "netlist_edits"
MARK = "deliberate test bug"


class EditError(Exception):
    """An edit that cannot be read or applied."""


@dataclass
class Edit:
    path: Path
    what: str
    expected: list  # bench cases, or words of the netlist problems


def read_edit(path):
    """The edit's description and what it must fail, from the lines above its diff."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith(MARK + ": "):
        raise EditError(f"{path.name} does not begin with '{MARK}: '")
    expected = None
    for line in lines[1:]:
        if line.startswith("--- "):
            break
        key, _, value = line.partition(": ")
        if key in ("bench cases", "netlist problems"):
            expected = [item.strip() for item in value.split(",") if item.strip()]
    if not expected:
        raise EditError(f"{path.name} names no bench cases or netlist problems that it must fail")
    return Edit(Path(path), lines[0][len(MARK) + 2:], expected)


def apply_edit(edit, folder):
    """A copy of the RTL with the edit applied, in folder; returns the copy's path."""
    if shutil.which("patch") is None:
        raise EditError("patch is not on PATH")
    copy = Path(folder) / "rtl" / logic.RTL.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(logic.RTL, copy)
    done = subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch", "-d", str(folder), "-i", str(edit.path)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise EditError(f"{edit.path.name} does not apply: {(done.stdout + done.stderr).strip()}")
    if copy.read_text() == logic.RTL.read_text():
        raise EditError(f"{edit.path.name} changes nothing")
    return copy


def bench_edit(edit, folder, whole=False):
    """The logic bench's result on the edited copy, with only the cases that the edit names unless whole."""
    rtl = apply_edit(edit, folder)
    params = {"run": logic.PARAMS, "low_supply": logic.LOW_PARAMS, "ss_125": logic.HOT_PARAMS}
    if whole:
        return logic.run_bench(Path(folder) / "bench", params, rtl)
    results = [(case, logic.run_bench(Path(folder) / f"bench_{case}", params, rtl, case)) for case in edit.expected]
    return logic.merge(results)


def netlist_edit(edit, folder):
    """The netlist check's problems on the edited copy."""
    rtl = apply_edit(edit, folder)
    path = netcheck.synthesise(rtl, Path(folder) / "synth")
    cells = netcheck.parse_liberty(netcheck.LIBERTY.read_text())
    return netcheck.check_netlist(json.loads(path.read_text()), cells)


def bench_caught(edit, result):
    """Whether every case that the edit names missed, and no problem hid the result."""
    def missed(case):
        runs = [misses for name, misses in result.cases.items() if name == case or name.startswith(case + "_")]
        return bool(runs) and all(runs)

    return not result.problems and all(missed(case) for case in edit.expected)


def netlist_caught(edit, problems):
    return all(any(word in problem for problem in problems) for word in edit.expected)


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--whole", action="store_true", help="run every case of the bench on each logic edit")
    args = options.parse_args(argv)

    missed = []
    (ROOT / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as scratch:
        for path in sorted(LOGIC_EDITS.glob("*.patch")):
            try:
                edit = read_edit(path)
                print(f"edits: {path.stem}: {edit.what}", flush=True)
                result = bench_edit(edit, Path(scratch) / path.stem, args.whole)
            except (EditError, OSError) as problem:
                print(f"edits: {path.stem}: {problem}", flush=True)
                missed.append(path.stem)
                continue
            failed = sorted(case for case, misses in result.cases.items() if misses)
            caught = bench_caught(edit, result)
            print(f"edits: {path.stem}: {'caught' if caught else 'MISSED'}, {result.failures} failed checks"
                  f" in {', '.join(failed) or 'no case'}" + "".join(f"; {p}" for p in result.problems), flush=True)
            if not caught:
                missed.append(path.stem)

        for path in sorted(NETLIST_EDITS.glob("*.patch")):
            try:
                edit = read_edit(path)
                print(f"edits: {path.stem}: {edit.what}", flush=True)
                problems = netlist_edit(edit, Path(scratch) / path.stem)
            except (EditError, netcheck.NetlistError, OSError, ValueError) as problem:
                print(f"edits: {path.stem}: {problem}", flush=True)
                missed.append(path.stem)
                continue
            caught = netlist_caught(edit, problems)
            print(f"edits: {path.stem}: {'caught' if caught else 'MISSED'}, {len(problems)} netlist problems", flush=True)
            for problem in problems:
                print(f"edits:   {problem}", flush=True)
            if not caught:
                missed.append(path.stem)

    print(f"edits: {len(missed)} missed" + (f": {', '.join(missed)}" if missed else ""), flush=True)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
