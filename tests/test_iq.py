"""Tests of the quadrature bench measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from hopquad import iq
from hopquad.measure import MeasureError, edges

PERIOD = 2e-9
STOP = 20e-9
HIGH = 1.2


def grid(step=5e-12, seed=3):
    """Uneven time points, as ngspice's step control leaves them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.4, int(2 * STOP / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= STOP]


def clock(t, degrees, duty=0.5, period=PERIOD, rise=60e-12):
    """Trapezoidal clock whose rising edge starts at the given phase."""
    phase = (t - 1e-9 - degrees / 360 * period) % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - duty * period) / rise, 0, 1)
    return HIGH * (up - down)


def outputs(t, q_rise=90.0, q_fall=None, i_shift=0.0):
    """out_i, out_ib, out_q, out_qb with Q rising at q_rise degrees after I."""
    q_fall = q_rise if q_fall is None else q_fall
    i = clock(t, i_shift)
    ib = clock(t, i_shift + 180)
    duty = 0.5 + (q_fall - q_rise) / 360
    q = clock(t, i_shift + q_rise, duty)
    qb = HIGH - q
    return i, ib, q, qb


def error(t, waves, start=4e-9, stop=STOP - 1e-9):
    return iq.differential_error(t, *waves, start, stop)


# differential figure

def test_exact_quadrature_reads_zero():
    t = grid()
    assert error(t, outputs(t)) == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("skew", [2.0, 3.0, -1.5, -4.0])
def test_known_skew_reads_its_value_and_sign(skew):
    t = grid()
    assert error(t, outputs(t, 90.0 + skew)) == pytest.approx(skew, abs=0.03)


def test_q_lagging_reads_positive_and_q_leading_negative():
    t = grid()
    assert error(t, outputs(t, 93.0)) > 2.9
    assert error(t, outputs(t, 87.0)) < -2.9


def test_swapped_i_and_q_reads_half_a_cycle():
    t = grid()
    i, ib, q, qb = outputs(t)
    assert abs(iq.differential_error(t, q, qb, i, ib, 4e-9, STOP - 1e-9)) == pytest.approx(180.0, abs=0.05)


def test_rising_and_falling_delays_are_averaged():
    t = grid()
    assert error(t, outputs(t, 92.0, 90.0)) == pytest.approx(1.0, abs=0.03)


def test_common_delay_of_both_phases_cancels():
    t = grid()
    assert error(t, outputs(t, 92.5, i_shift=37.0)) == pytest.approx(2.5, abs=0.03)


def test_flat_q_fails():
    t = grid()
    i, ib, _, _ = outputs(t)
    with pytest.raises(MeasureError):
        iq.differential_error(t, i, ib, np.zeros_like(t), np.zeros_like(t), 4e-9, 19e-9)


def test_q_at_twice_the_rate_fails():
    t = grid()
    i, ib, _, _ = outputs(t)
    q = clock(t, 90.0, period=PERIOD / 2)
    with pytest.raises(MeasureError):
        iq.differential_error(t, i, ib, q, HIGH - q, 4e-9, 19e-9)


def test_span_shorter_than_two_cycles_fails():
    t = grid()
    with pytest.raises(MeasureError):
        error(t, outputs(t), 10e-9, 12.5e-9)


def test_unequal_lengths_fail():
    t = grid()
    i, ib, q, qb = outputs(t)
    with pytest.raises(MeasureError):
        iq.differential_error(t, i, ib[:-5], q, qb, 4e-9, 19e-9)


def test_missing_phase_in_record_fails():
    t = grid()
    i, ib, q, _ = outputs(t)
    waves = {"time": t, "v(out_i)": i, "v(out_ib)": ib, "v(out_q)": q}
    with pytest.raises(MeasureError):
        iq.phases(waves)


# serializer figure

def serializer(t, shifts=(0.0, 0.0, 0.0, 0.0), duties=(0.5, 0.5, 0.5, 0.5), rise=60e-12, rises=None):
    """out_i, out_q, out_ib and out_qb rising at 0, 90, 180 and 270 degrees plus their shifts."""
    rises = rises or (rise,) * 4
    return [clock(t, 90.0 * k + shift, duty, rise=edge)
            for k, (shift, duty, edge) in enumerate(zip(shifts, duties, rises))]


def figures(t, outputs, level=HIGH / 2, start=4e-9, stop=STOP - 1e-9):
    return iq.serializer_figures(t, outputs, level, start, stop)


def largest_rest(found):
    return max(abs(x) for x in found["rest_deg"])


def test_perfect_quadrature_reads_zero_at_the_serializer():
    t = grid()
    found = figures(t, serializer(t))
    assert found["spacings_deg"] == pytest.approx([90.0] * 4, abs=0.02)
    assert found["error_deg"] == pytest.approx(0.0, abs=0.02)
    assert found["alternating_deg"] == pytest.approx(0.0, abs=0.02)
    assert largest_rest(found) == pytest.approx(0.0, abs=0.02)
    assert found["duty_pct"] == pytest.approx([50.0] * 4, abs=0.05)


