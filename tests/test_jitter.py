"""Jitter bench measurements and noise budget."""

import math

import numpy as np
import pytest

from hopquad import jitter, linear, measure, noise_budget, spice

PERIOD = 1.1e-9


def edge_lists(shifts, cycles=4, kicks_at=0.3, lag=0.0):
    """Reference edges, kicked edges that move by each shift after its kick, and the kick times.

    The kicked ring runs lag seconds behind the reference, and a kick moves
    every kicked edge after it.
    """
    count = (len(shifts) + 1) * cycles + 3
    reference = 5e-9 + PERIOD * np.arange(count)
    kicked = reference + lag
    kicks = kicked[cycles // 2] + PERIOD * (kicks_at + cycles * np.arange(len(shifts)))
    start = kicked.copy()
    for kick, shift in zip(kicks, shifts):
        kicked[start > kick] += shift
    return reference, kicked, kicks


# Impulse sensitivity from edge lists

def test_kick_shifts_recover_known_steps():
    print("kick shifts against known edge moves")
    shifts = [1.5e-12, -0.7e-12, 0.2e-12, 2.4e-12]
    reference, kicked, kicks = edge_lists(shifts)
    found, spreads = noise_budget.kick_shifts(reference, kicked, kicks, PERIOD, settle_cycles=2)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert np.all(spreads < 1e-18)


def test_kick_shifts_ignore_drift_and_start_up():
    print("kick shifts with a steady drift and a start-up offset before the first kick")
    shifts = [1.5e-12, -0.7e-12, 0.2e-12]
    reference, kicked, kicks = edge_lists(shifts)
    kicked = kicked + 70e-15 * (reference - reference[0]) / PERIOD
    kicked[0] -= 30e-12
    found, spreads = noise_budget.kick_shifts(reference, kicked, kicks, PERIOD, settle_cycles=2)
    assert found == pytest.approx(shifts, abs=1e-15)
    assert np.all(spreads < 1e-15)


def test_kick_shifts_with_the_reference_ahead():
    print("kick shifts when the reference ring runs 0.45 of a cycle ahead")
    shifts = [1.5e-12, -2.7e-12, 0.4e-12]
    reference, kicked, kicks = edge_lists(shifts, kicks_at=0.9, lag=0.45 * PERIOD)
    found, spreads = noise_budget.kick_shifts(reference, kicked, kicks, PERIOD, settle_cycles=2)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert np.all(spreads < 1e-18)


def test_kick_shifts_see_which_copy_is_kicked():
    print("kick shifts change sign when the copies are swapped")
    shifts = [1.0e-12, 3.0e-12]
    reference, kicked, kicks = edge_lists(shifts)
    found, _ = noise_budget.kick_shifts(kicked, reference, kicks, PERIOD, settle_cycles=2)
    assert found == pytest.approx([-1.0e-12, -3.0e-12], abs=1e-18)


def test_kick_shifts_reject_bad_input():
    print("kick shifts with unpaired, short or unordered input")
    reference, kicked, kicks = edge_lists([1e-12, 2e-12])
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.kick_shifts(reference, np.delete(kicked, 6), kicks, PERIOD)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.kick_shifts(reference[:3], kicked[:3], kicks, PERIOD)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.kick_shifts(reference, kicked, kicks[::-1], PERIOD)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.kick_shifts(reference, kicked, kicks, PERIOD, settle_cycles=4)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.kick_shifts(reference, np.where(kicked > 8e-9, np.nan, kicked), kicks, PERIOD)


def test_isf_sign_and_scale():
    print("earlier edges give a positive sensitivity of 2 pi dt / (T q)")
    phases, values = noise_budget.isf([0.6, 0.1], [2e-12, -1e-12], PERIOD, 1e-15)
    assert list(phases) == [0.1, 0.6]
    assert values[0] == pytest.approx(2 * math.pi * 1e-12 / (PERIOD * 1e-15))
    assert values[1] == pytest.approx(-2 * values[0])
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.isf([0.1], [1e-12, 2e-12], PERIOD, 1e-15)


def test_kick_phases():
    print("kick phase from the rising crossing before it")
    rising = np.array([0.0, 1.0, 2.1, 3.1])
    phases = noise_budget.kick_phases([1.25, 2.65, 3.3], rising)
    assert phases == pytest.approx([0.25, 0.5, 0.2])
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.kick_phases([0.5], rising)


def test_periodic_interpolation_wraps():
    print("interpolation across the end of the cycle")
    value = noise_budget.periodic_interp([0.25, 0.75], [1.0, 3.0], [0.0, 0.5, 1.25])
    assert value == pytest.approx([2.0, 2.0, 1.0])


# Device noise

def test_fit_white_flicker():
    print("white level and flicker coefficient of A + B/f")
    freqs = np.geomspace(1e3, 1e10, 71)
    white, flicker = noise_budget.fit_white_flicker(freqs, 4e-24 + 2e-18 / freqs)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-18, rel=1e-6)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.fit_white_flicker(freqs[:2], [1.0, 2.0])
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.fit_white_flicker(freqs, np.full(freqs.shape, np.nan))


