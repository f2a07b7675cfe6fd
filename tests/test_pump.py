"""Pump charge, filter fit and window thresholds from known signals."""

import numpy as np
import pytest

from hopquad import measure, pump


def test_schedule_counts_whole_cycles_after_each_level_settles():
    rising, control, windows = pump.offset_schedule([0.4, 0.6], period=20e-9, hold=7, counted=4)
    assert len(rising) == 15
    assert rising[0] == pytest.approx(20e-9)
    assert windows == [pytest.approx((50e-9, 130e-9)), pytest.approx((190e-9, 270e-9))]
    # the second level starts half a period into its hold, away from the edges
    assert control.split() == ["0", "0.40000", "149.9000n", "0.40000", "150.0000n", "0.60000"]


def test_schedule_rejects_counting_the_whole_hold():
    with pytest.raises(pump.PumpError):
        pump.offset_schedule([0.6], hold=4, counted=4)
    with pytest.raises(pump.PumpError):
        pump.offset_schedule([], hold=6, counted=4)


@pytest.mark.parametrize("gain", [1.0, 1.41, 2.0])
def test_pulsed_gain_of_a_known_charge_line(gain):
    skews = np.array([-45e-12, -25e-12])
    charges = 0.7e-15 + gain * 15e-6 * skews
    assert pump.pulsed_gain(skews, charges, 15e-6) == pytest.approx(gain, rel=1e-9)


def test_pulsed_gain_with_a_swapped_sign_fails():
    skews = np.array([-45e-12, -25e-12])
    with pytest.raises(pump.PumpError, match="outside"):
        pump.pulsed_gain(skews, -1.3 * 15e-6 * skews, 15e-6)


@pytest.mark.parametrize("skews, charges, current", [
    ([-30e-12], [0.1e-15], 15e-6),
    ([-30e-12, -20e-12], [0.1e-15], 15e-6),
    ([-30e-12, -30e-12], [0.1e-15, 0.2e-15], 15e-6),
    ([-30e-12, float("nan")], [0.1e-15, 0.2e-15], 15e-6),
    ([-30e-12, -20e-12], [0.1e-15, 0.3e-15], 0.0),
])
def test_pulsed_gain_of_garbled_input_fails(skews, charges, current):
    with pytest.raises(pump.PumpError):
        pump.pulsed_gain(skews, charges, current)


def test_zero_charge_skew_of_a_known_line():
    skews = np.array([-70e-12, -52e-12])
    charges = 1.3 * 12e-6 * (skews + 58e-12)
    assert pump.zero_charge_skew(skews, charges) == pytest.approx(-58e-12, abs=1e-16)


def test_zero_charge_skew_of_a_falling_line_fails():
    skews = np.array([-70e-12, -52e-12])
    with pytest.raises(pump.PumpError, match="does not rise"):
        pump.zero_charge_skew(skews, -1.3 * 12e-6 * (skews + 58e-12))
    with pytest.raises(pump.PumpError):
        pump.zero_charge_skew(skews[:1], [0.0])


class Supply:
    vdd = 1.2


def pwl_crossings(text, level):
    values = text.split()
    times = np.array([float(word[:-1]) * 1e-9 for word in values[0::2]])
    levels = np.array([float(word) for word in values[1::2]])
    return measure.edges(times, levels, level, "rise")