def test_duty_errors_with_even_rising_edges_read_zero_and_show_in_each_duty():
    t = grid()
    duties = (0.45, 0.55, 0.47, 0.53)
    found = figures(t, serializer(t, duties=duties))
    assert found["error_deg"] == pytest.approx(0.0, abs=0.02)
    assert largest_rest(found) == pytest.approx(0.0, abs=0.02)
    assert found["duty_pct"] == pytest.approx([100 * duty for duty in duties], abs=0.05)


def test_q_pair_duty_error_shows_in_the_differential_figure_only():
    # With 36 degree edges the differential crossings of Q move by half the
    # 18 degrees of extra high time, 9 degrees, while the rising edges stay put.
    t = grid()
    out_i, out_q, out_ib, out_qb = serializer(t, duties=(0.5, 0.55, 0.5, 0.55), rise=200e-12)
    found = figures(t, [out_i, out_q, out_ib, out_qb])
    assert found["error_deg"] == pytest.approx(0.0, abs=0.02)
    assert found["duty_pct"] == pytest.approx([50.0, 55.0, 50.0, 55.0], abs=0.05)
    assert iq.differential_error(t, out_i, out_ib, out_q, out_qb, 4e-9, STOP - 1e-9) == pytest.approx(
        9.0, abs=0.05)


@pytest.mark.parametrize("skew", [2.0, -1.5, 3.2])
def test_ck_duty_pattern_reads_its_value_in_the_alternating_term(skew):
    t = grid()
    found = figures(t, serializer(t, (0.0, skew, 0.0, skew)))
    assert found["spacings_deg"] == pytest.approx([90 + skew, 90 - skew, 90 + skew, 90 - skew], abs=0.03)
    assert found["error_deg"] == pytest.approx(skew, abs=0.03)
    assert found["alternating_deg"] == pytest.approx(skew, abs=0.03)
    assert largest_rest(found) == pytest.approx(0.0, abs=0.03)


@pytest.mark.parametrize("phase", [0, 1, 2, 3])
def test_one_phase_delayed_reads_its_delay_and_splits_evenly(phase):
    # A lone delay d changes two neighbouring spacings by +d and -d. The
    # alternating sum of that pair is 2d, so the alternating term takes d/2,
    # with the sign of the phase's slot, and the rest keeps d/2 in each spacing.
    t = grid()
    delay = 2.4
    shifts = [0.0] * 4
    shifts[phase] = delay
    found = figures(t, serializer(t, shifts))
    expected = np.zeros(4)
    expected[phase - 1] += delay
    expected[phase] -= delay
    assert found["errors_deg"] == pytest.approx(list(expected), abs=0.03)
    assert abs(found["error_deg"]) == pytest.approx(delay, abs=0.03)
    sign = 1 if phase % 2 else -1
    assert found["alternating_deg"] == pytest.approx(sign * delay / 2, abs=0.03)
    assert found["rest_deg"] == pytest.approx(list(expected - sign * delay / 2 * np.array([1, -1, 1, -1])),
                                              abs=0.03)
    assert largest_rest(found) == pytest.approx(delay / 2, abs=0.03)


def test_one_phase_and_ck_duty_add_in_their_own_terms():
    t = grid()
    found = figures(t, serializer(t, (0.0, 1.0, 0.0, 1.0 + 2.0)))
    assert found["alternating_deg"] == pytest.approx(1.0 + 1.0, abs=0.03)
    assert largest_rest(found) == pytest.approx(1.0, abs=0.03)
    assert found["error_deg"] == pytest.approx(3.0, abs=0.03)


def test_q_leading_reads_negative_and_lagging_positive():
    t = grid()
    assert figures(t, serializer(t, (0.0, -3.0, 0.0, -3.0)))["error_deg"] == pytest.approx(-3.0, abs=0.03)
    assert figures(t, serializer(t, (0.0, 3.0, 0.0, 3.0)))["error_deg"] == pytest.approx(3.0, abs=0.03)


def test_q_and_qb_swapped_fail_as_out_of_order():
    t = grid()
    out_i, out_q, out_ib, out_qb = serializer(t)
    with pytest.raises(MeasureError, match="out of the order"):
        figures(t, [out_i, out_qb, out_ib, out_q])


def test_i_and_q_swapped_fail_as_out_of_order():
    t = grid()
    out_i, out_q, out_ib, out_qb = serializer(t)
    with pytest.raises(MeasureError, match="out of the order"):
        figures(t, [out_q, out_i, out_qb, out_ib])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_spacing_keeps_its_sign_in_either_order(sign):
    t = grid()
    found = figures(t, serializer(t, tuple(sign * x for x in (0.0, 1.0, 0.4, -2.0))))
    assert found["errors_deg"] == pytest.approx([sign * x for x in (1.0, -0.6, -2.4, 2.0)], abs=0.03)
    assert found["error_deg"] == pytest.approx(sign * -2.4, abs=0.03)


def test_edges_are_taken_at_the_threshold():
    # out_q rises in 200 ps against 60 ps, so its crossing of level L moves by
    # 140 ps * L / HIGH, 12.6 degrees at mid-supply, 10.08 at 0.4 and 15.12 at 0.6.
    t = grid()
    outputs = serializer(t, rises=(60e-12, 200e-12, 60e-12, 60e-12))
    assert figures(t, outputs, HIGH / 2)["errors_deg"][0] == pytest.approx(12.6, abs=0.05)
    low = figures(t, outputs, 0.4 * HIGH)["errors_deg"][0]
    high = figures(t, outputs, 0.6 * HIGH)["errors_deg"][0]
    assert low == pytest.approx(10.08, abs=0.05)
    assert high == pytest.approx(15.12, abs=0.05)