def cycle(points=48):
    phases = (np.arange(points) + 0.5) / points
    return phases, np.cos(2 * math.pi * phases)


def test_ring_white_noise_uncorrelated_and_opposed():
    print("ring white noise: independent node currents, then opposed ones")
    phases, g = cycle()
    level = 1e-23
    rows = np.tile([level, level, 2 * level], (phases.size, 1))
    s_white, _ = noise_budget.ring_frequency_noise(phases, g, phases, rows, np.zeros_like(rows))
    assert s_white == pytest.approx(3 * level, rel=1e-3)

    # equal and opposite currents add, since the complement's sensitivity is opposite
    rows[:, 2] = 0.0
    s_white, _ = noise_budget.ring_frequency_noise(phases, g, phases, rows, np.zeros_like(rows))
    assert s_white == pytest.approx(6 * level, rel=1e-3)


def test_ring_flicker_follows_the_mean_sensitivity():
    print("ring flicker through the cycle mean of the sensitivity")
    phases, g = cycle()
    level = 4e-18
    rows = np.tile([level, 0.0, level], (phases.size, 1))
    _, s_flicker = noise_budget.ring_frequency_noise(phases, 1 + g, phases, np.zeros_like(rows), rows)
    assert s_flicker == pytest.approx(3 * level, rel=1e-3)
    _, s_flicker = noise_budget.ring_frequency_noise(phases, g, phases, np.zeros_like(rows), rows)
    assert s_flicker == pytest.approx(0.0, abs=1e-6 * level)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.ring_frequency_noise(phases, g, phases, rows[:, :2], rows[:, :2])


def flicker_rows(node, comp, both, points):
    return np.tile([node, comp, both], (points, 1))


def test_ring_flicker_three_ways_on_known_correlations():
    print("ring flicker signed, independent and split by correlation")
    phases, g = cycle()
    g = 1 + g
    level = 4e-18

    # independent sides: the estimate adds them in power
    terms = noise_budget.ring_flicker(phases, g, phases, flicker_rows(level, level, 2 * level, phases.size))
    assert terms["independent"] == pytest.approx(6 * level, rel=1e-3)
    assert terms["estimate"] == pytest.approx(6 * level, rel=1e-3)
    assert terms["signed"] == pytest.approx(3 * level, rel=1e-3)

    # opposed sides cancel, alike sides add in amplitude
    terms = noise_budget.ring_flicker(phases, g, phases, flicker_rows(level, level, 0.0, phases.size))
    assert terms["signed"] == pytest.approx(0.0, abs=1e-6 * level)
    assert terms["estimate"] == pytest.approx(0.0, abs=1e-6 * level)
    assert terms["independent"] == pytest.approx(6 * level, rel=1e-3)
    terms = noise_budget.ring_flicker(phases, g, phases, flicker_rows(level, level, 4 * level, phases.size))
    assert terms["estimate"] == pytest.approx(12 * level, rel=1e-3)

    # a quarter opposed: that quarter of the sides' power cancels
    terms = noise_budget.ring_flicker(phases, g, phases, flicker_rows(level, level, 1.5 * level, phases.size))
    assert terms["estimate"] == pytest.approx(4.5 * level, rel=1e-3)


