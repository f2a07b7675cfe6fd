"""Slopes and ranges of the V-I bench."""

import math

import numpy as np
import pytest

from hopquad import vi_bench


def test_slope_of_a_line_and_of_an_exponential():
    volts = np.linspace(0.25, 0.95, 15)
    assert vi_bench.slopes(volts, 40e-6 * volts + 5e-6) == pytest.approx(np.full(13, 40e-6))
    kf = vi_bench.slopes(volts, np.log(900e6 * np.exp(0.52 * volts)))
    assert kf == pytest.approx(np.full(13, 0.52))


def test_slope_sign_follows_the_curve():
    volts = [0.3, 0.5, 0.7]
    assert vi_bench.slopes(volts, [3.0, 2.0, 1.0]) == pytest.approx([-5.0])
    assert vi_bench.slopes(volts, [1.0, 2.0, 3.0]) == pytest.approx([5.0])


@pytest.mark.parametrize("volts, values", [
    ([0.3, 0.5], [1.0, 2.0]),
    ([0.3, 0.5, 0.7], [1.0, 2.0]),
    ([0.7, 0.5, 0.3], [1.0, 2.0, 3.0]),
])
def test_garbled_curves_fail(volts, values):
    with pytest.raises(ValueError):
        vi_bench.slopes(volts, values)


def test_control_range_ends_a_quarter_volt_inside_the_rails():
    assert vi_bench.control_range(1.14) == (0.25, 0.89)
    assert vi_bench.control_range(1.26)[1] == pytest.approx(1.01)
    assert math.isclose(vi_bench.control_range(1.2)[1], 0.95)
