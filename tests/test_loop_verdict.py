"""Ten-cycle verdict, start trim, static split and small step of the loop bench."""

import math

import numpy as np
import pytest

from hopquad import loop, measure

PS = 1e-12


# ten-cycle verdict

def verdict(start_error, correction, drift, c1_uv, settled=-43.0):
    start = (settled + start_error) * PS
    return loop.ten_cycle_verdict(start, start + correction * PS, settled * PS, drift * PS, c1_uv * 1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycle_verdict_passes_a_loop_that_corrects(sign):
    figures, failures = verdict(30.0 * sign, -40.0 * sign, -21.0 * sign, 27.0 * sign)
    assert failures == []
    assert figures["correction_ps"] == pytest.approx(-40.0 * sign)
    assert figures["drift_ps"] == pytest.approx(-21.0 * sign)
    assert figures["net_correction_ps"] == pytest.approx(-19.0 * sign)
    assert figures["end_error_ps"] == pytest.approx(11.0 * sign)


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycle_verdict_fails_on_drift_alone(sign):
    # The ring's own drift makes the whole printed correction, and C1 hardly moves.
    figures, failures = verdict(30.0 * sign, -22.0 * sign, -22.0 * sign, 0.4 * sign)
    assert figures["net_correction_ps"] == pytest.approx(0.0, abs=1e-9)
    assert len(failures) == 1 and "error to lock" in failures[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycle_verdict_fails_on_a_reversed_pump(sign):
    figures, failures = verdict(30.0 * sign, 18.0 * sign, 0.5 * sign, -27.0 * sign)
    assert figures["end_error_ps"] == pytest.approx(47.5 * sign)
    assert len(failures) == 2
    assert any("C1 moved" in text for text in failures)


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycle_verdict_needs_two_thirds_of_the_error_gone(sign):
    # C1 moves the right way, but the error only falls from 30 to 24 ps
    _, failures = verdict(30.0 * sign, -6.0 * sign, 0.0, 27.0 * sign)
    assert len(failures) == 1 and "error to lock" in failures[0]

    # 20.5 ps left fails, 19.5 ps passes
    assert verdict(30.0 * sign, -9.5 * sign, 0.0, 27.0 * sign)[1]
    assert not verdict(30.0 * sign, -10.5 * sign, 0.0, 27.0 * sign)[1]


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycle_verdict_fails_on_an_overshoot(sign):
    figures, failures = verdict(30.0 * sign, -55.0 * sign, 0.0, 27.0 * sign)
    assert figures["end_error_ps"] == pytest.approx(-25.0 * sign)
    assert len(failures) == 1 and "error to lock" in failures[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycle_verdict_judges_the_correction_without_the_drift(sign):
    # printed correction alone would pass, the net correction does not
    figures, failures = verdict(30.0 * sign, -25.0 * sign, -20.0 * sign, 27.0 * sign)
    assert figures["end_error_ps"] == pytest.approx(25.0 * sign)
    assert len(failures) == 1

    # drift against the loop hides part of a good correction
    figures, failures = verdict(30.0 * sign, -5.0 * sign, 20.0 * sign, 27.0 * sign)
    assert figures["net_correction_ps"] == pytest.approx(-25.0 * sign)
    assert failures == []


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycle_verdict_fails_when_c1_moves_against_the_error(sign):
    _, failures = verdict(30.0 * sign, -30.0 * sign, 0.0, -27.0 * sign)
    assert len(failures) == 1 and "C1 moved" in failures[0]
    _, failures = verdict(30.0 * sign, -30.0 * sign, 0.0, 0.0)
    assert len(failures) == 1 and "C1 moved" in failures[0]


# start trim

class FakeSetup:
    vdd = 1.2
    filter_nodes = ["xlpf.zero", "vctrl"]

    def includes(self, header=None, top=False):
        return ".include cells.spice"


class Ring:
    """Probe runs of a ring whose period falls with vctrl at a gain of its own."""

    def __init__(self, v_exact, gain):
        self.v_exact, self.gain, self.volts = v_exact, gain, []

    def __call__(self, setup, deck, name):
        volts = loop.preset_nodes(deck)["xtop.vctrl"]
        self.volts.append(volts)
        period = loop.PERIOD * math.exp(-self.gain * (volts - self.v_exact))
        return (62e-9, 130e-12), np.array([22e-9, 42e-9, 42e-9 + period])


def test_start_trim_reaches_the_tight_tolerance():
    ring = Ring(0.5272, 0.70)
    vstart, probed, period = loop.start_voltage(FakeSetup(), 4, 18, 0.5293, 0.59, ring)
    assert abs(period / loop.PERIOD - 1) <= loop.START_TOLERANCE
    assert vstart == pytest.approx(0.5272, abs=3e-5)
    assert probed == (62e-9, 130e-12)
    assert len(ring.volts) <= loop.START_RUNS


@pytest.mark.parametrize("error", [1.0e-4, -1.0e-4, 1.9e-4])
def test_start_trim_does_not_take_a_period_off_by_more_than_2e5(error):
    # a ring 1e-4 off drifts 2 ps a cycle, 20 ps over the ten-cycle run
    ring = Ring(0.5300, 0.60)
    volts = 0.5300 - math.log(1 + error) / 0.60
    vstart, _, period = loop.start_voltage(FakeSetup(), 4, 18, volts, 0.60, ring)
    assert len(ring.volts) >= 2
    assert abs(period / loop.PERIOD - 1) <= 2e-5


def test_start_trim_fails_when_the_ring_does_not_tune():
    with pytest.raises(RuntimeError, match="not within"):
        loop.start_voltage(FakeSetup(), 4, 18, 0.53, 0.6, lambda s, d, n: (
            (62e-9, 130e-12), np.array([22e-9, 42e-9, 62.01e-9])))


def test_start_trim_fails_on_a_probe_with_one_fb_edge():
    with pytest.raises(RuntimeError, match="fb edges"):
        loop.start_voltage(FakeSetup(), 4, 18, 0.53, 0.6, lambda s, d, n: ((62e-9, 130e-12), np.array([62e-9])))


# static phase error split

def pulses(starts, widths, stop, step=2e-12):
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        wave[(time >= start) & (time < start + width)] = 1.2
    return time, wave


@pytest.mark.parametrize("offset, up_width, dn_width", [
    (-44e-12, 231.8e-12, 179.9e-12),
    (44e-12, 179.9e-12, 231.8e-12),
    (-30e-12, 150e-12, 210e-12),
])
def test_static_split_known_answer(offset, up_width, dn_width):
    ref = 30e-9 + loop.PERIOD * np.arange(6)
    fb = ref + offset
    delay = 90e-12
    time, up = pulses(ref + delay, [up_width] * 6, 160e-9)
    _, dn = pulses(fb + delay, [dn_width] * 6, 160e-9)
    split = loop.static_split(time, up, dn, ref, fb, 0.6)
    assert split["offset_ps"] == pytest.approx(offset / PS, abs=1e-6)
    assert split["up_width_ps"] == pytest.approx(up_width / PS, abs=2.1)
    assert split["dn_width_ps"] == pytest.approx(dn_width / PS, abs=2.1)
    assert split["pump_ps"] == pytest.approx((up_width - dn_width) / PS, abs=2.1)
    assert split["pfd_ps"] == pytest.approx((offset - up_width + dn_width) / PS, abs=2.1)
    assert split["pump_ps"] + split["pfd_ps"] == pytest.approx(split["offset_ps"], abs=1e-9)


def test_static_split_picks_the_nearest_fb_edge():
    ref = 30e-9 + loop.PERIOD * np.arange(4)
    fb = np.concatenate(([ref[0] - loop.PERIOD], ref - 44e-12, [ref[-1] + loop.PERIOD]))
    time, up = pulses(ref, [230e-12] * 4, 120e-9)
    _, dn = pulses(ref - 44e-12, [180e-12] * 4, 120e-9)
    split = loop.static_split(time, up, dn, ref, fb, 0.6)
    assert split["offset_ps"] == pytest.approx(-44.0, abs=1e-6)


def test_static_split_fails_on_a_missing_pulse():
    ref = 30e-9 + loop.PERIOD * np.arange(4)
    time, up = pulses(ref[:3], [230e-12] * 3, 120e-9)
    _, dn = pulses(ref, [180e-12] * 4, 120e-9)
    with pytest.raises(measure.MeasureError, match="no pulse"):
        loop.static_split(time, up, dn, ref, ref, 0.6)


def test_static_split_fails_on_a_pulse_that_does_not_end():
    ref = 30e-9 + loop.PERIOD * np.arange(3)
    time, up = pulses(ref, [230e-12, 230e-12, 30e-9], 75e-9)
    _, dn = pulses(ref, [180e-12] * 3, 75e-9)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        loop.static_split(time, up, dn, ref, ref, 0.6)


def test_static_split_fails_without_fb_near_the_reference():
    ref = 30e-9 + loop.PERIOD * np.arange(3)
    time, up = pulses(ref, [230e-12] * 3, 100e-9)
    with pytest.raises(measure.MeasureError):
        loop.static_split(time, up, up, ref, ref + 8e-9, 0.6)
    with pytest.raises(measure.MeasureError):
        loop.static_split(time, up, up, ref, [], 0.6)


# small step

def test_small_step_moves_the_later_edges_early():
    stim = loop.stimulus(62.3e-9, 118e-12, 4e-6, 100e-12)
    rising = loop.small_stepped(stim, 120, 15e-12)
    moved = np.array(rising) - np.array(stim.rising)
    first = stim.first_stepped + 120
    assert np.all(moved[:first] == 0)
    assert moved[first:] == pytest.approx(np.full(len(rising) - first, -15e-12), abs=1e-18)


@pytest.mark.parametrize("cycles", [0, -3, 10000])
def test_small_step_out_of_the_record_fails(cycles):
    stim = loop.stimulus(62.3e-9, 118e-12, 1e-6, 100e-12)
    with pytest.raises(ValueError):
        loop.small_stepped(stim, cycles, 15e-12)


def test_settled_offset_of_a_response():
    offsets = np.concatenate((np.linspace(100e-12, -40e-12, 50), np.full(25, -43e-12)))
    assert loop.settled_offset(offsets) == pytest.approx(-43e-12)
    with pytest.raises(measure.MeasureError):
        loop.settled_offset(offsets[:20])
    with pytest.raises(measure.MeasureError):
        loop.settled_offset(np.append(offsets, np.nan))


# V-I current curve

def test_vi_curve_points_and_inverse():
    volts = np.arange(0.48, 0.58 + 1e-9, 0.0005)
    amps = 90e-6 * np.exp(1.1 * (volts - 0.53))
    curve = loop.check_vi_curve(volts, amps, 0.48, 0.58)
    points = loop.current_points(curve, [(0.5292, 899.9e6), (0.5304, 900.5e6)])
    assert points[0][0] == pytest.approx(90 * math.exp(1.1 * -0.0008), rel=1e-6)
    assert points[1] == (pytest.approx(90 * math.exp(1.1 * 0.0004), rel=1e-6), 900.5e6)
    assert loop.current_voltage(curve, 90.0) == pytest.approx(0.53, abs=1e-7)
    assert loop.current_slope(curve, 0.53) == pytest.approx(99.0, rel=1e-3)


@pytest.mark.parametrize("volts, amps", [
    ([0.49, 0.53, 0.58], [80e-6, 90e-6, 100e-6]),
    ([0.48, 0.53, 0.57], [80e-6, 90e-6, 100e-6]),
    ([0.48, 0.53, 0.58], [80e-6, 79e-6, 100e-6]),
    ([0.48, 0.53, 0.58], [-1e-6, 90e-6, 100e-6]),
    ([0.48, 0.58], [80e-6, 100e-6]),
])
def test_vi_curve_that_misses_the_span_or_falls_fails(volts, amps):
    with pytest.raises(RuntimeError):
        loop.check_vi_curve(volts, amps, 0.48, 0.58)


def test_current_outside_the_curve_fails():
    curve = loop.check_vi_curve([0.48, 0.53, 0.58], [80e-6, 90e-6, 100e-6], 0.48, 0.58)
    with pytest.raises(RuntimeError, match="outside"):
        loop.current_voltage(curve, 101.0)


class DcSetup(FakeSetup):
    def __init__(self, folder):
        self.dir = folder


def fake_dc(folder, header, rows, decks):
    def run(deck, rundir, name):
        decks.append(deck)
        lines = [header] + [f"{v:.6f} {a:.9e}" for v, a in rows]
        (folder / "vi_current.txt").write_text("\n".join(lines) + "\n")
        return "log"
    return run


def test_vi_curve_reads_the_dc_run(tmp_path, monkeypatch):
    volts = np.arange(0.4795, 0.5810, 0.0005)
    decks = []
    monkeypatch.setattr(loop.spice, "run", fake_dc(tmp_path, "v-sweep i(vsense)",
                                                   [(v, 90e-6 * math.exp(v - 0.53)) for v in volts], decks))
    grid, amps = loop.vi_curve(DcSetup(tmp_path), 5, 0.4803, 0.5788)
    assert amps[0] == pytest.approx(90e-6 * math.exp(0.4795 - 0.53), rel=1e-6)
    lines = decks[0].splitlines()
    assert "dc Vcontrol 0.48000 0.57950 0.00050" in lines
    assert "Vsense iin vi_out 0" in lines and "xvi vctrl ib_vi vi_out vdd 0 vi" in lines
    assert "Vband2 band2 0 1.2" in lines and "Vband1 band1 0 0.0" in lines and "Vband0 band0 0 1.2" in lines
    assert ".nodeset v(xbias.pb)=0.65000" in lines


@pytest.mark.parametrize("header, top", [("v-sweep i(vsupply)", 0.5810), ("v-sweep i(vsense)", 0.5700)])
def test_vi_curve_without_the_current_or_the_span_fails(tmp_path, monkeypatch, header, top):
    rows = [(v, 90e-6 * math.exp(v - 0.53)) for v in np.arange(0.4795, top, 0.0005)]
    monkeypatch.setattr(loop.spice, "run", fake_dc(tmp_path, header, rows, []))
    with pytest.raises(RuntimeError):
        loop.vi_curve(DcSetup(tmp_path), 5, 0.4803, 0.5788)


# model comparison on both steps

def response(first, final, count, rate=0.05):
    k = np.arange(count)
    return k * loop.PERIOD, final + (first - final) * np.exp(-rate * k)


def test_model_comparison_takes_the_small_step_from_each_settled_offset(tmp_path, monkeypatch):
    from hopquad import model
    calls = []

    def phase_step(setup, band, n, vlock, step_s, stop_s, curve=None, fb_edge=loop.FB_EDGE):
        calls.append((step_s, stop_s))
        count = int(stop_s / loop.PERIOD)
        if len(calls) == 1:
            return response(-step_s, -40e-12, count, rate=0.2)
        # from its own settled offset the model relaxes 10 % slower than the bench
        return response(-step_s, -40e-12, count, rate=0.045)

    monkeypatch.setattr(model, "phase_step", phase_step)
    times, offsets = response(100e-12, -43e-12, 122, rate=0.2)
    small_times, small_offsets = response(15e-12, 0.0, 75)
    settled = dict(step=100e-12, times=times, offsets=offsets, small=15e-12, small_times=small_times + 2.44e-6,
                   small_offsets=small_offsets)
    report = loop.Report()
    printed = []
    monkeypatch.setattr(report, "figure", lambda name, value, digits=3: printed.append((name, value)))
    setup = DcSetup(tmp_path)
    loop.compare_model(setup, 4, 18, [(0.52, 899e6), (0.53, 901e6)], 0.5293, settled, 2.5e-6, report)
    figures = dict(printed)
    assert calls[0] == (pytest.approx(-100e-12), 2.5e-6)
    assert calls[1] == (pytest.approx(-(-40e-12 + 15e-12)), loop.SMALL_RECORD)
    assert figures["model_static_offset_ps"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["model_error_pct"] == pytest.approx(3.0, abs=0.05)
    k = np.arange(75)
    expected = np.max(np.abs(np.exp(-0.05 * k) - np.exp(-0.045 * k))) * 100
    assert figures["model_error_small_pct"] == pytest.approx(expected, rel=1e-6)
    assert report.failures == []


def test_vi_curve_walks_the_bias_nodeset_after_a_failed_start(tmp_path, monkeypatch):
    rows = [(v, 90e-6 * math.exp(v - 0.53)) for v in np.arange(0.4795, 0.5810, 0.0005)]
    decks = []
    succeed = fake_dc(tmp_path, "v-sweep i(vsense)", rows, decks)

    def run(deck, rundir, name):
        if not decks:
            decks.append(deck)
            raise loop.spice.SpiceError("ngspice failed: no convergence in the operating point")
        return succeed(deck, rundir, name)

    monkeypatch.setattr(loop.spice, "run", run)
    loop.vi_curve(DcSetup(tmp_path), 5, 0.4803, 0.5788)
    first, second = (DcSetup.vdd - drop for drop in loop.oscillator.GATE_DROPS[:2])
    assert f".nodeset v(xbias.pb)={first:.5f}" in decks[0].splitlines()
    assert f".nodeset v(xbias.pb)={second:.5f}" in decks[1].splitlines()


def test_vi_curve_fails_when_every_nodeset_fails(tmp_path, monkeypatch):
    def run(deck, rundir, name):
        raise loop.spice.SpiceError("ngspice failed: no convergence in the operating point")

    monkeypatch.setattr(loop.spice, "run", run)
    with pytest.raises(loop.spice.SpiceError):
        loop.vi_curve(DcSetup(tmp_path), 5, 0.4803, 0.5788)


# ck against the ring in the transistor runs

def loop_waves(ring_hz, ck_hz, stop=60e-9, step=5e-12, vdd=1.2):
    time = np.arange(0, stop + step / 2, step)
    ring = np.clip(0.5 + np.sin(2 * np.pi * ring_hz * time), 0, 1)
    ck = vdd * np.clip(0.5 + np.sin(2 * np.pi * ck_hz * time), 0, 1)
    return {"time": time, "v(xtop.ck)": ck, "v(xtop.xring.a)": vdd * ring, "v(xtop.xring.ab)": vdd * (1 - ring)}


def test_loop_ck_at_the_ring_rate_passes(capsys):
    report = loop.Report()
    assert loop.check_ck_against_ring(report, loop_waves(900e6, 900e6), 1.2, 20e-9, 60e-9, "ten-cycle run")
    assert not report.failures
    assert "ten-cycle run: ck 900.000 MHz and the ring 900.000 MHz" in capsys.readouterr().out


@pytest.mark.parametrize("ring_hz, ck_hz", [(1017.6e6, 339.2e6), (1017.6e6, 508.8e6), (450e6, 900e6)])
def test_loop_ck_off_the_ring_fails_and_names_both(ring_hz, ck_hz):
    report = loop.Report()
    assert not loop.check_ck_against_ring(report, loop_waves(ring_hz, ck_hz), 1.2, 20e-9, 60e-9, "whole loop")
    assert len(report.failures) == 1
    assert f"at {ck_hz / 1e6:.1f} MHz and the ring" in report.failures[0]
    assert "whole loop, ck against the ring" in report.failures[0]


def test_loop_run_without_the_ring_fails():
    report = loop.Report()
    waves = loop_waves(900e6, 900e6)
    del waves["v(xtop.xring.a)"]
    assert not loop.check_ck_against_ring(report, waves, 1.2, 20e-9, 60e-9, "whole loop")
    assert "no v(xtop.xring.a)" in report.failures[0]
