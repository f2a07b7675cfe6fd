"""Tests of the block testbench runner and its measurements."""

from pathlib import Path

import numpy as np
import pytest

from hopquad import blockbench as bb
from hopquad.blockbench import BenchFailure

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def square(t, period, delay=0.0, duty=0.5, rise=40e-12, high=VDD):
    """Trapezoidal clock that starts rising at delay."""
    phase = (t - delay) % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - duty * period) / rise, 0, 1)
    return high * (up - down)


# deck assembly

def test_assemble_keeps_title_first():
    deck = bb.assemble("* title\nR1 a 0 1k\n.end\n", "/h.spice", "/c.spice")
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == ".include /h.spice"
    assert lines[2] == ".include /c.spice"
    assert lines[4] == "R1 a 0 1k"


@pytest.mark.parametrize("text", ["", "\n* late title\n", "* t\n.lib x mos_tt\n", "* t\n.temp 27\n"])
def test_assemble_rejects_bad_decks(text):
    with pytest.raises(BenchFailure):
        bb.assemble(text, "h", "c")


def test_failed_measures_found():
    log = "x = 1\n meas tran bad when v(a)=2 rise=1 failed!\nError: measure  bad  when(WHEN) : out of interval\n"
    assert len(bb.failed_measures(log)) == 2
    assert bb.failed_measures("tap_hi = 7.44e-01\n") == []


def test_unknown_bench_fails():
    with pytest.raises(BenchFailure):
        bb.run_bench("nobench")
    with pytest.raises(BenchFailure):
        bb.run_bench("cp", corner="nokit")


# divn logic and its deck

@pytest.mark.parametrize("mode", bb.DIVN_MODES)
def test_divn_count_length(mode):
    assert len(bb.divn_cycle(mode)) == mode


@pytest.mark.parametrize("mode", bb.DIVN_MODES)
def test_divn_upsets_recover_within_one_count(mode):
    upsets = bb.divn_upsets(mode)
    assert len(upsets) == 32 - mode
    assert max(bb.divn_recovery(state, mode) for state in upsets) <= mode


def test_divn_two_cycle_is_an_upset():
    for state in ((0, 1, 0, 1, 0), (1, 0, 1, 0, 1)):
        assert state in bb.divn_upsets(10)
        assert 0 < bb.divn_recovery(state, 10) <= 10


def test_divn_deck_is_current():
    committed = (ROOT / "benches" / "divn.sp").read_text()
    assert committed == bb.divn_deck()
    assert committed.count(" divn\n") == 3 + sum(len(bb.divn_upsets(mode)) for mode in bb.DIVN_MODES)
    assert " uic" in committed


def divn_waves(broken=None):
    """Waveforms of a working divn bench, or one with a wrong ratio on one copy."""
    clock = 2e-9
    t = np.arange(0, 60e-9, 5e-12)
    waves = {"time": t, "v(ti)": square(t, clock, 1e-9)}
    for mode in bb.DIVN_MODES:
        waves[f"v(fb{mode})"] = square(t, mode * clock, 7.3e-9, duty=0.3)
        for state in bb.divn_upsets(mode):
            name = f"v(fbu{mode}_{bb.state_name(state)})"
            ratio = mode if name != broken else 2
            waves[name] = square(t, ratio * clock, 1.3e-9, duty=0.3)
    return waves


def test_check_divn_passes_right_ratios():
    figures, failures = bb.check_divn(divn_waves(), VDD, 2e-9, 1e-9, 5.3e-9)
    assert failures == []
    assert figures["ratio_10_min"] == pytest.approx(10, abs=0.01)
    assert figures["upset_failures_9"] == 0
    assert figures["release_fb_delay_8_ps"] == pytest.approx(300, abs=5)


def test_check_divn_catches_a_two_cycle():
    figures, failures = bb.check_divn(divn_waves("v(fbu10_01010)"), VDD, 2e-9, 1e-9, 5.3e-9)
    assert figures["upset_failures_10"] == 1
    assert any("01010" in failure for failure in failures)


def test_check_divn_catches_a_wrong_clock():
    waves = divn_waves()
    waves["v(ti)"] = square(waves["time"], 2.1e-9, 1e-9)
    _, failures = bb.check_divn(waves, VDD, 2e-9, 1e-9, 5.3e-9)
    assert any("applied clock" in failure for failure in failures)