def test_spacings_of_a_flat_output_fail():
    t = grid()
    outputs = serializer(t)
    outputs[2] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="v\\(out_ib\\)"):
        figures(t, outputs)


def test_spacings_over_fewer_than_two_cycles_fail():
    t = grid()
    with pytest.raises(MeasureError, match="need 2"):
        figures(t, serializer(t), start=10e-9, stop=12.5e-9)


def test_spacings_of_three_outputs_fail():
    t = grid()
    with pytest.raises(MeasureError):
        figures(t, serializer(t)[:3])


def test_split_of_the_wrong_number_of_errors_fails():
    with pytest.raises(MeasureError):
        iq.split_errors([1.0, -1.0, 1.0])


# serializer threshold

def threshold_record(level=0.6037, ripple=0.0):
    t = np.linspace(0.0, 30e-9, 301)
    return {"time": t, "v(threshold)": level + ripple * np.sin(2 * np.pi * t / 5e-9)}


def test_threshold_reads_the_probe_level():
    assert iq.threshold(threshold_record(), 1.2, 5e-9, 25e-9) == pytest.approx(0.6037, abs=1e-6)


@pytest.mark.parametrize("record", [threshold_record(ripple=2e-3), threshold_record(level=0.2),
                                    {"time": np.linspace(0, 30e-9, 301)}])
def test_threshold_that_moves_is_far_off_or_missing_fails(record):
    with pytest.raises(MeasureError):
        iq.threshold(record, 1.2, 5e-9, 25e-9)


# worst of the three N

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert iq.worst([-2.5, 1.0, 0.2]) == 2.5
    assert iq.worst([0.2, 1.0, -2.5]) == 2.5
    assert iq.worst([1.5, -0.5]) == 1.5
    assert iq.worst([-0.5, 1.5]) == 1.5


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        iq.worst([])


# duty and frequency

@pytest.mark.parametrize("duty", [0.4, 0.5, 0.53])
def test_duty_of_a_known_clock(duty):
    t = grid()
    v = clock(t, 0.0, duty, period=1e-9, rise=40e-12)
    assert iq.duty_pct(t, v, HIGH / 2, 3e-9, 19e-9) == pytest.approx(100 * duty, abs=0.05)


def test_duty_of_a_flat_line_fails():
    t = grid()
    with pytest.raises(MeasureError):
        iq.duty_pct(t, np.full_like(t, HIGH), HIGH / 2, 3e-9, 19e-9)


def test_frequency_of_a_known_clock():
    t = grid()
    v = clock(t, 0.0, period=1 / 900e6, rise=40e-12)
    assert iq.frequency(t, v, HIGH / 2, 5e-9, 19e-9, 6) == pytest.approx(900e6, rel=1e-3)


def test_frequency_counts_the_last_periods_of_the_span():
    t = grid()
    slow = clock(t, 0.0, period=1 / 500e6, rise=40e-12)
    fast = clock(t, 0.0, period=1 / 1000e6, rise=40e-12)
    v = np.where(t < 10e-9, slow, fast)
    assert iq.frequency(t, v, HIGH / 2, 2e-9, 19e-9, 4) == pytest.approx(1000e6, rel=1e-3)
    assert iq.frequency(t, v, HIGH / 2, 2e-9, 9.5e-9, 2) == pytest.approx(500e6, rel=1e-3)


def test_frequency_of_a_small_swing_fails_as_stopped():
    t = grid()
    v = 0.6 + 0.1 * np.sin(2 * np.pi * 900e6 * t)
    with pytest.raises(MeasureError, match="stopped"):
        iq.frequency(t, v, HIGH / 2, 5e-9, 19e-9, 4)


def test_frequency_of_a_flat_line_fails_as_stopped():
    t = grid()
    with pytest.raises(MeasureError, match="stopped"):
        iq.frequency(t, np.full_like(t, 0.0), HIGH / 2, 5e-9, 19e-9, 4)


def test_too_few_periods_fail_rather_than_read_zero():
    t = grid()
    v = clock(t, 0.0, period=1 / 540e6, rise=40e-12)
    with pytest.raises(MeasureError, match="need 5"):
        iq.frequency(t, v, HIGH / 2, 14e-9, 19e-9, 4)


def test_periods_must_be_whole():
    t = grid()
    v = clock(t, 0.0, period=1 / 900e6, rise=40e-12)
    for periods in (0, 2.5):
        with pytest.raises(MeasureError):
            iq.frequency(t, v, HIGH / 2, 5e-9, 19e-9, periods)


# probe window

def probe_record(freq, phase=0.0, swing=HIGH, step=40e-12, seed=5):
    rng = np.random.default_rng(seed)
    stop = iq.probe_stop()
    steps = step * rng.uniform(0.5, 1.0, int(4 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < stop], stop)
    v = clock(t, phase, period=1 / freq, rise=60e-12) * swing / HIGH
    return {"time": t, "v(ck)": v, "v(xring.a)": v, "v(xring.ab)": HIGH - v}


