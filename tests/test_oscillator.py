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


def test_staircase_holds_each_level_from_its_start():
    points = [(0, 0.25), (0, 0.6), (3, 0.95)]
    starts, stops = oscillator.schedule(points)
    assert starts == pytest.approx([0, 50e-9, 95e-9])
    assert stops == pytest.approx([50e-9, 95e-9, 140e-9])
    words = oscillator.staircase([v for _, v in points], starts).split()
    times = [float(w.rstrip("n")) * (1e-9 if w.endswith("n") else 1) for w in words[0::2]]
    levels = [float(w) for w in words[1::2]]
    grid = np.array([10e-9, 60e-9, 120e-9])
    assert np.interp(grid, times, levels) == pytest.approx([0.25, 0.6, 0.95])
