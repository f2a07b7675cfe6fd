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


def test_control_points_are_the_two_ends_of_the_range():
    print("two points: 0.25 V and 0.25 V below vdd")
    from hopquad import ringosc
    assert ringosc.control_points(1.2) == [0.25, 0.95]
    assert ringosc.control_points(1.14) == [0.25, 0.89]


def test_two_points_a_band_still_give_tuning_and_coverage():
    from hopquad import bandplan
    curves = {0: ([0.25, 0.95], [600e6, 850e6]), 1: ([0.25, 0.95], [820e6, 1050e6]),
              2: ([0.25, 0.95], [900e6, 0.0])}
    assert bandplan.tunes(*curves[0]) and bandplan.tunes(*curves[1])
    assert not bandplan.tunes(*curves[2])
    assert not bandplan.tunes([0.25, 0.95], [900e6, 880e6])
    spans = bandplan.ranges(curves)
    assert bandplan.coverage_pct([spans[0], spans[1]], 800e6, 1000e6) == pytest.approx(100.0)
    assert bandplan.coverage_pct([spans[0]], 800e6, 1000e6) == pytest.approx(25.0)


class RailSetup:
    vdd = 1.2


def fake_rail_sweep(monkeypatch, fail, calls):
    from hopquad import measure, ringosc

    def sweep(setup, points, name, averages, report_clocks):
        calls.append((name, points, averages, report_clocks))
        if name in fail:
            raise measure.MeasureError(f"{name}: v(ck) runs 4 cycles at 339.2 MHz and the ring 12 at 1017.6 MHz")
        return [1017.6e6], ""
    monkeypatch.setattr(ringosc.oscillator, "sweep", sweep)
    return ringosc


def test_rail_starts_run_the_top_band_from_each_rail(monkeypatch, capsys):
    calls = []
    ringosc = fake_rail_sweep(monkeypatch, set(), calls)
    assert ringosc.rail_starts(RailSetup(), 0.95)
    assert calls == [("ckavg_low", [(7, 0.95)], (0.0, 1.0), True), ("ckavg_high", [(7, 0.95)], (1.0, 0.0), True)]
    assert "ckavg_high: ck settles at 1017.6 MHz" in capsys.readouterr().out


@pytest.mark.parametrize("fail", ["ckavg_low", "ckavg_high"])
def test_a_rail_start_with_ck_off_the_ring_fails_and_prints_both(monkeypatch, capsys, fail):
    calls = []
    ringosc = fake_rail_sweep(monkeypatch, {fail}, calls)
    assert not ringosc.rail_starts(RailSetup(), 0.95)
    assert len(calls) == 2
    assert "339.2 MHz and the ring 12 at 1017.6 MHz" in capsys.readouterr().out


class MainSetup(RailSetup):
    corner, temp, dir = "ss", 125.0, "build"

    class netlist:
        name = "cells.spice"


@pytest.mark.parametrize("sweep_follows, rails_follow, status", [
    (True, True, 0), (False, True, 1), (True, False, 1), (False, False, 1)])
def test_main_runs_the_rail_starts_and_fails_on_either_miss(monkeypatch, capsys, sweep_follows, rails_follow,
                                                           status):
    from hopquad import ringosc

    def curves(setup, volts):
        if not sweep_follows:
            raise ringosc.oscillator.ClockError("ck does not follow the ring\nsweep, band 7 at 0.89000 V: ...")
        return {band: (volts, [600e6 + 60e6 * band, 800e6 + 60e6 * band]) for band in range(8)}
    rails = []
    monkeypatch.setattr(ringosc, "Setup", lambda name: MainSetup())
    monkeypatch.setattr(ringosc, "with_schematics", lambda setup, blocks: list(blocks))
    monkeypatch.setattr(ringosc, "band_curves", curves)
    monkeypatch.setattr(ringosc, "rail_starts", lambda setup, volts: rails.append(volts) or rails_follow)
    assert ringosc.main() == status
    assert rails == [0.95]
    out = capsys.readouterr().out
    assert ("coverage_pct = 100.00" in out) == sweep_follows
