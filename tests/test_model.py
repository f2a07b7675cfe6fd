"""Parameter file, curve reading, loop response and lock judgement of the model bench."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from hopquad import linear, measure, model

PERIOD = 20e-9


def linear_table(gain=1.3, charge=0.0, current=18e-6):
    """Skew table of a pump whose net charge is charge plus gain times current times skew."""
    return [(skew, charge + gain * current * skew) for skew in model.TABLE_SKEWS]


def example_params(gain=1.3):
    params = {"vdd": 1.2, "pfd_reset": 175e-12, "skew_vctrl": 0.6, "filter_r": 19e3, "filter_c1": 50e-12,
              "filter_c2": 3e-12, "preset_r": 4e3, "vmid": 0.6, "hi_on": 0.748, "hi_off": 0.738,
              "lo_on": 0.452, "lo_off": 0.462,
              "pump": [(v / 10, 18e-6, 18e-6) for v in range(13)],
              "offset": [(0.6, 0.0)], "skew": linear_table(gain), "curves": {}}
    params.update(model.RING_LAG)
    for band in range(8):
        for temp in (-40.0, 27.0, 125.0):
            params["curves"][(band, temp)] = [
                (v, 900e6 * 1.09 ** (band - 3.5) * math.exp(0.52 * (v - 0.6)) * (1 + 2e-4 * (temp - 27)))
                for v in (0.25, 0.456, 0.6, 0.744, 0.95)]
    return params


# Parameter file

def test_params_round_trip(tmp_path):
    path = tmp_path / "a.params"
    model.write_params(path, example_params(), "test")
    back = model.read_params(path)
    assert back["filter_c2"] == pytest.approx(3e-12)
    assert back["curves"][(5, 125.0)][2][1] == pytest.approx(example_params()["curves"][(5, 125.0)][2][1])
    assert len(back["pump"]) == 13


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("filter_c1", "filter_cx"), "unknown key"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vmid")), "no vmid"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("skew_vctrl")), "no skew_vctrl"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("skew ")), "skew table"),
    (lambda text: text.replace("skew -1.500000e-10", "skew 1.600000e-10"), "must rise"),
    (lambda text: text.replace("skew 1.500000e-10 3.51e-15", "skew 1.500000e-10 -3.51e-15"), "does not rise"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("skew -")), "span zero"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fixed_tau_fast")),
     "no fixed_tau_fast"),
    (lambda text: text.replace("offset 0.6 0", "offset 0.6"), "needs 2 values"),
    (lambda text: text.replace("preset_r 4000", "preset_r four"), "not a number"),
    (lambda text: text.replace("curve 3 27 0.744", "curve 3 27 0.1"), "must rise"),
    (lambda text: text.replace("curve 3 27", "curve 9 27"), "no band"),
])
def test_garbled_params_fail(tmp_path, edit, message):
    path = tmp_path / "a.params"
    model.write_params(path, example_params(), "test")
    path.write_text(edit(path.read_text()))
    with pytest.raises(model.ModelError, match=message):
        model.read_params(path)


def test_missing_params_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "none.params")


# Tuning curves

def test_curve_is_log_linear_and_extends_its_ends():
    points = [(0.4, 800e6), (0.6, 900e6), (0.8, 1000e6)]
    assert model.curve_frequency(points, 0.6) == pytest.approx(900e6)
    assert model.curve_frequency(points, 0.5) == pytest.approx(math.sqrt(800e6 * 900e6))
    assert model.curve_frequency(points, 0.2) == pytest.approx(800e6 * (800 / 900))
    assert model.curve_frequency(points, 1.0) == pytest.approx(1000e6 * (1000 / 900))
    assert model.curve_voltage(points, 950e6) == pytest.approx(0.6 + 0.2 * math.log(950 / 900) / math.log(1000 / 900))


def test_curve_voltage_fails_on_a_falling_curve():
    with pytest.raises(model.ModelError):
        model.curve_voltage([(0.4, 900e6), (0.6, 800e6)], 850e6)


def test_search_keeps_the_highest_band_at_or_below_the_target():
    middle = [900e6 * 1.09 ** (band - 3.5) for band in range(8)]
    # 825.7 and 900.0 MHz are bands 3 and 4 at vmid
    assert model.search_band(middle, 17) == 2
    assert model.search_band(middle, 18) == 3
    assert model.search_band(middle, 19) == 4
    assert model.search_band([2e9] * 8, 18) == 0
    assert model.search_band([100e6] * 8, 18) == 7
    assert model.bracket(middle, 18) == [3, 4]


def test_one_point_band_takes_the_nearest_full_shape(tmp_path):
    class FakeSetup:
        vdd = 1.2
    store = model.Curves(FakeSetup())
    volts = store.volts
    store.found[27.0] = {(2, v): 800e6 * math.exp(0.5 * (v - 0.6)) for v in volts}
    store.found[27.0][(6, volts[2])] = 1100e6
    curves = store.curves()
    assert model.curve_frequency(curves[(6, 27.0)], 0.6) == pytest.approx(1100e6)
    assert model.curve_frequency(curves[(6, 27.0)], 0.7) == pytest.approx(1100e6 * math.exp(0.05), rel=1e-9)
    assert not store.has_full(6, 27.0) and store.has_full(2, 27.0)


# Loop response

def linear_offsets(p, cycles=600, base=20, step=10e-12, static=-30e-12):
    times = np.arange(cycles) * PERIOD
    offsets = np.full(cycles, static)
    offsets[base:] = static - linear.step_error(p, times[:cycles - base], step)
    return offsets


@pytest.mark.parametrize("icp", [18e-6, 36e-6])
def test_bandwidth_and_peaking_of_the_linear_loop(icp):
    p = linear.nominal()
    p["icp"] = icp
    bandwidth, peaking = model.bandwidth_peaking(model.step_transfer(linear_offsets(p), 10e-12))
    expected = linear.figures(p)
    assert bandwidth / 1e6 == pytest.approx(expected["bandwidth_mhz"], rel=0.02)
    assert peaking == pytest.approx(expected["peaking_db"], abs=0.05)


def test_step_response_of_the_wrong_sign_or_unsettled_fails():
    p = linear.nominal()
    with pytest.raises(measure.MeasureError):
        model.step_transfer(linear_offsets(p), -10e-12)
    with pytest.raises(measure.MeasureError):
        model.step_transfer(linear_offsets(p, cycles=60), 10e-12)


# Lock judgement

def steady(cycles=200, offset=-30e-12):
    return np.arange(cycles) * PERIOD, np.full(cycles, offset)


def test_clean_record_holds_lock():
    times, offsets = steady()
    assert model.held_lock(times, offsets) == (1, 0, pytest.approx(30e-12))


def test_missing_pair_and_wrap_are_slips():
    times, offsets = steady()
    assert model.cycle_slips(np.delete(times, 50), np.delete(offsets, 50)) == 1
    wrapped = offsets.copy()
    wrapped[120:] += PERIOD * 0.98
    assert model.cycle_slips(times, wrapped) == 1
    assert model.held_lock(times, wrapped)[0] == 0


def test_bounded_phase_error_is_judged_on_both_signs():
    times, offsets = steady()
    for sign in (1, -1):
        drifting = offsets.copy()
        drifting[80] = sign * 1.2e-9
        assert model.held_lock(times, drifting)[0] == 0


def test_lock_time_of_a_known_decay():
    times = np.arange(400) * PERIOD
    offsets = -30e-12 + 1e-9 * np.exp(-times / 1e-6)
    # 1 ns decays to 100 ps after ln(10) us
    assert model.lock_time(times, offsets, 0.0) == pytest.approx(math.log(10) * 1e-6, abs=PERIOD)
    assert model.lock_time(times, offsets, 1e-6) == pytest.approx(math.log(10) * 1e-6 - 1e-6, abs=PERIOD)


def test_lock_time_of_an_unsettled_record_fails():
    times = np.arange(100) * PERIOD
    with pytest.raises(measure.MeasureError):
        model.lock_time(times, 1e-9 * np.exp(-times / 10e-6), 0.0)


# Simulator output

def test_garbled_pair_line_fails(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text("pair 2.0e-08 -1.0e-11 0.6\npair 4.0e-08 oops 0.6\n")
    with pytest.raises(model.ModelError):
        model.read_pairs(path)


def test_calibration_report_needs_its_settled_line():
    line = ("calibration_tb: settled band 3 lock 1 error 0 drift 0 vctrl 0.68000 hi 0 lo 0 "
            "cycles 957 temp 27.00 time 1.929000e-05")
    assert model.calibration_reports(line)["settled"]["band"] == 3
    with pytest.raises(model.ModelError):
        model.calibration_reports(line.replace("settled", "search"))


def test_first_count_reads_both_ends_with_their_sign():
    line = "calibration_tb: first count vctrl -0.04897 to -0.00652 V from vmid\n"
    assert model.first_count("noise\n" + line) == (-0.04897, -0.00652)
    assert model.first_count(line.replace("-0.04897", "0.0012")) == (0.0012, -0.00652)


@pytest.mark.parametrize("log", ["", "calibration_tb: first count vctrl nan to 0.001 V from vmid",
                                 "calibration_tb: first count vctrl oops to 0.001 V from vmid",
                                 "calibration_tb: first count vctrl 0.001 to 0.001 V from vmid\n" * 2])
def test_missing_or_garbled_first_count_fails(log):
    with pytest.raises(model.ModelError):
        model.first_count(log)


# The model itself

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")


@needs_icarus
@pytest.mark.parametrize("gain", [1.3, 2.6])
def test_model_settles_at_the_pump_offset_and_the_linear_bandwidth(tmp_path, gain):
    # 0.5 fC of net up charge a cycle at 1.3 times 18 uA is 21.4 ps, so fb must lead by that much
    params = example_params(gain)
    params["offset"] = [(0.6, 0.5e-15)]
    runner = model.Runner(tmp_path, params, "test")
    curves = params["curves"]
    vlock = model.lock_point(curves, 3, 27.0, 18)
    times, offsets, stepped = model.stepped_run(runner, 3, 18, vlock, 27.0, 10e-12, 5e-6, 10e-6, "case")
    assert np.mean(offsets[stepped - 20:stepped]) == pytest.approx(-0.5e-15 / (gain * 18e-6), abs=0.5e-12)

    # compare with the linear loop at the table's slope, the curve's local gain and the same filter
    bandwidth, peaking = model.bandwidth_peaking(model.step_transfer(offsets[stepped - 20:], 10e-12))
    p = {"icp": gain * 18e-6, "r": 19e3, "c1": 50e-12, "c2": 3e-12, "kvco": 0.52 * 900e6, "n": 18}
    expected = linear.figures(p)
    assert bandwidth / 1e6 == pytest.approx(expected["bandwidth_mhz"], rel=0.05)
    assert peaking == pytest.approx(expected["peaking_db"], abs=0.2)


@needs_icarus
@pytest.mark.parametrize("edit", [
    lambda text: text.replace("filter_r ", "filter_x "),
    lambda text: text.replace("preset_r 4000", "preset_r"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("hi_on")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fixed_share")),
    lambda text: text.replace("ring_exponent 0.62", "ring_exponent -0.62"),
])
def test_model_stops_on_a_garbled_parameter_file(tmp_path, edit):
    runner = model.Runner(tmp_path, example_params(), "test")
    runner.path.write_text(edit(runner.path.read_text()))
    with pytest.raises(model.ModelError):
        runner.loop_case("garbled", 3, 18, ["stop_ps=100000"])


def test_predicted_picks_step_up_only_above_the_window():
    params = example_params()
    curves = {key: points for key, points in params["curves"].items() if key[1] == 27.0}
    middle = [model.curve_frequency(curves[(band, 27.0)], 0.6) for band in range(8)]
    # 18 x 50 MHz sits at 0.6 V in band 3.5, so band 3 locks near 0.686 V, inside the window
    assert model.predicted_picks(curves, middle, 18, 27.0, 0.748) == {3}
    # a window top at 0.66 V sends the search one band up
    assert model.predicted_picks(curves, middle, 18, 27.0, 0.66, margin=0.01) == {4}
    # near the top both bands stay possible
    assert model.predicted_picks(curves, middle, 18, 27.0, 0.70) == {3, 4}


@needs_icarus
def test_model_reads_curve_temperatures_in_any_order(tmp_path):
    results = []
    for order in ("rising", "mixed"):
        folder = tmp_path / order
        folder.mkdir()
        runner = model.Runner(folder, example_params(), "test")
        if order == "mixed":
            lines = runner.path.read_text().splitlines()
            curves = [line for line in lines if line.startswith("curve")]
            others = [line for line in lines if not line.startswith("curve")]
            hot = [line for line in curves if line.split()[2] == "125"]
            runner.path.write_text("\n".join(others + hot + [l for l in curves if l not in hot]) + "\n")
        pairs, _ = runner.loop_case("case", 3, 18, ["temp_c=60", "vctrl_start=0.65", "stop_ps=2000000"])
        results.append(pairs)
    assert results[0].shape == results[1].shape and results[0].size > 0
    assert np.array_equal(results[0], results[1])


@needs_icarus
def test_pump_compliance_holds_vctrl_inside_the_supply(tmp_path):
    # With no reference, dn stays high and only the pump's own compliance stops vctrl
    params = example_params()
    params["pump"] = [(v / 10, 18e-6 * min(1.0, (1.2 - v / 10) / 0.1), 18e-6 * min(1.0, v / 10 / 0.1))
                      for v in range(13)]
    runner = model.Runner(tmp_path, params, "test")
    _, fb = runner.loop_case("case", 3, 18, ["vctrl_start=0.3", "first_ps=1e9", "stop_ps=3000000"])
    assert fb.shape[0] > 50
    assert fb[-1, 1] == pytest.approx(0.0, abs=0.01)


@needs_icarus
def test_first_search_count_sees_the_settled_preset(tmp_path):
    # The filter starts at ground, so vctrl approaches vmid from below. The start-up
    # hold lasts 1536 cycles, about 27 time constants of the preset path here, so
    # the count starts within the 1 uV that the testbench prints.
    runner = model.Runner(tmp_path, example_params(), "test")
    reports, _ = runner.calibrate("case", 18, 27.0)
    start, end = reports["first_count"]
    print(f"first count at {start * 1e3:+.4f} to {end * 1e3:+.4f} mV from vmid")
    assert -1e-6 <= start <= 0
    assert start <= end <= 0


@needs_icarus
@pytest.mark.parametrize("fast", [0, 1])
def test_fixed_share_lags_a_band_step(tmp_path, fast):
    # band 3 to 4 with the pump off: the tuning share steps at once and the fixed
    # share's gain follows with the slow or the fast time constant
    params = example_params()
    params.update({"fixed_share": 0.7, "ring_exponent": 0.6, "fixed_tau_slow": 4e-6, "fixed_tau_fast": 50e-9})
    tau = params["fixed_tau_fast"] if fast else params["fixed_tau_slow"]
    runner = model.Runner(tmp_path, params, "test")
    step_at = 1e-6
    _, fb = runner.loop_case("case", 3, 18, ["vctrl_start=0.6", "band_to=4", f"band_at_ps={step_at * 1e12:.0f}",
                                             f"fast={fast}", "enable_ps=1e9", "stop_ps=9000000"])
    times = fb[:, 0]
    frequency = 18 / np.diff(times)
    middle = (times[1:] + times[:-1]) / 2
    settled = model.curve_frequency(params["curves"][(4, 27.0)], 0.6)
    before = model.curve_frequency(params["curves"][(3, 27.0)], 0.6)
    ratio = (before / settled) ** (1 / 0.6)

    def expected(t):
        share = 0.3 + 0.7 * (1 + (ratio - 1) * np.exp(-np.maximum(t - step_at, 0) / tau))
        return np.where(t < step_at, before, settled * share ** 0.6)

    # Each fb period holds 18 ring cycles, so compare with the mean of the expected
    # frequency over it. The model holds the frequency for 1 ns at a time, which
    # leaves up to 4e-4 early in the fast lag.
    after = times[:-1] > step_at
    mean = [np.mean(expected(np.linspace(a, b, 201))) for a, b in zip(times[:-1][after], times[1:][after])]
    assert frequency[times[1:] < step_at] == pytest.approx(before, rel=1e-4)
    assert frequency[after] == pytest.approx(mean, rel=6e-4)
    # the first periods after the step sit well below band 4, and only the fast lag ends in time
    assert frequency[after][0] < 0.99 * settled
    assert (frequency[-1] > 0.9995 * settled) == bool(fast)


# The pump's charge table

def rail_params():
    """Pump currents flat at 18 uA from 0.2 to 1.0 V and falling to zero at the rail each drives
    toward, 0.6 fC of net up charge at zero skew, and a table with 1.4 times the DC current
    within 20 ps of zero skew and the DC current beyond."""
    params = example_params()
    params["pump"] = [(v / 20, 18e-6 * min(1.0, (1.2 - v / 20) / 0.2), 18e-6 * min(1.0, v / 20 / 0.2))
                      for v in range(25)]
    params["offset"] = [(0.6, 0.6e-15)]
    params["skew"] = [(skew * 1e-12, table_answer(skew * 1e-12)) for skew in (-100, -40, -20, 0, 20, 40, 100)]
    return params


def table_answer(skew):
    inner = max(-20e-12, min(20e-12, skew))
    return 0.6e-15 + 1.4 * 18e-6 * inner + 18e-6 * (skew - inner)


def test_table_gains_of_a_known_table():
    params = rail_params()
    gains = model.pump_gains(params)
    # 0.6 fC less 1.4 x 18 uA x 20 ps leaves 0.096 fC at -20 ps, which 18 uA clears in 5.33 ps more
    assert gains["balance"] == pytest.approx(-20e-12 - (0.6e-15 - 1.4 * 18e-6 * 20e-12) / 18e-6, abs=1e-18)
    assert gains["local"] == pytest.approx(1.0, rel=1e-9)
    assert gains["zero_skew"] == pytest.approx(1.4, rel=1e-9)
    assert model.table_gain(params, 50e-12, 150e-12) == pytest.approx(1.0, rel=1e-9)
    assert model.table_gain(params, -300e-12, -150e-12) == pytest.approx(1.0, rel=1e-9)
    # the mean from -20 to 0 at 1.4 and from 0 to 80 ps at 1.0 over the first 100 ps above -20
    params["skew"] = [(skew, charge - table_answer(-20e-12)) for skew, charge in params["skew"]]
    gains = model.pump_gains(params)
    assert gains["balance"] == pytest.approx(-20e-12, abs=1e-18)
    assert gains["step"] == pytest.approx((1.4 * 40 + 1.0 * 60) / 100, rel=1e-9)


@needs_icarus
@pytest.mark.parametrize("vctrl, skew, expected", [
    # at the table's vctrl, on both sides of zero skew and beyond both ends
    (0.6, 0.0, 0.6e-15),
    (0.6, 12e-12, table_answer(12e-12)),
    (0.6, -31e-12, table_answer(-31e-12)),
    (0.6, 70e-12, table_answer(70e-12)),
    (0.6, 250e-12, table_answer(250e-12)),
    (0.6, -400e-12, table_answer(-400e-12)),
    # 60 mV from the top rail the up current is 0.3 of its middle value, and the charge from
    # zero skew follows the current of the longer pulse
    (1.14, 30e-12, 0.3 * table_answer(30e-12)),
    (1.14, -30e-12, 0.3 * 0.6e-15 + (table_answer(-30e-12) - 0.6e-15)),
    (1.2, 30e-12, 0.0),
    # near ground the down current falls instead
    (0.05, -30e-12, 0.6e-15 + 0.25 * (table_answer(-30e-12) - 0.6e-15)),
    (0.05, 30e-12, table_answer(30e-12)),
])
def test_pump_charge_a_cycle_follows_the_table(tmp_path, vctrl, skew, expected):
    params = rail_params()
    path = tmp_path / "pump.params"
    model.write_params(path, params, "test")
    image = tmp_path / "pump_tb.vvp"
    source = model.ROOT / "tests" / "cases" / "pump_tb.sv"
    built = subprocess.run(["iverilog", "-g2012", "-s", "pump_tb", "-o", str(image), str(model.MODEL), str(source)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(
        ["vvp", "-n", str(image), f"+model_params={path}", f"+vctrl={vctrl}", f"+skew_ps={skew * 1e12}"],
        capture_output=True, text=True)
    found = [line for line in run.stdout.splitlines() if line.startswith("pump_tb: charge")]
    assert len(found) == 1, run.stdout + run.stderr
    charge = float(found[0].split()[2])
    print(f"vctrl {vctrl} V, skew {skew * 1e12:+.0f} ps: {charge * 1e15:+.5f} fC, expected {expected * 1e15:+.5f} fC")
    assert charge == pytest.approx(expected, abs=2e-19)


@needs_icarus
def test_model_stops_on_a_reversed_pump_table(tmp_path):
    params = rail_params()
    params["skew"] = [(skew, -charge) for skew, charge in params["skew"]]
    runner = model.Runner(tmp_path, params, "test")
    with pytest.raises(model.ModelError, match="rise in skew and in charge"):
        runner.loop_case("reversed", 3, 18, ["stop_ps=100000"])


@needs_icarus
def test_railed_loop_stays_inside_the_supply(tmp_path):
    # Band 0 reaches 905 MHz at 1.2 V, short of 20 x 50 MHz, so up wins every cycle and vctrl
    # runs to the top rail, where only the pump's falling up current holds it, the net up
    # charge at zero skew too. Held at its measured value, that charge took vctrl to 1.2036 V.
    params = rail_params()
    runner = model.Runner(tmp_path, params, "test")
    pairs, fb = runner.loop_case("railed", 0, 20, ["vctrl_start=0.6", "stop_ps=20000000"])
    top = float(max(pairs[:, 2].max(), fb[:, 1].max()))
    print(f"vctrl rose to {top:.4f} V of a {params['vdd']} V supply")
    assert top <= params["vdd"]
    assert top > params["vdd"] - 0.05


@needs_icarus
@pytest.mark.parametrize("path, vdd", [(model.NOMINAL, 1.2), (model.LOW_SUPPLY, 1.14)])
def test_nominal_band_zero_at_n18_stays_inside_the_supply(tmp_path, path, vdd):
    # the review's case: band 0 at N = 18 from vmid for 20 us on the committed parameters
    params = model.read_params(path)
    runner = model.Runner(tmp_path, params, "test")
    pairs, fb = runner.loop_case("railed", 0, 18, [f"vctrl_start={params['vmid']:.6f}", "stop_ps=20000000"])
    top = float(max(pairs[:, 2].max(), fb[:, 1].max()))
    print(f"vctrl rose to {top:.4f} V of a {vdd} V supply")
    assert top <= vdd


# Committed settling runs

def test_step_case_reads_the_committed_settling_run():
    case = model.read_step_case(model.ROOT / "tests" / "cases" / "loop" / "settling_tt.txt")
    assert (case["corner"], case["band"], case["n"]) == ("tt", 4, 18)
    assert case["step_ps"] == pytest.approx(99.9679)
    assert case["offsets"].shape[1] == 2 and case["offsets"].shape[0] > 100
    assert case["curve"][0] == (0.529211, 899920661.0)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("step_ps 99.9679\n", ""),
    lambda text: text.replace("band 4", "band four"),
    lambda text: text.replace("n 18", "n 18 20"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("offset")),
])
def test_garbled_step_case_fails(tmp_path, edit):
    text = (model.ROOT / "tests" / "cases" / "loop" / "settling_tt.txt").read_text()
    path = tmp_path / "case.txt"
    path.write_text(edit(text))
    with pytest.raises(model.ModelError):
        model.read_step_case(path)


def test_step_share_takes_out_the_unstepped_run():
    times = np.arange(200) * PERIOD
    base = -40e-12 * (1 - np.exp(-times / 300e-9))
    large = base + 100e-12 * np.exp(-times / 200e-9)
    small = base - 15e-12 * np.exp(-times / 200e-9)
    a = model.step_share(times, large, times, base, 100e-12)
    b = model.step_share(times, small, times, base, -15e-12)
    assert a[0] == pytest.approx(1.0) and a == pytest.approx(b, abs=1e-12)
    with pytest.raises(model.ModelError):
        model.step_share(times[:40], large[:40], times[:40], base[:40], 100e-12)
    with pytest.raises(model.ModelError):
        model.step_share(times, large, times + PERIOD / 2, base, 100e-12)
