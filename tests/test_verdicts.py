"""Known answers of the bench verdicts, with unequal values in both orders."""

import math

import numpy as np
import pytest

from hopquad import bandplan, blockbench, iq, loop, measure, model

PERIOD = 20e-9


# ring cycles in each fb cycle of the ten-cycle run

@pytest.mark.parametrize("counts", [[18] * 10, [18, 18]])
def test_ring_cycles_all_n_pass(counts):
    report = loop.Report()
    assert loop.check_ring_cycles(report, np.array(counts), 18)
    assert report.failures == []


@pytest.mark.parametrize("counts", [
    [19] + [18] * 9,
    [18] * 9 + [19],
    [17] + [18] * 9,
    [18] * 9 + [17],
    [17, 19] + [18] * 8,
    [19, 17] + [18] * 8,
    [20] * 10,
])
def test_ring_cycles_one_off_count_fails(counts):
    report = loop.Report()
    assert not loop.check_ring_cycles(report, np.array(counts), 18)
    assert len(report.failures) == 1
    assert f"{min(counts)} to {max(counts)} ring cycles" in report.failures[0]


def test_ring_cycles_of_nothing_fail():
    report = loop.Report()
    assert not loop.check_ring_cycles(report, np.array([], dtype=int), 18)
    assert report.failures


# measured step against its wanted value

@pytest.mark.parametrize("measured, wanted", [(100e-12, 100e-12), (104.9e-12, 100e-12), (95.1e-12, 100e-12),
                                              (21.5e-12, 17.13e-12), (12.9e-12, 17.13e-12)])
def test_step_within_5_ps_passes(measured, wanted):
    report = loop.Report()
    assert loop.check_step(report, "step_measured_ps", measured, wanted)
    assert report.failures == []


@pytest.mark.parametrize("measured, wanted", [(105.2e-12, 100e-12), (94.8e-12, 100e-12), (112e-12, 100e-12),
                                              (88e-12, 100e-12), (17.13e-12, 23e-12), (23e-12, 17.13e-12),
                                              (-100e-12, 100e-12)])
def test_step_beyond_5_ps_fails_on_either_side(measured, wanted):
    report = loop.Report()
    assert not loop.check_step(report, "step_measured_ps", measured, wanted)
    assert len(report.failures) == 1 and "within 5 ps" in report.failures[0]


def test_step_tolerance_is_5_ps():
    assert loop.STEP_TOLERANCE == pytest.approx(5e-12)


# iq: ck on target within 1.5 %

class StuckRing:
    """ck at a fixed share off target whatever the control voltage."""

    def __init__(self, shares):
        self.shares, self.calls = shares, []

    def simulate(self, setup, runs, step, name, saves):
        self.calls.append([n for _, _, n, _ in runs])
        return [(band, volts, n) for band, volts, n, _ in runs], 1.0

    def measure_point(self, waves, point, vdd):
        n = waves[2]
        return {"ck_mhz": n * iq.F_REF * (1 + self.shares[n]) / 1e6}


def stuck_runs(monkeypatch, shares):
    ring = StuckRing(shares)
    monkeypatch.setattr(iq, "simulate", ring.simulate)
    monkeypatch.setattr(iq, "measure_point", ring.measure_point)

    class Setup:
        vdd = 1.2
    _, off, _ = iq.measured_runs(Setup(), [(2, 0.6, 16), (4, 0.6, 18), (5, 0.6, 20)])
    return ring, off


@pytest.mark.parametrize("shares, expected", [
    ({16: 0.0, 18: 0.02, 20: -0.01}, [18]),
    ({16: 0.0, 18: -0.01, 20: 0.02}, [20]),
    ({16: -0.02, 18: 0.01, 20: 0.0}, [16]),
    ({16: 0.016, 18: -0.016, 20: 0.014}, [16, 18]),
])
def test_iq_ring_off_by_more_than_the_tolerance_is_reported(monkeypatch, shares, expected):
    ring, off = stuck_runs(monkeypatch, shares)
    assert off == expected
    runs = [n for call in ring.calls for n in call]
    for n in expected:
        assert runs.count(n) == iq.RETRIES + 1


@pytest.mark.parametrize("shares", [{16: 0.014, 18: -0.014, 20: 0.0}, {16: -0.01, 18: 0.0, 20: 0.01}])
def test_iq_ring_within_the_tolerance_runs_once(monkeypatch, shares):
    ring, off = stuck_runs(monkeypatch, shares)
    assert off == []
    assert sorted(n for call in ring.calls for n in call) == [16, 18, 20]


# K/f limits over every band

def exponential_band(kf, f_mid, volts=(0.45, 0.5, 0.55, 0.6, 0.65, 0.7)):
    volts = np.asarray(volts)
    return volts, f_mid * np.exp(kf * (volts - 0.575))


def kf_of(curve):
    volts, freqs = curve
    _, kf = bandplan.gains(volts, freqs)
    return float(kf.min()), float(kf.max())


