"""Band plan figures on curves with known answers."""

import math

import pytest

from hopquad import bandplan

VOLTS = [0.25, 0.456, 0.528, 0.6, 0.672, 0.744, 0.95]


def exponential(f0, gain=0.52):
    return [f0 * math.exp(gain * (v - 0.6)) for v in VOLTS]


def test_tuning_ratio_of_exponential_curve():
    curves = {0: (VOLTS, exponential(900e6))}
    assert bandplan.tuning_ratio_min(curves) == pytest.approx(math.exp(0.52 * 0.7), rel=1e-9)


def test_tuning_ratio_picks_the_smallest_in_either_order():
    steep, flat = exponential(800e6, 0.6), exponential(900e6, 0.4)
    assert bandplan.tuning_ratio_min({0: (VOLTS, steep), 1: (VOLTS, flat)}) == pytest.approx(math.exp(0.28))
    assert bandplan.tuning_ratio_min({0: (VOLTS, flat), 1: (VOLTS, steep)}) == pytest.approx(math.exp(0.28))


def test_coverage_counts_gaps_and_overlaps_once():
    assert bandplan.coverage_pct([(700e6, 850e6), (900e6, 1100e6)], 800e6, 1000e6) == pytest.approx(75.0)
    assert bandplan.coverage_pct([(700e6, 950e6), (800e6, 900e6)], 800e6, 1000e6) == pytest.approx(75.0)
    assert bandplan.coverage_pct([(850e6, 1100e6), (700e6, 900e6)], 800e6, 1000e6) == pytest.approx(100.0)
    assert bandplan.coverage_pct([], 800e6, 1000e6) == 0.0


def test_overlap_share_of_lower_band():
    # lower band 800..1000, upper starts at 980: 20 of 200 MHz
    curves = {0: ([0.3, 0.9], [800e6, 1000e6]), 1: ([0.3, 0.9], [980e6, 1200e6])}
    assert bandplan.overlap_min_pct(curves) == pytest.approx(10.0)


def test_overlap_negative_for_a_gap_and_worst_in_either_order():
    gap = {0: ([0.3, 0.9], [800e6, 1000e6]), 1: ([0.3, 0.9], [1020e6, 1200e6]),
           2: ([0.3, 0.9], [1100e6, 1400e6])}
    assert bandplan.overlap_min_pct(gap) == pytest.approx(-10.0)
    wide = {0: ([0.3, 0.9], [800e6, 1000e6]), 1: ([0.3, 0.9], [900e6, 1200e6]),
            2: ([0.3, 0.9], [1190e6, 1400e6])}
    assert bandplan.overlap_min_pct(wide) == pytest.approx(100.0 * 10 / 300)


def test_kvco_variation_of_a_flat_and_a_bent_curve():
    flat = {0: ([0.4, 0.5, 0.6], [800e6, 850e6, 900e6])}
    assert bandplan.kvco_variation_pct(flat) == pytest.approx(0.0, abs=1e-9)
    # slopes 400 and 600 MHz/V about a mean of 500: 20 %
    bent = {0: ([0.4, 0.5, 0.6], [800e6, 840e6, 900e6])}
    assert bandplan.kvco_variation_pct(bent) == pytest.approx(20.0)
    both = {0: flat[0], 1: bent[0]}
    assert bandplan.kvco_variation_pct(both) == pytest.approx(20.0)
    assert bandplan.kvco_variation_pct({0: bent[0], 1: flat[0]}) == pytest.approx(20.0)


def test_kf_of_exponential_curve():
    low, high = bandplan.kf_limits({0: (VOLTS[1:-1], exponential(900e6)[1:-1])})
    assert low == pytest.approx(0.52, rel=0.01)
    assert high == pytest.approx(0.52, rel=0.01)


def test_tunes_needs_rising_frequency():
    assert bandplan.tunes(VOLTS, exponential(900e6))
    assert not bandplan.tunes(VOLTS, exponential(900e6)[::-1])
    assert not bandplan.tunes(VOLTS, [0.0] + exponential(900e6)[1:])


@pytest.mark.parametrize("curves", [
    {},
    {0: ([0.3], [800e6])},
    {0: ([0.3, 0.9], [800e6])},
    {0: ([0.9, 0.3], [800e6, 900e6])},
    {0: ([0.3, 0.9], [800e6, float("nan")])},
])
def test_garbled_curves_raise(curves):
    with pytest.raises(bandplan.BandPlanError):
        bandplan.ranges(curves)


def test_empty_target_range_raises():
    with pytest.raises(bandplan.BandPlanError):
        bandplan.coverage_pct([(1, 2)], 5, 5)


def test_window_margins_of_top_and_bottom_bands():
    window = {0: ([0.456, 0.744], [760e6, 860e6]), 1: ([0.456, 0.744], [840e6, 950e6]),
              2: ([0.456, 0.744], [930e6, 1050e6])}
    top, bottom = bandplan.window_margins_pct(window, 800e6, 1000e6)
    assert top == pytest.approx(5.0)
    assert bottom == pytest.approx(5.0)
    short = {0: ([0.456, 0.744], [820e6, 900e6]), 1: ([0.456, 0.744], [880e6, 980e6])}
    top, bottom = bandplan.window_margins_pct(short, 800e6, 1000e6)
    assert top == pytest.approx(-2.0)
    assert bottom == pytest.approx(-2.5)


def test_window_margins_of_a_stopped_edge_fail():
    with pytest.raises(bandplan.BandPlanError):
        bandplan.window_margins_pct({0: ([0.456, 0.744], [0.0, 900e6])}, 800e6, 1000e6)
