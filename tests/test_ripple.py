"""Ripple bench measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from hopquad import linear, measure, ripple

CASES = Path(__file__).resolve().parent / "cases"
RING = CASES / "ripple_ring.sp"


# Ring cell split

def test_split_ring_moves_each_part_to_its_supply():
    print("split ring: parts on their supplies, lines and signal nodes")
    text, used, signals = ripple.split_ring(RING, ["vbn", "vbnf", "vbp"])
    lines = text.splitlines()
    assert lines[0].split()[2:] == ["iin", "ibias", "band2", "band1", "band0", "fast", "ck", "ckb",
                                    "vdd_cells", "vdd_replica", "vdd_dac", "vdd_other", "vss"]
    assert "xdac iin ibias band2 band1 band0 vbn vdd_dac vss band_dac" in lines
    assert "xbias vbn vbp vdd_replica vss replica_bias" in lines
    assert "xcf vbnf vdd_other cap_cmim w=50u l=50u" in lines
    assert "xcell3 c cb ab a vbp vbnf vdd_cells vss delay_cell" in lines
    assert "xbufck a ab vbn ckpre ckbpre ck vdd_cells vss duty_buffer" in lines
    assert not any(" vdd " in f" {line} " for line in lines)
    assert used == ["cells", "replica", "dac", "other"]
    assert signals == ["a", "ab", "b", "bb", "c", "cb"]


def test_split_ring_refuses_an_unmeasured_line():
    print("split ring: a line shared by every cell but not measured")
    with pytest.raises(ripple.RippleError, match="vbnf"):
        ripple.split_ring(RING, ["vbn", "vbp"])


def test_split_ring_refuses_garbled_cells(tmp_path):
    print("split ring: missing file, missing .ends, other ports, no such cell")
    with pytest.raises(ripple.RippleError, match="cannot read"):
        ripple.split_ring(tmp_path / "none.sp", ["vbn", "vbp"])
    text = RING.read_text()
    cut = tmp_path / "cut.sp"
    cut.write_text(text.replace(".ends ring", ""))
    with pytest.raises(ripple.RippleError, match="no .ends"):
        ripple.split_ring(cut, ["vbn", "vbnf", "vbp"])
    ports = tmp_path / "ports.sp"
    ports.write_text(text.replace("fast ck ckb", "ck ckb"))
    with pytest.raises(ripple.RippleError, match="ports"):
        ripple.split_ring(ports, ["vbn", "vbnf", "vbp"])
    with pytest.raises(ripple.RippleError, match="no ring_fast subcircuit"):
        ripple.split_ring(RING, ["vbn", "vbnf", "vbp"], cell="ring_fast")


def test_line_references_from_the_gates():
    print("line rails: PMOS gates refer a line to vdd, NMOS gates to vss")
    assert ripple.line_references(RING, ["vbn", "vbnf", "vbp"]) == {"vbn": "vss", "vbnf": "vss", "vbp": "vdd"}


def test_line_references_refuse_mixed_or_missing_gates(tmp_path):
    print("line rails: a line on both kinds of gate, a line on none")
    mixed = tmp_path / "mixed.sp"
    mixed.write_text(RING.read_text().replace("XP1 vbp vbp vdd vdd", "XP1 vbn vbn vdd vdd"))
    with pytest.raises(ripple.RippleError, match="vbn drives both"):
        ripple.line_references(mixed, ["vbn", "vbnf", "vbp"])
    with pytest.raises(ripple.RippleError, match="ckpre drives no"):
        ripple.line_references(RING, ["vbn", "ckpre"])


# Transfer files

def write_transfer(path, freqs, columns):
    names = ["frequency"] + list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row)
                                for row in zip(freqs, *columns.values())]
    path.write_text("\n".join(rows) + "\n")


def test_read_transfer_known_values(tmp_path):
    print("transfer file: complex values at the named points")
    freqs = [10.0, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7]
    path = tmp_path / "ac.txt"
    write_transfer(path, freqs, {"re_vbn": np.arange(7.0), "im_vbn": -np.arange(7.0),
                                 "re_vbp": np.ones(7), "im_vbp": np.zeros(7)})
    found, transfer = ripple.read_transfer(path, ["vbn", "vbp"])
    picked = ripple.at_points(found, transfer)
    assert picked["dc"]["vbn"] == 0
    assert picked["1mhz"]["vbn"] == pytest.approx(5 - 5j)
    assert picked["10mhz"]["vbp"] == pytest.approx(1 + 0j)


def test_read_transfer_refuses_garbled_files(tmp_path):
    print("transfer file: missing file, missing column, garbled number, missing point")
    freqs = [10.0, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7]
    with pytest.raises(measure.MeasureError):
        ripple.read_transfer(tmp_path / "none.txt", ["vbn"])
    path = tmp_path / "ac.txt"
    write_transfer(path, freqs, {"re_vbn": np.ones(7), "im_vbn": np.ones(7)})
    with pytest.raises(measure.MeasureError, match="re_vbp"):
        ripple.read_transfer(path, ["vbn", "vbp"])
    path.write_text(path.read_text().replace("1.000000000e+00", "1.0x", 1))
    with pytest.raises(measure.MeasureError, match="not a number"):
        ripple.read_transfer(path, ["vbn"])
    write_transfer(path, freqs[:-1], {"re_vbn": np.ones(6), "im_vbn": np.ones(6)})
    found, transfer = ripple.read_transfer(path, ["vbn"])
    with pytest.raises(measure.MeasureError, match="1e\\+07"):
        ripple.at_points(found, transfer)


def test_mean_transfer_and_spread():
    print("frozen states: mean and spread")
    mean, spread = ripple.mean_transfer([{"vbn": 1.0 + 1j}, {"vbn": 3.0 + 1j}])
    assert mean["vbn"] == pytest.approx(2 + 1j)
    assert spread == pytest.approx(1 / abs(2 + 1j))
    with pytest.raises(measure.MeasureError):
        ripple.mean_transfer([{"vbn": 1.0}, {"vbp": 1.0}])
    with pytest.raises(measure.MeasureError):
        ripple.mean_transfer([])


# Pushing

GAINS = {"vdd": 100e6, "vbn": 2000e6, "vbp": -1500e6}
TRANSFERS = {"cells": {"vbn": 0.0, "vbp": 0.01}, "replica": {"vbn": 0.02, "vbp": 0.05},
             "vi": {"vbn": -0.03, "vbp": 0.0}}


def test_pushing_known_answer():
    print("pushing: paths from gains and transfers")
    parts = ripple.pushing(GAINS, TRANSFERS)
    assert parts["cells"] == pytest.approx(100e6 - 15e6)
    assert parts["replica"] == pytest.approx(40e6 - 75e6)
    assert parts["vi"] == pytest.approx(-60e6)
    total, shares = ripple.in_phase(parts)
    assert total == pytest.approx(abs(85e6 - 35e6 - 60e6))
    assert sum(shares.values()) == pytest.approx(total)
    assert shares["vi"] == pytest.approx(60e6)


def test_pushing_follows_a_factor_and_a_sign():
    print("pushing: a gain twice as large, a transfer of the other sign")
    doubled = dict(GAINS, vbn=2 * GAINS["vbn"])
    assert ripple.pushing(doubled, TRANSFERS)["vi"] == pytest.approx(-120e6)
    flipped = dict(TRANSFERS, replica={"vbn": -0.02, "vbp": 0.05})
    assert ripple.pushing(GAINS, flipped)["replica"] == pytest.approx(-40e6 - 75e6)
    phased = dict(TRANSFERS, vi={"vbn": -0.03j, "vbp": 0.0})
    assert ripple.pushing(GAINS, phased)["vi"] == pytest.approx(-60e6j)


def test_pushing_refers_a_tracked_line_to_the_supply():
    print("pushing: vbp made by the replica, taken by the cells as following the supply")
    parts = ripple.pushing(GAINS, TRANSFERS, {"vbp": "replica"})
    assert parts["cells"] == pytest.approx(100e6 - 15e6 - 1500e6)
    assert parts["replica"] == pytest.approx(40e6 - 75e6 + 1500e6)
    assert sum(parts.values()) == pytest.approx(sum(ripple.pushing(GAINS, TRANSFERS).values()))
    assert ripple.makers(TRANSFERS, {"vbn": "vss", "vbp": "vdd"}) == {"vbp": "replica"}
    swapped = dict(TRANSFERS, cells={"vbn": 0.0, "vbp": 0.06})
    assert ripple.makers(swapped, {"vbn": "vss", "vbp": "vdd"}) == {"vbp": "cells"}
    with pytest.raises(ripple.RippleError, match="dac"):
        ripple.pushing(GAINS, TRANSFERS, {"vbp": "dac"})


def test_pushing_refuses_missing_inputs():
    print("pushing: no supply gain, a line without gain, a gain without transfer, NaN")
    with pytest.raises(ripple.RippleError, match="own supply"):
        ripple.pushing({"vbn": 1.0, "vbp": 1.0}, TRANSFERS)
    with pytest.raises(ripple.RippleError, match="vbp"):
        ripple.pushing({"vdd": 1.0, "vbn": 1.0}, TRANSFERS)
    with pytest.raises(ripple.RippleError, match="vbnf"):
        ripple.pushing(dict(GAINS, vbnf=1.0), TRANSFERS)
    with pytest.raises(ripple.RippleError, match="not a number"):
        ripple.pushing(dict(GAINS, vbn=float("nan")), TRANSFERS)
    with pytest.raises(ripple.RippleError, match="cells"):
        ripple.pushing(GAINS, {"vi": TRANSFERS["vi"]})


# Loop

LOOP = {"icp": 19e-6, "r": 19e3, "c1": 50e-12, "c2": 2e-12, "kvco": 0.52 * 900e6, "n": 18}


def test_error_transfer_matches_the_open_loop():
    print("error transfer: 1 / (1 + G)")
    for frequency in (1e5, 1e6, 1e7):
        expected = abs(1 / (1 + linear.open_loop(np.array([frequency]), LOOP)[0]))
        assert ripple.error_transfer(frequency, LOOP) == pytest.approx(expected, rel=1e-9)
    assert ripple.error_transfer(1e4, LOOP) < 0.05
    assert ripple.error_transfer(1e9, LOOP) == pytest.approx(1, abs=1e-3)


def test_ring_phase_known_answer():
    print("ring phase: 19 MHz per 100 mV, 20 mV at 1 MHz, 900 MHz carrier")
    phase = ripple.ring_phase(190e6, 0.02, 1e6, 900e6, 1.0)
    assert phase == pytest.approx(3.8e6 / (2 * math.pi * 1e6 * 900e6), rel=1e-12)
    assert ripple.ring_phase(-190e6, 0.04, 1e6, 900e6, 0.5) == pytest.approx(phase, rel=1e-12)
    with pytest.raises(ripple.RippleError):
        ripple.ring_phase(190e6, 0.02, 0.0, 900e6, 1.0)


# Running ring

def modulated_edges(carrier, deviation, frequency, start, stop, phase=0.0, drift=0.0, tau=2e-6):
    """Rising edges of a ring whose frequency is carrier + deviation sin(w (t - start) + phase) after start.

    drift adds a settling term drift exp(-(t - start) / tau) in Hz.
    """
    time = np.arange(0, stop, 1e-12)
    after = np.clip(time - start, 0, None)
    omega = 2 * math.pi * frequency
    cycles = carrier * time + deviation / omega * (math.cos(phase) - np.cos(omega * after + phase))
    cycles += drift * tau * (1 - np.exp(-after / tau))
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


def test_modulation_known_answer():
    print("modulation: 3.8 MHz at 1 MHz on 900 MHz, in phase and in quadrature")
    edges = modulated_edges(900e6, 3.8e6, 1e6, 20e-9, 2.1e-6)
    amplitude, mean = ripple.modulation(edges, 1e6, 20e-9, 2)
    assert amplitude.real == pytest.approx(3.8e6, rel=5e-3)
    assert abs(amplitude.imag) < 0.01 * 3.8e6
    assert mean == pytest.approx(900e6, rel=1e-4)
    edges = modulated_edges(900e6, 3.8e6, 1e6, 20e-9, 2.1e-6, phase=math.pi / 2)
    amplitude, _ = ripple.modulation(edges, 1e6, 20e-9, 2)
    assert amplitude.imag == pytest.approx(3.8e6, rel=5e-3)
    assert abs(amplitude.real) < 0.01 * 3.8e6


def test_modulation_sees_the_sign_and_ignores_settling():
    print("modulation: anti-phase swing with a settling drift of 3 MHz")
    edges = modulated_edges(900e6, -8.8e6, 1e7, 20e-9, 0.53e-6, drift=3e6)
    amplitude, _ = ripple.modulation(edges, 1e7, 20e-9, 5)
    assert amplitude.real == pytest.approx(-8.8e6, rel=1e-2)
    edges = modulated_edges(900e6, 1.9e6, 1e6, 20e-9, 2.1e-6, drift=3e6)
    amplitude, _ = ripple.modulation(edges, 1e6, 20e-9, 2)
    assert amplitude.real == pytest.approx(1.9e6, rel=2e-2)


def test_modulation_refuses_a_short_record():
    print("modulation: record shorter than the periods asked")
    edges = modulated_edges(900e6, 3.8e6, 1e6, 20e-9, 1.5e-6)
    with pytest.raises(measure.MeasureError, match="periods"):
        ripple.modulation(edges, 1e6, 20e-9, 2)
    with pytest.raises(measure.MeasureError):
        ripple.modulation([], 1e6, 20e-9, 2)


def test_frozen_states_known_phases():
    print("frozen states: a known two-phase ring")
    period = 1.1e-9
    time = np.linspace(0, 10 * period, 20001)
    table = {"time": time, "v(xring.a)": 0.6 + 0.4 * np.sin(2 * math.pi * time / period),
             "v(xring.ab)": 0.6 - 0.4 * np.sin(2 * math.pi * time / period)}
    states = ripple.frozen_states(table, ["a", "ab"], count=4)
    expected = [0.6 + 0.4 * math.sin(2 * math.pi * (k + 0.5) / 4) for k in range(4)]
    assert [state["a"] for state in states] == pytest.approx(expected, abs=1e-4)
    assert [state["ab"] for state in states] == pytest.approx([1.2 - v for v in expected], abs=1e-4)
    with pytest.raises(measure.MeasureError, match="b"):
        ripple.frozen_states(table, ["a", "ab", "b"])
