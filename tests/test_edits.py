"""Planted edits of the control logic: each fails the bench cases or the netlist problems it names."""

from pathlib import Path

import pytest

from hopquad import edits, logic

LOGIC = sorted(edits.LOGIC_EDITS.glob("*.patch"))
NETLIST = sorted(edits.NETLIST_EDITS.glob("*.patch"))


def test_every_edit_is_marked_and_names_what_it_fails():
    assert len(LOGIC) >= 7 and len(NETLIST) >= 5
    for path in LOGIC + NETLIST:
        edit = edits.read_edit(path)
        assert edit.what and edit.expected, path.name


def test_an_unmarked_or_silent_edit_fails(tmp_path):
    body = LOGIC[0].read_text().split("\n", 1)[1]
    unmarked = tmp_path / "unmarked.patch"
    unmarked.write_text("the sequencer, changed\n" + body)
    with pytest.raises(edits.EditError):
        edits.read_edit(unmarked)
    silent = tmp_path / "silent.patch"
    silent.write_text("\n".join(line for line in LOGIC[0].read_text().splitlines()
                                if not line.startswith("bench cases")) + "\n")
    with pytest.raises(edits.EditError):
        edits.read_edit(silent)


def test_an_edit_that_does_not_apply_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("deliberate test bug: a line that is not there\nbench cases: calibrate\n\n"
                     "--- a/rtl/hopquad_ctrl.sv\n+++ b/rtl/hopquad_ctrl.sv\n@@ -1,1 +1,1 @@\n"
                     "-// no such title\n+// another title\n")
    with pytest.raises(edits.EditError):
        edits.apply_edit(edits.read_edit(stale), tmp_path / "copy")


@pytest.mark.parametrize("path", NETLIST, ids=[path.stem for path in NETLIST])
def test_netlist_edit_is_caught(path, tmp_path):
    edit = edits.read_edit(path)
    problems = edits.netlist_edit(edit, tmp_path)
    print(f"{path.stem}: {len(problems)} problems, first: {problems[:1]}")
    assert edits.netlist_caught(edit, problems)


@pytest.mark.parametrize("path", LOGIC, ids=[path.stem for path in LOGIC])
def test_logic_edit_is_caught(path, tmp_path):
    edit = edits.read_edit(path)
    result = edits.bench_edit(edit, tmp_path)
    assert edits.bench_caught(edit, result), result


def test_the_named_cases_pass_without_the_edits(tmp_path):
    cases = sorted({case for path in LOGIC for case in edits.read_edit(path).expected})
    params = {"run": logic.PARAMS, "low_supply": logic.LOW_PARAMS, "ss_125": logic.HOT_PARAMS}
    for case in cases:
        result = logic.run_bench(tmp_path / case, params, logic.RTL, case)
        assert not result.problems and result.cases and result.failures == 0, (case, result)


def test_bench_caught_needs_every_named_case_to_miss():
    edit = edits.Edit(Path("x.patch"), "x", ["calibrate", "ref_stop"])
    both = logic.Result(planned=2, cases={"calibrate": 1, "ref_stop": 2})
    one = logic.Result(planned=2, cases={"calibrate": 1, "ref_stop": 0})
    absent = logic.Result(planned=1, cases={"calibrate": 1})
    troubled = logic.Result(planned=2, cases={"calibrate": 1, "ref_stop": 2}, problems=["vvp exited with 1"])
    assert edits.bench_caught(edit, both)
    assert not edits.bench_caught(edit, one)
    assert not edits.bench_caught(edit, absent)
    assert not edits.bench_caught(edit, troubled)