def test_ring_flicker_unequal_sides_in_both_orders():
    print("ring flicker with one side four times the other, both ways round")
    phases, g = cycle()
    g = 1 + g
    level = 1e-18
    one = noise_budget.ring_flicker(phases, g, phases, flicker_rows(level, 4 * level, 5 * level, phases.size))
    other = noise_budget.ring_flicker(phases, g, phases, flicker_rows(4 * level, level, 5 * level, phases.size))
    assert one["independent"] == pytest.approx(15 * level, rel=1e-3)
    assert other["estimate"] == pytest.approx(one["estimate"], rel=1e-9)


def test_ring_flicker_garbled_input_fails():
    print("missing columns and non-numbers fail")
    phases, g = cycle()
    rows = flicker_rows(1e-18, 1e-18, 2e-18, phases.size)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.ring_flicker(phases, g, phases, rows[:, :2])
    rows[3, 1] = np.nan
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.ring_flicker(phases, g, phases, rows)


def test_crossing_point_known_and_garbled():
    print("one crossing interpolated, two or none fail")
    sweep = np.linspace(0.0, 1.2, 121)
    assert jitter.crossing_point(sweep, 1.2 - sweep * 2, 0.6, "falling") == pytest.approx(0.3, abs=1e-9)
    assert jitter.crossing_point(sweep, sweep * 3, 0.6, "rising") == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(RuntimeError):
        jitter.crossing_point(sweep, np.cos(8 * sweep), 0.0, "twice")
    with pytest.raises(RuntimeError):
        jitter.crossing_point(sweep, sweep + 1.0, 0.6, "never")
    with pytest.raises(measure.MeasureError):
        jitter.crossing_point(sweep, np.full(sweep.shape, np.nan), 0.6, "garbled")


# Conversions and integration

def test_integrate_white_and_falling_densities():
    print("rms of a flat and of a 1/f^2 density")
    freqs = np.geomspace(1e3, 1e9, 301)
    assert noise_budget.integrate(freqs, np.full(freqs.shape, 4e-30)) == pytest.approx(
        math.sqrt(4e-30 * (25e6 - 10e3)), rel=1e-6)
    assert noise_budget.integrate(freqs, 1e-20 / freqs ** 2) == pytest.approx(
        math.sqrt(1e-20 * (1 / 10e3 - 1 / 25e6)), rel=1e-4)


def test_integrate_rejects_bad_input():
    print("integration outside the data, negative or unordered")
    freqs = np.geomspace(1e5, 1e9, 101)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.integrate(freqs, np.ones_like(freqs))
    freqs = np.geomspace(1e3, 1e9, 101)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.integrate(freqs, -np.ones_like(freqs))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.integrate(freqs[::-1], np.ones_like(freqs))


def test_white_edge_jitter_comes_back():
    print("white edge jitter sampled at the reference integrates back to itself")
    freqs = np.geomspace(1e3, 1e9, 301)
    density = noise_budget.from_edges(2e-12, 50e6) * np.ones_like(freqs)
    assert noise_budget.integrate(freqs, density, 1e3, 25e6) == pytest.approx(2e-12, rel=1e-4)


def test_oscillator_conversions_agree():
    print("angular frequency noise and control noise give the same timing noise")
    freqs = np.geomspace(1e3, 1e9, 11)
    kvco, carrier, volts = 500e6, 900e6, 1e-16
    from_control = noise_budget.from_control(freqs, volts, kvco, carrier)
    from_angular = noise_budget.from_angular(freqs, (2 * math.pi * kvco) ** 2 * volts, carrier)
    assert from_control == pytest.approx(from_angular, rel=1e-12)
    assert from_control[0] == pytest.approx(kvco ** 2 * volts / (1e3 ** 2 * (2 * math.pi * carrier) ** 2))


