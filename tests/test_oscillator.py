"""Frequency windows and control staircases of the oscillator runs."""

import numpy as np
import pytest

from hopquad import measure, oscillator


def square(freq, stop, vdd=1.2, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.where((time * freq) % 1.0 < 0.5, vdd, 0.0)


def test_frequency_of_a_square_wave_in_its_window():
    time, ck = square(900e6, 30e-9)
    assert oscillator.frequency(time, ck, 1.2, 10e-9, 20e-9) == pytest.approx(900e6, rel=5e-4)


def test_frequency_follows_the_window_not_the_record():
    slow_time, slow = square(600e6, 15e-9)
    fast_time, fast = square(1200e6, 15e-9)
    time = np.concatenate([slow_time, fast_time[1:] + 15e-9])
    ck = np.concatenate([slow, fast[1:]])
    assert oscillator.frequency(time, ck, 1.2, 2e-9, 14e-9) == pytest.approx(600e6, rel=1e-3)
    assert oscillator.frequency(time, ck, 1.2, 17e-9, 29e-9) == pytest.approx(1200e6, rel=1e-3)


def test_stopped_or_small_swing_reads_zero():
    time = np.linspace(0, 20e-9, 2001)
    assert oscillator.frequency(time, np.full_like(time, 0.6), 1.2, 5e-9, 15e-9) == 0.0
    small = 0.6 + 0.3 * np.sin(2 * np.pi * 900e6 * time)
    assert oscillator.frequency(time, small, 1.2, 5e-9, 15e-9) == 0.0


def test_window_outside_the_record_fails():
    time, ck = square(900e6, 10e-9)
    with pytest.raises(measure.MeasureError):
        oscillator.frequency(time, ck, 1.2, 20e-9, 30e-9)


def test_controls_set_the_band_bits():
    assert oscillator.controls((5, 0.6), 1.2) == {"control": 0.6, "band0": 1.2, "band1": 0.0, "band2": 1.2}
    assert oscillator.controls((2, 0.3), 1.14) == {"control": 0.3, "band0": 0.0, "band1": 1.14, "band2": 0.0}


@pytest.mark.parametrize("band", [-1, 8])
def test_controls_refuse_a_band_outside_three_bits(band):
    with pytest.raises(ValueError):
        oscillator.controls((band, 0.6), 1.2)


class FakeSetup:
    vdd = 1.2

    def includes(self, header=None):
        return f".include {header or 'header.spice'}"


def test_deck_runs_each_point_once_in_order():
    points = [(0, 0.25), (6, 0.6), (1, 0.95)]
    text = oscillator.deck(FakeSetup(), points, "sweep").splitlines()
    trans = [n for n, line in enumerate(text) if line.startswith("tran ")]
    assert len(trans) == 3
    for index, ((band, volts), at) in enumerate(zip(points, trans)):
        alters = {line.split()[1]: float(line.split()[-1]) for line in text[at - 4:at]}
        assert alters["vcontrol"] == pytest.approx(volts)
        assert alters["vband2"] == pytest.approx(1.2 * (band >> 2 & 1))
        assert alters["vband1"] == pytest.approx(1.2 * (band >> 1 & 1))
        assert alters["vband0"] == pytest.approx(1.2 * (band & 1))
        assert text[at + 1] == f"wrdata sweep_{index}.txt v(ck)"


def test_deck_without_points_fails():
    with pytest.raises(ValueError):
        oscillator.deck(FakeSetup(), [], "sweep")