def test_squared_feedback_moves_by_each_skew():
    rising, _, _ = pump.offset_schedule([0.6, 0.6], hold=4, counted=2)
    text = pump.feedback(Supply, rising, [-30e-12, 20e-12], 200e-9, hold=4)
    line = next(line for line in text.splitlines() if line.startswith("Vfb"))
    crossings = pwl_crossings(line[line.index("(") + 1:line.rindex(")")], 0.6)
    expected = np.array(rising) + np.where((np.arange(len(rising)) + 1) // 4 >= 1, 20e-12, -30e-12)
    assert crossings == pytest.approx(expected, abs=1e-15)


def test_divider_feedback_leads_by_minus_the_skew():
    rising, _, _ = pump.offset_schedule([0.6, 0.6], hold=4, counted=2)
    text = pump.feedback(Supply, rising, [-30e-12, 20e-12], 200e-9, edge=150e-12, delay=160e-12, hold=4)
    lead = next(line for line in text.splitlines() if line.startswith("Vlead"))
    # fb moves from 30 ps early to 20 ps late a quarter period before the fourth edge, the second level's first
    assert lead.split()[3:] == ["PWL(0", "30.0000", "75.0000n", "30.0000", "75.1000n", "-20.0000)"]
    source = next(line for line in text.splitlines() if line.startswith("Bdivider"))
    assert "(time - 2.016000e-08)" in source
    width = float(source.split("/")[-1].rstrip(")"))
    assert width == pytest.approx(2 * np.pi / 20e-9 * 150e-12 / np.log(9), rel=1e-6)


@pytest.mark.parametrize("edge", [0.0, -1e-12, float("nan")])
def test_divider_feedback_without_a_usable_edge_fails(edge):
    with pytest.raises(pump.PumpError):
        pump.feedback(Supply, [20e-9], [0.0], 40e-9, edge=edge)


def test_clock_edges_cross_mid_supply_on_time():
    text = pump.clock_pwl([20e-9, 40e-9], 1.2, 60e-9, period=20e-9, edge=300e-12)
    values = text.split()
    times = np.array([float(word[:-1]) * 1e-9 for word in values[0::2]])
    levels = np.array([float(word) for word in values[1::2]])
    rises = measure.edges(times, levels, 0.6, "rise")
    falls = measure.edges(times, levels, 0.6, "fall")
    assert rises == pytest.approx([20e-9, 40e-9], abs=1e-15)
    assert falls == pytest.approx([30e-9, 50e-9], abs=1e-15)


def test_charge_of_a_known_pulse():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where((time >= 5e-9) & (time < 5.2e-9), 18e-6, 0.0)
    assert pump.charge(time, current, 0, 20e-9) == pytest.approx(18e-6 * 200e-12, rel=0.06)
    assert pump.charge(time, -current, 0, 20e-9) == pytest.approx(-18e-6 * 200e-12, rel=0.06)
    assert pump.charge(time, np.full_like(time, 1e-6), 2e-9, 12e-9) == pytest.approx(1e-14, rel=1e-9)


def test_charge_outside_the_record_fails():
    time = np.linspace(0, 20e-9, 11)
    with pytest.raises(measure.MeasureError):
        pump.charge(time, np.zeros_like(time), 0, 30e-9)
    with pytest.raises(measure.MeasureError):
        pump.charge(time, np.zeros(5), 0, 10e-9)


def test_pulse_widths_of_up_and_dn():
    time = np.linspace(0, 100e-9, 100001)
    wave = np.zeros_like(time)
    for start, width in ((10e-9, 175e-12), (30e-9, 205e-12), (50e-9, 190e-12)):
        wave[(time >= start) & (time < start + width)] = 1.2
    widths = pump.pulse_widths(time, wave, 0.6, 20e-9, 60e-9)
    assert widths == pytest.approx([205e-12, 190e-12], abs=2e-12)


def admittance(freqs, r, c1, c2, g):
    s = 2j * np.pi * freqs
    return g + s * c2 + s * c1 / (1 + s * r * c1)


@pytest.mark.parametrize("r, c1, c2", [(19e3, 50e-12, 3e-12), (38e3, 25e-12, 6e-12)])
def test_filter_fit_recovers_known_values(r, c1, c2):
    freqs = np.geomspace(1e4, 1e8, 81)
    found = pump.fit_filter(freqs, 1 / admittance(freqs, r, c1, c2, 1e-7))
    assert found["r"] == pytest.approx(r, rel=1e-3)
    assert found["c1"] == pytest.approx(c1, rel=1e-3)
    assert found["c2"] == pytest.approx(c2, rel=1e-3)
    assert found["g"] == pytest.approx(1e-7, rel=0.05)


def test_filter_fit_fails_on_garbled_input():
    freqs = np.geomspace(1e4, 1e8, 41)
    impedance = 1 / admittance(freqs, 19e3, 50e-12, 3e-12, 0)
    impedance[7] = np.nan
    with pytest.raises(pump.PumpError):
        pump.fit_filter(freqs, impedance)
    with pytest.raises(pump.PumpError):
        pump.fit_filter(freqs[:4], impedance[:4])


def test_window_thresholds_with_hysteresis():
    time = np.linspace(0, 2e-6, 20001)
    control = np.where(time < 1e-6, 0.3 + 0.6 * time / 1e-6, 0.9 - 0.6 * (time - 1e-6) / 1e-6)
    high = np.where(time < 1e-6, control > 0.75, control > 0.735) * 1.2
    on, off = pump.thresholds(time, control, high, 0.6)
    assert on == pytest.approx(0.75, abs=1e-3)
    assert off == pytest.approx(0.735, abs=1e-3)


def test_window_without_a_switch_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(pump.PumpError):
        pump.thresholds(time, time, np.zeros_like(time), 0.6)


# Charge table against skew

def rows(skews, charges):
    return [{"skew": skew, "charge": charge} for skew, charge in zip(skews, charges)]


def test_skew_table_sorts_and_keeps_a_rising_table():
    table = pump.skew_table(rows([20e-12, -40e-12, 0.0], [0.9e-15, -0.5e-15, 0.3e-15]))
    assert table == [(-40e-12, -0.5e-15), (0.0, 0.3e-15), (20e-12, 0.9e-15)]


@pytest.mark.parametrize("skews, charges, message", [
    ([-40e-12, 0.0, 20e-12], [0.5e-15, 0.3e-15, 0.9e-15], "does not rise"),
    ([-40e-12, 0.0, 20e-12], [0.9e-15, 0.3e-15, -0.5e-15], "does not rise"),
    ([-40e-12, -20e-12, -5e-12], [-0.5e-15, 0.1e-15, 0.3e-15], "span zero"),
    ([5e-12, 20e-12], [0.1e-15, 0.3e-15], "span zero"),
    ([-40e-12, -40e-12, 20e-12], [-0.5e-15, -0.4e-15, 0.3e-15], "share one skew"),
    ([-40e-12], [-0.5e-15], "two or more"),
    ([-40e-12, float("nan"), 20e-12], [-0.5e-15, 0.0, 0.3e-15], "not usable"),
])
def test_garbled_or_reversed_skew_table_fails(skews, charges, message):
    with pytest.raises(pump.PumpError, match=message):
        pump.skew_table(rows(skews, charges))


def test_table_charge_goes_on_with_the_dc_current_of_the_longer_pulse():
    table = [(-40e-12, -0.5e-15), (0.0, 0.3e-15), (20e-12, 0.9e-15)]
    assert pump.table_charge(table, 10e-12, 18e-6, 12e-6) == pytest.approx(0.6e-15)
    assert pump.table_charge(table, -20e-12, 18e-6, 12e-6) == pytest.approx(-0.1e-15)
    # up current above the table, down current below, not the other way round
    assert pump.table_charge(table, 120e-12, 18e-6, 12e-6) == pytest.approx(0.9e-15 + 18e-6 * 100e-12)
    assert pump.table_charge(table, -140e-12, 18e-6, 12e-6) == pytest.approx(-0.5e-15 - 12e-6 * 100e-12)


def test_table_crossing_of_a_known_table():
    table = [(-40e-12, -0.5e-15), (0.0, 0.3e-15), (20e-12, 0.9e-15)]
    assert pump.table_crossing(table) == pytest.approx(-15e-12, abs=1e-18)
    with pytest.raises(pump.PumpError):
        pump.table_crossing([(-40e-12, 0.1e-15), (20e-12, 0.9e-15)])


def test_two_cycle_levels_count_an_edge_after_their_own_skew_change():
    rising, _, windows = pump.offset_schedule([0.6] * 3, hold=2, counted=1)
    text = pump.feedback(Supply, rising, [-50e-12, 10e-12, 90e-12], 140e-9, edge=130e-12, hold=2)
    lead = next(line for line in text.splitlines() if line.startswith("Vlead"))
    values = lead[lead.index("(") + 1:lead.rindex(")")].split()
    changes = [float(word[:-1]) * 1e-9 for word in values[2::2][1::2]]
    edges = np.array(rising)
    for index, (start, end) in enumerate(windows):
        counted = edges[(edges > start) & (edges < end)]
        assert counted.size == 1
        if index:
            assert counted[0] > changes[index - 1] + 20e-9 - 1e-12
        if index < len(changes):
            assert counted[0] < changes[index]


def test_one_cycle_levels_count_the_first_edge_after_their_own_skew_change():
    print("one-cycle skew levels on an unstepped schedule")
    rising, control, windows = pump.offset_schedule([0.6] * 4, hold=1, counted=1, stepped=False)
    text = pump.feedback(Supply, rising, [-50e-12, 10e-12, 90e-12, 30e-12], 100e-9, edge=130e-12, hold=1)
    lead = next(line for line in text.splitlines() if line.startswith("Vlead"))
    values = lead[lead.index("(") + 1:lead.rindex(")")].split()
    changes = [float(word[:-1]) * 1e-9 for word in values[2::2][1::2]]
    assert set(control.split()[1::2]) == {"0.60000"}
    edges = np.array(rising)

    # the first level holds no edge, so it can only settle
    assert edges[(edges > windows[0][0]) & (edges < windows[0][1])].size == 0
    for index, (start, end) in enumerate(windows[1:], 1):
        counted = edges[(edges > start) & (edges < end)]
        assert counted.size == 1
        assert changes[index - 1] < counted[0] < changes[index - 1] + 20e-9
        if index < len(changes):
            assert counted[0] < changes[index]


def test_unstepped_schedule_needs_one_level_and_stepped_one_more_cycle():
    print("schedule guards")
    with pytest.raises(pump.PumpError):
        pump.offset_schedule([0.5, 0.6], hold=1, counted=1, stepped=False)
    with pytest.raises(pump.PumpError):
        pump.offset_schedule([0.6, 0.6], hold=1, counted=1)
    with pytest.raises(pump.PumpError):
        pump.offset_schedule([0.6, 0.6], hold=1, counted=2, stepped=False)


def test_one_cycle_skews_without_a_settling_level_fail():
    print("one-cycle skews with no settling level")
    with pytest.raises(pump.PumpError):
        pump.skew_charges(Supply, 0.6, [-10e-12, 10e-12], hold=1, counted=1, settle=0)
