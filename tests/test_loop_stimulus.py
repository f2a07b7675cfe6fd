"""Reference stimulus and filter preset of the loop bench."""

import numpy as np
import pytest

from hopquad import loop, measure


def pwl_wave(text, stop):
    values = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1.0) for word in text.split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    grid = np.linspace(0, stop, 200001)
    return grid, np.interp(grid, time, level)


def test_reference_edges_cross_mid_supply_at_the_asked_times():
    rising = [2e-9, 22e-9, 42.1e-9]
    grid, wave = pwl_wave(loop.reference_pwl(rising, 1.2, 60e-9), 60e-9)
    up = measure.edges(grid, wave, 0.6, "rise")
    down = measure.edges(grid, wave, 0.6, "fall")
    assert up == pytest.approx(rising, abs=1e-13)
    assert down == pytest.approx([t + 10e-9 for t in rising], abs=1e-13)


def test_reference_edges_take_300_ps():
    grid, wave = pwl_wave(loop.reference_pwl([5e-9], 1.2, 20e-9), 20e-9)
    low = measure.edges(grid, wave, 0.12, "rise")[0]
    high = measure.edges(grid, wave, 1.08, "rise")[0]
    assert high - low == pytest.approx(0.8 * 300e-12, rel=1e-3)


def test_reference_drops_edges_past_the_stop():
    text = loop.reference_pwl([2e-9, 22e-9], 1.2, 21e-9)
    grid, wave = pwl_wave(text, 21e-9)
    assert len(measure.edges(grid, wave, 0.6, "rise")) == 1


def test_filter_nodes_from_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* cells\n.subckt lpf vctrl vss\n"
        "XR1 vctrl mid vss rppd w=1e-6 l=10e-6 b=0\n"
        "XC1 mid vss cap_cmim w=20e-6 l=20e-6\n"
        "XC2 vctrl vss cap_cmim w=20e-6 l=20e-6\n.ends lpf\n")
    assert loop.lpf_nodes(netlist) == ["xlpf.mid", "vctrl"]


def test_filter_nodes_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt cp a b\n.ends\n")
    with pytest.raises(RuntimeError):
        loop.lpf_nodes(netlist)
