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


# stepped stimulus

ANCHOR = 62.317e-9
DELAY = 118e-12


@pytest.mark.parametrize("shift", [100e-12, -100e-12, 30e-12])
def test_stimulus_offset_at_the_first_pumped_edge(shift):
    stim = loop.stimulus(ANCHOR, DELAY, 300e-9, shift)
    ref = np.array(stim.rising) + DELAY
    fb = ANCHOR + loop.PERIOD * np.arange(-2, 12)
    times, offsets = measure.pair_offsets(ref, fb)
    stepped = times >= ANCHOR - loop.PERIOD / 2
    assert offsets[stepped] == pytest.approx(np.full(stepped.sum(), shift), abs=1e-16)
    assert offsets[~stepped] == pytest.approx(np.zeros((~stepped).sum()), abs=1e-16)
    assert measure.offset_near(ref, fb, ANCHOR) == pytest.approx(shift, abs=1e-16)


def test_stimulus_first_stepped_edge_and_enable():
    stim = loop.stimulus(ANCHOR, DELAY, 300e-9, 100e-12)
    first = stim.first_stepped
    assert stim.rising[first] == pytest.approx(ANCHOR - DELAY - 100e-12, abs=1e-16)
    assert stim.rising[first - 1] == pytest.approx(ANCHOR - loop.PERIOD - DELAY, abs=1e-16)
    assert stim.first_pumped == ANCHOR
    assert stim.enable_at == pytest.approx(ANCHOR - loop.PERIOD / 2)
    assert stim.rising[first - 1] < stim.enable_at < stim.rising[first]


def test_stimulus_starts_after_release_and_reaches_the_stop():
    stim = loop.stimulus(ANCHOR, DELAY, 300e-9, 100e-12)
    assert loop.RELEASE - DELAY <= stim.rising[0] < loop.RELEASE + loop.PERIOD
    assert stim.rising[-1] > 300e-9
    assert np.diff(stim.rising[stim.first_stepped:]) == pytest.approx(loop.PERIOD, abs=1e-16)


def test_stimulus_through_the_source_wave():
    stop = 200e-9
    stim = loop.stimulus(ANCHOR, DELAY, stop, 100e-12)
    grid, wave = pwl_wave(loop.reference_pwl(stim.rising, 1.2, stop), stop)
    rises = measure.edges(grid, wave, 0.6, "rise")
    gaps = np.diff(rises)
    assert gaps.min() == pytest.approx(loop.PERIOD - 100e-12, abs=1e-13)
    assert np.sum(np.abs(gaps - loop.PERIOD) > 1e-12) == 1


@pytest.mark.parametrize("anchor, delay", [(1e-9, DELAY), (400e-9, DELAY), (ANCHOR, -1e-12),
                                           (ANCHOR, 6e-9)])
def test_stimulus_bad_input(anchor, delay):
    with pytest.raises(ValueError):
        loop.stimulus(anchor, delay, 300e-9, 100e-12)


# fitted ring curve

def test_fit_curve_recovers_a_log_quadratic():
    volts = [0.55, 0.575, 0.6, 0.625, 0.65]
    points = [(v, 900e6 * np.exp(0.52 * (v - 0.6) - 0.3 * (v - 0.6) ** 2)) for v in volts]
    centre, (c0, c1, c2) = loop.fit_curve(points)
    assert centre == pytest.approx(0.6)
    assert c0 == pytest.approx(np.log(900e6), abs=1e-9)
    assert c1 == pytest.approx(0.52, rel=1e-6)
    assert c2 == pytest.approx(-0.3, rel=1e-5)
    fit = (centre, (c0, c1, c2))
    target = 900e6 * np.exp(0.52 * 0.03 - 0.3 * 0.03 ** 2)
    assert loop.fit_voltage(fit, target) == pytest.approx(0.63, abs=1e-9)
    assert loop.fit_voltage(fit, 900e6) == pytest.approx(0.6, abs=1e-12)
    assert loop.fit_gain(fit, 0.6) == pytest.approx(0.52, rel=1e-6)