def test_check_divn_missing_copy_fails():
    waves = divn_waves()
    del waves["v(fbu9_10101)"]
    with pytest.raises(BenchFailure):
        bb.check_divn(waves, VDD, 2e-9, 1e-9, 5.3e-9)


# phase sweep

def sweep_waves(offset=20e-12, dead=0.0, reset=150e-12, cycles=12):
    """Reference and feedback stepping 5 ps a cycle, pump current with a charge offset."""
    t = np.arange(0, 10e-9 + cycles * 20e-9, 1e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    current = np.zeros_like(t)
    for k in range(cycles):
        edge = 10e-9 + 20e-9 * k
        skew = (bb.SWEEP_START_PS + bb.SWEEP_STEP_PS * k) * 1e-12 + 40e-12
        ref += square(t, 1.0, edge - 20e-12, rise=40e-12) * (t < edge + 10e-9)
        fb += square(t, 1.0, edge + skew - 20e-12, rise=40e-12) * (t < edge + skew + 10e-9)
        early, late = min(edge, edge + skew), max(edge, edge + skew)
        up += VDD * ((t >= edge) & (t < late + reset))
        dn += VDD * ((t >= edge + skew) & (t < late + reset))
        effective = skew + offset
        if abs(effective) > dead:
            start = edge + 1e-9
            current += bb.ICP * np.sign(effective) * ((t >= start) & (t < start + abs(effective)))
    return {"time": t, "v(ref)": ref, "v(fb)": fb, "v(upb)": VDD - up, "v(dn)": dn, "@rsense[i]": current}


def test_phase_cycles_read_the_applied_skew_and_charge():
    rows = bb.phase_cycles(sweep_waves(), VDD, with_pulses=True, with_charge=True)
    assert [row["cycle"] for row in rows] == list(range(bb.SWEEP_WARMUP, 12))
    assert rows[0]["skew"] * 1e12 == pytest.approx(-20, abs=0.5)
    assert rows[-1]["skew"] * 1e12 == pytest.approx(20, abs=0.5)
    assert rows[0]["charge"] == pytest.approx(bb.ICP * 0e-12, abs=0.02e-15)
    assert rows[-1]["charge"] == pytest.approx(bb.ICP * 40e-12, rel=0.02)
    assert rows[0]["dn_width"] * 1e12 == pytest.approx(170, abs=2)
    assert rows[0]["up_width"] * 1e12 == pytest.approx(150, abs=2)


def test_check_sweep_flags_a_wrong_stimulus():
    rows = [{"cycle": k, "skew": (-60 + 5 * k) * 1e-12} for k in range(25)]
    assert bb.check_sweep(rows) == []
    uneven = [dict(row, skew=row["skew"] + (3e-12 if row["cycle"] == 10 else 0)) for row in rows]
    assert len(bb.check_sweep(uneven)) == 2
    short = [row for row in rows if row["skew"] < 40e-12]
    assert bb.check_sweep(short)
    assert bb.check_sweep(bb.phase_cycles(sweep_waves(), VDD))


def charge_rows(offset_ps=30.0, dead_ps=0.0, gain=1.0):
    rows = []
    for skew_ps in np.arange(-60.0, 61.0, 5.0):
        effective = skew_ps + offset_ps
        charge = 0.0 if abs(effective) <= dead_ps else gain * bb.ICP * effective * 1e-12
        rows.append({"skew": skew_ps * 1e-12, "charge": charge})
    return rows


def test_check_charge_finds_offset_and_gain():
    figures, failures = bb.check_charge(charge_rows(30.0))
    assert failures == []
    assert figures["charge_offset_ps"] == pytest.approx(30.0, abs=0.01)
    assert figures["balance_error_ps"] == pytest.approx(-30.0, abs=0.01)
    assert figures["balance_gain"] == pytest.approx(1.0, abs=1e-6)
    assert figures["charge_gain_min"] == pytest.approx(1.0, abs=1e-6)
    figures, _ = bb.check_charge(charge_rows(-12.0))
    assert figures["charge_offset_ps"] == pytest.approx(-12.0, abs=0.01)


def test_check_charge_does_not_depend_on_row_order():
    forward, _ = bb.check_charge(charge_rows(21.0))
    backward, _ = bb.check_charge(charge_rows(21.0)[::-1])
    assert forward == backward


def test_check_charge_catches_a_dead_zone_and_half_gain():
    _, failures = bb.check_charge(charge_rows(0.0, dead_ps=12.0))
    assert failures
    _, failures = bb.check_charge(charge_rows(0.0, gain=0.4))
    assert failures


def test_check_charge_scales_by_the_measured_current():
    figures, failures = bb.check_charge(charge_rows(10.0, gain=1.4), icp=1.4 * bb.ICP)
    assert failures == []
    assert figures["charge_gain_max"] == pytest.approx(1.0, abs=1e-6)
    _, failures = bb.check_charge(charge_rows(10.0, gain=2.2))
    assert any("2.20" in failure for failure in failures)


def test_check_charge_catches_no_sign_change():
    _, failures = bb.check_charge(charge_rows(80.0))
    assert any("sign" in failure for failure in failures)


def test_at_zero_needs_a_crossing():
    assert bb.at_zero([-1e-12, 1e-12], [1.0, 3.0]) == pytest.approx(2.0)
    with pytest.raises(BenchFailure):
        bb.at_zero([1e-12, 2e-12], [1.0, 3.0])


def pfd_rows(reset_ps=150.0, slope=1.0, weak=None):
    rows = []
    for skew_ps in np.arange(-60.0, 61.0, 5.0):
        difference = slope * skew_ps
        up = reset_ps + max(difference, 0)
        dn = reset_ps + max(-difference, 0)
        peak = 0.5 if skew_ps == weak else VDD
        rows.append({"skew": skew_ps * 1e-12, "up_width": up * 1e-12, "dn_width": dn * 1e-12,
                     "up_peak": peak, "dn_peak": VDD})
    return rows


def test_check_pfd_reads_the_reset():
    figures, failures = bb.check_pfd(pfd_rows(130.0), VDD)
    assert failures == []
    assert figures["reset_zero_ps"] == pytest.approx(130.0)
    assert figures["width_slope"] == pytest.approx(1.0)


def test_check_pfd_catches_a_runt_and_a_wrong_slope():
    _, failures = bb.check_pfd(pfd_rows(weak=0.0), VDD)
    assert failures
    _, failures = bb.check_pfd(pfd_rows(slope=0.5), VDD)
    assert failures


# pump currents

def test_check_currents_reports_mismatch_either_way():
    hold = np.linspace(0.25, 0.95, 8)
    up = np.full(8, 18e-6)
    for down in (17e-6, 19e-6):
        figures, failures = bb.check_currents({"v-sweep": hold, "i(vup)": up, "i(vdn)": -np.full(8, down)})
        expected = 100 * abs(18e-6 - down) / ((18e-6 + down) / 2)
        assert figures["mismatch_max_pct"] == pytest.approx(expected, rel=1e-6)
        assert failures
    figures, failures = bb.check_currents({"v-sweep": hold, "i(vup)": up, "i(vdn)": -up * 1.01})
    assert failures == []
    assert figures["icp_mid_ua"] == pytest.approx(18.09, abs=0.001)


def test_check_currents_dead_pump_fails():
    hold = np.linspace(0.25, 0.95, 4)
    with pytest.raises(BenchFailure):
        bb.check_currents({"v-sweep": hold, "i(vup)": np.full(4, 18e-6), "i(vdn)": np.zeros(4)})


# div2 and wincomp

def test_duty_and_quadrature():
    t = np.arange(0, 40e-9, 1e-12)
    lead = square(t, 2e-9, 0.1e-9, duty=0.48)
    lag = square(t, 2e-9, 0.1e-9 + 2e-9 * 95 / 360)
    assert bb.duty(t, lead, VDD / 2, 5e-9, 35e-9) == pytest.approx(0.48, abs=1e-3)
    assert bb.quadrature_error(t, lead, lag, VDD / 2, 5e-9, 35e-9) == pytest.approx(5.0, abs=0.05)
    early = square(t, 2e-9, 0.1e-9 + 2e-9 * 85 / 360)
    assert bb.quadrature_error(t, lead, early, VDD / 2, 5e-9, 35e-9) == pytest.approx(-5.0, abs=0.05)


def test_duty_without_edges_fails():
    t = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(BenchFailure):
        bb.duty(t, np.zeros_like(t), VDD / 2, 5e-9, 35e-9)


def wincomp_figures(width=16.0, offset=0.0):
    figures = {"tap_lo_ratio": 0.38, "vmid_ratio": 0.5, "tap_hi_ratio": 0.62}
    for side in ("hi", "lo"):
        figures[f"{side}_up_mv"] = offset + width / 2
        figures[f"{side}_down_mv"] = offset - width / 2
    return figures


def test_check_wincomp():
    extra, failures = bb.check_wincomp(wincomp_figures())
    assert failures == []
    assert extra["hi_width_mv"] == pytest.approx(16.0)
    assert bb.check_wincomp(wincomp_figures(width=26.0))[1]
    assert bb.check_wincomp(wincomp_figures(offset=15.0))[1]
    assert bb.check_wincomp(wincomp_figures(width=-4.0))[1]


def test_check_wincomp_missing_figure_fails():
    figures = wincomp_figures()
    del figures["lo_down_mv"]
    with pytest.raises(BenchFailure):
        bb.check_wincomp(figures)


# monitor

def test_monitor_schedule_centres_on_the_skew():
    slots = bb.monitor_schedule(3)
    judged = [(code, swap) for _, code, swap, keep in slots if keep]
    assert [code for code, swap in judged if swap == 0] == list(range(41, 48))
    assert [code for code, swap in judged if swap == 1] == list(range(41, 48))
    assert slots[0][0] == pytest.approx(bb.MONITOR_SETTLE)
    assert not slots[0][3] and not slots[8][3]


def test_monitor_reading_known_answer():
    codes = list(range(29, 36))
    # 90.4 degrees lies in code 33 (90.25 to 90.5)
    first = [1, 1, 1, 1, 1, 0, 0]
    second = [0, 0, 0, 0, 0, 1, 1]
    assert bb.monitor_reading(codes, first, second) == pytest.approx(90.375)
    # an offset moves the two passes apart and cancels in the mean
    first = [1, 1, 1, 1, 1, 1, 0]
    second = [0, 0, 0, 0, 1, 1, 1]
    assert bb.monitor_reading(codes, first, second) == pytest.approx(90.375)


@pytest.mark.parametrize("first, second", [
    ([1, 1, 0, 1, 0, 0, 0], [0, 0, 0, 1, 1, 1, 1]),
    ([1, 1, 1, 1, 1, 1, 1], [0, 0, 0, 1, 1, 1, 1]),
    ([0, 0, 0, 1, 1, 1, 1], [0, 0, 0, 1, 1, 1, 1]),
    ([1, 1, 1, 0, 0, 0], [0, 0, 0, 1, 1, 1, 1]),
])
def test_monitor_reading_rejects_bad_passes(first, second):
    with pytest.raises(BenchFailure):
        bb.monitor_reading(list(range(7)), first, second)


def test_true_angle_uses_both_edges():
    t = np.arange(0, 40e-9, 1e-12)
    lead = square(t, 2e-9, 0.1e-9) - VDD / 2
    lag = square(t, 2e-9, 0.1e-9 + 2e-9 * 93 / 360) - VDD / 2
    assert bb.true_angle(t, lead, lag, 0.0, 5e-9, 35e-9) == pytest.approx(93.0, abs=0.05)


def test_monitor_deck_is_current():
    committed = (ROOT / "benches" / "monitor.sp").read_text()
    assert committed == bb.monitor_deck()
    assert committed.count(" monitor\n") == len(bb.MONITOR_SKEWS)


# bias power-up

HOLD = (1536 + 2) * 20e-9
RTL_CASE = ROOT / "tests" / "cases" / "startup_hold.sv"


def bias_waves(scale=1.0, tau=2e-6, stop=45e-6, release=0.5e-6, slow=None):
    """Outputs that rise with tau from zero, rst_n rising through vdd/2 at release."""
    time = np.linspace(0, stop, 9001)
    waves = {"time": time, "v(rst_n)": VDD * np.clip((time - release) / 1e-6 + 0.5, 0, 1)}
    for output, current in zip(bb.BIAS_OUTPUTS, (20e-6, 20e-6, 35e-6, 10e-6, 10e-6)):
        constant = 2 * tau if output == slow else tau
        waves[f"i(vsense_{output})"] = scale * current * (1 - np.exp(-time / constant))
    return waves


def bias_figures():
    return {"op_cp_ua": 20.0, "op_vi_ua": 20.0, "op_ring_ua": 35.0, "op_cmp_ua": 10.0, "op_mon_ua": 10.0}


def test_startup_hold_from_the_rtl():
    assert bb.startup_hold(RTL_CASE.read_text()) == pytest.approx(30.76e-6, rel=1e-9)
    assert bb.startup_hold("  parameter int STARTUP_CYCLES = 384,\n") == pytest.approx(7.72e-6, rel=1e-9)


def test_control_rtl_declares_its_hold():
    assert bb.startup_hold(bb.CONTROL_RTL.read_text()) > 0


@pytest.mark.parametrize("text", ["", "parameter int GUARD_CYCLES = 8,", "parameter int STARTUP_CYCLES = 0,",
                                  "parameter int STARTUP_CYCLES = 1536 * 2,"])
def test_startup_hold_garbled_rtl_fails(text):
    with pytest.raises(BenchFailure):
        bb.startup_hold(text)


def test_settle_time_known_answer():
    time = np.linspace(0, 10, 10001)
    wave = 1 - np.exp(-time)
    assert bb.settle_time(time, wave, 1.0, 1.0) == pytest.approx(np.log(100), abs=2e-3)
    # an overshoot that comes back counts from its return
    wave = 1 + 0.05 * np.exp(-time / 2)
    assert bb.settle_time(time, wave, 1.0, 1.0) == pytest.approx(2 * np.log(5), abs=2e-3)
    assert np.isnan(bb.settle_time(time, 0.5 * wave, 1.0, 1.0))


def test_bias_power_up_settles_inside_the_hold():
    extra, failures = bb.check_bias(bias_figures(), bias_waves(), HOLD, VDD)
    assert failures == []
    assert extra["rst_n_release_us"] == pytest.approx(0.5, abs=1e-3)
    assert extra["powerup_ring_ua"] == pytest.approx(35.0, rel=1e-4)
    # within 1 % after ln(100) time constants
    assert extra["powerup_ring_us"] == pytest.approx(2 * np.log(100), abs=0.02)
    assert extra["powerup_hold_used_pct"] == pytest.approx(100 * (2 * np.log(100) - 0.5) / 30.76, abs=0.1)
    assert extra["powerup_deadline_us"] == pytest.approx(0.5 + 0.75 * 30.76, abs=1e-3)


def test_bias_twice_as_slow_fails_a_short_hold():
    # 4.6 us of settling fits three quarters of a 7.72 us hold, 9.2 us does not
    short = (384 + 2) * 20e-9
    _, failures = bb.check_bias(bias_figures(), bias_waves(tau=1e-6, stop=20e-6), short, VDD)
    assert failures == []
    _, failures = bb.check_bias(bias_figures(), bias_waves(tau=2e-6, stop=20e-6), short, VDD)
    assert len([failure for failure in failures if "settles" in failure]) == len(bb.BIAS_OUTPUTS)


def test_bias_late_release_moves_the_deadline():
    # 27.6 us of settling misses the deadline after a release at 0.5 us and meets it after 5 us
    _, failures = bb.check_bias(bias_figures(), bias_waves(tau=6e-6), HOLD, VDD)
    assert len(failures) == len(bb.BIAS_OUTPUTS)
    extra, failures = bb.check_bias(bias_figures(), bias_waves(tau=6e-6, release=5e-6), HOLD, VDD)
    assert failures == []
    assert extra["powerup_deadline_us"] == pytest.approx(5 + 0.75 * 30.76, abs=1e-3)
    # a falling rst_n is no release
    waves = bias_waves()
    waves["v(rst_n)"] = VDD - waves["v(rst_n)"]
    with pytest.raises(BenchFailure):
        bb.check_bias(bias_figures(), waves, HOLD, VDD)


@pytest.mark.parametrize("slow", ["ring", "vi"])
def test_bias_names_the_slowest_output(slow, capsys):
    extra, _ = bb.check_bias(bias_figures(), bias_waves(slow=slow), HOLD, VDD)
    assert extra[f"powerup_{slow}_us"] == pytest.approx(4 * np.log(100), abs=0.02)
    assert extra["powerup_hold_used_pct"] == pytest.approx(100 * (4 * np.log(100) - 0.5) / 30.76, abs=0.1)
    assert f"ib_{slow} settles last" in capsys.readouterr().out


@pytest.mark.parametrize("scale", [0.5, 2.0, -1.0])
def test_bias_power_up_in_another_state_fails(scale):
    extra, failures = bb.check_bias(bias_figures(), bias_waves(scale), HOLD, VDD)
    assert len(failures) == len(bb.BIAS_OUTPUTS)
    assert np.isnan(extra["powerup_ring_us"])


def test_bias_zero_operating_point_fails():
    figures = dict(bias_figures(), op_vi_ua=0.0)
    _, failures = bb.check_bias(figures, bias_waves(), HOLD, VDD)
    assert any("ib_vi is 0.000 uA" in failure for failure in failures)


def test_bias_missing_figure_or_record_fails():
    figures = bias_figures()
    del figures["op_mon_ua"]
    with pytest.raises(BenchFailure):
        bb.check_bias(figures, bias_waves(), HOLD, VDD)
    with pytest.raises(BenchFailure):
        bb.check_bias(bias_figures(), bias_waves(stop=34e-6), HOLD, VDD)
    waves = bias_waves()
    del waves["v(rst_n)"]
    with pytest.raises(BenchFailure):
        bb.check_bias(bias_figures(), waves, HOLD, VDD)


def test_bias_deck_releases_rst_n_with_the_supply():
    deck = (ROOT / "benches" / "bias.sp").read_text()
    assert "Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})" in deck
    assert "Vrst rst_n 0 DC {vdd} PWL(0 0 1u {vdd})" in deck
    assert "v(rst_n)" in deck


# bias supply sweep

SUPPLIES = np.round(np.arange(1.14, 1.2601, 0.02), 5)


def supply_table(percent=8.0, nominal_ua=20.0):
    """Output currents (A) that rise by percent of their 1.2 V value per 100 mV."""
    amps = 1e-6 * nominal_ua * (1 + percent / 100 * (SUPPLIES - 1.2) / 0.1)
    table = {"v-sweep": SUPPLIES.copy()}
    for output in bb.BIAS_OUTPUTS:
        table[f"i(vsense_{output})"] = amps.copy()
    return table


def biasdc_figures(**changes):
    figures = {"margin_xmrr_mv": 700.0, "margin_xm_ib_ring_mv": 30.0, "margin_xmrk_mv": -10.0,
               "sink_ratio": 1.0, "ring_copy_ratio": 1.004, "vi_copy_ratio": 1.005, "cp_copy_ratio": 0.998}
    figures.update(changes)
    return figures


def test_supply_sensitivity_known_answer():
    volts = [1.14, 1.2, 1.26]
    assert bb.per_100mv(volts, [90.0, 100.0, 110.0]) == pytest.approx(16.6667, rel=1e-4)
    assert bb.supply_sensitivity(volts, [90.0, 100.0, 110.0]) == pytest.approx(16.6667, rel=1e-4)
    # a falling value has a negative sensitivity
    assert bb.supply_sensitivity(volts, [110.0, 100.0, 90.0]) == pytest.approx(-16.6667, rel=1e-4)


@pytest.mark.parametrize("volts, values", [
    ([1.14, 1.2], [1.0, 1.1]),
    ([1.2, 1.14, 1.26], [1.0, 1.1, 1.2]),
    ([1.14, 1.2, 1.26], [1.0, float("nan"), 1.2]),
    ([1.14, 1.2, 1.26], [1.0, 1.1]),
])
def test_supply_slope_garbled_input_fails(volts, values):
    with pytest.raises(BenchFailure):
        bb.per_100mv(volts, values)


def test_supply_sensitivity_needs_a_positive_nominal_inside_the_sweep():
    with pytest.raises(BenchFailure):
        bb.supply_sensitivity([1.14, 1.2, 1.26], [-1.0, 0.0, 1.0])
    with pytest.raises(BenchFailure):
        bb.supply_sensitivity([1.0, 1.05, 1.1], [1.0, 1.1, 1.2])


def test_biasdc_reads_currents_and_sensitivity():
    extra, failures = bb.check_biasdc(biasdc_figures(), supply_table(8.0, 20.0))
    assert failures == []
    assert extra["ring_ua_120"] == pytest.approx(20.0, rel=1e-6)
    assert extra["ring_ua_114"] == pytest.approx(20.0 * (1 - 0.048), rel=1e-6)
    assert extra["vi_supply_pct"] == pytest.approx(8.0, rel=1e-6)
    # twice the slope reads twice, and a falling current reads negative
    extra, _ = bb.check_biasdc(biasdc_figures(), supply_table(16.0, 20.0))
    assert extra["cp_supply_pct"] == pytest.approx(16.0, rel=1e-6)
    extra, _ = bb.check_biasdc(biasdc_figures(), supply_table(-8.0, 20.0))
    assert extra["cp_supply_pct"] == pytest.approx(-8.0, rel=1e-6)


def test_biasdc_judges_headroom_and_copies():
    # the sink cascode is judged by the sink ratio, every other device by its margin
    _, failures = bb.check_biasdc(biasdc_figures(), supply_table())
    assert failures == []
    _, failures = bb.check_biasdc(biasdc_figures(margin_xm_ib_ring_mv=-5.0), supply_table())
    assert failures == ["xm_ib_ring is 5 mV out of saturation"]
    _, failures = bb.check_biasdc(biasdc_figures(margin_xmrc_mv=-20.0), supply_table())
    assert failures == ["xmrc is 20 mV out of saturation"]
    _, failures = bb.check_biasdc(biasdc_figures(ring_copy_ratio=1.03, sink_ratio=0.97), supply_table())
    assert len(failures) == 2


@pytest.mark.parametrize("ratio, fails", [(1.021, True), (0.979, True), (1.019, False), (0.981, False)])
def test_biasdc_judges_the_pump_copy_on_both_sides(ratio, fails):
    _, failures = bb.check_biasdc(biasdc_figures(cp_copy_ratio=ratio), supply_table())
    assert failures == ([f"cp_copy_ratio is {ratio:.3f}, more than 2% from 1"] if fails else [])


def test_biasdc_garbled_sweep_fails():
    table = supply_table()
    table["i(vsense_ring)"][2] = -1e-6
    _, failures = bb.check_biasdc(biasdc_figures(), table)
    assert failures == ["ib_ring does not flow in part of the supply sweep"]
    table = supply_table()
    table["v-sweep"] = table["v-sweep"] + 0.01
    with pytest.raises(BenchFailure):
        bb.check_biasdc(biasdc_figures(), table)
    figures = biasdc_figures()
    del figures["sink_ratio"]
    with pytest.raises(BenchFailure):
        bb.check_biasdc(figures, supply_table())
    figures = biasdc_figures()
    del figures["cp_copy_ratio"]
    with pytest.raises(BenchFailure):
        bb.check_biasdc(figures, supply_table())


# ring supply pushing

def pushing_runs(follow=60.0, held=15.0, centre=900.0):
    """Ring frequencies (Hz) that rise by follow or held MHz per 100 mV."""
    runs = {}
    for mode, slope in (("follow", follow), ("held", held)):
        for supply in (1.14, 1.2, 1.26):
            if mode == "held" and supply == 1.2:
                continue
            runs[(mode, supply)] = 1e6 * (centre + slope * (supply - 1.2) / 0.1)
    return runs


def test_pushing_known_answer():
    extra, failures = bb.check_pushing(pushing_runs(60.0, 15.0))
    assert failures == []
    assert extra["pushing_follow_mhz"] == pytest.approx(60.0, rel=1e-6)
    assert extra["pushing_held_mhz"] == pytest.approx(15.0, rel=1e-6)
    assert extra["pushing_bias_mhz"] == pytest.approx(45.0, rel=1e-6)
    assert extra["pushing_follow_pct"] == pytest.approx(100 * 60 / 900, rel=1e-6)
    assert extra["f_held_120_mhz"] == pytest.approx(900.0)
    # a ring that slows with supply reads negative
    extra, _ = bb.check_pushing(pushing_runs(-30.0, -15.0))
    assert extra["pushing_follow_mhz"] == pytest.approx(-30.0, rel=1e-6)
    assert extra["pushing_bias_mhz"] == pytest.approx(-15.0, rel=1e-6)


def test_pushing_garbled_runs_fail():
    runs = pushing_runs()
    del runs[("follow", 1.2)]
    with pytest.raises(BenchFailure):
        bb.check_pushing(runs)
    runs = pushing_runs()
    runs[("held", 1.14)] = 0.0
    _, failures = bb.check_pushing(runs)
    assert failures == ["the ring stops in mode held"]
