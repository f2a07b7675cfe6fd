"""Tests of the waveform measurements."""

import functools
import tempfile
from pathlib import Path

import numpy as np
import pytest

from hopquad.measure import (MeasureError, check_record, edges, edges_between, first_stepped,
                             lock_figures, lock_verdict, offset_near, pair_offsets, read_table,
                             run_stats, settling_time, spur_dbc, spur_dbc_hann, step_difference_pct,
                             supply_power_mw, initial_solution)
from hopquad import measure, spice

CASES = Path(__file__).parent / "cases"
LOG = CASES / "rc_wrdata.log"


# Run the RC deck once, because its waveform table is tool output and is not kept
@functools.cache
def sample():
    rundir = Path(tempfile.mkdtemp(prefix="rc_wrdata_"))
    print(f"running tests/cases/rc_wrdata.sp in {rundir}")
    spice.run((CASES / "rc_wrdata.sp").read_text(), rundir, "rc_wrdata")
    return rundir / "rc_wrdata.txt"

PERIOD = 20e-9
F_REF = 50e6


def jittered_grid(stop, step, seed=1):
    """Uneven time points, as ngspice's step control leaves them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square(t, delay, duty, rise=100e-12, period=PERIOD, high=1.2):
    """Trapezoidal clock that starts rising at delay."""
    phase = (t - delay) % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - duty * period) / rise, 0, 1)
    return high * (up - down)


def clock_edges(count, period=PERIOD, start=5e-9):
    return start + period * np.arange(count)


# read_table

def test_read_table_real_sample():
    table = read_table(sample())
    assert list(table) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert len(table["time"]) == 266
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(12e-9)
    assert table["v(in)"].max() == pytest.approx(1.2)


def garbled_files():
    lines = sample().read_text().splitlines()
    header, first, second, third = lines[:4]
    return {
        "empty": "",
        "blank": "\n \n",
        "no header": "\n".join([first, second, third]),
        "header only": header,
        "one row": "\n".join([header, first]),
        "short row": "\n".join([header, first, second.rsplit(None, 1)[0], third]),
        "long row": "\n".join([header, first, second + " 1.0", third]),
        "not a number": "\n".join([header, first, second.replace("0.00000000e+00", "x", 1), third]),
        "nan": "\n".join([header, first, second, third.replace("0.00000000e+00", "nan", 1)]),
        "repeated time": "\n".join([header, first, second, second]),
        "decreasing time": "\n".join([header, first, third, second]),
        "two scales": "\n".join([" time v(in) time v(out)", " 0 0 0 0", " 1 1 1 1"]),
    }


@pytest.mark.parametrize("case", sorted(garbled_files()))
def test_read_table_garbled(tmp_path, case):
    path = tmp_path / "table.txt"
    path.write_text(garbled_files()[case])
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


# edges

def test_edges_duty_and_delay():
    t = jittered_grid(200e-9, 10e-12)
    v = square(t, delay=3e-9, duty=0.3)
    rises = edges(t, v, 0.6, "rise")
    falls = edges(t, v, 0.6, "fall")
    expected = 3e-9 + 50e-12 + PERIOD * np.arange(10)
    np.testing.assert_allclose(rises, expected, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falls, expected + 0.3 * PERIOD, rtol=0, atol=1e-15)


def test_edges_real_sample():
    table = read_table(sample())
    t = table["time"]
    np.testing.assert_allclose(edges(t, table["v(in)"], 0.6), [1.05e-9, 11.05e-9], atol=1e-15)
    np.testing.assert_allclose(edges(t, table["v(in)"], 0.6, "fall"), [6.05e-9], atol=1e-15)

    # RC response to a 100 ps ramp reaches half at tau*(ln 2 + ln((e^0.1 - 1)/0.1))
    out = edges(t, table["v(out)"], 0.6)
    assert out[0] == pytest.approx(1e-9 + 0.743564e-9, abs=2e-12)


def test_edges_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        edges(t, t[:-1], 0.5)
    with pytest.raises(MeasureError):
        edges(t, t, 0.5, "rising")


# pair_offsets

@pytest.mark.parametrize("offset", [120e-12, -80e-12])
def test_pair_offsets_sign(offset):
    ref = clock_edges(10)
    times, offsets = pair_offsets(ref, ref + offset)
    np.testing.assert_allclose(times, ref, rtol=0, atol=0)
    np.testing.assert_allclose(offsets, offset, rtol=0, atol=1e-18)


def test_pair_offsets_from_waveforms():
    t = jittered_grid(200e-9, 10e-12, seed=2)
    ref = edges(t, square(t, delay=3e-9, duty=0.5), 0.6)
    fb = edges(t, square(t, delay=3.25e-9, duty=0.4), 0.6)
    _, offsets = pair_offsets(ref, fb)
    np.testing.assert_allclose(offsets, 250e-12, atol=1e-15)


def test_pair_offsets_empty():
    with pytest.raises(MeasureError):
        pair_offsets([], clock_edges(3))
    with pytest.raises(MeasureError):
        pair_offsets(clock_edges(3), [])


# lock_figures

@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_lock_locked(offset):
    ref = clock_edges(60)
    wobble = 2e-12 * (-1.0) ** np.arange(60)
    figures = lock_figures(ref, ref + offset + wobble)
    assert figures["locked"] == 1
    assert figures["offset_mean_ps"] == pytest.approx(offset * 1e12, abs=0.1)
    assert figures["static_phase_error_ps"] == pytest.approx(30, abs=0.1)
    assert figures["offset_spread_ps"] == pytest.approx(4, abs=1e-3)
    assert figures["fb_period_ns"] == pytest.approx(20, abs=2e-4)


def test_lock_ignores_earlier_cycles():
    ref = clock_edges(60)
    offsets = np.where(np.arange(60) < 30, np.linspace(-2e-9, 0, 60), 0.0) + 10e-12
    figures = lock_figures(ref, ref + offsets)
    assert figures["locked"] == 1
    assert figures["offset_spread_ps"] == pytest.approx(0, abs=1e-3)


def test_lock_ignores_feedback_past_the_last_reference():
    ref = clock_edges(40)
    fb = np.append(ref - 100e-12, ref[-1] + PERIOD - 100e-12)
    figures = lock_figures(ref, fb)
    assert figures["locked"] == 1
    assert figures["offset_mean_ps"] == pytest.approx(-100, abs=1e-3)


def test_lock_drift():
    ref = clock_edges(60)
    drift = np.clip(np.arange(60) - 34, 0, None) * 0.24e-12
    figures = lock_figures(ref, ref + drift)
    assert figures["locked"] == 0
    assert figures["offset_spread_ps"] == pytest.approx(6, abs=1e-3)


@pytest.mark.parametrize("positions", [(40, 50), (50, 40)])
def test_lock_spread_both_orders(positions):
    ref = clock_edges(60)
    offsets = np.full(60, 30e-12)
    offsets[positions[0]] += 4e-12
    offsets[positions[1]] -= 2e-12
    figures = lock_figures(ref, ref + offsets)
    assert figures["offset_spread_ps"] == pytest.approx(6, abs=1e-3)
    assert figures["locked"] == 0


@pytest.mark.parametrize("error, locked", [(2e-4, 0), (-2e-4, 0), (1.5e-4, 0), (7e-5, 1), (-7e-5, 1)])
def test_lock_period(error, locked):
    ref = clock_edges(40, period=PERIOD * (1 + error))
    figures = lock_figures(ref, ref + 20e-12)
    assert figures["locked"] == locked
    assert figures["fb_period_ns"] == pytest.approx(20 * (1 + error), rel=1e-9)


def test_lock_half_rate_feedback():
    ref = clock_edges(60)
    figures = lock_figures(ref, ref[::2] + 10e-12)
    assert figures["locked"] == 0
    assert figures["fb_period_ns"] == pytest.approx(40, abs=1e-6)


def test_lock_too_few_edges():
    with pytest.raises(MeasureError):
        lock_figures(clock_edges(25), clock_edges(25))
    with pytest.raises(MeasureError):
        lock_figures(clock_edges(40), clock_edges(10))


def test_lock_feedback_stopped():
    ref = clock_edges(80)
    with pytest.raises(MeasureError):
        lock_figures(ref, ref[:40] + 10e-12)


# settling_time

@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_settling_time(step):
    times = clock_edges(200)
    t_step, tau, final = times[20], 150e-9, 15e-12
    offsets = np.where(times < t_step, final, final + step * np.exp(-(times - t_step) / tau))
    offsets[20] = final + step
    settled = settling_time(times, offsets, final, 1e-12)
    limit = t_step + tau * np.log(100)
    assert settled == times[times <= limit][-1]


def test_settling_time_bad_input():
    times = clock_edges(50)
    with pytest.raises(MeasureError):
        settling_time(times, np.zeros(50), 0.0, 1e-12)
    with pytest.raises(MeasureError):
        settling_time(times, np.linspace(100e-12, 50e-12, 50), 0.0, 1e-12)
    with pytest.raises(MeasureError):
        settling_time(times, np.zeros(49), 0.0, 1e-12)


# spur_dbc

def tones(t, lower_dbc, upper_dbc, carrier=900e6):
    lower = 10 ** (lower_dbc / 20)
    upper = 10 ** (upper_dbc / 20)
    return (0.6 * np.cos(2 * np.pi * carrier * t)
            + 0.6 * lower * np.cos(2 * np.pi * (carrier - F_REF) * t + 0.3)
            + 0.6 * upper * np.cos(2 * np.pi * (carrier + F_REF) * t + 1.1))


@pytest.mark.parametrize("lower, upper", [(-40, -46), (-46, -40)])
def test_spur_larger_sideband(lower, upper):
    t = jittered_grid(300e-9, 20e-12, seed=3)
    result = spur_dbc(t, 0.6 + tones(t, lower, upper), F_REF, 10)
    assert result["spur_dbc"] == pytest.approx(-40, abs=0.1)
    assert result["carrier_hz"] == 900e6


def test_spur_am_and_fm():
    t = jittered_grid(300e-9, 20e-12, seed=4)
    carrier, modulation = 2 * np.pi * 800e6 * t, 2 * np.pi * F_REF * t

    # AM of index 0.02 and FM of index 0.02 both give -40 dBc sidebands
    am = (1 + 0.02 * np.cos(modulation)) * np.sin(carrier)
    fm = np.sin(carrier + 0.02 * np.sin(modulation))
    for wave in (am, fm):
        result = spur_dbc(t, wave, F_REF, 12)
        assert result["spur_dbc"] == pytest.approx(-40, abs=0.5)
        assert result["carrier_hz"] == 800e6


def test_spur_uses_end_of_record():
    t = jittered_grid(400e-9, 20e-12, seed=5)
    wave = np.where(t < 150e-9, tones(t, -20, -20), tones(t, -60, -70))
    result = spur_dbc(t, wave, F_REF, 10, samples_per_cycle=512)
    assert result["spur_dbc"] == pytest.approx(-60, abs=0.5)


def test_spur_short_record():
    t = jittered_grid(150e-9, 20e-12)
    with pytest.raises(MeasureError):
        spur_dbc(t, tones(t, -40, -40), F_REF, 10)


def test_spur_too_few_samples():
    t = jittered_grid(300e-9, 20e-12)
    with pytest.raises(MeasureError):
        spur_dbc(t, tones(t, -40, -40), F_REF, 10, samples_per_cycle=20)


# supply_power_mw

@pytest.mark.parametrize("current, power", [(-5e-3, 6.0), (5e-3, -6.0)])
def test_power_constant(current, power):
    t = jittered_grid(50e-9, 20e-12)
    assert supply_power_mw(t, 1.2, np.full(t.size, current), 10e-9, 40e-9) == pytest.approx(power, rel=1e-12)


def test_power_ramp_between_samples():
    t = np.linspace(0, 100e-9, 101)
    current = -1e5 * t
    power = supply_power_mw(t, np.full(t.size, 1.2), current, 12.5e-9, 47.3e-9)
    assert power == pytest.approx(1.2 * 1e5 * (12.5e-9 + 47.3e-9) / 2 * 1e3, rel=1e-9)


def test_power_real_sample():
    table = read_table(sample())
    t, vin, vout = table["time"], table["v(in)"], table["v(out)"]

    # the source energy equals resistor loss plus the change of capacitor energy
    span = (t >= 1e-9) & (t <= 11e-9)
    loss = np.trapezoid((vin[span] - vout[span]) ** 2 / 1e3, t[span])
    stored = 0.5e-12 * (vout[span][-1] ** 2 - vout[span][0] ** 2)
    expected = (loss + stored) / 10e-9 * 1e3

    power = supply_power_mw(t, vin, table["i(vin)"], 1e-9, 11e-9)
    assert power == pytest.approx(expected, rel=5e-3)
    assert power == pytest.approx(0.1387, rel=0.01)


def test_power_interval_outside():
    t = np.linspace(0, 10e-9, 11)
    current = np.full(11, -1e-3)
    for start, stop in [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9), (5e-9, 5e-9)]:
        with pytest.raises(MeasureError):
            supply_power_mw(t, 1.2, current, start, stop)


# run_stats

def test_run_stats_real_log():
    stats = run_stats(LOG.read_text())
    assert stats["points"] == 266
    assert stats["cpu_s"] == 0.00113705
    assert stats["points_per_s"] == pytest.approx(266 / 0.00113705)
    assert stats["total_s"] == 0.00126132


def test_run_stats_total_time_only():
    log = "\n".join(line for line in LOG.read_text().splitlines()
                    if not line.startswith("Transient analysis time"))
    assert run_stats(log)["cpu_s"] == 0.00126132
    assert run_stats(log)["total_s"] == 0.00126132


def test_run_stats_without_a_total_gives_the_transient_time():
    log = "\n".join(line for line in LOG.read_text().splitlines()
                    if not line.startswith("Total analysis time"))
    assert run_stats(log)["total_s"] == 0.00113705


def test_run_stats_last_report():
    text = LOG.read_text()
    later = text.replace("Transient timepoints = 266", "Transient timepoints = 500")
    assert run_stats(text + later)["points"] == 500


@pytest.mark.parametrize("drop", ["Transient timepoints", "analysis time"])
def test_run_stats_missing(drop):
    log = "\n".join(line for line in LOG.read_text().splitlines() if drop not in line)
    with pytest.raises(MeasureError):
        run_stats(log)


def test_run_stats_no_transient():
    log = LOG.read_text().replace("Transient timepoints = 266", "Transient timepoints = 0")
    with pytest.raises(MeasureError):
        run_stats(log)


# check_record

def test_check_record_full_and_cut():
    t = np.linspace(0, 2.5e-6, 1001)
    assert check_record(t, 2.5e-6, 20e-12) == pytest.approx(2.5e-6)
    with pytest.raises(MeasureError):
        check_record(t[:900], 2.5e-6, 20e-12)
    with pytest.raises(MeasureError):
        check_record(t[10:], 2.5e-6, 20e-12)
    with pytest.raises(MeasureError):
        check_record(t[:1], 2.5e-6, 20e-12)


def test_check_record_real_sample():
    t = read_table(sample())["time"]
    assert check_record(t, 12e-9, 1e-12) == pytest.approx(12e-9)
    with pytest.raises(MeasureError):
        check_record(t, 24e-9, 1e-12)


# offset_near

@pytest.mark.parametrize("offset", [100e-12, -60e-12])
def test_offset_near_picks_the_edge_asked_for(offset):
    ref = clock_edges(20)
    fb = ref + np.where(np.arange(20) >= 7, offset, 0.0)
    assert offset_near(ref, fb, ref[7]) == pytest.approx(offset, abs=1e-18)
    assert offset_near(ref, fb, ref[6] + 3e-9) == pytest.approx(0, abs=1e-18)


def test_offset_near_no_edge():
    ref = clock_edges(20)
    with pytest.raises(MeasureError):
        offset_near(ref, ref[:5], ref[12])
    with pytest.raises(MeasureError):
        offset_near(ref, [], ref[3])


# lock_verdict

def step_response(first, final, tau=100e-9, count=125, wobble=0.0):
    ref = clock_edges(count)
    since = ref - ref[5]
    offsets = np.where(since < 0, 0.0, final + (first - final) * np.exp(-since / tau))
    return ref, ref + offsets + wobble * (-1.0) ** np.arange(count)


@pytest.mark.parametrize("first, final", [(100e-12, -32e-12), (-100e-12, 40e-12), (100e-12, 20e-12)])
def test_lock_verdict_settled(first, final):
    ref, fb = step_response(first, final)
    figures = lock_verdict(ref, fb, first)
    assert figures["locked"] == 1
    assert figures["correction_ps"] == pytest.approx(abs(first - final) * 1e12, abs=0.01)


@pytest.mark.parametrize("first", [100e-12, -100e-12])
def test_lock_verdict_free_running_ring_keeps_the_step(first):
    # no correction, a steady offset and an exact period pass the band and period alone
    ref, fb = step_response(first, first)
    figures = lock_verdict(ref, fb, first)
    assert figures["band_and_period"] == 1
    assert figures["corrected"] == 0
    assert figures["locked"] == 0


def test_lock_verdict_offset_outside_bound():
    ref, fb = step_response(100e-12, -150e-12)
    figures = lock_verdict(ref, fb, 100e-12)
    assert figures["corrected"] == 1
    assert figures["offset_bounded"] == 0
    assert figures["locked"] == 0


def test_lock_verdict_spread_still_counts():
    ref, fb = step_response(100e-12, -30e-12, wobble=3e-12)
    figures = lock_verdict(ref, fb, 100e-12)
    assert figures["offset_spread_ps"] == pytest.approx(6, abs=0.01)
    assert figures["locked"] == 0


def test_lock_verdict_bad_input():
    ref, fb = step_response(100e-12, -30e-12)
    with pytest.raises(MeasureError):
        lock_verdict(ref, fb, 0.0)
    with pytest.raises(MeasureError):
        lock_verdict(ref[:10], fb[:10], 100e-12)


# edges_between

def test_edges_between_counts_ring_cycles():
    fb = clock_edges(6)
    ck = np.sort(np.concatenate([np.linspace(f, f + PERIOD, 18, endpoint=False) + 0.3e-9 for f in fb]))
    assert list(edges_between(ck, fb)) == [18] * 5
    assert list(edges_between(ck[::2], fb)) == [9] * 5


def test_edges_between_unequal_counts():
    fb = clock_edges(3)
    ck = np.concatenate([fb[0] + 1e-9 * np.arange(1, 18), fb[1] + 1e-9 * np.arange(1, 20)])
    assert list(edges_between(ck, fb)) == [17, 19]


def test_edges_between_bad_input():
    with pytest.raises(MeasureError):
        edges_between(clock_edges(10), clock_edges(1))
    with pytest.raises(MeasureError):
        edges_between(clock_edges(10), clock_edges(3)[::-1])


# first_stepped and step_difference_pct

@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_first_stepped(step):
    offsets = np.array([0, 1e-12, -2e-12, step, step * 0.8, 0])
    assert first_stepped(offsets, step) == 3
    with pytest.raises(MeasureError):
        first_stepped(offsets, -step)
    with pytest.raises(MeasureError):
        first_stepped(offsets, 0.0)


def decaying(step, shift=0.0, lead=3, count=120, tau=90e-9):
    times = 7e-9 + PERIOD * np.arange(count)
    since = times - times[lead]
    offsets = np.where(since < 0, 0.0, step * np.exp(-np.clip(since, 0, None) / tau))
    return times, offsets + np.where(since < 0, 0.0, shift)


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_step_difference_known_share(step):
    times_a, a = decaying(step)
    times_b, b = decaying(step, shift=0.12 * step, lead=1)
    assert step_difference_pct(times_a, a, times_b, b, step) == pytest.approx(12, abs=1e-9)
    assert step_difference_pct(times_b, b, times_a, a, step) == pytest.approx(12, abs=1e-9)
    assert step_difference_pct(times_a, a, times_a, a, step) == 0


def test_step_difference_largest_in_both_orders():
    times, a = decaying(100e-12)
    for first, second in [(20, 60), (60, 20)]:
        b = a.copy()
        b[first] += 7e-12
        b[second] -= 3e-12
        assert step_difference_pct(times, a, times, b, 100e-12) == pytest.approx(7, abs=1e-9)


def test_step_difference_factor_of_two_and_wrong_direction():
    times, a = decaying(100e-12)
    assert step_difference_pct(times, a, times, 2 * a, 100e-12) == pytest.approx(100, abs=1e-9)
    growing = np.where(a > 0, 200e-12 - a, 0.0)
    assert step_difference_pct(times, a, times, growing, 100e-12) > 150


def test_step_difference_bad_input():
    times, a = decaying(100e-12)
    with pytest.raises(MeasureError):
        step_difference_pct(times, a, times[:30], a[:30], 100e-12)
    with pytest.raises(MeasureError):
        step_difference_pct(times, a, times * 1.5, a, 100e-12)
    with pytest.raises(MeasureError):
        step_difference_pct(times, a, times, np.where(a > 0, np.nan, a), 100e-12)
    with pytest.raises(MeasureError):
        step_difference_pct(times, a, times, -a, 100e-12)
    with pytest.raises(MeasureError):
        step_difference_pct(times, a, times[:-1], a, 100e-12)


# spur_dbc_hann

@pytest.mark.parametrize("lower, upper", [(-40, -46), (-46, -40)])
def test_spur_hann_larger_sideband(lower, upper):
    t = jittered_grid(300e-9, 20e-12, seed=3)
    result = spur_dbc_hann(t, 0.6 + tones(t, lower, upper), F_REF, 10)
    assert result["spur_dbc"] == pytest.approx(-40, abs=0.1)
    assert result["carrier_hz"] == 900e6


def test_spur_hann_sees_through_a_moving_carrier():
    # a carrier 120 kHz off its bin, as in a loop still correcting, with a -65 dBc spur
    t = jittered_grid(200e-9, 10e-12, seed=6)
    carrier = 2 * np.pi * (900e6 + 120e3) * t
    spur = 10 ** (-65 / 20) * 2 * np.sin(2 * np.pi * F_REF * t)
    wave = np.sin(carrier + spur)
    plain = spur_dbc(t, wave, F_REF, 8)["spur_dbc"]
    windowed = spur_dbc_hann(t, wave, F_REF, 8)["spur_dbc"]
    assert windowed == pytest.approx(-65, abs=1.0)
    assert plain > -60


def test_spur_hann_bad_input():
    t = jittered_grid(300e-9, 20e-12)
    with pytest.raises(MeasureError):
        spur_dbc_hann(t, tones(t, -40, -40), F_REF, 3)
    with pytest.raises(MeasureError):
        spur_dbc_hann(t[t < 150e-9], tones(t[t < 150e-9], -40, -40), F_REF, 10)


# initial_solution

IC_LOG = CASES / "divider_ic.log"


def test_initial_solution_real_log():
    nodes = initial_solution(IC_LOG.read_text())
    assert nodes == {"in": pytest.approx(1.2), "mid": pytest.approx(0.5), "low": pytest.approx(0.6)}


def test_initial_solution_leaves_out_branches():
    assert not any("#" in node for node in initial_solution(IC_LOG.read_text()))


def test_initial_solution_missing_table():
    log = IC_LOG.read_text().replace("Initial Transient Solution", "Operating Point")
    with pytest.raises(MeasureError):
        initial_solution(log)


@pytest.mark.parametrize("bad", ["mid                                        nan",
                                 "mid                                 0.5 0.6",
                                 "mid                                        abc"])
def test_initial_solution_garbled_line(bad):
    log = IC_LOG.read_text().replace("mid                                        0.5", bad)
    with pytest.raises(MeasureError):
        initial_solution(log)


def test_initial_solution_empty_table():
    text = IC_LOG.read_text()
    start = text.index("in                                         1.2")
    end = text.index("No. of Data Rows")
    with pytest.raises(MeasureError):
        initial_solution(text[:start] + "\n" + text[end:])


# ck counted against the ring's own cycles

def ring_waves(ring_hz, clock_hz, stop=20e-9, vdd=1.2, step=5e-12):
    """ck at clock_hz between the rails, and a, ab swinging 0.3 V about 0.6 V at ring_hz."""
    time = np.arange(0, stop + step / 2, step)
    ring = 0.3 * np.sin(2 * np.pi * ring_hz * time)
    ck = vdd * np.clip(0.5 + np.sin(2 * np.pi * clock_hz * time), 0.0, 1.0)
    return {"time": time, "v(ck)": ck, "v(xring.a)": 0.6 + ring, "v(xring.ab)": 0.6 - ring}


def test_clock_at_the_ring_rate_passes_with_both_rates():
    found = measure.clock_against_ring(ring_waves(900e6, 900e6), 1.2, 8e-9, 20e-9)
    assert found["ring_cycles"] == found["clock_cycles"] == 10
    assert found["ring_hz"] == pytest.approx(900e6, rel=1e-4)
    assert found["clock_hz"] == pytest.approx(900e6, rel=1e-4)


@pytest.mark.parametrize("ring_hz, clock_hz", [(1017.6e6, 339.2e6), (1017.6e6, 508.8e6), (339.2e6, 1017.6e6)])
def test_clock_at_a_fraction_or_a_multiple_of_the_ring_fails_and_names_both(ring_hz, clock_hz):
    with pytest.raises(measure.MeasureError, match=rf"at {clock_hz / 1e6:.1f} MHz and the ring \d+ at "
                                                   rf"{ring_hz / 1e6:.1f} MHz"):
        measure.clock_against_ring(ring_waves(ring_hz, clock_hz), 1.2, 8e-9, 20e-9)


def test_one_cycle_apart_passes_and_two_fail():
    # from 8 to 20 ns a clock at 1 GHz counts 11 cycles, a ring at 1041.7 MHz 12 and at 1125 MHz 13
    found = measure.clock_against_ring(ring_waves(1041.7e6, 1000e6), 1.2, 8e-9, 20e-9)
    assert (found["clock_cycles"], found["ring_cycles"]) == (11, 12)
    with pytest.raises(measure.MeasureError, match="11 cycles at 1000.0 MHz and the ring 13 at 1125.0 MHz"):
        measure.clock_against_ring(ring_waves(1125e6, 1000e6), 1.2, 8e-9, 20e-9)


def test_ring_running_under_a_stopped_clock_fails():
    waves = ring_waves(900e6, 900e6)
    waves["v(ck)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(measure.MeasureError, match="0 cycles at 0.0 MHz"):
        measure.clock_against_ring(waves, 1.2, 8e-9, 20e-9)


def test_stopped_ring_and_clock_agree_and_noise_does_not_count():
    waves = ring_waves(900e6, 900e6)
    quiet = 0.6 + 0.02 * np.sin(2 * np.pi * 5e9 * waves["time"])
    waves.update({"v(ck)": quiet, "v(xring.a)": quiet, "v(xring.ab)": np.full_like(quiet, 0.6)})
    found = measure.clock_against_ring(waves, 1.2, 8e-9, 20e-9)
    assert found["clock_cycles"] == found["ring_cycles"] == 0


@pytest.mark.parametrize("name", ["v(xring.a)", "v(xring.ab)", "v(ck)"])
def test_missing_trace_fails(name):
    waves = ring_waves(900e6, 900e6)
    del waves[name]
    with pytest.raises(measure.MeasureError, match=rf"no v\({name[2:-1]}\)"):
        measure.clock_against_ring(waves, 1.2, 8e-9, 20e-9)


def test_garbled_or_short_record_fails():
    waves = ring_waves(900e6, 900e6)
    waves["v(xring.a)"] = waves["v(xring.a)"][:-3]
    with pytest.raises(measure.MeasureError, match="shapes differ"):
        measure.clock_against_ring(waves, 1.2, 8e-9, 20e-9)
    with pytest.raises(measure.MeasureError, match="does not hold"):
        measure.clock_against_ring(ring_waves(900e6, 900e6, stop=15e-9), 1.2, 8e-9, 20e-9)


def test_cycle_times_count_a_swapped_edge_once_a_cycle():
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.sin(2 * np.pi * 1e9 * time)
    rising = measure.cycle_times(time, wave, 0.0, 0.05, 0.0, 10e-9 - 1e-12)
    falling = measure.cycle_times(time, -wave, 0.0, 0.05, 0.0, 10e-9 - 1e-12)
    # the first rise has no low before it in the window
    assert (rising.size, falling.size) == (9, 10)
    assert rising[0] == pytest.approx(1.008e-9, abs=2e-12)
    assert np.all(np.abs(falling[1:] - rising - 0.5e-9) < 2e-12)