@pytest.mark.parametrize("points", [
    [(0.5, 900e6), (0.6, 910e6)],
    [(0.5, 900e6), (0.6, 0.0), (0.7, 950e6)],
    [(0.5, 950e6), (0.6, 920e6), (0.7, 900e6)],
])
def test_fit_curve_bad_points(points):
    with pytest.raises(ValueError):
        loop.fit_curve(points)


# decks

class FakeSetup:
    vdd = 1.2

    def __init__(self, tmp_path):
        self.netlist = tmp_path / "cells.spice"
        self.netlist.write_text(".subckt lpf vctrl vss\nXR1 vctrl zero vss rppd w=1e-6 l=70e-6 b=0\n"
                                "XC1 zero vss cap_cmim w=60e-6 l=60e-6\n.ends lpf\n")
        self.filter_nodes = loop.lpf_nodes(self.netlist)

    def includes(self, header=None, top=False):
        return ".include cells.spice"


def ring_ratio(deck, amps):
    line = next(line for line in deck.splitlines() if line.startswith("Bring "))
    expression = line.split("I=", 1)[1].replace("i(vsense)", repr(amps)).replace("^", "**")
    return eval(expression, {"exp": np.exp}) + 1


def test_settling_ring_follows_the_fit_against_the_vi_current(tmp_path):
    setup = FakeSetup(tmp_path)
    fit = loop.fit_curve([(88.0, 864.2e6), (95.5, 900.04e6), (96.1, 902.87e6)])
    microamps = loop.fit_voltage(fit, 900e6)
    stim = loop.stimulus(50e-9, 0.13e-9, 200e-9, 100e-12)
    deck = loop.settling_deck(setup, 3, 18, fit, 0.6724, stim.rising, stim.enable_at, 200e-9,
                              loop.SETTLING_STEP, ["v(ref)", "v(fb)"])
    assert ring_ratio(deck, microamps * 1e-6) == pytest.approx(1, abs=1e-9)
    gain = (ring_ratio(deck, (microamps + 0.01) * 1e-6) - ring_ratio(deck, (microamps - 0.01) * 1e-6)) / 0.02
    assert gain == pytest.approx(loop.fit_gain(fit, microamps), rel=1e-3)
    assert "v(vctrl)=0.672400" in deck and "v(xlpf.zero)=0.672400" in deck
    assert loop.SETTLING_OPTIONS[0] in deck and "tran 400.00p 200.000000n" in deck

    # the V-I drives the ring's load through the sense source the ring reads
    lines = [line.split() for line in deck.splitlines()]
    assert ["xvi", "vctrl", "ib_vi", "vi_out", "vdd", "0", "vi"] in lines
    assert ["Vsense", "iin", "vi_out", "0"] in lines
    assert "v(vctrl)" not in next(line for line in deck.splitlines() if line.startswith("Bring "))


def test_whole_deck_time_step_and_preset(tmp_path):
    setup = FakeSetup(tmp_path)
    deck = loop.loop_deck(setup, 5, 20, 0.61, [2e-9, 22e-9], 30e-9, 40e-9, loop.RING_STEP, ["v(fb)"])
    assert "tran 20.00p 40.000000n 0 20.00p" in deck
    assert ".options klu" in deck
    assert "v(xtop.vctrl)=0.610000" in deck and "v(xtop.xlpf.zero)=0.610000" in deck
    assert "v(xtop.xring.ckavg)=0.600000" in deck and "v(xtop.xring.ckbavg)=0.600000" in deck
    assert "Vband2 band2 0 1.2" in deck and "Vband1 band1 0 0" in deck and "Vband0 band0 0 1.2" in deck


@pytest.mark.parametrize("lines, step", [
    ("tran 20p 458.000n 0 20p", 20e-12),
    ("tran 20p 10n 0 20p\nalter vband0 dc = 0\ntran 20p 10n 0 20p", 20e-12),
])
def test_sweep_step_read_from_the_oscillator_deck(monkeypatch, lines, step):
    monkeypatch.setattr(loop.oscillator, "deck", lambda *args, **kwargs: f"* sweep\n{lines}\n.end\n")
    assert loop.sweep_step(FakeSetup.__new__(FakeSetup)) == pytest.approx(step)


