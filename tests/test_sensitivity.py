"""Ring frequency gains to its bias lines."""

from pathlib import Path

import numpy as np
import pytest

from hopquad import measure, oscillator, sensitivity, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
F_CENTRE = 900e6
LEVELS = {"vbn": 0.4294, "vbp": 0.5525}
GAINS = {"vbn": 3.2e9, "vbp": -1.85e9, "vdd": 2.0e9}


def write_wave(path, frequency, lines=None, stop=None, vdd=VDD):
    """A wrdata file of a sine clock and of lines with ripple around their levels."""
    stop = stop or oscillator.RUN_NS * 1e-9
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    columns = {"time": time, "v(ck)": 0.5 * vdd * (1 + np.sin(2 * np.pi * frequency * time))}
    for line, level in (lines or {}).items():
        columns[f"v(xring.{line})"] = level + 0.01 * np.sin(4 * np.pi * frequency * time)
    table = np.column_stack(list(columns.values()))
    np.savetxt(path, table, header=" ".join(columns), comments="", fmt="%.9e")


class FakeSetup:
    vdd = VDD

    def __init__(self, folder, netlist=CASES / "ring_two_lines.sp"):
        self.dir = Path(folder)
        self.netlist = Path(netlist)

    def includes(self, header=None):
        return f".include {header or 'header.spice'}"


def fake_run(gains, levels=LEVELS, f_centre=F_CENTRE):
    """Stand-in for ngspice that writes each wrdata file at the frequency its held sources give."""
    by_source = {f"vhold_{line}": gain for line, gain in gains.items()}
    by_source["vring"] = gains.get("vdd", 0.0)
    base = {f"vhold_{line}": level for line, level in levels.items()}
    base["vring"] = VDD

    def run(deck, rundir, name="run", timeout=None):
        values = dict(base)
        for line in deck.splitlines():
            words = line.lower().split()
            if words[:1] and words[0].startswith("vhold_") or words[:1] == ["vring"]:
                values[words[0]] = float(words[3])
            elif words[:1] == ["alter"]:
                values[words[1]] = float(words[-1])
            elif words[:1] == ["wrdata"]:
                shift = sum(by_source.get(source, 0.0) * (values[source] - base[source]) for source in values)
                free = {column[8:-1]: levels[column[8:-1]] for column in words[2:] if column.startswith("v(xring.")}
                write_wave(Path(rundir) / words[1], f_centre + shift, free)
        return ""
    return run


# Lines of the ring cell

def test_ring_lines_of_todays_ring():
    print("bias lines of circuits/ring.sp")
    assert sensitivity.ring_lines(ROOT / "circuits" / "ring.sp") == ("vbn", "vbnf", "vbp")


def test_ring_lines_of_a_ring_with_two_lines():
    print("bias lines of a ring with vbn and vbp only")
    assert sensitivity.ring_lines(CASES / "ring_two_lines.sp") == ("vbn", "vbp")


def test_ring_lines_with_the_fixed_share_line():
    print("bias lines of a ring with vbnf")
    assert sensitivity.ring_lines(CASES / "ring_fixed_share.sp") == ("vbn", "vbnf", "vbp")


def test_ring_lines_refuse_a_ring_without_vbp():
    print("a ring without vbp fails")
    with pytest.raises(ValueError, match="vbp"):
        sensitivity.ring_lines(CASES / "ring_no_vbp.sp")


@pytest.mark.parametrize("text", ["", "* no cell here\n.subckt other a b\nR1 a b 1k\n.ends\n",
                                  ".subckt ring iin vbn vdd vss\nXbias vbn vbp vdd vss replica_bias\n.ends\n",
                                  ".subckt ring iin vdd vss\nXbias vbn vbp vdd vss replica_bias\n"])
def test_ring_lines_refuse_a_garbled_netlist(tmp_path, text):
    print("a netlist without a readable ring fails")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        sensitivity.ring_lines(path)


def test_ring_lines_refuse_a_missing_file(tmp_path):
    print("a missing netlist fails")
    with pytest.raises(ValueError):
        sensitivity.ring_lines(tmp_path / "none.spice")


