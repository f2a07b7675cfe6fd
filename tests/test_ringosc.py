"""Blocks added around a cell judged alone."""

import pytest

from hopquad import bench


class FolderSetup:
    def __init__(self, folder, text):
        self.dir = folder
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(text)


RING_ONLY = ".subckt ring iin ibias band2 band1 band0 fast ck ckb vdd vss\n.ends ring\n"


def test_blocks_the_netlist_lacks_come_from_their_schematics(tmp_path):
    print("a ring-only netlist gets bias, vi and div2")
    setup = FolderSetup(tmp_path, RING_ONLY)
    assert bench.with_schematics(setup, ("bias", "vi", "div2")) == ["bias", "vi", "div2"]
    assert {"ring", "bias", "vi", "div2"} <= bench.subcircuits(setup.netlist)
    assert setup.netlist.read_text().startswith(RING_ONLY)


def test_blocks_already_in_the_netlist_are_not_added_again(tmp_path):
    print("a netlist with bias keeps its own bias")
    setup = FolderSetup(tmp_path, RING_ONLY + ".SUBCKT bias a b\n.ends bias\n")
    assert bench.with_schematics(setup, ("bias", "vi")) == ["vi"]
    assert setup.netlist.read_text().lower().count(".subckt bias") == 1


def test_an_unknown_block_fails(tmp_path):
    print("a block with no schematic fails")
    setup = FolderSetup(tmp_path, RING_ONLY)
    with pytest.raises(KeyError):
        bench.with_schematics(setup, ("nokit_block",))


def test_control_points_span_the_range_and_its_middle():
    print("three points: 0.25 V, mid supply, 0.25 V below vdd")
    from hopquad import ringosc
    assert ringosc.control_points(1.2) == [0.25, 0.6, 0.95]
    assert ringosc.control_points(1.14) == [0.25, 0.57, 0.89]