@pytest.mark.parametrize("order", [(0.40, 0.50, 0.60), (0.60, 0.50, 0.40), (0.50, 0.60, 0.40)])
def test_kf_limits_span_every_band_in_any_order(order):
    curves = {band: exponential_band(kf, 820e6 + 30e6 * band) for band, kf in enumerate(order)}
    low, high = bandplan.kf_limits(curves)
    expected_low = min(kf_of(curve)[0] for curve in curves.values())
    expected_high = max(kf_of(curve)[1] for curve in curves.values())
    assert low < high
    assert (low, high) == pytest.approx((expected_low, expected_high))
    assert low == pytest.approx(0.40, rel=0.01) and high == pytest.approx(0.60, rel=0.01)


def test_kf_limits_of_a_bent_band_give_its_smallest_and_largest_segment():
    # segments of 300 and 600 MHz/V around 830 and 860 MHz
    volts, freqs = [0.4, 0.5, 0.6], [815e6, 845e6, 905e6]
    low, high = bandplan.kf_limits({3: (volts, freqs)})
    assert low == pytest.approx(300e6 / 830e6) and high == pytest.approx(600e6 / 875e6)


# lock verdict of a step response

def step_response(first, final, tau=100e-9, count=125):
    ref = 5e-9 + np.arange(count) * PERIOD
    since = ref - ref[5]
    offsets = np.where(since < 0, 0.0, final + (first - final) * np.exp(-since / tau))
    return ref, ref + offsets


@pytest.mark.parametrize("first, final", [(40e-12, 95e-12), (-40e-12, -95e-12), (30e-12, 90e-12),
                                          (-30e-12, -90e-12)])
def test_lock_verdict_refuses_an_offset_that_grew_away_from_zero(first, final):
    # the mean moved 55 or 60 ps, but away from the other side, and stays in the bound
    ref, fb = step_response(first, final)
    figures = measure.lock_verdict(ref, fb, first)
    assert figures["band_and_period"] == 1 and figures["offset_bounded"] == 1
    assert figures["correction_ps"] == pytest.approx(-abs(final - first) * 1e12, abs=0.01)
    assert figures["corrected"] == 0 and figures["locked"] == 0


@pytest.mark.parametrize("first, final, correction", [(100e-12, -40e-12, 140.0), (-100e-12, 40e-12, 140.0),
                                                      (100e-12, 45e-12, 55.0), (-100e-12, -45e-12, 55.0)])
def test_lock_verdict_takes_the_correction_toward_the_other_side(first, final, correction):
    ref, fb = step_response(first, final)
    figures = measure.lock_verdict(ref, fb, first)
    assert figures["correction_ps"] == pytest.approx(correction, abs=0.01)
    assert figures["locked"] == 1


@pytest.mark.parametrize("first, final", [(100e-12, 55e-12), (-100e-12, -55e-12)])
def test_lock_verdict_correction_short_of_50_ps_fails(first, final):
    ref, fb = step_response(first, final)
    figures = measure.lock_verdict(ref, fb, first)
    assert figures["correction_ps"] == pytest.approx(45.0, abs=0.01)
    assert figures["corrected"] == 0 and figures["locked"] == 0


# pump current mismatch over the control range

def pump_table(downs, up=18e-6):
    downs = np.asarray(downs)
    return {"v-sweep": np.linspace(0.25, 0.95, downs.size), "i(vup)": np.full(downs.size, up),
            "i(vdn)": -downs}


@pytest.mark.parametrize("downs, worst, at", [
    ([17.64e-6, 18.0e-6, 18.5e-6, 19.3e-6], 100 * 1.3 / 18.65, 0.95),
    ([19.3e-6, 18.5e-6, 18.0e-6, 17.64e-6], 100 * 1.3 / 18.65, 0.25),
    ([16.9e-6, 18.0e-6, 18.2e-6, 18.4e-6], 100 * 1.1 / 17.45, 0.25),
    ([18.4e-6, 18.2e-6, 18.0e-6, 16.9e-6], 100 * 1.1 / 17.45, 0.95),
])
def test_current_mismatch_takes_the_largest_magnitude_in_either_order(downs, worst, at):
    figures, failures = blockbench.check_currents(pump_table(downs))
    assert figures["mismatch_max_pct"] == pytest.approx(worst, rel=1e-6)
    assert len(failures) == 1 and f"at {at:.3f} V" in failures[0]


@pytest.mark.parametrize("downs", [[17.64e-6, 18.0e-6, 18.5e-6], [18.5e-6, 18.0e-6, 17.64e-6]])
def test_current_mismatch_within_5_percent_passes(downs):
    figures, failures = blockbench.check_currents(pump_table(downs))
    assert failures == []
    assert figures["mismatch_max_pct"] == pytest.approx(100 * 0.5 / 18.25, rel=1e-6)


# monitor reading error over the skews

