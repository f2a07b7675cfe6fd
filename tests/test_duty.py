"""Duty trim gain and start-state runs"""

import numpy as np
import pytest

from hopquad import duty, measure, netlist, retry

RING = """\
* ring
.subckt ring iin ibias band2 band1 band0 fast ck ckb vdd vss
XRA ck ckavg vss rppd w=1u l=19u b=0 $ 5 kohm
XCA ckavg vss cap_cmim w=10u l=10u
XRB ckb ckbavg vss rppd w=1u l=19u b=0 $ as XRA
.ends ring
"""


def square(period, high_share, stop=40e-9, step=2e-12, vdd=1.2, rise=20e-12):
    """A trapezoid clock of known duty at vdd / 2, and its time axis."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = np.mod(time, period) / period
    edge = rise / period
    wave = np.clip(np.minimum(phase / edge + 0.5, (high_share - phase) / edge + 0.5), 0, 1)
    wave = np.where(phase > 1 - edge / 2, (phase - 1) / edge + 0.5, wave)
    return time, vdd * wave


def trim_waves(high_share, offset, difference, period=1.1e-9, vdd=1.2):
    time, ck = square(period, high_share, vdd=vdd)
    return {"time": time, "v(ck)": ck, "v(xring.ckavg)": ck + offset,
            "v(xring.ckbavg)": ck + offset - difference}


def runs(moved=1.75, step=0.06, applied=0.06, settled=(0.0, 0.0), residual=0.3):
    """Trim runs keyed by step, the duty moving by moved % over the applied step against ck."""
    found = {}
    for sign, shift in ((-1, settled[0]), (0, settled[1]), (1, 0.0)):
        centre = 50.0 - sign * moved
        found[sign * step if sign else 0.0] = {
            "duty_pct": centre, "duty_halves_pct": (centre, centre + shift),
            "offset_v": sign * applied, "averages_v": sign * applied * residual, "frequency_hz": 900e6}
    return found


def test_stepped_ring_puts_the_source_behind_xra_only():
    text = duty.stepped_ring(RING)
    assert ".subckt ring_stepped iin ibias" in text
    assert text.strip().endswith(".ends ring_stepped")
    assert "XRA ck ckrc vss rppd w=1u l=19u b=0 $ 5 kohm\nVstep ckavg ckrc dc {step}" in text
    assert "XRB ckb ckbavg vss" in text
    assert "XCA ckavg vss" in text


def test_stepped_ring_fails_without_its_resistor_or_with_two():
    with pytest.raises(duty.DutyError):
        duty.stepped_ring(RING.replace("XRA ck ckavg", "XRA ck ckmean"))
    with pytest.raises(duty.DutyError):
        duty.stepped_ring(RING.replace("XCA", "XRA ck ckavg vss rppd\nXCA"))


def test_rate_known_answer_and_small_swing():
    time = np.arange(0, 60e-9, 5e-12)
    wave = 0.7 + 0.25 * np.sin(2 * np.pi * 1.0e9 * time)
    assert duty.rate(time, wave, 40e-9, 60e-9 - 5e-12, 0.1) == pytest.approx(1.0e9, rel=1e-4)
    clock = 0.7 + 0.25 * np.sin(2 * np.pi * 1.0e9 / 3 * time)
    assert duty.rate(time, clock, 40e-9, 60e-9 - 5e-12, 0.1) == pytest.approx(1.0e9 / 3, rel=1e-4)
    assert duty.rate(time, wave, 40e-9, 60e-9 - 5e-12, 0.6) == 0.0


def test_rate_fails_on_a_short_record():
    time = np.arange(0, 50e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        duty.rate(time, np.sin(time * 1e10), 40e-9, 60e-9, 0.1)


def test_trim_run_reads_duty_and_offsets():
    found = duty.trim_run(trim_waves(0.48, 0.06, 0.02), 1.2)
    assert found["duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert found["offset_v"] == pytest.approx(0.06, abs=1e-9)
    assert found["averages_v"] == pytest.approx(0.02, abs=1e-9)
    assert found["frequency_hz"] == pytest.approx(1 / 1.1e-9, rel=1e-6)
    other = duty.trim_run(trim_waves(0.52, -0.03, -0.01), 1.2)
    assert other["duty_pct"] == pytest.approx(52.0, abs=0.05)
    assert other["offset_v"] == pytest.approx(-0.03, abs=1e-9)


def test_trim_run_fails_on_a_stopped_clock():
    waves = trim_waves(0.5, 0.0, 0.0)
    waves["v(ck)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        duty.trim_run(waves, 1.2)


def test_trim_gain_known_answer():
    figures, failures = duty.trim_gain(runs(), 1.2)
    assert failures == []
    assert figures["trim_duty_ideal_pct"] == pytest.approx(-2.5)
    assert figures["trim_duty_moved_pct"] == pytest.approx(-1.75)
    assert figures["trim_loop_gain"] == pytest.approx(0.7 / 0.3)
    assert figures["trim_loop_gain_averages"] == pytest.approx(1 / 0.3 - 1)
    assert figures["trim_step_applied_mv"] == pytest.approx(60.0)
    figures, _ = duty.trim_gain(runs(moved=2.0, residual=0.2), 1.2)
    assert figures["trim_loop_gain"] == pytest.approx(4.0)
    assert figures["trim_loop_gain_averages"] == pytest.approx(4.0)


def test_trim_gain_fails_on_a_wrong_sign():
    _, failures = duty.trim_gain(runs(moved=-1.75), 1.2)
    assert any("ideal" in failure for failure in failures)
    _, failures = duty.trim_gain(runs(residual=-0.3), 1.2)
    assert any("kept" in failure for failure in failures)


def test_trim_gain_fails_off_the_step_or_unsettled():
    _, failures = duty.trim_gain(runs(applied=0.03), 1.2)
    assert any("applied step" in failure for failure in failures)
    _, failures = duty.trim_gain(runs(settled=(0.0, 0.2)), 1.2)
    assert any("zero" in failure for failure in failures)


def test_trim_gain_needs_all_three_runs():
    found = runs()
    del found[0.0]
    with pytest.raises(duty.DutyError):
        duty.trim_gain(found, 1.2)


def test_start_verdict_catches_a_third_in_either_start():
    figures, failures = duty.start_verdict({(0.85, "low"): (1009.4e6, 1009.4e6), (0.85, "mid"): (1009.4e6, 336.5e6)})
    assert figures["ck_850mv_mid_mhz"] == pytest.approx(336.5)
    assert figures["ring_850mv_low_mhz"] == pytest.approx(1009.4)
    assert failures == ["0.85 V from mid: ck at 336.5 MHz, ring at 1009.4 MHz"]
    _, failures = duty.start_verdict({(0.85, "low"): (1009.4e6, 336.5e6), (0.85, "mid"): (1009.4e6, 1009.4e6)})
    assert failures == ["0.85 V from low: ck at 336.5 MHz, ring at 1009.4 MHz"]
    _, failures = duty.start_verdict({(0.89, "high"): (0.0, 0.0)})
    assert failures == ["0.89 V from high: the ring does not oscillate"]


def test_deck_puts_the_corner_and_the_start_in():
    text = "* bench\nx1 a b c\n.nodeset v(xbias.pb)={vdd-0.55}\n.options klu rshunt=1e12\n.end\n"
    start = retry.Start(0.6, ".options klu")
    found = duty.deck(text, "h.spice", "c.spice", {"step": 0.06}, start)
    lines = found.splitlines()
    assert lines[:4] == ["* bench", ".include h.spice", ".include c.spice", ".param step=0.06"]
    assert ".nodeset v(xbias.pb)={vdd-0.60}" in lines
    assert ".options klu" in lines and ".options klu rshunt=1e12" not in lines
    with pytest.raises(duty.DutyError):
        duty.deck(text.replace(".nodeset v(xbias.pb)={vdd-0.55}\n", ""), "h", "c", {}, start)
    with pytest.raises(duty.DutyError):
        duty.deck("x1 a b c\n", "h", "c", {})


def test_start_runs_fail_on_a_missing_or_garbled_ring(tmp_path):
    with pytest.raises(duty.DutyError):
        duty.run_start("tt", tmp_path / "missing", tmp_path / "none.spice")
    garbled = tmp_path / "ring.spice"
    garbled.write_text(".subckt ring a b vss\nX1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n")
    with pytest.raises(netlist.NetlistError):
        duty.run_start("tt", tmp_path / "garbled", garbled, temp=125)
    header = (tmp_path / "garbled" / "header.spice").read_text().splitlines()
    temps = [float(line.split()[1]) for line in header if line.startswith(".temp ")]
    assert temps == [125.0]