def test_pump_noise_as_reference_time():
    print("pump noise referred to the reference as time, white and flicker")
    scale = 1 / (18e-6 * 50e6) ** 2
    freqs = np.array([1e4, 1e6])
    assert noise_budget.from_pump(freqs, 1.0, 0.0, 1.0, 18e-6, 50e6) == pytest.approx([scale, scale])
    assert noise_budget.from_pump(freqs, 1.0, 0.0, 0.01, 18e-6, 50e6) == pytest.approx([0.01 * scale] * 2)
    assert noise_budget.from_pump(freqs, 0.0, 1e6, 0.01, 18e-6, 50e6) == pytest.approx(
        [1e-4 * 100 * scale, 1e-4 * 1 * scale])
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.from_pump(freqs, 1.0, 0.0, 0.0, 18e-6, 50e6)


def test_single_sideband():
    print("L(f) of a known phase density")
    carrier = 1e9
    density = 2e-10 / (2 * math.pi * carrier) ** 2
    assert noise_budget.single_sideband_dbc(density, carrier) == pytest.approx(-100.0)


# Loop transfer

def test_transfers_at_the_ends():
    print("loop transfers at DC and far above the bandwidth")
    p = jitter.loop_parameters(470e6, 18)
    reference, oscillator = noise_budget.transfers(np.array([1e3, 1e9]), p)
    assert reference[0] == pytest.approx(1.0, abs=1e-4)
    assert oscillator[0] < 1e-6
    assert reference[1] < 1e-4
    assert oscillator[1] == pytest.approx(1.0, abs=1e-3)
    assert np.all(reference + oscillator >= 0)


def test_combine_takes_each_path():
    print("each source through its own transfer")
    p = jitter.loop_parameters(470e6, 18)
    freqs = np.array([1e3, 1e9])
    result = noise_budget.combine(freqs, {"ref": ("reference", 1.0), "osc": ("oscillator", 1.0)}, p)
    reference, oscillator = noise_budget.transfers(freqs, p)
    assert result["ref"] == pytest.approx(reference)
    assert result["osc"] == pytest.approx(oscillator)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.combine(freqs, {"x": ("nowhere", 1.0)}, p)

    # the output path passes unfiltered
    result = noise_budget.combine(freqs, {"out": ("output", 3.0)}, p)
    assert result["out"] == pytest.approx([3.0, 3.0])


def test_loop_parameters_use_the_plan_filter():
    print("loop parameters with the measured gain")
    p = jitter.loop_parameters(470e6, 18)
    assert linear.figures(p)["bandwidth_mhz"] == pytest.approx(
        linear.figures(linear.nominal(gain=470e6 / (18 * 50e6)))["bandwidth_mhz"])


# Waveform helpers of the bench

def test_kick_pulses_carry_the_charge():
    print("kick pulses carry their charge")
    text = jitter.kick_pwl([1e-9, 3e-9], charge=2e-15)
    pairs = text.split()
    times = np.array([float(w.rstrip("n")) * 1e-9 for w in pairs[0::2]])
    levels = np.array([float(w) for w in pairs[1::2]])
    assert np.trapezoid(levels, times) == pytest.approx(4e-15, rel=1e-6)


def test_kick_times_step_through_the_cycle():
    print("kicks step through the cycle")
    starts = jitter.kick_times(PERIOD, 20e-9, kicks=4, cycles=4)
    phases = np.mod((starts - 20e-9) / PERIOD, 1.0)
    assert phases == pytest.approx([0.125, 0.375, 0.625, 0.875])


def test_edge_slope_and_pulses():
    print("slope and pulse width of a known waveform")
    time = np.linspace(0, 10e-9, 10001)
    value = np.clip((time % 2e-9 - 0.5e-9) * 2e9, 0, 1.2) * ((time % 2e-9) < 1.5e-9)
    events = measure.edges(time, value, 0.6, "rise")
    assert jitter.edge_slope(time, value, 0.6, events, 100e-12) == pytest.approx(2e9, rel=1e-6)
    widths = jitter.pulse_widths(time, value, 0.6, 0.0)
    assert widths == pytest.approx(np.full(widths.shape, 0.7e-9), rel=1e-4)
    with pytest.raises(measure.MeasureError):
        jitter.edge_slope(time, value, 0.6, events + 1e-9, 100e-12)