@pytest.mark.parametrize("phase", [0.0, 97.0, 211.0, 333.0])
@pytest.mark.parametrize("freq", [iq.SLOWEST, 540e6, 1150e6])
def test_probe_reads_a_slow_ring_at_any_phase(freq, phase):
    [f] = iq.probe_frequencies([probe_record(freq, phase)], [(0, 0.57, 16)], HIGH)
    assert f == pytest.approx(freq, rel=2e-3)


def test_probe_window_is_sized_in_periods_of_the_slowest_ring():
    assert (iq.probe_stop() - iq.PROBE_SETTLE) * iq.SLOWEST >= iq.PROBE_PERIODS + 1


def test_probe_with_no_frequency_fails_the_sample_with_its_reason():
    records = [probe_record(900e6), probe_record(900e6, swing=0.2), probe_record(900e6)]
    points = [(2, 0.57, 16), (3, 0.57, 16), (4, 0.57, 16)]
    with pytest.raises(iq.BenchError, match=r"band 3 at 0\.570 V gives no frequency: .*stopped"):
        iq.probe_frequencies(records, points, HIGH)


def test_probe_of_a_ring_slower_than_the_window_fails_with_its_reason():
    with pytest.raises(iq.BenchError, match="rising edges"):
        iq.probe_frequencies([probe_record(0.6 * iq.SLOWEST)], [(0, 0.57, 16)], HIGH)


def test_probe_records_and_points_must_pair():
    with pytest.raises(iq.BenchError):
        iq.probe_frequencies([probe_record(900e6)], [(0, 0.57, 16), (1, 0.57, 16)], HIGH)


# records

