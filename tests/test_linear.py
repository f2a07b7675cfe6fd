"""Linear loop model checks."""

import math

import numpy as np
import pytest

from hopquad import linear


def second_order(r=19e3):
    """Loop whose C2 is small enough that the textbook second-order answers hold."""
    p = linear.nominal()
    p["r"] = r
    p["c2"] = p["c1"] * 1e-7
    natural = math.sqrt(p["icp"] * p["kvco"] / (p["n"] * p["c1"]))
    damping = p["r"] * p["c1"] * natural / 2
    return p, natural, damping


# Closed forms of the second-order loop

def test_bandwidth_matches_second_order():
    print("bandwidth against the second-order closed form")
    p, natural, damping = second_order()
    term = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
    assert linear.figures(p)["bandwidth_mhz"] * 1e6 == pytest.approx(expected, rel=1e-4)


def test_crossover_and_margin_match_second_order():
    print("crossover and phase margin against the second-order closed form")
    p, natural, damping = second_order()
    b = 4 * damping ** 2 * natural ** 2
    crossover = math.sqrt((b + math.sqrt(b ** 2 + 4 * natural ** 4)) / 2)
    result = linear.figures(p)
    assert result["crossover_mhz"] * 1e6 == pytest.approx(crossover / (2 * math.pi), rel=1e-4)
    margin = math.degrees(math.atan(crossover * p["r"] * p["c1"]))
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.01)


def test_peaking_matches_second_order():
    print("peaking against the second-order closed form")
    for r in (19e3, 8e3):
        p, natural, damping = second_order(r)
        z = 4 * damping ** 2
        x2 = (math.sqrt(1 + 2 * z) - 1) / z
        peak = 10 * math.log10((1 + z * x2) / ((1 - x2) ** 2 + z * x2))
        assert linear.figures(p)["peaking_db"] == pytest.approx(peak, abs=1e-3)


def test_step_error_matches_second_order():
    print("step error against the underdamped second-order response")
    p, natural, damping = second_order(8e3)
    assert damping < 1
    decay = damping * natural
    ringing = natural * math.sqrt(1 - damping ** 2)
    times = np.linspace(0, 3e-6, 31)
    expected = 100e-12 * np.exp(-decay * times) * (
        np.cos(ringing * times) - decay / ringing * np.sin(ringing * times))
    got = linear.step_error(p, times)
    assert np.max(np.abs(got - expected)) < 0.05e-12


# Gain and sign

def test_low_frequency_gain_is_one():
    print("closed-loop gain at and near zero frequency")
    p = linear.nominal()
    assert linear.closed_loop(0.0, p) == 1.0
    low = linear.closed_loop(1.0, p)
    assert abs(low - 1) < 1e-9
    assert abs(linear.closed_loop(1e9, p)) < 0.01


def test_open_loop_is_type_two():
    print("open-loop phase near -180 degrees at low frequency")
    gain = linear.open_loop(10.0, linear.nominal())
    assert gain.real < 0
    assert abs(math.degrees(np.angle(gain))) > 179


def test_step_starts_at_step_and_decays():
    print("step error sign and decay")
    p = linear.nominal()
    assert linear.step_error(p, 0.0) == pytest.approx(100e-12)
    assert 0 < linear.step_error(p, 50e-9) < 100e-12
    assert abs(linear.step_error(p, 5e-6)) < 0.1e-12
    settle_5, settle_2 = linear.step_settling(p)
    assert 0.5e-6 < settle_5 < settle_2 < 3e-6
    assert abs(linear.step_error(p, settle_5)) == pytest.approx(5e-12, rel=1e-6)


def test_nominal_figures():
    print("nominal loop figures")
    result = linear.figures(linear.nominal())
    assert result["bandwidth_mhz"] == pytest.approx(1.99, abs=0.01)
    assert result["phase_margin_deg"] == pytest.approx(66, abs=0.5)


# Picking a largest or last value

def test_largest_in_both_orders():
    print("largest value with the taller peak first, then second")
    peak = lambda f, centre: 1 / (1 + (np.log(f / centre) / 0.1) ** 2)
    first = lambda f: 2 * peak(f, 1e5) + peak(f, 1e7)
    second = lambda f: peak(f, 1e5) + 2 * peak(f, 1e7)
    where, value = linear.largest(first, 1e3, 1e9)
    assert where == pytest.approx(1e5, rel=1e-3) and value == pytest.approx(2, abs=1e-3)
    where, value = linear.largest(second, 1e3, 1e9)
    assert where == pytest.approx(1e7, rel=1e-3) and value == pytest.approx(2, abs=1e-3)