def test_stage_jitter_from_flat_noise():
    print("edge jitter of a stage with flat output noise")
    freqs = np.geomspace(1e3, 1e10, 71)
    stage = {"block": "inv", "output": "y", "freqs": freqs, "density": np.full(freqs.shape, 1e-16)}
    slope = 1.2e10
    f_edge = slope / 2.4
    inside = freqs[freqs <= f_edge]
    expected = math.sqrt(1e-16 * (inside[-1] - inside[0])) / slope
    assert jitter.stage_jitter(stage, slope, 1.2) == pytest.approx(expected, rel=1e-3)


# Netlist reading

NETLIST = """\
.subckt chain a y vdd vss
XN1 m a vss vss sg13_lv_nmos w=1u l=0.13u
XP1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u
XN2 y m vss vss sg13_lv_nmos w=1u l=0.13u
XP2 y m vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends chain
.subckt latch d clk q vdd vss
XN1 x d vss vss sg13_lv_nmos w=1u l=0.13u
XP1 x clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XN2 q x vss vss sg13_lv_nmos w=1u l=0.13u
XP2 q x vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends latch
"""


def test_inverter_chain(tmp_path):
    print("inverter chains back from a port")
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert jitter.inverter_chain(path, "chain", "y") == ["a", "m", "y"]
    assert jitter.inverter_chain(path, "latch", "q") == ["x", "q"]
    with pytest.raises(RuntimeError):
        jitter.inverter_chain(path, "latch", "x")
    with pytest.raises(RuntimeError):
        jitter.inverter_chain(path, "nothing", "y")
    with pytest.raises(RuntimeError):
        jitter.inverter_chain(path, "chain", "a")


def test_top_node_names():
    print("node names of a placed block")
    line = "xdiv2_ref ck_ref ckb_ref i_ref div2"
    assert jitter.top_node(line, ["ck", "ckb", "i"], "i") == "i_ref"
    assert jitter.top_node(line, ["ck", "ckb", "i"], "tap_i") == "xdiv2_ref.tap_i"


def test_read_spectrum_missing_and_garbled(tmp_path):
    print("noise spectra that are missing, garbled or short")
    with pytest.raises(measure.MeasureError):
        jitter.read_spectrum(tmp_path / "none.txt", "onoise_spectrum")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency onoise_spectrum\n1e3 1e-16\n1e6 x\n1e10 1e-17\n")
    with pytest.raises(measure.MeasureError):
        jitter.read_spectrum(garbled, "onoise_spectrum")
    short = tmp_path / "short.txt"
    short.write_text("frequency onoise_spectrum\n1e3 1e-16\n1e6 1e-17\n")
    with pytest.raises(measure.MeasureError):
        jitter.read_spectrum(short, "onoise_spectrum")
    with pytest.raises(measure.MeasureError):
        jitter.read_spectrum(short, "inoise_spectrum")


def test_fine_crossings_of_a_coarse_sine():
    print("cubic crossings of a sine at 20 samples a cycle")
    period = 1.1e-9
    time = np.arange(0, 10 * period, period / 20) + 0.013e-9
    value = np.sin(2 * math.pi * time / period - 0.3)
    found = noise_budget.fine_crossings(time, value)
    expected = (0.3 / (2 * math.pi) + np.arange(1, 10)) * period
    expected = expected[(expected > time[1]) & (expected < time[-3])]
    assert found == pytest.approx(expected, abs=1e-4 * period)
    linear = measure.edges(time, value, 0.0, "rise")
    linear = linear[linear > expected[0] - period / 2][:len(expected)]
    assert np.max(np.abs(linear - expected)) > 10 * np.max(np.abs(found - expected))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.fine_crossings(time, value[:-1])