@pytest.mark.parametrize("lines", ["tran 20p 10n\n", "tran 20p 10n 0 20p\ntran 25p 10n 0 25p\n", ""])
def test_sweep_step_missing_or_mixed_fails(monkeypatch, lines):
    monkeypatch.setattr(loop.oscillator, "deck", lambda *args, **kwargs: f"* sweep\n{lines}.end\n")
    with pytest.raises(RuntimeError):
        loop.sweep_step(FakeSetup.__new__(FakeSetup))


@pytest.mark.parametrize("edge", [60e-12, 130e-12, 180e-12])
def test_settling_fb_edge_takes_the_asked_rise_time(tmp_path, edge):
    setup = FakeSetup(tmp_path)
    fit = loop.fit_curve([(0.60, 864.2e6), (0.6724, 900.04e6), (0.6781, 902.87e6)])
    stim = loop.stimulus(50e-9, 0.13e-9, 200e-9, 100e-12)
    deck = loop.settling_deck(setup, 3, 18, fit, 0.6723, stim.rising, stim.enable_at, 200e-9,
                              loop.SETTLING_STEP, ["v(fb)"], edge)
    line = next(line for line in deck.splitlines() if line.startswith("Bdivider "))
    expression = line.split("V=", 1)[1].replace("v(lead)", "0.0")
    times = np.linspace(29e-9, 31e-9, 400001)
    wave = eval(expression.replace("time", "times"), {"tanh": np.tanh, "sin": np.sin, "times": times})
    low = measure.edges(times, wave, 0.12, "rise")[0]
    high = measure.edges(times, wave, 1.08, "rise")[0]
    assert high - low == pytest.approx(edge, rel=0.01)
    assert (low + high) / 2 == pytest.approx(30e-9, abs=1e-13)


# preset check and nodeset

def solution_log(nodes):
    rows = "\n".join(f"{node:<38} {value:g}" for node, value in nodes.items())
    return ("Initial Transient Solution\n--------------------------\n\n"
            "Node                                   Voltage\n----                                   -------\n"
            f"{rows}\nvsupply#branch                     -0.0043\n\n")


def test_preset_nodes_read_from_the_deck(tmp_path):
    deck = loop.loop_deck(FakeSetup(tmp_path), 5, 20, 0.61, [2e-9, 22e-9], 30e-9, 40e-9,
                          loop.RING_STEP, ["v(fb)"])
    assert loop.preset_nodes(deck) == {"xtop.vctrl": 0.61, "xtop.xlpf.zero": 0.61,
                                       "xtop.xring.ckavg": 0.6, "xtop.xring.ckbavg": 0.6}


def test_run_preset_keeps_the_first_good_start_as_the_nodeset(tmp_path, monkeypatch):
    setup = FakeSetup(tmp_path)
    setup.dir, setup.nodesets = tmp_path, {}
    good = {"xtop.vctrl": 0.6105, "xtop.xlpf.zero": 0.6102, "xtop.xbias.pb": 0.7437,
            "xtop.xring.ckavg": 0.6001, "xtop.xring.ckbavg": 0.5999}
    monkeypatch.setattr(loop.spice, "run", lambda deck, rundir, name: solution_log(good))
    deck = loop.loop_deck(setup, 5, 20, 0.61, [2e-9, 22e-9], 30e-9, 40e-9, loop.RING_STEP, ["v(fb)"])
    assert ".nodeset" not in deck
    loop.run_preset(setup, deck, "probe")
    assert setup.nodesets["* whole loop"]["xtop.xbias.pb"] == pytest.approx(0.7437)

    # the next deck starts from it, with its own preset left to .ic
    deck = loop.loop_deck(setup, 5, 20, 0.58, [2e-9, 22e-9], 30e-9, 40e-9, loop.RING_STEP, ["v(fb)"])
    nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert "v(xtop.xbias.pb)=0.7437" in nodeset and "xtop.vctrl" not in nodeset

    # a later good run leaves the first solution in place
    later = dict(good, **{"xtop.vctrl": 0.58, "xtop.xlpf.zero": 0.58, "xtop.xbias.pb": 0.7441})
    monkeypatch.setattr(loop.spice, "run", lambda deck, rundir, name: solution_log(later))
    loop.run_preset(setup, deck, "probe")
    assert setup.nodesets["* whole loop"]["xtop.xbias.pb"] == pytest.approx(0.7437)