def test_settling_time_in_both_orders():
    print("settling time with the larger excursion early, then late")
    times = np.arange(5.0)
    early = np.array([10.0, 0.0, -6.0, 0.0, 0.0])
    late = np.array([6.0, 0.0, -10.0, 0.0, 0.0])
    assert linear.settling_time(times, early, 5) == pytest.approx(2 + 1 / 6)
    assert linear.settling_time(times, late, 5) == pytest.approx(2.5)
    assert linear.settling_time(times, early, 8) == pytest.approx(0.2)
    assert linear.settling_time(times, late, 8) == pytest.approx(2.2)


def test_first_crossing_takes_the_lowest():
    print("first crossing with two falls through the level")
    dip = lambda f, centre: 1 - 0.9 / (1 + (np.log(f / centre) / 0.2) ** 2)
    both = lambda f: np.minimum(dip(f, 1e5), dip(f, 1e7))
    where = linear.first_crossing(both, 0.5, 1e3, 1e9)
    assert 5e4 < where < 1e5


# Bad input

@pytest.mark.parametrize("key", linear.KEYS)
def test_missing_key_raises(key):
    p = linear.nominal()
    del p[key]
    with pytest.raises(KeyError):
        linear.figures(p)


@pytest.mark.parametrize("key,value", [("c1", 0.0), ("c2", 0.0), ("c1", -50e-12),
                                       ("c2", -1e-12), ("r", 0.0), ("icp", float("nan")),
                                       ("kvco", -1.0), ("n", 0),
                                       ("r", None), ("c1", "fifty")])
def test_invalid_value_raises(key, value):
    p = linear.nominal()
    p[key] = value
    with pytest.raises(ValueError):
        linear.figures(p)
    with pytest.raises(ValueError):
        linear.step_settling(p)


def test_bad_arguments_raise():
    p = linear.nominal()
    with pytest.raises(ValueError):
        linear.open_loop(0.0, p)
    with pytest.raises(ValueError):
        linear.closed_loop(-1.0, p)
    with pytest.raises(ValueError):
        linear.step_settling(p, levels=(0.0,))
    with pytest.raises(ValueError):
        linear.settling_time([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        linear.settling_time([0, 1, 2], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        linear.settling_time([0, 1, 2], [0, float("nan"), 0], 0.5)


# Comparison with a simulated step

def test_model_error_in_both_orders():
    print("model error with the larger miss early, then late")
    p = linear.nominal()
    times = np.arange(0, 2e-6, 20e-9)
    exact = linear.step_error(p, times)
    assert linear.model_error(p, times, exact) == pytest.approx(0, abs=1e-12)
    early, late = exact.copy(), exact.copy()
    early[5] += 10e-12
    early[60] -= 4e-12
    late[5] += 4e-12
    late[60] -= 10e-12
    assert linear.model_error(p, times, early) == pytest.approx(0.1)
    assert linear.model_error(p, times, late) == pytest.approx(0.1)
    assert linear.model_error(p, times, exact + 20e-12) == pytest.approx(0.2)


def test_model_error_bad_input_raises():
    p = linear.nominal()
    with pytest.raises(ValueError):
        linear.model_error(p, [0.0, 1e-8], [1e-10])
    with pytest.raises(ValueError):
        linear.model_error(p, [], [])
    with pytest.raises(ValueError):
        linear.model_error(p, [0.0], [float("nan")])


# Behavioural bench text

def test_bench_parameters_are_replaced():
    print("behavioural bench with replaced parameters")
    from hopquad import behavioural
    text = behavioural.deck("tt", {"kvf": 0.46, "step": "50p"})
    assert text.startswith("* hopquad loop on behavioural blocks\n")
    assert "kvf=0.46" in text and "step=50p" in text and "kstep=20" in text
    assert "\n.temp " in text
    with pytest.raises(KeyError):
        behavioural.deck("tt", {"nonesuch": 1})
    p = behavioural.loop_parameters({"kvf": 0.46, "ndiv": 20})
    assert p["kvco"] == pytest.approx(0.46 * 20 * 50e6)