def test_control_noise_referred_through_the_low_frequency_gain(tmp_path):
    print("control noise referred through the gain at the lowest frequency")
    path = tmp_path / "control.txt"
    freqs = np.geomspace(1e3, 1e10, 8)
    gain = 0.4 / (1 + (freqs / 1e8) ** 2)
    output = np.full(freqs.shape, 1e-14)
    rows = "\n".join(f"{f:.6e} {o:.6e} {o / g:.6e}" for f, o, g in zip(freqs, output, gain))
    path.write_text("frequency noise1.onoise_spectrum noise1.inoise_spectrum\n" + rows + "\n")
    _, referred = jitter.control_referred(path)
    assert referred == pytest.approx(output / gain[0], rel=1e-5)
    path.write_text("frequency noise1.onoise_spectrum\n" + "\n".join(f"{f:.6e} 1e-14" for f in freqs) + "\n")
    with pytest.raises(measure.MeasureError):
        jitter.control_referred(path)


# Control share by line and block

F_LOCK = 900e6
KVCO = 461e6


def control_loop():
    return jitter.loop_parameters(KVCO, 18)


# Line weights against the vbn-only control share

def test_vbn_alone_at_its_loop_gain_gives_the_vbn_only_share(tmp_path):
    print("lines weighted with vbp at zero give the vbn-only figure")
    freqs = np.geomspace(1e3, 1e10, 71)
    vbn = 4e-14 * (1 + 2e5 / freqs) / (1 + (freqs / 3e8) ** 2)
    transfer = 0.14 / (1 + (freqs / 2e8) ** 2)
    rows = "\n".join(f"{f:.9e} {o:.9e} {o / t:.9e}" for f, o, t in zip(freqs, vbn, transfer))
    (tmp_path / "vbn.txt").write_text("frequency noise5.onoise_spectrum noise5.inoise_spectrum\n" + rows + "\n")
    before = jitter.oscillator_rj(noise_budget.from_control(
        jitter.SPECTRUM, jitter.on_grid(*jitter.control_referred(tmp_path / "vbn.txt")), KVCO, F_LOCK), control_loop())

    # vbn at the whole gain from vctrl over its share of vctrl, vbp at zero
    gain = KVCO / math.sqrt(transfer[0])
    for vbp in (0.0, -1.85e9):
        lines = gain ** 2 * vbn + vbp ** 2 * vbn
        after = jitter.oscillator_rj(noise_budget.from_frequency(jitter.SPECTRUM, jitter.on_grid(freqs, lines),
                                                                 F_LOCK), control_loop())
        if vbp == 0.0:
            assert after == pytest.approx(before, rel=1e-9)
        else:
            assert after > 1.5 * before


def test_weight_sources_chain_every_line():
    print("one controlled source a line, chained onto the output")
    text = jitter.weight_sources("lines_all", {"vbn": 3.2e9, "vbnf": 1.1e9, "vbp": -1.85e9})
    assert text == ["Elines_all_vbn lines_all_0 0 xring.vbn 0 3.200000e+09",
                    "Elines_all_vbnf lines_all_1 lines_all_0 xring.vbnf 0 1.100000e+09",
                    "Elines_all_vbp lines_all lines_all_1 xring.vbp 0 -1.850000e+09"]
    with pytest.raises(ValueError):
        jitter.weight_sources("lines_all", {})


class FakeSetup:
    vdd = 1.2

    def includes(self, header=None):
        return ".include header.spice"


def test_control_deck_weights_lines_and_holds_the_ring():
    print("control deck: ring held, three outputs, gains in place")
    state = {node: 0.1 * k for k, node in enumerate(jitter.RING_CORE + ("vbn", "vbp"))}
    text = jitter.control_noise_deck(FakeSetup(), 4, 18, 0.5221, state, {"vbn": 3.2e9, "vbp": -1.85e9})
    lines = text.splitlines()
    assert "Vhold_a xring.a 0 0.000000" in lines and "Vhold_cb xring.cb 0 0.500000" in lines
    assert not any(line.startswith("Vhold_vb") for line in lines)
    assert "Elines_all_vbp lines_all lines_all_0 xring.vbp 0 -1.850000e+09" in lines
    assert "Elines_vbp_held_vbn lines_vbp_held 0 xring.vbn 0 3.200000e+09" in lines
    assert f"noise v(lines_all) Vcontrol {jitter.NOISE_SWEEP} 1" in lines
    assert "{" not in text.split(".control")[1]
    with pytest.raises(ValueError):
        jitter.control_noise_deck(FakeSetup(), 4, 18, 0.5221, state, {"vbn": 3.2e9})