# Gains from the stepped runs

def test_gains_from_known_steps_both_signs():
    print("central difference with a known gain of each sign")
    step = 2e-3
    runs = {"vbn": (F_CENTRE - 3.2e9 * step, F_CENTRE + 3.2e9 * step),
            "vbp": (F_CENTRE + 1.85e9 * step, F_CENTRE - 1.85e9 * step)}
    found = sensitivity.gains(runs, step)
    assert found["vbn"] == pytest.approx(3.2e9, rel=1e-12)
    assert found["vbp"] == pytest.approx(-1.85e9, rel=1e-12)


@pytest.mark.parametrize("runs, step", [({"vbn": (0.0, 9e8)}, 2e-3), ({"vbn": (9e8, float("nan"))}, 2e-3),
                                        ({"vbn": (8.9e8, 9e8)}, 0.0), ({"vbn": (8.9e8, 9e8)}, -2e-3)])
def test_gains_refuse_a_stopped_ring_or_a_bad_step(runs, step):
    print("stopped ring or bad step fails")
    with pytest.raises(ValueError):
        sensitivity.gains(runs, step)


def test_read_run_gives_frequency_and_mean_level(tmp_path):
    print("frequency and mean line level of one run")
    write_wave(tmp_path / "run.txt", 913e6, {"vbn": 0.43})
    frequency, means = sensitivity.read_run(tmp_path / "run.txt", VDD, ["v(xring.vbn)"])
    assert frequency == pytest.approx(913e6, rel=1e-5)
    assert means["v(xring.vbn)"] == pytest.approx(0.43, abs=2e-4)


def test_read_run_refuses_bad_runs(tmp_path):
    print("short, stopped, missing, garbled and incomplete runs fail")
    write_wave(tmp_path / "short.txt", 913e6, stop=8e-9)
    (tmp_path / "garbled.txt").write_text("time v(ck)\n0 0.1\n1e-12 zero\n")
    time = np.arange(0, 13e-9, 1e-12)
    np.savetxt(tmp_path / "stopped.txt", np.column_stack([time, np.full_like(time, 0.6)]),
               header="time v(ck)", comments="")
    write_wave(tmp_path / "no_line.txt", 913e6)
    for name, saves in (("short", ()), ("garbled", ()), ("stopped", ()), ("absent", ()),
                        ("no_line", ["v(xring.vbn)"])):
        with pytest.raises(measure.MeasureError):
            sensitivity.read_run(tmp_path / f"{name}.txt", VDD, saves)


# Decks

def test_held_deck_holds_every_line_and_steps_each_asked_one(tmp_path):
    print("held deck: holds at the levels, steps down then up, restores")
    text = sensitivity.held_deck(FakeSetup(tmp_path), 4, 0.5221, LEVELS, ["vbp", "vdd"], 2e-3, "lines")
    lines = text.splitlines()
    assert "Vhold_vbn xring.vbn 0 0.429400" in lines
    assert "Vhold_vbp xring.vbp 0 0.552500" in lines
    assert "xring iin ib_ring band2 band1 band0 0 ck ckb vring 0 ring" in lines
    alters = [line.split() for line in lines if line.startswith("alter")]
    assert [(words[1], float(words[-1])) for words in alters] == [
        ("vhold_vbp", pytest.approx(0.5505)), ("vhold_vbp", pytest.approx(0.5545)), ("vhold_vbp", pytest.approx(0.5525)),
        ("vring", pytest.approx(1.198)), ("vring", pytest.approx(1.202)), ("vring", pytest.approx(1.2))]
    assert sum(line.startswith("tran ") for line in lines) == 5
    assert f"tran {oscillator.STEP_PS:g}p {oscillator.RUN_NS:g}n 0 {oscillator.STEP_PS:g}p" in lines
    assert "{" not in text.split(".control")[1]


