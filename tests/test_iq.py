"""Tests of the quadrature bench measurements."""

import numpy as np
import pytest

from hopquad import iq
from hopquad.measure import MeasureError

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
    return iq.quadrature_error(t, *waves, start, stop)


# quadrature error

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
    assert abs(iq.quadrature_error(t, q, qb, i, ib, 4e-9, STOP - 1e-9)) == pytest.approx(180.0, abs=0.05)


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
        iq.quadrature_error(t, i, ib, np.zeros_like(t), np.zeros_like(t), 4e-9, 19e-9)


def test_q_at_twice_the_rate_fails():
    t = grid()
    i, ib, _, _ = outputs(t)
    q = clock(t, 90.0, period=PERIOD / 2)
    with pytest.raises(MeasureError):
        iq.quadrature_error(t, i, ib, q, HIGH - q, 4e-9, 19e-9)


def test_span_shorter_than_two_cycles_fails():
    t = grid()
    with pytest.raises(MeasureError):
        error(t, outputs(t), 10e-9, 12.5e-9)


def test_unequal_lengths_fail():
    t = grid()
    i, ib, q, qb = outputs(t)
    with pytest.raises(MeasureError):
        iq.quadrature_error(t, i, ib[:-5], q, qb, 4e-9, 19e-9)


def test_missing_phase_in_record_fails():
    t = grid()
    i, ib, q, _ = outputs(t)
    waves = {"time": t, "v(out_i)": i, "v(out_ib)": ib, "v(out_q)": q}
    with pytest.raises(MeasureError):
        iq.phases(waves)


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
    assert iq.frequency(t, v, HIGH / 2, 5e-9, 19e-9) == pytest.approx(900e6, rel=1e-3)


def test_frequency_of_a_small_swing_is_zero():
    t = grid()
    v = 0.6 + 0.1 * np.sin(2 * np.pi * 900e6 * t)
    assert iq.frequency(t, v, HIGH / 2, 5e-9, 19e-9) == 0.0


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