# Pump gain at the lock point

def test_pump_gain_places_its_skews_as_the_model_does(monkeypatch):
    print("pump gain from two skews at 0.6 and 0.8 of the offset")
    calls = {}
    volts = np.linspace(0, 1.2, 61)
    monkeypatch.setattr(jitter.pump, "currents", lambda setup: (volts, 14e-6 + 1e-6 * volts, 14e-6 + 0 * volts))
    monkeypatch.setattr(jitter.pump, "reference_delay", lambda setup: 90e-12)

    def offset(setup, levels, up_at, fb_edge, delay):
        calls["offset"] = (levels, fb_edge, delay)
        return [{"vctrl": levels[0], "offset": 70e-12}]

    def skews(setup, level, skews, fb_edge, delay):
        calls["skews"] = skews
        # 1.4 times the up current per unit skew, zero at -50 ps
        return [{"skew": s, "charge": 1.4 * up * (s + 50e-12)} for s in skews]

    up = 14e-6 + 1e-6 * 0.5221
    monkeypatch.setattr(jitter.pump, "charge_offset", offset)
    monkeypatch.setattr(jitter.pump, "skew_charges", skews)
    gain, current, balance = jitter.pump_gain(object(), 0.52214)
    assert calls["offset"] == ([0.52214], jitter.model.FB_EDGE, 90e-12)
    assert calls["skews"] == pytest.approx([-56e-12, -42e-12])
    assert current == pytest.approx(14e-6 + 1e-6 * 0.52214)
    assert gain == pytest.approx(1.4 * up / current, rel=1e-3)
    assert balance == pytest.approx(-50e-12, abs=1e-15)


def test_controls_release_the_dividers_when_asked():
    class Corner:
        vdd = 1.14

    held = jitter.controls(Corner, 5, 20)
    released = jitter.controls(Corner, 5, 20, release=2e-9)
    assert "Vrstb rstb 0 1.14\n" in held
    assert "Vrstb rstb 0 PWL(0 0 2n 0 2.05n 1.14)\n" in released
    assert "Vband2 band2 0 1.14" in released and "Vband1 band1 0 0.0" in released


def test_every_bias_core_deck_carries_its_start():
    print("each deck with a bias core seeds it and takes the start's options")
    start = jitter.STARTS[5]
    assert start.gate_drop == pytest.approx(0.60) and start.options == ".options klu"
    state = {node: 0.5 for node in jitter.RING_CORE + ("vbn", "vbp")}
    decks = {
        "isf": jitter.isf_deck(FakeSetup(), 4, 18, 0.5221, 1.1e-9, [30e-9], 40e-9, 5e-12, start=start),
        "ring": jitter.ring_noise_deck(FakeSetup(), 4, 18, 0.5221, [state], start=start),
        "control": jitter.control_noise_deck(FakeSetup(), 4, 18, 0.5221, state, {"vbn": 3.2e9, "vbp": -1.85e9},
                                             start=start),
        "pump": jitter.pump_noise_deck(FakeSetup(), 0.5221, start=start),
    }
    for name, text in decks.items():
        lines = text.splitlines()
        assert ".options klu" in lines, name
        assert any(line.startswith(".nodeset v(xbias.pb)=0.60000") for line in lines), name
    assert ".nodeset v(xbias.pb)=0.60000 v(xbias_ref.pb)=0.60000" in decks["isf"].splitlines()


def test_first_start_keeps_the_default_solver_options():
    print("the first start adds the seed and no solver option")
    first = jitter.pump_noise_deck(FakeSetup(), 0.5221).splitlines()
    assert ".nodeset v(xbias.pb)=0.65000" in first
    assert not any(line.startswith(".options") for line in first)


class EdgeSetup:
    vdd = 1.2

    def __init__(self, folder):
        self.dir = folder
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(NETLIST)

    def includes(self, header=None):
        return ".include header.spice"


def edge_stage():
    return {"group": "divider", "block": "chain", "port": "y", "load": "25f", "input": "m", "output": "y"}