def test_free_deck_holds_nothing_and_saves_the_lines(tmp_path):
    print("free deck: no holds, lines saved")
    text = sensitivity.free_deck(FakeSetup(tmp_path), 4, 0.5221, ("vbn", "vbp"), "lines")
    assert "Vhold" not in text
    assert "wrdata lines_free.txt v(ck) v(xring.vbn) v(xring.vbp)" in text.splitlines()


# Whole measurement against a stand-in simulator

def test_measure_lines_recovers_known_gains(tmp_path, monkeypatch):
    print("known gains of vbn, vbp and vdd through the whole measurement")
    monkeypatch.setattr(spice, "run", fake_run(GAINS))
    found = sensitivity.measure_lines(FakeSetup(tmp_path), 4, 0.5221, ["vbn", "vbp", "vdd"])
    assert found.levels == pytest.approx(LEVELS, abs=2e-5)
    assert found.f_free == pytest.approx(F_CENTRE, rel=1e-5)
    assert found.f_held == pytest.approx(F_CENTRE, rel=2e-5)
    for line, gain in GAINS.items():
        assert found.gains[line] == pytest.approx(gain, rel=2e-3), line


def test_line_gains_follow_a_doubled_and_swapped_ring(tmp_path, monkeypatch):
    print("doubled vbn gain and swapped vbp sign come through")
    monkeypatch.setattr(spice, "run", fake_run({"vbn": 6.4e9, "vbp": 1.85e9}))
    found = sensitivity.line_gains(FakeSetup(tmp_path), 4, 0.5221, ["vbp", "vbn"])
    assert found["vbn"] == pytest.approx(6.4e9, rel=2e-3)
    assert found["vbp"] == pytest.approx(1.85e9, rel=2e-3)


@pytest.mark.parametrize("lines", [[], ["vbn", "vbn"], ["vbnf"], ["vbx"]])
def test_measure_lines_refuses_lines_the_ring_lacks(tmp_path, monkeypatch, lines):
    print("empty, repeated or absent lines fail before any run")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("ran a deck"))
    with pytest.raises(ValueError):
        sensitivity.measure_lines(FakeSetup(tmp_path), 4, 0.5221, lines)


def test_measure_lines_fails_when_a_run_writes_nothing(tmp_path, monkeypatch):
    print("a run that leaves no file fails")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: "")
    with pytest.raises(measure.MeasureError):
        sensitivity.measure_lines(FakeSetup(tmp_path), 4, 0.5221, ["vbn"])


def test_failed_operating_point_runs_the_deck_again_down_the_ladder(tmp_path, monkeypatch):
    print("a deck whose operating point fails runs again whole with the next start")
    inner = fake_run(GAINS)
    starts = []

    def run(deck, rundir, name="run", timeout=None):
        nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
        options = next(line for line in deck.splitlines() if line.startswith(".options"))
        starts.append((name, nodeset, options))
        if name == "lines_free" and len([s for s in starts if s[0] == name]) == 1:
            (Path(rundir) / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spice.SpiceError("ngspice failed")
        return inner(deck, rundir, name, timeout)
    monkeypatch.setattr(spice, "run", run)
    found = sensitivity.measure_lines(FakeSetup(tmp_path), 4, 0.5221, ["vbn", "vbp"])
    assert found.gains["vbn"] == pytest.approx(GAINS["vbn"], rel=2e-3)
    assert starts == [("lines_free", ".nodeset v(xbias.pb)=0.65000", ".options klu rshunt=1e12"),
                      ("lines_free", ".nodeset v(xbias.pb)=0.65000", ".options rshunt=1e12"),
                      ("lines_held", ".nodeset v(xbias.pb)=0.65000", ".options klu rshunt=1e12")]


def test_an_error_other_than_the_operating_point_is_not_retried(tmp_path, monkeypatch):
    print("an unknown subcircuit fails at once")
    calls = []

    def run(deck, rundir, name="run", timeout=None):
        calls.append(name)
        (Path(rundir) / f"{name}.log").write_text("Error: unknown subckt: xring\n")
        raise spice.SpiceError("ngspice failed")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError):
        sensitivity.measure_lines(FakeSetup(tmp_path), 4, 0.5221, ["vbn"])
    assert calls == ["lines_free"]