@pytest.mark.parametrize("vctrl", [0.3175, 0.6125, 0.6075])
def test_run_preset_fails_on_a_lost_preset(tmp_path, monkeypatch, vctrl):
    setup = FakeSetup(tmp_path)
    setup.dir, setup.nodesets = tmp_path, {}
    lost = {"xtop.vctrl": vctrl, "xtop.xlpf.zero": 0.61}
    monkeypatch.setattr(loop.spice, "run", lambda deck, rundir, name: solution_log(lost))
    deck = loop.loop_deck(setup, 5, 20, 0.61, [2e-9, 22e-9], 30e-9, 40e-9, loop.RING_STEP, ["v(fb)"])
    with pytest.raises(RuntimeError, match="xtop.vctrl"):
        loop.run_preset(setup, deck, "probe")
    assert setup.nodesets == {}


def test_run_preset_fails_without_a_solution_or_preset(tmp_path, monkeypatch):
    setup = FakeSetup(tmp_path)
    setup.dir, setup.nodesets = tmp_path, {}
    monkeypatch.setattr(loop.spice, "run", lambda deck, rundir, name: "no table here\n")
    deck = loop.loop_deck(setup, 5, 20, 0.61, [2e-9, 22e-9], 30e-9, 40e-9, loop.RING_STEP, ["v(fb)"])
    with pytest.raises(measure.MeasureError):
        loop.run_preset(setup, deck, "probe")
    with pytest.raises(RuntimeError, match="no .ic"):
        loop.run_preset(setup, "* whole loop\n.end\n", "probe")


class _Runs:
    """A settling runner that stops on a too small step for its first failing tries."""

    def __init__(self, failing, message="doAnalyses: TRAN:  Timestep too small; trouble with node \"xbias.pb\""):
        self.failing, self.message, self.calls = failing, message, []

    def __call__(self, setup, band, n, fit, span, vfit, stop, report, fb_edge, options, step_limit):
        self.calls.append((step_limit, options))
        if len(self.calls) <= self.failing:
            raise loop.spice.SpiceError(self.message)
        return {"step_limit": step_limit, "options": options}


def _settle(runs, tries=loop.SETTLING_TRIES):
    report = loop.Report()
    settled = loop.settle(None, 0, 18, None, None, None, 1e-6, report, loop.FB_EDGE, tries, runs)
    return settled, report


@pytest.mark.parametrize("failing, divisor", [(2, 2), (4, 4)])
def test_settling_ladder_steps_down_after_both_option_sets_stop(failing, divisor):
    runs = _Runs(failing=failing)
    settled, _ = _settle(runs)
    assert runs.calls == list(loop.SETTLING_TRIES[:failing + 1])
    assert settled["step_limit"] == pytest.approx(loop.SETTLING_STEP / divisor)
    assert settled["options"] == loop.SETTLING_OPTIONS[0]


def test_settling_ladder_takes_the_first_pair_that_runs():
    runs = _Runs(failing=0)
    settled, _ = _settle(runs)
    assert runs.calls == [loop.SETTLING_TRIES[0]]
    assert settled["step_limit"] == pytest.approx(loop.SETTLING_STEP)


def test_settling_ladder_raises_when_every_pair_stops():
    runs = _Runs(failing=len(loop.SETTLING_TRIES))
    with pytest.raises(loop.spice.SpiceError):
        _settle(runs)
    assert len(runs.calls) == len(loop.SETTLING_TRIES)


def test_settling_ladder_raises_other_failures_at_once():
    runs = _Runs(failing=1, message="ngspice failed: singular matrix")
    with pytest.raises(loop.spice.SpiceError):
        _settle(runs)
    assert len(runs.calls) == 1


def test_settling_ladder_keeps_one_step_for_each_pair():
    steps = [step for step, _ in loop.SETTLING_TRIES]
    assert steps == sorted(steps, reverse=True) and steps[-1] == pytest.approx(loop.SETTLING_STEP / 4)