def test_edge_harness_ties_only_the_free_ports(tmp_path):
    print("ties reach every port but the supplies, the loaded port and the held node")
    setup = EdgeSetup(tmp_path)
    free = jitter.edge_harness(setup, edge_stage())
    assert "Rtie" not in free
    tied = jitter.edge_harness(setup, edge_stage(), "vdd").splitlines()
    assert [line for line in tied if line.startswith("Rtie")] == ["Rtie_a e_a vdd 100000"]
    with pytest.raises(ValueError):
        jitter.edge_harness(setup, edge_stage(), "vss")


def test_edge_run_walks_the_ties_and_keeps_the_one_found(tmp_path, monkeypatch):
    print("an edge stage without an operating point runs again tied, and its noise run keeps that tie")
    setup = EdgeSetup(tmp_path)
    seen = []

    def run(text, rundir, name):
        tie = next((line.split()[2] for line in text.splitlines() if line.startswith("Rtie")), None)
        seen.append((name, tie))
        if tie is None:
            (rundir / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n"
                                                "dc simulation(s) aborted\nError: no such vector v(e_y)\n")
            raise spice.SpiceError("ngspice failed")
        return ""
    monkeypatch.setattr(jitter.spice, "run", run)
    stage = edge_stage()
    jitter.edge_run(setup, stage, "trip0", lambda harness: harness, "trip0.txt")
    jitter.edge_run(setup, stage, "edge0", lambda harness: harness, "edge0.txt")
    assert seen == [("trip0", None), ("trip0", "0"), ("edge0", "0")]
    assert stage["tie"] == "0"


def test_edge_run_fails_on_other_errors_and_when_every_tie_fails(tmp_path, monkeypatch):
    print("an unknown subcircuit fails at once, and a stage with no operating point at all fails")
    setup = EdgeSetup(tmp_path)
    calls = []

    def run(text, rundir, name, error):
        calls.append(name)
        (rundir / f"{name}.log").write_text(error)
        raise spice.SpiceError("ngspice failed")
    monkeypatch.setattr(jitter.spice, "run", lambda *a: run(*a, "Error: unknown subckt: chain\n"))
    with pytest.raises(spice.SpiceError):
        jitter.edge_run(setup, edge_stage(), "trip0", lambda harness: harness, "trip0.txt")
    assert calls == ["trip0"]
    monkeypatch.setattr(jitter.spice, "run", lambda *a: run(*a, "Error: Transient op failed, timestep too small\n"))
    with pytest.raises(spice.SpiceError, match="any tie"):
        jitter.edge_run(setup, edge_stage(), "trip0", lambda harness: harness, "trip0.txt")
    assert calls[1:] == ["trip0"] * len(jitter.EDGE_TIES)


def test_duty_deck_sweeps_a_against_ab_and_holds_the_rest():
    print("duty deck: a held by the swept source, ab its mirror about the common level, the rest held")
    state = {node: 0.1 * k for k, node in enumerate(jitter.RING_CORE + ("vbn", "vbnf", "vbp"))}
    start = jitter.STARTS[5]
    text = jitter.duty_deck(FakeSetup(), 4, 18, 0.5221, state, 0.85, ["op"], start)
    lines = text.splitlines()
    assert "Vhold_a xring.a 0 {hold} ac 1" in lines
    assert "Vcommon common2 0 1.700000" in lines and "Ehold_ab xring.ab common2 xring.a 0 -1" in lines
    assert "Vhold_vbnf xring.vbnf 0 0.700000" in lines and "Vhold_b xring.b 0 0.200000" in lines
    assert not any(line.startswith("Vhold_ab ") for line in lines)
    assert "Vhold_ckavg xring.ckavg 0 0.600000" in lines
    assert ".options klu" in lines and ".nodeset v(xbias.pb)=0.60000" in lines


def test_output_stages_of_the_schematic():
    print("the output path's inverters in iq_driver")
    netlist = jitter.Path(__file__).resolve().parent.parent / "circuits" / "iq_driver.sp"
    assert jitter.inverter_chain(netlist, "iq_driver", "out_i") == ["i", "drive_i", "out_i"]
    assert ("output", "iq_driver", "out_i", "42f") in jitter.EDGE_PATHS
