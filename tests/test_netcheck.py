"""Netlist check: Liberty functions, port drivers, synchronisers and resets, and the mapped control logic."""

import copy
import json
from pathlib import Path

import pytest

from hopquad import netcheck

CASES = Path(__file__).parent / "cases" / "netcheck"


@pytest.fixture(scope="module")
def cells():
    return netcheck.parse_liberty((CASES / "cells.lib").read_text())


@pytest.fixture
def small():
    return json.loads((CASES / "small.json").read_text())


def problems_of(data, cells, outputs=("flopped",)):
    netlist = netcheck.read_netlist(data, cells)
    flops, problems = netcheck.flops_of(netlist, cells)
    problems += netcheck.check_outputs(netlist, cells, outputs)
    crossing, _ = netcheck.check_crossings(netlist, cells, flops)
    return problems + crossing + netcheck.check_resets(netlist, cells, flops)


# Liberty functions

def test_functions_give_their_truth_tables():
    nand = [netcheck.evaluate("!(A*B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)]
    assert nand == [1, 1, 1, 0]
    mux = "(!S*A0)+(S*A1)"
    assert netcheck.evaluate(mux, {"S": 0, "A0": 1, "A1": 0}) == 1
    assert netcheck.evaluate(mux, {"S": 1, "A0": 1, "A1": 0}) == 0
    assert netcheck.evaluate(mux, {"S": 0, "A0": 0, "A1": 1}) == 0
    assert netcheck.evaluate(mux, {"S": 1, "A0": 0, "A1": 1}) == 1
    assert [netcheck.evaluate("!(A^B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 0, 0, 1]
    assert netcheck.evaluate("!(!A_N*B)", {"A_N": 0, "B": 1}) == 0
    assert netcheck.evaluate("!(!A_N*B)", {"A_N": 1, "B": 1}) == 1


def test_garbled_functions_fail():
    for function in ("!(A*B", "A*C", "A B )", ""):
        with pytest.raises(netcheck.NetlistError):
            netcheck.evaluate(function, {"A": 1, "B": 0})


def test_liberty_cells_read_with_their_flop_pins(cells):
    assert set(cells) == {"inv", "buf", "nand2", "dff"}
    assert cells["dff"].clock == "CLK" and cells["dff"].data == "D" and cells["dff"].clear == "RESET_B"
    assert cells["dff"].outputs == {"Q": None}
    assert cells["nand2"].inputs == ("A", "B") and cells["nand2"].outputs == {"Y": "!(A*B)"}


def test_liberty_without_cells_or_directions_fails():
    with pytest.raises(netcheck.NetlistError):
        netcheck.parse_liberty("library (empty) { }")
    with pytest.raises(netcheck.NetlistError):
        netcheck.parse_liberty('library (x) { cell (inv) { pin (A) { function : "A"; } } }')


# Small netlist

def test_small_netlist_passes(cells, small):
    assert problems_of(small, cells) == []


def test_a_decoded_output_fails(cells, small):
    problems = problems_of(small, cells, ("flopped", "decoded"))
    assert problems == ["decoded is driven by logic nand2, not by a flip-flop"]


def test_a_buffered_decode_still_fails(cells, small):
    small["modules"]["hopquad_ctrl"]["cells"]["invert"] = {"type": "buf", "connections": {"A": [6], "X": [5]}}
    small["modules"]["hopquad_ctrl"]["cells"]["decode"]["connections"]["Y"] = [6]
    del small["modules"]["hopquad_ctrl"]["ports"]["decoded"]
    assert any("flopped is driven by logic nand2" in problem for problem in problems_of(small, cells))


def test_a_missing_second_stage_fails(cells, small):
    small["modules"]["hopquad_ctrl"]["cells"]["gate"]["connections"]["A"] = [12]
    problems = problems_of(small, cells)
    assert len(problems) == 1 and "capture (clk_ref) has no second stage" in problems[0]


def test_an_input_through_logic_fails(cells, small):
    small["modules"]["hopquad_ctrl"]["cells"]["gate"]["connections"]["A"] = [4]
    problems = problems_of(small, cells)
    assert any("held (clk_ref) samples win_hi through logic" in problem for problem in problems)


def test_a_reset_without_its_synchroniser_fails(cells, small):
    small["modules"]["hopquad_ctrl"]["cells"]["held"]["connections"]["RESET_B"] = [3]
    problems = problems_of(small, cells)
    assert problems == ["held (clk_ref) is cleared by rst_n without a synchroniser"]


def test_a_one_stage_reset_synchroniser_fails(cells, small):
    small["modules"]["hopquad_ctrl"]["cells"]["stage1"]["connections"]["D"] = ["1"]
    problems = problems_of(small, cells)
    assert any("is not two stages from rst_n" in problem for problem in problems)


def test_garbled_netlists_fail(cells, small):
    with pytest.raises(netcheck.NetlistError):
        netcheck.read_netlist({"modules": {}}, cells)
    unknown = copy.deepcopy(small)
    unknown["modules"]["hopquad_ctrl"]["cells"]["gate"]["type"] = "nand9"
    with pytest.raises(netcheck.NetlistError):
        netcheck.read_netlist(unknown, cells)
    two = copy.deepcopy(small)
    two["modules"]["hopquad_ctrl"]["cells"]["decode"]["connections"]["Y"] = [5]
    with pytest.raises(netcheck.NetlistError):
        netcheck.read_netlist(two, cells)
    wide = copy.deepcopy(small)
    wide["modules"]["hopquad_ctrl"]["cells"]["gate"]["connections"]["A"] = [13, 14]
    with pytest.raises(netcheck.NetlistError):
        netcheck.read_netlist(wide, cells)


def test_a_flop_on_a_derived_clock_fails(cells, small):
    small["modules"]["hopquad_ctrl"]["cells"]["held"]["connections"]["CLK"] = [13]
    problems = problems_of(small, cells)
    assert any("held is clocked by flop" in problem for problem in problems)


# Tools and files

def test_missing_yosys_or_files_fail(tmp_path, monkeypatch):
    with pytest.raises(netcheck.NetlistError):
        netcheck.synthesise(tmp_path / "none.sv", tmp_path / "out")
    monkeypatch.setattr(netcheck.shutil, "which", lambda name: None)
    with pytest.raises(netcheck.NetlistError):
        netcheck.synthesise(netcheck.RTL, tmp_path / "out")
    assert netcheck.main(["--out", str(tmp_path / "out")]) == 1


def test_a_missing_liberty_fails(tmp_path):
    assert netcheck.main(["--liberty", str(tmp_path / "none.lib"), "--out", str(tmp_path / "out")]) == 1


# The control logic on the kit's cells

def test_control_logic_passes(tmp_path, capsys):
    assert netcheck.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for port in ("cp_en", "preset", "div_rstb", "fast", "band[2]", "nsel[0]", "mon_clk"):
        assert f"netcheck: {port} from flip-flop" in printed
    assert "10-bit word fb_gray[9] ... (fb to clk_ref) changes at most one bit a step" in printed
    assert "netcheck: pass, 0 problems" in printed