def monitor_waves(errors, vdd=1.2, step=10e-12):
    """ti, tq and a comparator for each skew, with the reading off the true angle by errors[skew]."""
    stop = bb_stop()
    time = np.arange(0.0, stop, step)
    period = blockbench.MONITOR_PERIOD
    waves = {"time": time}
    for skew in blockbench.MONITOR_SKEWS:
        tag = f"{'m' if skew < 0 else 'p'}{abs(skew)}"
        slots = blockbench.monitor_schedule(skew)
        centre = blockbench.monitor_code(90 + skew)
        reading = blockbench.MONITOR_BASE + blockbench.MONITOR_STEP * (centre + 0.5)
        angle = reading - errors[skew]
        waves[f"v(ti_{tag})"] = trapezoid(time, period, 0.1e-9, vdd)
        waves[f"v(tq_{tag})"] = trapezoid(time, period, 0.1e-9 + period * angle / 360, vdd)
        cmp = np.zeros_like(time)
        for start, code, swap, _ in slots:
            above = code <= centre
            inside = (time >= start) & (time < start + blockbench.MONITOR_SLOT)
            cmp[inside] = vdd * (above != bool(swap))
        waves[f"v(cmp_{tag})"] = cmp
    return waves


def bb_stop():
    return blockbench.monitor_schedule(0)[-1][0] + blockbench.MONITOR_SLOT


def trapezoid(t, period, delay, high, rise=40e-12):
    phase = (t - delay) % period
    return high * (np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1))


@pytest.mark.parametrize("errors, worst", [
    ({-6: 0.3, -3: -0.1, 0: 0.2, 3: -0.7, 6: 0.1}, 0.7),
    ({-6: -0.7, -3: 0.1, 0: -0.2, 3: 0.3, 6: -0.1}, 0.7),
    ({-6: 0.8, -3: -0.2, 0: -0.5, 3: 0.1, 6: -0.3}, 0.8),
    ({-6: -0.3, -3: 0.1, 0: -0.5, 3: 0.2, 6: 0.8}, 0.8),
])
def test_monitor_error_takes_the_largest_magnitude_in_either_order(errors, worst):
    figures, failures = blockbench.check_monitor(monitor_waves(errors), 1.2)
    assert failures == []
    for skew, error in errors.items():
        tag = f"{'m' if skew < 0 else 'p'}{abs(skew)}"
        assert figures[f"error_{tag}_deg"] == pytest.approx(error, abs=0.01)
    assert figures["error_max_deg"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("skew, error", [(-3, -1.2), (3, 1.2)])
def test_monitor_error_beyond_a_degree_fails_on_either_side(skew, error):
    errors = {-6: 0.1, -3: 0.1, 0: 0.1, 3: 0.1, 6: 0.1}
    errors[skew] = error
    figures, failures = blockbench.check_monitor(monitor_waves(errors), 1.2)
    assert figures["error_max_deg"] == pytest.approx(1.2, abs=0.01)
    assert len(failures) == 1 and f"skew {skew:+d}" in failures[0]


def test_monitor_without_a_comparator_record_fails():
    waves = monitor_waves({-6: 0.1, -3: 0.1, 0: 0.1, 3: 0.1, 6: 0.1})
    del waves["v(cmp_p3)"]
    with pytest.raises(blockbench.BenchFailure, match="cmp_p3"):
        blockbench.check_monitor(waves, 1.2)


# lock time from 2 % slow and 2 % fast

class DecayRunner:
    """Model runs whose offset decays from 1 ns with a time constant for each start."""

    def __init__(self, taus):
        self.taus, self.names = taus, []

    def loop_case(self, name, band, n, args):
        self.names.append(name)
        if name.endswith("_probe"):
            return None, np.array([[42e-9, 0.0], [62e-9, 0.0]])
        label = name.rsplit("_", 1)[1]
        times = 62e-9 + np.arange(int(model.LOCK_RECORD / PERIOD)) * PERIOD
        offsets = -30e-12 + 1e-9 * np.exp(-(times - 62e-9) / self.taus[label])
        return np.column_stack([times, offsets, np.full(times.size, 0.6)]), None


CURVES = {(4, 27.0): [(0.3, 700e6), (0.6, 900e6), (0.9, 1100e6)]}


@pytest.mark.parametrize("taus, worst", [({"slow": 1.2e-6, "fast": 0.8e-6}, 1.2e-6),
                                         ({"slow": 0.8e-6, "fast": 1.2e-6}, 1.2e-6),
                                         ({"slow": 0.5e-6, "fast": 0.6e-6}, 0.6e-6)])
def test_lock_time_takes_the_slower_of_both_starts(taus, worst):
    runner = DecayRunner(taus)
    found = model.lock_time_case(runner, CURVES, 4, 18, 27.0, "lock_18")
    assert found == pytest.approx(worst * math.log(10), abs=PERIOD)
    assert [name for name in runner.names if not name.endswith("_probe")] == ["lock_18_slow", "lock_18_fast"]


def test_lock_time_of_an_unsettled_start_fails():
    runner = DecayRunner({"slow": 0.8e-6, "fast": 20e-6})
    with pytest.raises(measure.MeasureError):
        model.lock_time_case(runner, CURVES, 4, 18, 27.0, "lock_18")