def write_table(path, rows, names=("time", "v(ck)")):
    lines = [" ".join(names)] + [" ".join(str(x) for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_record_reads_a_whole_run(tmp_path):
    path = write_table(tmp_path / "bands_0.txt", [(k * 1e-9, 0.1 * k) for k in range(11)])
    waves = iq.record(path, ["v(ck)"], 10e-9, 20e-12)
    assert waves["v(ck)"][-1] == pytest.approx(1.0)


def test_garbled_record_fails(tmp_path):
    rows = [(k * 1e-9, 0.1 * k) for k in range(11)]
    rows[4] = (4e-9, "0.4e")
    path = write_table(tmp_path / "bands_0.txt", rows)
    with pytest.raises(MeasureError, match="not a number"):
        iq.record(path, ["v(ck)"], 10e-9, 20e-12)


def test_record_short_of_its_stop_fails(tmp_path):
    path = write_table(tmp_path / "bands_0.txt", [(k * 1e-9, 0.1 * k) for k in range(8)])
    with pytest.raises(MeasureError, match="short"):
        iq.record(path, ["v(ck)"], 10e-9, 20e-12)


def test_record_without_a_saved_vector_fails(tmp_path):
    path = write_table(tmp_path / "quadrature_0.txt", [(k * 1e-9, 0.1 * k) for k in range(11)])
    with pytest.raises(MeasureError, match="v\\(ckb\\)"):
        iq.record(path, ["v(ck)", "v(ckb)"], 10e-9, 20e-12)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        iq.record(tmp_path / "bands_0.txt", ["v(ck)"], 10e-9, 20e-12)


# measured runs

def measured_record(n, skew, duty=0.5, scale=1.0):
    f = n * iq.F_REF * scale
    _, stop = iq.measure_span(n)
    t = np.arange(0.0, stop + 10e-12, 10e-12)
    i = clock(t, 0.0, period=2 / f, rise=40e-12)
    q = clock(t, 90.0 + skew, period=2 / f, rise=40e-12)
    ck = clock(t, 0.0, duty, period=1 / f, rise=30e-12)
    return {"time": t, "v(ck)": ck, "v(ckb)": HIGH - ck, "v(out_i)": i, "v(out_ib)": HIGH - i,
            "v(out_q)": q, "v(out_qb)": HIGH - q, "v(threshold)": np.full_like(t, 0.5 * HIGH),
            "v(xring.a)": ck, "v(xring.ab)": HIGH - ck}


@pytest.mark.parametrize("n", iq.DIVIDES)
@pytest.mark.parametrize("scale", [1 - iq.FREQUENCY_TOLERANCE, 1.0, 1 + iq.FREQUENCY_TOLERANCE])
def test_measured_run_reads_its_figures_across_the_tolerance(n, scale):
    found = iq.measure_point(measured_record(n, 2.0, 0.47, scale), (3, 0.6, n), HIGH)
    assert found["ck_mhz"] == pytest.approx(n * 50 * scale, rel=1e-3)
    assert found["duty_ck_pct"] == pytest.approx(47.0, abs=0.1)
    assert found["duty_ckb_pct"] == pytest.approx(53.0, abs=0.1)
    assert found["error_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["alternating_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["diff_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["threshold_v"] == pytest.approx(0.5 * HIGH)


def test_measured_run_keeps_the_sign_of_a_leading_q():
    found = iq.measure_point(measured_record(18, -3.0), (3, 0.6, 18), HIGH)
    assert found["error_deg"] == pytest.approx(-3.0, abs=0.05)
    assert found["diff_deg"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize("name", ["v(out_qb)", "v(threshold)", "v(ck)"])
def test_measured_run_without_a_wave_fails(name):
    waves = measured_record(18, 1.0)
    del waves[name]
    with pytest.raises((MeasureError, KeyError)):
        iq.measure_point(waves, (3, 0.6, 18), HIGH)


def test_measured_run_with_an_output_that_stops_fails():
    waves = measured_record(18, 1.0)
    t = waves["time"]
    waves["v(out_q)"] = np.where(t < 22e-9, waves["v(out_q)"], 0.0)
    with pytest.raises(MeasureError, match="v\\(out_q\\)"):
        iq.measure_point(waves, (3, 0.6, 18), HIGH)


def test_garbled_measured_record_fails(tmp_path):
    waves = measured_record(18, 1.0)
    names = ["time"] + iq.WAVES
    rows = [[waves[name][k] for name in names] for k in range(0, waves["time"].size, 50)]
    rows[7][3] = "1.2.0"
    path = write_table(tmp_path / "quadrature_0.txt", rows, names)
    with pytest.raises(MeasureError, match="not a number"):
        iq.record(path, iq.WAVES, waves["time"][-1], 20e-12)


def test_measured_run_holds_its_whole_i_cycles():
    for n in iq.DIVIDES:
        start, stop = iq.measure_span(n)
        slowest = n * iq.F_REF * (1 - iq.FREQUENCY_TOLERANCE)
        assert (stop - start) * slowest / 2 >= n // 2 + 1
        assert iq.measured_cycles(n) == n // 2


# band and control set-up

def test_bands_nearest_each_target_in_log_frequency():
    freqs = [700e6, 760e6, 830e6, 905e6, 985e6, 1075e6, 1170e6, 0.0]
    assert iq.pick_bands(freqs, [800e6, 900e6, 1000e6]) == [2, 3, 4]


def test_no_band_running_fails():
    with pytest.raises(iq.BenchError):
        iq.pick_bands([0.0] * 8, [900e6])


def test_interpolation_hits_a_log_linear_curve():
    def curve(v):
        return 850e6 * np.exp(0.5 * (v - 0.6))
    volts = (0.55, 0.65)
    assert iq.interpolate(volts, [curve(v) for v in volts], 900e6) == pytest.approx(
        0.6 + np.log(900 / 850) / 0.5, abs=1e-9)


def test_interpolation_takes_the_points_in_either_order():
    assert iq.interpolate((0.65, 0.55), (950e6, 900e6), 925e6) == pytest.approx(
        iq.interpolate((0.55, 0.65), (900e6, 950e6), 925e6), abs=1e-12)


def test_second_point_moves_toward_the_target_and_stays_in_range():
    assert iq.second_point(1.2, 900e6, 950e6) == pytest.approx(0.6 + np.log(950 / 900) / 0.52)
    assert iq.second_point(1.2, 900e6, 901e6) == pytest.approx(0.66)
    assert iq.second_point(1.2, 900e6, 899e6) == pytest.approx(0.54)
    assert iq.second_point(1.2, 900e6, 2000e6) == pytest.approx(0.95)
    assert iq.second_point(1.2, 900e6, 400e6) == pytest.approx(0.25)


def test_interpolation_of_a_band_that_does_not_tune_fails():
    with pytest.raises(iq.BenchError):
        iq.interpolate((0.55, 0.65), (900e6, 890e6), 900e6)


def test_mismatch_header_switches_models_and_seeds():
    text = iq.mismatch_header("ss", 7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".option seed=7" in text
    assert text.index(".option seed=7") < text.index(".temp")
    assert "res_wcs" in text


# decks

class FakeSetup:
    vdd = 1.2

    def includes(self, header=None):
        return f".include {header or 'header.spice'}"


def test_deck_runs_each_point_from_its_own_operating_point_in_order():
    runs = [(0, 0.25, 16, 20e-9), (6, 0.6, 18, 21e-9), (5, 0.95, 20, 22e-9)]
    text = iq.deck(FakeSetup(), runs, 40e-12, "bands", ["v(ck)"]).splitlines()
    trans = [k for k, line in enumerate(text) if line.startswith("tran ")]
    assert len(trans) == 3
    for index, ((band, volts, n, stop), at) in enumerate(zip(runs, trans)):
        alters = {line.split()[1]: float(line.split()[-1]) for line in text[at - 6:at]}
        assert alters["vcontrol"] == pytest.approx(volts)
        assert alters["vband2"] == pytest.approx(1.2 * (band >> 2 & 1))
        assert alters["vband1"] == pytest.approx(1.2 * (band >> 1 & 1))
        assert alters["vband0"] == pytest.approx(1.2 * (band & 1))
        assert (alters["vnsel1"], alters["vnsel0"]) == pytest.approx(tuple(1.2 * b for b in iq.NSEL[n]))
        assert text[at] == f"tran 40.0p {stop * 1e9:.4f}n 0 40.0p"
        assert text[at + 1] == f"wrdata bands_{index}.txt v(ck)"


def test_deck_kicks_the_ring_and_holds_the_dividers_in_reset_at_the_start():
    text = iq.deck(FakeSetup(), [(3, 0.6, 18, 20e-9)], 20e-12, "quadrature", iq.WAVES)
    assert ".ic v(xring.a)=1.20000 v(xring.ab)=0.60000" in text
    assert (".param control=0.60000 band2=0.00000 band1=1.20000 band0=1.20000 nsel1=0.00000 "
            "nsel0=1.20000 release=1.0000n ramp=1.1000n") in text.splitlines()
    assert f".include {iq.CHAIN}" in text.splitlines()
    chain = iq.CHAIN.read_text().splitlines()
    assert "Vrstb rstb 0 PWL(0 0 {release} 0 {ramp} {vdd})" in chain
    assert "xring iin ib_ring band2 band1 band0 0 ck ckb vdd 0 ring" in chain


def test_chain_sets_every_source_that_the_deck_alters():
    chain = iq.CHAIN.read_text()
    for key in iq.SOURCES:
        assert f"V{key} {key} 0 {{{key}}}" in chain or f"V{key} v{key} 0 {{{key}}}" in chain
    assert set(iq.SOURCES) == set(iq.levels((0, 0.6, 16), 1.2))


def test_threshold_probe_is_the_chain_s_last_device():
    devices = [line.split()[0].lower() for line in iq.CHAIN.read_text().splitlines()
               if line.strip() and not line.startswith("*")]
    assert devices[-1] == "xthreshold"
    assert devices.index("xbias") == 0 and devices.index("vthreshold_supply") == len(devices) - 2
    assert "xthreshold threshold threshold threshold_vdd 0 sg13g2_inv_8" in iq.CHAIN.read_text()


def test_deck_without_its_chain_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(iq, "CHAIN", tmp_path / "iq.sp")
    with pytest.raises(iq.BenchError):
        iq.deck(FakeSetup(), [(3, 0.6, 18, 20e-9)], 20e-12, "quadrature", iq.WAVES)


def test_deck_without_points_fails():
    with pytest.raises(ValueError):
        iq.deck(FakeSetup(), [], 20e-12, "bands", ["v(ck)"])


@pytest.mark.parametrize("point", [(8, 0.6, 16), (-1, 0.6, 16), (3, 0.6, 17)])
def test_levels_refuse_a_bad_band_or_divide(point):
    with pytest.raises(ValueError):
        iq.levels(point, 1.2)


# start points from the lock-point table

CASES = Path(__file__).parent / "cases" / "iq"


def test_table_gives_each_corner_its_own_points_in_n_order():
    assert iq.read_points(CASES / "points_good.txt", "tt", 1.2, 27) == [(2, 0.665, 16), (4, 0.55, 18),
                                                                      (5, 0.555, 20)]
    assert iq.read_points(CASES / "points_good.txt", "ss", 1.14, 125) == [(3, 0.6, 16), (5, 0.58, 18),
                                                                        (6, 0.61, 20)]


def test_table_without_the_corner_or_its_supply_gives_none():
    assert iq.read_points(CASES / "points_good.txt", "ff", 1.26, -40) is None
    assert iq.read_points(CASES / "points_good.txt", "tt", 1.14, 27) is None
    assert iq.read_points(CASES / "points_good.txt", "tt", 1.2, 125) is None


@pytest.mark.parametrize("name", ["points_garbled.txt", "points_missing_n.txt", "no_such_file.txt"])
def test_table_that_does_not_read_fails(name):
    with pytest.raises(iq.BenchError):
        iq.read_points(CASES / name, "tt", 1.2, 27)


def test_moved_point_goes_up_for_a_slow_ring_and_down_for_a_fast_one():
    slow = iq.moved_point((4, 0.55, 18), 900e6 / 1.02, 1.2, kf=0.5)
    fast = iq.moved_point((4, 0.55, 18), 900e6 * 1.02, 1.2, kf=0.5)
    assert slow[1] == pytest.approx(0.55 + math.log(1.02) / 0.5, abs=1e-9)
    assert fast[1] == pytest.approx(0.55 - math.log(1.02) / 0.5, abs=1e-9)
    assert slow[0] == fast[0] == 4 and slow[2] == 18


def test_moved_point_outside_the_control_range_fails():
    with pytest.raises(iq.BenchError):
        iq.moved_point((4, 0.90, 18), 900e6 / 1.10, 1.2, kf=0.5)
    with pytest.raises(iq.BenchError):
        iq.moved_point((4, 0.55, 18), 0.0, 1.2)


class _Ring:
    """Measured runs of a ring whose ck follows vctrl at 0.5/V from a fixed offset."""

    def __init__(self, offset):
        self.offset, self.calls = offset, []

    def simulate(self, setup, runs, step, name, saves):
        self.calls.append((name, [(band, volts, n) for band, volts, n, _ in runs]))
        return [(band, volts, n) for band, volts, n, _ in runs], 1.0

    def measure_point(self, waves, point, vdd):
        band, volts, n = waves
        f = n * iq.F_REF * (1 + self.offset[n]) * math.exp(0.5 * (volts - 0.6))
        return {"ck_mhz": f / 1e6, "quad_skew_deg": 0.0}


def _measured(monkeypatch, offset, points):
    ring = _Ring(offset)
    monkeypatch.setattr(iq, "simulate", ring.simulate)
    monkeypatch.setattr(iq, "measure_point", ring.measure_point)

    class Setup:
        vdd = 1.2
    results, off, _ = iq.measured_runs(Setup(), points)
    return ring, results, off


def test_only_the_n_off_target_runs_again(monkeypatch):
    points = [(2, 0.6, 16), (4, 0.6, 18), (5, 0.6, 20)]
    ring, results, off = _measured(monkeypatch, {16: 0.0, 18: -0.03, 20: 0.01}, points)
    assert off == []
    assert [name for name, _ in ring.calls] == ["quadrature", "quadrature_pass2", "quadrature_pass3"]
    assert ring.calls[0][1] == [(2, 0.6, 16)]
    assert [n for _, _, n in ring.calls[1][1]] == [18, 20]
    assert [n for _, _, n in ring.calls[2][1]] == [18]
    assert ring.calls[2][1][0][1] > 0.6
    (p16, f16), (p18, f18), (p20, f20) = results
    assert p16 == (2, 0.6, 16) and p20 == (5, 0.6, 20)
    assert abs(f18["ck_mhz"] / 900 - 1) < 0.015


def test_a_fast_ring_runs_again_lower(monkeypatch):
    ring, results, off = _measured(monkeypatch, {16: 0.04, 18: 0.0, 20: 0.0},
                                   [(2, 0.6, 16), (4, 0.6, 18), (5, 0.6, 20)])
    assert off == [] and ring.calls[1][1][0][2] == 16 and ring.calls[1][1][0][1] < 0.6


def test_the_other_n_start_from_the_first_one_s_offset(monkeypatch):
    ring, results, off = _measured(monkeypatch, {16: 0.025, 18: 0.022, 20: 0.028},
                                   [(2, 0.6, 16), (4, 0.6, 18), (5, 0.6, 20)])
    assert off == []
    assert len(ring.calls) == 2
    assert [n for _, _, n in ring.calls[1][1]] == [16, 18, 20]
    moved = 0.6 - math.log(1.025) / iq.KF_GUESS
    assert [volts for _, volts, _ in ring.calls[1][1][1:]] == pytest.approx([moved, moved], abs=2e-3)
    assert all(abs(found["ck_mhz"] / (n * 50) - 1) < 0.015 for (_, _, n), found in results)


def test_a_slow_first_n_moves_the_others_up(monkeypatch):
    ring, _, off = _measured(monkeypatch, {16: -0.02, 18: -0.02, 20: -0.02},
                             [(2, 0.6, 16), (4, 0.6, 18), (5, 0.6, 20)])
    assert off == [] and len(ring.calls) == 2
    assert all(volts > 0.6 for _, volts, _ in ring.calls[1][1])


def test_a_ring_that_stays_off_target_is_reported(monkeypatch):
    class Stuck(_Ring):
        def measure_point(self, waves, point, vdd):
            return {"ck_mhz": 0.95 * waves[2] * iq.F_REF / 1e6, "quad_skew_deg": 0.0}
    ring = Stuck({})
    monkeypatch.setattr(iq, "simulate", ring.simulate)
    monkeypatch.setattr(iq, "measure_point", ring.measure_point)

    class Setup:
        vdd = 1.2
    _, off, _ = iq.measured_runs(Setup(), [(2, 0.5, 16), (4, 0.5, 18), (5, 0.5, 20)])
    assert off == [16, 18, 20]
    runs = [n for _, points in ring.calls for _, _, n in points]
    assert [runs.count(n) for n in iq.DIVIDES] == [iq.RETRIES + 1] * 3


def test_largest_error_keeps_its_sign_and_breaks_ties_toward_the_first_spacing():
    assert iq.largest_error([1.0, -2.5, 0.5, 1.0]) == -2.5
    assert iq.largest_error([1.0, 2.5, 0.5, -2.5]) == 2.5
    assert iq.largest_error([-3.0, 3.0, -3.0, 3.0]) == -3.0
    with pytest.raises(MeasureError):
        iq.largest_error([])


def test_spacings_keep_the_asked_cycles_and_fail_short_of_them():
    t = grid()
    outputs = serializer(t)
    assert iq.rising_spacings(t, outputs, HIGH / 2, 4e-9, STOP - 1e-9, 3).shape == (3, 4)
    with pytest.raises(MeasureError, match="need 9"):
        iq.rising_spacings(t, outputs, HIGH / 2, 4e-9, STOP - 1e-9, 9)


def test_figure_is_the_mean_of_the_first_asked_cycles_only():
    t = grid()
    late = serializer(t, (0.0, 4.0, 0.0, 4.0))
    outputs = [np.where(t < 10e-9, early, later) for early, later in zip(serializer(t), late)]
    assert iq.serializer_figures(t, outputs, HIGH / 2, 2e-9, STOP - 1e-9, 3)["error_deg"] == pytest.approx(
        0.0, abs=0.02)


# summary of the samples

SUMMARY = CASES / "summary"


def test_summary_finds_the_worst_samples_and_the_spread():
    found = iq.summary([SUMMARY / "tt_sample_1" / "command.log", SUMMARY / "tt_sample_2" / "command.log"])
    assert found["samples"] == 2
    assert (found["worst_deg"], found["worst_sample"]) == (3.5, "tt_sample_2")
    assert (found["diff_deg"], found["diff_sample"]) == (2.0, "tt_sample_1")
    assert found["over_limit"] == ["tt_sample_2"]
    assert found["quad_alternating_mean"] == pytest.approx(0.0)
    assert found["quad_alternating_std"] == pytest.approx(np.std([0.5, 0.6, 0.7, -0.5, -0.6, -0.7], ddof=1))
    assert found["quad_rest_max"] == 0.5
    assert found["duty_ck_mean"] == pytest.approx(49.5)


def test_summary_takes_the_logs_in_either_order():
    logs = [SUMMARY / "tt_sample_1" / "command.log", SUMMARY / "tt_sample_2" / "command.log"]
    forward, backward = iq.summary(logs), iq.summary(logs[::-1])
    for key, value in forward.items():
        assert backward[key] == (pytest.approx(value) if isinstance(value, float) else value)


@pytest.mark.parametrize("name", ["tt_sample_3", "tt_sample_9"])
def test_summary_of_a_log_without_its_figures_fails(name):
    with pytest.raises(iq.BenchError):
        iq.summary([SUMMARY / "tt_sample_1" / "command.log", SUMMARY / name / "command.log"])


def test_summary_of_nothing_fails():
    with pytest.raises(iq.BenchError):
        iq.summary([])


def test_probe_window_follows_the_periods_asked(monkeypatch):
    monkeypatch.setattr(iq, "PROBE_PERIODS", 5)
    assert (iq.probe_stop() - iq.PROBE_SETTLE) * iq.SLOWEST >= 6
    [f] = iq.probe_frequencies([probe_record(iq.SLOWEST, 211.0)], [(0, 0.57, 16)], HIGH)
    assert f == pytest.approx(iq.SLOWEST, rel=2e-3)


@pytest.mark.parametrize("error", [iq.BenchError("band 3 at 0.570 V gives no frequency: swing of 0.2 V"),
                                   MeasureError("0 v(out_q) rising edges in the I cycle at 9.000 ns")])
def test_a_sample_without_a_frequency_or_an_edge_fails_with_its_reason(monkeypatch, tmp_path, capsys, error):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)

    def fail(setup):
        raise error
    monkeypatch.setattr(iq, "run", fail)
    assert iq.main([]) == 1
    assert f"iq: sample fails: {error}" in capsys.readouterr().out


# ck against the ring's own cycles

def with_ring(waves, ratio):
    """The record with a and ab at ratio times ck's rate."""
    t = waves["time"]
    ck = waves["v(ck)"]
    rising = edges(t, ck, HIGH / 2, "rise")
    ring = clock(t, 0.0, period=(rising[-1] - rising[-2]) / ratio, rise=30e-12)
    return dict(waves, **{"v(xring.a)": ring, "v(xring.ab)": HIGH - ring})


@pytest.mark.parametrize("ratio", [3, 2, 0.5])
def test_probe_with_ck_off_the_ring_fails_and_names_both(ratio):
    print(f"ring at {ratio} times ck in a probe")
    record = with_ring(probe_record(500e6), ratio)
    with pytest.raises(iq.BenchError, match=r"band 0 at 0\.570 V gives no frequency: .*at 500\.\d MHz and "
                                            r"the ring \d+ at") as caught:
        iq.probe_frequencies([record], [(0, 0.57, 16)], HIGH)
    ring = float(str(caught.value).split("the ring ")[1].split()[2])
    assert ring == pytest.approx(500 * ratio, rel=0.01)


def test_probe_without_the_ring_fails():
    record = probe_record(900e6)
    del record["v(xring.ab)"]
    with pytest.raises(iq.BenchError, match=r"no v\(xring.ab\)"):
        iq.probe_frequencies([record], [(0, 0.57, 16)], HIGH)


@pytest.mark.parametrize("ratio", [3, 2, 0.5])
def test_measured_run_with_ck_off_the_ring_fails_and_names_both(ratio):
    waves = with_ring(measured_record(18, 1.0), ratio)
    with pytest.raises(MeasureError, match=rf"N = 18, band 3 at 0\.6000 V: .* at 900\.\d MHz and the ring"):
        iq.measure_point(waves, (3, 0.6, 18), HIGH)


@pytest.mark.parametrize("name", ["v(xring.a)", "v(xring.ab)"])
def test_measured_run_without_the_ring_fails(name):
    waves = measured_record(18, 1.0)
    del waves[name]
    with pytest.raises(MeasureError, match="no v\\(xring"):
        iq.measure_point(waves, (3, 0.6, 18), HIGH)


def test_every_run_saves_the_ring_beside_ck():
    assert {"v(ck)", "v(xring.a)", "v(xring.ab)"} <= set(iq.WAVES) & set(iq.PROBE_WAVES)
    assert set(iq.RING) <= set(iq.WAVES) and set(iq.RING) <= set(iq.PROBE_WAVES)


def test_deck_runs_past_the_end_of_every_measured_window():
    for n in (16, 18, 20):
        start, stop = iq.measure_span(n)
        text = iq.deck(FakeSetup(), [(3, 0.6, n, stop)], 20e-12, "quadrature", iq.WAVES)
        tran = [line for line in text.splitlines() if line.startswith("tran ")][0]
        end = float(tran.split()[2].rstrip("n")) * 1e-9
        assert stop <= end < stop + 1e-13
