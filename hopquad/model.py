"""Model bench: block runs at the corner and the real-number model around the RTL."""

import copy
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, oscillator, pump, spice
from .bench import NSEL, ROOT, Setup

F_REF = 50e6
PERIOD = 1 / F_REF
ENDS = (-40.0, 125.0)
DIVIDES = (16, 18, 20)
SEARCH_CYCLES = 128

MODEL = ROOT / "model" / "hopquad_analog.sv"
LOOP_TB = ROOT / "model" / "loop_tb.sv"
CALIBRATION_TB = ROOT / "model" / "calibration_tb.sv"
RTL = ROOT / "rtl" / "hopquad_ctrl.sv"
NOMINAL = ROOT / "model" / "nominal.params"
LOW_SUPPLY = ROOT / "model" / "low_supply.params"
LOW_VDD = 1.14

SCALARS = ("vdd", "pfd_reset", "skew_vctrl", "filter_r", "filter_c1", "filter_c2", "preset_r", "vmid",
           "hi_on", "hi_off", "lo_on", "lo_off", "fixed_share", "ring_exponent", "fixed_tau_slow", "fixed_tau_fast")
OPTIONAL = ("monitor_skew_deg", "monitor_offset_deg")

# skews of the pump's gain run, as shares of its DC offset, and their least spread
GAIN_SHARES = (0.6, 0.8)
GAIN_SPAN = 10e-12

# The pump's charge table spans these skews around its estimated zero-charge
# point, which sat at 0.85 of the DC offset at tt, and so holds the 100 ps and
# the 10 to 20 ps steps from lock and their overshoot. The model goes on with
# the DC currents beyond the table, where acquisition takes the skew.
TABLE_SKEWS = tuple(d * 1e-12 for d in (-150, -100, -65, -40, -25, -12, 0, 12, 25, 40, 65, 100, 150))
BALANCE_SHARE = 0.85
STEP_SPAN = 100e-12

# Each table skew holds two cycles and counts the second, after three settling
# levels at the first skew, because the replica took three cycles to settle
# from the run's start.
TABLE_HOLD = 2
TABLE_SETTLE = 3

# Shorter pump runs for this bench's own fit. The table counts the first cycle
# after each skew change, one cycle a skew, after five settling cycles. At tt
# and -40 C that cycle read at most 1e-3 fC (0.06 %) from the second, after the
# table's largest change of 50 ps. The offset level holds six cycles and counts
# the last three, which read within 5e-5 fC of the later ones. The squarer's
# delay was the same at each of three edges to 1e-7 ps, so one edge gives it.
# The loop and ripple benches keep the longer runs of their recorded figures.
LONG_RUNS = {"delay_cycles": 3, "offset_hold": pump.HOLD_CYCLES, "table_hold": TABLE_HOLD,
             "table_settle": TABLE_SETTLE}
SHORT_RUNS = {"delay_cycles": 1, "offset_hold": 6, "table_hold": 1, "table_settle": 6}

# Design values of the ring's fixed-share lag, until a ring bench measures them.
# The share is the fixed half's part of a cell tail at the tt lock point, and the
# slow constant is the filter's 1.04 MOhm times 20 pF. With the bypass closed the
# filter node came within 1 % in 284 to 350 ns after a band step at tt, about
# 76 ns a time constant. The exponent of f against ring current was 0.56 to 0.68
# in band 3 at ss.
RING_LAG = {"fixed_share": 0.67, "ring_exponent": 0.62, "fixed_tau_slow": 20.8e-6, "fixed_tau_fast": 76e-9}
RING_LAG_NOTE = ("fixed_share, ring_exponent, fixed_tau_slow and fixed_tau_fast are design values "
                 "of the ring's fixed-share filter, not block runs")

# fb rise time at the detector for benches that do not measure it, as the
# loop bench's behavioural divider takes it
FB_EDGE = 130e-12

# bandwidth run: settle, step, record
SETTLE = 8e-6
RECORD = 10e-6
SMALL_STEP = 10e-12

# drift run and lock-time run
RAMP = 100e-6
DRIFT_BOUND = 1e-9
LOCK_PHASE = 100e-12
LOCK_FREQUENCY = 1e-3
LOCK_ERROR = 0.02
LOCK_RECORD = 8e-6
TAIL_BAND = 5e-12


class ModelError(RuntimeError):
    pass


def progress(text):
    print(f"model: {text}", flush=True)


# Parameter file

def write_params(path, params, title):
    """Write the parameter file that hopquad_analog reads at time zero."""
    lines = [f"# {title}", f"# {RING_LAG_NOTE}"]
    for key in SCALARS:
        lines.append(f"{key} {float(params[key]):.9g}")
    for key in OPTIONAL:
        if key in params:
            lines.append(f"{key} {float(params[key]):.9g}")
    for v, up, down in params["pump"]:
        lines.append(f"pump {v:.6g} {up:.9g} {down:.9g}")
    for v, q in params["offset"]:
        lines.append(f"offset {v:.6g} {q:.9g}")
    for skew, q in params["skew"]:
        lines.append(f"skew {skew:.6e} {q:.9g}")
    for (band, temp), points in sorted(params["curves"].items(), key=lambda item: (item[0][1], item[0][0])):
        for v, f in points:
            lines.append(f"curve {band} {temp:g} {v:.6g} {f:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_text(path):
    """A file's text, failing with the model's error when it cannot be read."""
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise ModelError(f"{path}: cannot read ({exc.strerror})") from None


def read_params(path):
    """Read a parameter file, failing on anything missing, unknown or garbled."""
    path = Path(path)
    text = read_text(path)
    params = {"pump": [], "offset": [], "skew": [], "curves": {}}
    sizes = {key: 1 for key in SCALARS + OPTIONAL}
    sizes.update({"pump": 3, "offset": 2, "skew": 2, "curve": 4})
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, values = words[0], words[1:]
        if key not in sizes:
            raise ModelError(f"{path}:{number}: unknown key {key}")
        if len(values) != sizes[key]:
            raise ModelError(f"{path}:{number}: {key} needs {sizes[key]} values, got {len(values)}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise ModelError(f"{path}:{number}: value is not finite")
        if key == "pump":
            params["pump"].append(tuple(numbers))
        elif key == "offset":
            params["offset"].append(tuple(numbers))
        elif key == "skew":
            params["skew"].append(tuple(numbers))
        elif key == "curve":
            band = int(numbers[0])
            if band != numbers[0] or not 0 <= band < 8:
                raise ModelError(f"{path}:{number}: no band {values[0]}")
            if numbers[3] <= 0:
                raise ModelError(f"{path}:{number}: frequency must be positive")
            params["curves"].setdefault((band, numbers[1]), []).append((numbers[2], numbers[3]))
        else:
            params[key] = numbers[0]

    # check what was read
    missing = [key for key in SCALARS if key not in params]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    if len(params["pump"]) < 2 or not params["offset"] or not params["curves"]:
        raise ModelError(f"{path}: needs two pump points, an offset point and a tuning curve")
    tables = [("pump", params["pump"]), ("offset", params["offset"]), ("skew", params["skew"])]
    tables += [(f"band {band} at {temp:g} C", points) for (band, temp), points in params["curves"].items()]
    for name, rows in tables:
        volts = [row[0] for row in rows]
        if any(b <= a for a, b in zip(volts, volts[1:])):
            raise ModelError(f"{path}: {name} points must rise in {'skew' if name == 'skew' else 'vctrl'}")
    try:
        pump.skew_table([{"skew": skew, "charge": q} for skew, q in params["skew"]])
    except pump.PumpError as exc:
        raise ModelError(f"{path}: skew table: {exc}") from None
    return params


# Tuning curves, as the model reads them

def curve_frequency(points, v):
    """Frequency at v from (vctrl, Hz) points, log-linear with the end segments extended."""
    if not points:
        raise ModelError("empty tuning curve")
    if len(points) == 1:
        return points[0][1]
    k = 1
    while k < len(points) - 1 and points[k][0] < v:
        k += 1
    (v0, f0), (v1, f1) = points[k - 1], points[k]
    return f0 * math.exp(math.log(f1 / f0) * (v - v0) / (v1 - v0))


def curve_voltage(points, f):
    """vctrl at which the curve reaches f, by bisection between generous bounds."""
    if len(points) < 2:
        raise ModelError("need two points to invert a tuning curve")
    if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise ModelError("tuning curve does not rise, so it cannot be inverted")
    low, high = points[0][0] - 1.0, points[-1][0] + 1.0
    if not curve_frequency(points, low) < f < curve_frequency(points, high):
        raise ModelError(f"{f / 1e6:.3f} MHz is outside the tuning curve")
    for _ in range(200):
        middle = (low + high) / 2
        if curve_frequency(points, middle) < f:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def search_band(middle, n):
    """Band that the RTL's binary search at vmid ends on, from each band's frequency there.

    A try keeps its bit unless the feedback count over 128 reference cycles
    exceeds 128, which takes a ring above N·f_ref·129/128.
    """
    limit = n * F_REF * (SEARCH_CYCLES + 1) / SEARCH_CYCLES
    band = 4
    for bit in (2, 1, 0):
        if middle[band] >= limit:
            band &= ~(1 << bit)
        if bit:
            band |= 1 << (bit - 1)
    return band


def bracket(middle, n):
    """The searched band and the one above it, which a hi step can reach."""
    band = search_band(middle, n)
    return sorted({band, min(band + 1, 7)})


def control_points(vdd):
    return [0.25, round(0.38 * vdd, 5), round(0.5 * vdd, 5), round(0.62 * vdd, 5), round(vdd - 0.25, 5)]


def sweep(setup, temp, points, name):
    """Frequencies of (band, vctrl) points at a die temperature, with zeros kept."""
    if not points:
        return {}
    header = setup.header_at(temp)
    freqs, _ = oscillator.sweep(setup, points, name, header)
    return dict(zip(points, freqs))


def staircase(bands, volts):
    """(band, vctrl) points of the bands at the control voltages, band by band."""
    return [(band, v) for band in bands for v in volts]


def curves_from(found, temp):
    """(band, temp) -> rising (vctrl, Hz) points, dropping points where the ring stops."""
    curves = {}
    for (band, v), f in sorted(found.items()):
        if f > 0:
            curves.setdefault((band, temp), []).append((v, f))
    return curves


# Block measurements

def table_gain(params, low, high):
    """Mean slope of the skew table from skew low to high, over the DC up current at skew_vctrl."""
    volts, up, down = zip(*params["pump"])
    level = params["skew_vctrl"]
    current_up, current_down = (float(np.interp(level, volts, values)) for values in (up, down))
    charge = lambda skew: pump.table_charge(params["skew"], skew, current_up, current_down)
    return (charge(high) - charge(low)) / (high - low) / current_up


def pump_gains(params):
    """Zero-charge skew and the table's gains: local there, local at zero skew, and
    the mean over STEP_SPAN above the zero-charge point."""
    balance = pump.table_crossing(params["skew"])
    half = GAIN_SPAN / 2
    return {"balance": balance, "local": table_gain(params, balance - half, balance + half),
            "zero_skew": table_gain(params, -half, half), "step": table_gain(params, balance, balance + STEP_SPAN)}


def block_params(setup, offset_levels, report=True, fb_edge=FB_EDGE, runs=LONG_RUNS):
    """Pump, filter, window and preset values at the corner and the run's temperature.

    The pump runs drive fb with the divider's rise time fb_edge in s and take
    their lengths from runs (LONG_RUNS or SHORT_RUNS). The pump is the table
    of its net charge against skew at the middle offset level, with the charge
    at zero skew at each level.
    """
    show = print if report else (lambda text: None)
    progress("pump currents")
    volts, up, down = pump.currents(setup)
    pump_rows = [(float(v), float(u), float(d)) for v, u, d in zip(volts, up, down)]
    up_at = lambda v: float(np.interp(v, volts, up))

    # The zero-charge point follows the fb edge. On the divider's slow edge it
    # sat about 30 ps further out at ss than on a squared one.
    progress(f"pump charge at zero phase error, fb rising in {fb_edge * 1e12:.0f} ps")
    delay = pump.reference_delay(setup, cycles=runs["delay_cycles"])
    offsets = pump.charge_offset(setup, offset_levels, up_at, fb_edge=fb_edge, delay=delay,
                                 hold=runs["offset_hold"])
    for row in offsets:
        show(f"pump_offset_{round(row['vctrl'] * 1000):04d}mv_ps = {row['offset'] * 1e12:.2f}")
        progress(f"at {row['vctrl']:.3f} V: up {row['up_width'] * 1e12:.1f} ps, dn {row['dn_width'] * 1e12:.1f} ps, "
                 f"ref-to-fb skew {row['skew'] * 1e12:.2f} ps")
    reset = float(np.mean([(row["up_width"] + row["dn_width"]) / 2 for row in offsets]))

    # measure the charge table around the estimated zero-charge point
    middle = offsets[len(offsets) // 2]
    level = middle["vctrl"]
    centre = -BALANCE_SHARE * middle["offset"]
    progress(f"pump charge against skew at {level:.3f} V, {len(TABLE_SKEWS)} skews around "
             f"{centre * 1e12:.1f} ps")
    rows = pump.skew_charges(setup, level, [centre + skew for skew in TABLE_SKEWS], fb_edge=fb_edge, delay=delay,
                             hold=runs["table_hold"], counted=1, settle=runs["table_settle"])
    table = pump.skew_table(rows)
    for skew, charge in table:
        progress(f"skew {skew * 1e12:+8.2f} ps: {charge * 1e15:+.4f} fC")

    # Move the charges at zero skew by one amount, so that the middle level's
    # equals the table's at zero skew and a cycle at that level carries the
    # table's charge.
    at_zero = pump.table_charge(table, 0.0, up_at(level), float(np.interp(level, volts, down)))
    shift = at_zero - middle["charge"]
    for row in offsets:
        row["charge"] += shift

    params = {"vdd": setup.vdd, "pfd_reset": reset, "skew_vctrl": level, "skew": table, "pump": pump_rows,
              "offset": [(row["vctrl"], row["charge"]) for row in offsets]}
    gains = pump_gains(params)
    params["pump_gain"] = gains["local"]
    show(f"pump_gain = {gains['local']:.4f}")
    show(f"pump_gain_zero_skew = {gains['zero_skew']:.4f}")
    show(f"pump_gain_step_100ps = {gains['step']:.4f}")
    show(f"pump_balance_ps = {gains['balance'] * 1e12:.2f}")
    progress(f"pump gain {gains['local']:.4f} at the zero-charge point, {gains['zero_skew']:.4f} at zero skew, "
             f"{gains['step']:.4f} over {STEP_SPAN * 1e12:.0f} ps above the zero-charge point, "
             f"at {setup.temp:g} C")

    progress("filter and control node")
    lpf = pump.filter_values(setup, 0.5 * setup.vdd)
    show(f"filter_r_kohm = {lpf['r'] / 1e3:.3f}")
    show(f"filter_c1_pf = {lpf['c1'] * 1e12:.3f}")
    show(f"filter_c2_pf = {lpf['c2'] * 1e12:.3f}")

    progress("window and preset")
    window = pump.window(setup)
    preset = pump.preset(setup)
    params.update({"filter_r": lpf["r"], "filter_c1": lpf["c1"], "filter_c2": lpf["c2"]})
    params.update(window)
    params.update(preset)
    params.update(RING_LAG)
    for key in ("hi_on", "hi_off", "lo_on", "lo_off", "vmid"):
        show(f"{key}_v = {params[key]:.4f}")
    show(f"pfd_reset_ps = {reset * 1e12:.1f}")
    show(f"preset_r_kohm = {params['preset_r'] / 1e3:.3f}")
    return params


# Model runs

def compile_model(rundir, testbench, rtl=False):
    """Compile the model with a testbench (and the RTL) into the run folder."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp must be on PATH")
    sources = [MODEL] + ([RTL] if rtl else []) + [testbench]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"missing {source}")
    image = Path(rundir) / f"{testbench.stem}.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise ModelError(f"iverilog failed:\n{proc.stdout}{proc.stderr}")
    return image


def run_model(image, params_path, args, rundir, name):
    """Run one case in vvp and return its output; fail on any error or model failure."""
    command = ["vvp", "-n", str(image), f"+model_params={params_path}"] + [f"+{arg}" for arg in args]
    proc = subprocess.run(command, cwd=rundir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (Path(rundir) / f"{name}.log").write_text(log)
    done = re.search(r"done pairs (\d+) failures (\d+) flat_uses (\d+)", log)
    if proc.returncode != 0 or "FATAL" in log or "ERROR" in log or not done:
        raise ModelError(f"model run {name} failed:\n{log[-1500:]}")
    if int(done.group(2)) or int(done.group(3)):
        raise ModelError(f"model run {name}: {done.group(2)} assertion failures and "
                         f"{done.group(3)} uses of a one-point tuning curve")
    return log


def read_pairs(path):
    """Pair and fb lines of a testbench log file as arrays."""
    pairs, fb = [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise ModelError(f"{path}: cannot read ({exc.strerror})") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if words and words[0] == "pair":
                pairs.append([float(w) for w in words[1:]])
            elif words and words[0] == "fb":
                fb.append([float(w) for w in words[1:]])
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled line {line!r}") from None
    return np.array(pairs, dtype=float).reshape(-1, len(pairs[0]) if pairs else 3), \
        np.array(fb, dtype=float).reshape(-1, 2)


def nsel_code(n):
    high, low = NSEL[n]
    return 2 * high + low


# Measurements of model runs

def step_transfer(offsets, step, base_cycles=20):
    """Closed-loop phase response from the ref-to-fb offsets around a reference step.

    offsets holds one t_fb - t_ref a reference cycle, the first stepped edge
    at index base_cycles. With the reference delayed by step, the feedback
    phase over the step is h[k] = 1 + (offset[k] - base) / step, and the
    response at f is the sum of h[k] - h[k-1] times exp(-j 2 pi f k T).
    Returns a function of frequency in Hz.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < base_cycles + 50:
        raise measure.MeasureError(f"need {base_cycles + 50} offsets, got {offsets.size}")
    if step == 0 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("step is zero or offsets are not finite")
    base = float(np.mean(offsets[:base_cycles]))
    response = 1 + (offsets[base_cycles:] - base) / step
    if abs(response[0]) > 0.2:
        raise measure.MeasureError(f"feedback phase moved by {response[0]:.3f} of the step at the "
                                   f"first stepped edge, so the step or its sign is wrong")
    tail = response[-max(10, response.size // 10):]
    if np.max(np.abs(tail - 1)) > 0.01:
        raise measure.MeasureError(f"step response ends at {tail[-1]:.4f}, not settled to 1")
    impulse = np.diff(np.concatenate(([0.0], response)))
    index = np.arange(impulse.size)

    def transfer(f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        return np.exp(-2j * np.pi * np.outer(f, index) * PERIOD) @ impulse

    return transfer


def bandwidth_peaking(transfer, low=1e4, high=20e6, points=2000):
    """-3 dB frequency in Hz and peaking in dB of a closed-loop response."""
    grid = np.geomspace(low, high, points)
    gain = np.abs(transfer(grid))
    if abs(gain[0] - 1) > 0.01:
        raise measure.MeasureError(f"response at {low:g} Hz is {gain[0]:.4f}, not 1")
    below = np.flatnonzero(gain < 1 / math.sqrt(2))
    if below.size == 0:
        raise measure.MeasureError(f"response stays above -3 dB up to {high:g} Hz")
    index = below[0]
    left, right = grid[index - 1], grid[index]
    for _ in range(60):
        middle = math.sqrt(left * right)
        if abs(transfer(middle)[0]) >= 1 / math.sqrt(2):
            left = middle
        else:
            right = middle
    peak = float(np.max(gain[:index + 1]))
    return math.sqrt(left * right), max(0.0, 20 * math.log10(peak))


def cycle_slips(ref_times, offsets, period=PERIOD):
    """Cycle slips in a record of paired edges.

    A slip shows as a reference cycle without a paired fb edge, or as the
    offset wrapping by about a period between neighbouring pairs.
    """
    ref_times = np.asarray(ref_times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if ref_times.shape != offsets.shape or ref_times.ndim != 1 or ref_times.size < 2:
        raise measure.MeasureError(f"need two or more pairs of equal arrays, got {ref_times.shape} and {offsets.shape}")
    gaps = np.round(np.diff(ref_times) / period)
    return int(np.sum(gaps != 1) + np.sum(np.abs(np.diff(offsets)) > period / 2))


def held_lock(ref_times, offsets, bound=DRIFT_BOUND, period=PERIOD):
    """1 when every reference cycle pairs with one fb edge and |offset| stays under bound."""
    offsets = np.asarray(offsets, dtype=float)
    slips = cycle_slips(ref_times, offsets, period)
    worst = float(np.max(np.abs(offsets)))
    return int(slips == 0 and worst < bound), slips, worst


def lock_time(ref_times, offsets, start, phase=LOCK_PHASE, frequency=LOCK_FREQUENCY,
              period=PERIOD, tail=25):
    """Time from start to the first pair after which the offset stays within
    phase of its final value and each fb period within frequency of the
    reference period. The record must end settled, inside a 5 ps band.
    """
    ref_times = np.asarray(ref_times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if ref_times.shape != offsets.shape or ref_times.size < tail + 2:
        raise measure.MeasureError(f"need {tail + 2} pairs of equal arrays")
    if cycle_slips(ref_times[-tail:], offsets[-tail:], period):
        raise measure.MeasureError("the record ends with cycle slips")
    if np.ptp(offsets[-tail:]) > TAIL_BAND:
        raise measure.MeasureError(f"the offset still moves by {np.ptp(offsets[-tail:]) * 1e12:.1f} ps "
                                   f"over the last {tail} cycles")
    final = float(np.mean(offsets[-tail:]))
    fb = ref_times + offsets
    periods = np.diff(fb) / np.maximum(np.round(np.diff(ref_times) / period), 1)
    bad = np.abs(offsets[1:] - final) >= phase
    bad |= np.abs(periods / period - 1) >= frequency
    bad |= np.abs(np.diff(ref_times) / period - 1) > 0.25
    if bad[-1]:
        raise measure.MeasureError("the loop has not settled by the end of the record")
    if not np.any(bad):
        return 0.0
    settled = int(np.flatnonzero(bad)[-1]) + 2
    return max(0.0, float(ref_times[settled] - start))


# Cases

REPORT = re.compile(r"calibration_tb: (\w+) band (\d) lock ([01]) error ([01]) drift ([01]) vctrl (\S+) "
                    r"hi ([01]) lo ([01]) cycles (\d+) temp (\S+) time (\S+)")


def calibration_reports(log):
    """The search, settled, hot and ramped lines of a calibration run, by label."""
    found = {}
    for match in REPORT.finditer(log):
        label, band, lock, error, drift, vctrl, hi, lo, cycles, temp, time = match.groups()
        found[label] = {"band": int(band), "lock": int(lock), "error": int(error), "drift": int(drift),
                        "vctrl": float(vctrl), "hi": int(hi), "lo": int(lo), "cycles": int(cycles),
                        "temp": float(temp), "time": float(time)}
    if "settled" not in found:
        raise ModelError("calibration run printed no settled line")
    return found


FIRST_COUNT = re.compile(r"calibration_tb: first count vctrl (\S+) to (\S+) V from vmid")


def first_count(log):
    """vctrl less vmid at the start and end of the search's first count, in volts."""
    found = FIRST_COUNT.findall(log)
    if len(found) != 1:
        raise ModelError(f"calibration run printed {len(found)} first-count lines, not one")
    try:
        start, end = (float(value) for value in found[0])
    except ValueError:
        raise ModelError(f"garbled first-count line: {found[0]}") from None
    if not (math.isfinite(start) and math.isfinite(end)):
        raise ModelError("first-count vctrl is not finite")
    return start, end


class Runner:
    """Compiled model images and one parameter file in a run folder."""

    def __init__(self, rundir, params, title):
        self.dir = Path(rundir)
        self.params = params
        self.path = self.dir / "model.params"
        write_params(self.path, params, title)
        self.loop = compile_model(self.dir, LOOP_TB)
        self.calibration = None
        self.count = 0

    def update(self, params, title):
        self.params = params
        write_params(self.path, params, title)

    def loop_case(self, name, band, n, args):
        self.count += 1
        out = self.dir / f"{name}.txt"
        run_model(self.loop, self.path, [f"band={band}", f"nsel={nsel_code(n)}", f"out={out}"] + args,
                  self.dir, name)
        return read_pairs(out)

    def calibrate(self, name, n, temp, extra=()):
        if self.calibration is None:
            self.calibration = compile_model(self.dir, CALIBRATION_TB, rtl=True)
        self.count += 1
        out = self.dir / f"{name}.txt"
        log = run_model(self.calibration, self.path,
                        [f"nsel={nsel_code(n)}", f"temp_c={temp:g}", f"out={out}"] + list(extra),
                        self.dir, name)
        reports = calibration_reports(log)
        reports["first_count"] = first_count(log)
        return reports, read_pairs(out)[0]


def aligned_start(runner, band, n, vlock, temp, name):
    """First reference edge that lines up with fb, from a run with the pump off."""
    stop = 70e-9
    _, fb = runner.loop_case(name, band, n, [f"vctrl_start={vlock:.6f}", f"temp_c={temp:g}",
                                             "release_ps=2000", f"enable_ps={stop * 2e12:.0f}",
                                             f"stop_ps={stop * 1e12:.0f}"])
    if len(fb) < 2:
        raise ModelError(f"{name}: {len(fb)} fb edges with the pump off")
    anchor = float(fb[-1, 0])
    return anchor - math.floor((anchor - 2e-9) / PERIOD) * PERIOD, anchor


def stepped_run(runner, band, n, vlock, temp, step, settle, record, name):
    """Loop from vlock with ref aligned to fb, pump on from the first edge after the
    probe's last fb edge, and ref delayed by step from settle later on.

    Returns the pairs from the first pumped edge on, with ref times from that edge.
    """
    first, anchor = aligned_start(runner, band, n, vlock, temp, f"{name}_probe")
    enable = anchor - PERIOD / 2
    pumped = math.ceil((enable - first) / PERIOD - 1e-9)
    stepped = pumped + round(settle / PERIOD)
    stop = first + (stepped + record / PERIOD) * PERIOD + PERIOD / 4
    pairs, _ = runner.loop_case(name, band, n, [
        f"vctrl_start={vlock:.6f}", f"temp_c={temp:g}", "release_ps=2000",
        f"first_ps={first * 1e12:.4f}", f"step_ps={step * 1e12:.4f}", f"step_edge={stepped}",
        f"enable_ps={enable * 1e12:.4f}", f"stop_ps={stop * 1e12:.4f}"])
    origin = first + pumped * PERIOD
    keep = pairs[:, 0] >= origin - PERIOD / 4
    times, offsets = pairs[keep, 0] - origin, pairs[keep, 1]
    return times, offsets, stepped - pumped


def lock_point(curves, band, temp, n):
    points = curves.get((band, temp))
    if not points or len(points) < 2:
        raise ModelError(f"band {band} has no tuning curve at {temp:g} C")
    return curve_voltage(points, n * F_REF)


def curve_gain(points, v, dv=1e-3):
    """K/f in 1/V of a tuning curve at v, as the model interpolates it."""
    return math.log(curve_frequency(points, v + dv) / curve_frequency(points, v - dv)) / (2 * dv)


def table_cover(params, offsets, name):
    """Say whether the skews of a run stay inside the pump's skew table."""
    low, high = params["skew"][0][0], params["skew"][-1][0]
    least, most = float(np.min(offsets)), float(np.max(offsets))
    where = "inside" if low <= least and most <= high else "beyond"
    progress(f"{name}: skews {least * 1e12:.1f} to {most * 1e12:.1f} ps, {where} the table's "
             f"{low * 1e12:.1f} to {high * 1e12:.1f} ps")


def bandwidth_case(runner, curves, band, n, temp, name):
    vlock = lock_point(curves, band, temp, n)
    times, offsets, stepped = stepped_run(runner, band, n, vlock, temp, SMALL_STEP, SETTLE, RECORD, name)
    slips = cycle_slips(times, offsets)
    if slips:
        raise ModelError(f"{name}: {slips} cycle slips in the bandwidth run")
    start = stepped - 20
    table_cover(runner.params, offsets[start:], name)
    transfer = step_transfer(offsets[start:], SMALL_STEP, 20)
    bandwidth, peaking = bandwidth_peaking(transfer)
    return vlock, bandwidth, peaking


def lock_time_case(runner, curves, band, n, temp, name):
    """Worst lock time from the ring 2 % slow and 2 % fast."""
    points = curves[(band, temp)]
    worst = 0.0
    for sign, label in ((-1, "slow"), (1, "fast")):
        vstart = curve_voltage(points, n * F_REF * (1 + sign * LOCK_ERROR))
        times, offsets, _ = stepped_run(runner, band, n, vstart, temp, 0.0, 0.0, LOCK_RECORD,
                                        f"{name}_{label}")
        worst = max(worst, lock_time(times, offsets, 0.0))
    return worst


# block fits of phase_step within one bench run, by run folder, corner and preset
FITTED = {}


def phase_step(setup, band, n, vlock, step_s, stop_s, curve=None, fb_edge=FB_EDGE):
    """Model response to a reference phase step, for the loop bench's comparison.

    Fits the model at setup's corner and temperature (the preset band's curve
    near vlock unless curve gives (vctrl, Hz) points, the pump's currents, its
    charge at zero phase error and its charge table against skew at vlock with
    fb rising in fb_edge, the filter, window and preset), the same pump model
    for every step,
    presets C1 and C2 to vlock, lines the reference up with fb, and delays
    the reference by step_s from its first pumped edge on. Returns the ref
    times (0 at the first stepped edge) and the offsets t_fb - t_ref at each
    reference edge up to stop_s, as pair_offsets gives them.
    """
    # work in a folder of its own inside the caller's
    own = copy.copy(setup)
    own.dir = spice.prepare(setup.dir / "model_step")

    # Fit the blocks once for all steps from one preset, so that a second step
    # costs the loop bench no block runs and both steps see one pump model.
    key = (str(own.dir), setup.corner, setup.vdd, setup.temp, round(vlock, 5), fb_edge)
    if key not in FITTED:
        FITTED[key] = block_params(own, [round(vlock, 5)], report=False, fb_edge=fb_edge)
    else:
        progress("the blocks of this preset are fitted already")
    params = copy.deepcopy(FITTED[key])
    if curve is None:
        points = [(band, round(vlock + dv, 5)) for dv in (-0.05, 0.0, 0.05)]
        found = sweep(own, own.temp, points, "curve")
        curve = [(v, found[(band, v)]) for _, v in points]
    curve = sorted((float(v), float(f)) for v, f in curve)
    if any(f <= 0 for _, f in curve) or len(curve) < 2:
        raise ModelError(f"band {band} curve near {vlock:.4f} V is not usable: {curve}")
    params["curves"] = {(band, setup.temp): curve}
    title = (f"hopquad model parameters, written by hopquad.model.phase_step at {setup.corner}, "
             f"{setup.vdd:g} V, {setup.temp:g} C")
    runner = Runner(own.dir, params, title)
    name = f"step_{'late' if step_s >= 0 else 'early'}_{abs(step_s) * 1e12:.0f}ps"
    times, offsets, _ = stepped_run(runner, band, n, vlock, own.temp, step_s, 0.0, stop_s, name)
    times = times - step_s
    keep = times <= stop_s
    table_cover(params, offsets[keep], name)
    return times[keep], offsets[keep]


def predicted_picks(curves, middle, n, temp, hi_on, margin=0.03):
    """Bands that the search may end on, from the curves: the searched band,
    and the one above when the lock point is near or above the window top.
    """
    band = search_band(middle, n)
    points = curves.get((band, temp), [])
    try:
        volts = curve_voltage(points, n * F_REF)
    except ModelError:
        return {band, min(band + 1, 7)}
    picks = set()
    if volts > hi_on - margin and band < 7:
        picks.add(band + 1)
    if volts <= hi_on + margin or band == 7:
        picks.add(band)
    return picks


class Curves:
    """Swept (band, vctrl) frequencies at each die temperature, swept on demand."""

    def __init__(self, setup):
        self.setup = setup
        self.volts = control_points(setup.vdd)
        self.found = {}
        self.runs = 0

    def ensure(self, wanted):
        """Sweep the (band, temp, vctrl) points not yet swept, one run a temperature."""
        missing = {}
        for band, temp, v in wanted:
            if (band, v) not in self.found.get(temp, {}):
                missing.setdefault(temp, set()).add((band, v))
        for temp, points in sorted(missing.items()):
            bands = sorted({band for band, _ in points})
            order = [p for p in staircase(bands, self.volts) if p in points]
            progress(f"sweep at {temp:g} C: " + ", ".join(
                f"band {b} at {' '.join(f'{v:.3f}' for bb, v in order if bb == b)} V" for b in bands))
            self.runs += 1
            self.found.setdefault(temp, {}).update(sweep(self.setup, temp, order, f"sweep{self.runs}"))

    def full(self, band, temp):
        return [(band, temp, v) for v in self.volts]

    def has_full(self, band, temp):
        return all((band, v) in self.found.get(temp, {}) for v in self.volts)

    def middle(self, temp):
        v = self.volts[2]
        self.ensure([(band, temp, v) for band in range(8)])
        return [self.found[temp][(band, v)] for band in range(8)]

    def curves(self):
        """Curves for the model. A band swept at vmid alone takes the shape of the
        nearest band swept over the whole range at that temperature, because the
        band DAC scales one current and so keeps K/f nearly equal between bands.
        """
        curves = {}
        for temp, found in self.found.items():
            curves.update(curves_from(found, temp))
        full = {key: points for key, points in curves.items() if len(points) == len(self.volts)}
        for (band, temp), points in list(curves.items()):
            if len(points) != 1:
                continue
            shapes = [b for b, t in full if t == temp]
            if not shapes:
                continue
            nearest = min(shapes, key=lambda b: (abs(b - band), b))
            v0, f0 = points[0]
            scale = f0 / curve_frequency(full[(nearest, temp)], v0)
            curves[(band, temp)] = [(v, f * scale) for v, f in full[(nearest, temp)]]
        return curves


def needed(store, picks, temp, drift):
    """Whole curves that the rows need, from the band picked at each end for each N.

    Each pick is needed at its own end, a pick at the other end also at this
    run's end for the bandwidth with that band, and a pick at -40 C also at
    27 and 125 C for the ramp.
    """
    wanted = []
    for (end, _), bands in picks.items():
        for band in bands:
            wanted += store.full(band, end)
            if temp in ENDS and end != temp:
                wanted += store.full(band, temp)
            if drift and end == ENDS[0]:
                wanted += store.full(band, 27.0) + store.full(band, ENDS[1])
    return wanted


def gather_curves(setup, ends, temp, drift, hi_on):
    """Tuning curves for the rows of this run, sweeping only what they need."""
    store = Curves(setup)
    middle = {end: store.middle(end) for end in ends}
    for end in ends:
        progress(f"at vmid and {end:g} C: " + " ".join(f"{f / 1e6:.1f}" for f in middle[end]) + " MHz")

    # the searched band over the range and the band above at the window bottom,
    # then the bands that the curves predict the search will end on
    wanted = []
    for end in ends:
        for n in DIVIDES:
            band = search_band(middle[end], n)
            wanted += store.full(band, end)
            if band < 7:
                wanted.append((band + 1, end, store.volts[1]))
    store.ensure(wanted)
    curves = store.curves()
    picks = {(end, n): predicted_picks(curves, middle[end], n, end, hi_on) for end in ends for n in DIVIDES}
    store.ensure(needed(store, picks, temp, drift))
    return store


def calibration_row(runner, n, temp, report=True):
    reports, _ = runner.calibrate(f"calibrate_{n}_{temp:g}", n, temp)
    settled = reports["settled"]
    start, end = reports["first_count"]
    ok = int(settled["lock"] == 1 and settled["error"] == 0 and settled["hi"] == 0 and settled["lo"] == 0)
    progress(f"N = {n} at {temp:g} C: band {settled['band']}, vctrl {settled['vctrl']:.4f} V, "
             f"lock {settled['lock']}, error {settled['error']}, drift {settled['drift']}, "
             f"hi {settled['hi']}, lo {settled['lo']}, search {reports['search']['cycles']} cycles, "
             f"first count at {start * 1e3:+.2f} to {end * 1e3:+.2f} mV from vmid")
    if report:
        print(f"calibrated = {ok}")
    return settled["band"], ok


def drift_row(runner, store, n):
    """Band picked at -40 C by the RTL, then a ramp to 125 C and back."""
    cold, hot = ENDS
    reports, pairs = runner.calibrate(f"drift_{n}", n, cold, [f"ramp_us={RAMP * 1e6:g}", f"ramp_to={hot:g}"])
    band = reports["settled"]["band"]
    for temp in (cold, 27.0, hot):
        if not store.has_full(band, temp):
            raise ModelError(f"N = {n}: band {band}, picked at {cold:g} C, was not swept at {temp:g} C")
    if "ramped" not in reports:
        raise ModelError(f"N = {n}: the ramp did not finish")
    start, end = reports["settled"]["time"], reports["ramped"]["time"]
    keep = (pairs[:, 0] >= start) & (pairs[:, 0] <= end)
    held, slips, worst = held_lock(pairs[keep, 0], pairs[keep, 1])
    volts = pairs[keep, 2]
    progress(f"N = {n}: band {band} from {cold:g} to {hot:g} C and back over {2 * RAMP * 1e6:g} us, "
             f"{slips} slips, largest offset {worst * 1e12:.1f} ps, vctrl {volts.min():.4f} to {volts.max():.4f} V, "
             f"lock {reports['ramped']['lock']}")
    print(f"drift_locked = {held}")


def read_step_case(path):
    """A settling run of the loop bench: its preset, step, fb edge, curve points and offsets."""
    path = Path(path)
    text = read_text(path)
    case = {"curve": [], "offsets": []}
    scalars = {"band": int, "n": int, "vlock": float, "step_ps": float, "fb_edge_ps": float, "stop_us": float}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, values = words[0], words[1:]
        try:
            if key == "corner" and len(values) == 1:
                case["corner"] = values[0]
            elif key in scalars and len(values) == 1:
                case[key] = scalars[key](values[0])
            elif key == "curve" and len(values) == 2:
                case["curve"].append((float(values[0]), float(values[1])))
            elif key == "offset" and len(values) == 2:
                case["offsets"].append((float(values[0]), float(values[1])))
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled line {line.strip()!r}") from None
    missing = [key for key in ["corner", *scalars] if key not in case]
    if missing or len(case["curve"]) < 2 or len(case["offsets"]) < 50:
        raise ModelError(f"{path}: needs {', '.join(missing) or 'two curve points and 50 offsets'}")
    case["offsets"] = np.array(case["offsets"])
    return case


def step_share(times, offsets, base_times, base_offsets, step):
    """Offsets less those of an unstepped run on the same grid, as shares of the step."""
    count = min(len(offsets), len(base_offsets))
    if count < 50 or np.max(np.abs(np.asarray(times[:count]) - np.asarray(base_times[:count]))) > PERIOD / 4:
        raise ModelError("the stepped and unstepped runs do not share 50 cycles on one grid")
    return (np.asarray(offsets[:count], dtype=float) - np.asarray(base_offsets[:count], dtype=float)) / step


def compare_case(path, small_step=SMALL_STEP * 1.5):
    """Model against a committed settling run on its 100 ps step, and the model's own
    response to a small step from the same preset, both with one pump model."""
    case = read_step_case(path)
    setup = Setup("model")
    if setup.corner != case["corner"]:
        raise ModelError(f"{path} is a run at {case['corner']}, this one is at {setup.corner}")
    step = case["step_ps"] * 1e-12
    stop = case["stop_us"] * 1e-6
    progress(f"model against {path.name}: band {case['band']}, N = {case['n']}, preset {case['vlock']:.5f} V, "
             f"reference {case['step_ps']:.2f} ps early")
    arguments = (setup, case["band"], case["n"], case["vlock"])
    options = {"curve": case["curve"], "fb_edge": case["fb_edge_ps"] * 1e-12}
    times, offsets = phase_step(*arguments, -step, stop, **options)
    measured = case["offsets"]
    error = measure.step_difference_pct(measured[:, 0], measured[:, 1], times, offsets, step)
    print(f"case_model_error_pct = {error:.2f}")

    # The run starts with ref lined up with fb, so it also settles to the static
    # phase error. Take that out with an unstepped run before the two steps are
    # compared, each as a share of its own step.
    small_times, small_offsets = phase_step(*arguments, -small_step, stop, **options)
    base_times, base_offsets = phase_step(*arguments, 0.0, stop, **options)
    large = step_share(times, offsets, base_times, base_offsets, step)
    small = step_share(small_times, small_offsets, base_times, base_offsets, small_step)
    count = min(large.size, small.size)
    difference = float(np.max(np.abs(large[:count] - small[:count])))
    progress(f"model's {small_step * 1e12:.0f} ps step against its {step * 1e12:.0f} ps step, each as a share "
             f"of its own step, over {count} cycles")
    print(f"case_step_shape_pct = {difference * 100:.2f}")
    return 0


def main(argv):
    if "--compare" in argv:
        return compare_case(Path(argv[argv.index("--compare") + 1]))
    if "--nominal" in argv:
        return nominal()
    if "--low-supply" in argv:
        return nominal(LOW_VDD, LOW_SUPPLY)
    setup = Setup("model")
    temp = setup.temp
    ends = ENDS if temp in ENDS else (ENDS[0],)
    drift = temp == setup.corner_temp
    progress(f"corner {setup.corner}, {setup.vdd} V, {temp:g} C, in {setup.dir}")
    failed = []

    # blocks and curves at this corner
    # The pump's charge at zero phase error moves by a few ps over the window,
    # which no row here sees, so one level keeps the run short.
    volts = control_points(setup.vdd)
    params = block_params(setup, [volts[2]], runs=SHORT_RUNS)
    store = gather_curves(setup, ends, temp, drift, params["hi_on"])
    params["curves"] = store.curves()
    title = f"hopquad model parameters, written by hopquad.model at {setup.corner}, {setup.vdd:g} V, {temp:g} C"
    runner = Runner(setup.dir, params, title)

    # Search from reset at each end. A pick whose curve is missing is swept and
    # the searches run again, once.
    for attempt in range(2):
        picked, results, errors = {}, {}, []
        for end in ends:
            for n in DIVIDES:
                try:
                    picked[(end, n)], results[(end, n)] = calibration_row(runner, n, end, report=False)
                except ModelError as exc:
                    errors.append(f"calibration, N = {n} at {end:g} C: {exc}")
        wanted = needed(store, {key: {band} for key, band in picked.items()}, temp, drift)
        before = store.runs
        store.ensure(wanted)
        if store.runs == before:
            break
        params["curves"] = store.curves()
        runner.update(params, title)
    failed += errors
    for (end, n), ok in sorted(results.items()):
        if end == temp:
            print(f"calibrated = {ok}")

    # bandwidth with the band picked here and at the other end
    if temp in ENDS:
        for n in DIVIDES:
            for source in (temp,) + tuple(end for end in ends if end != temp):
                if (source, n) not in picked:
                    continue
                band = picked[(source, n)]
                try:
                    vlock, bandwidth, peaking = bandwidth_case(runner, params["curves"], band, n, temp,
                                                               f"bandwidth_{n}_{source:g}")
                except (ModelError, measure.MeasureError) as exc:
                    failed.append(f"bandwidth, N = {n}, band picked at {source:g} C: {exc}")
                    continue
                kf = curve_gain(params["curves"][(band, temp)], vlock)
                progress(f"N = {n} at {temp:g} C, band {band} picked at {source:g} C, vctrl {vlock:.4f} V, "
                         f"K/f {kf:.4f}/V, pump gain {params['pump_gain']:.4f}")
                print(f"kf_per_v = {kf:.4f}")
                print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
                print(f"peaking_db = {peaking:.3f}")

    # drift ramp and lock time at the corner's own temperature
    if drift:
        for n in DIVIDES:
            try:
                drift_row(runner, store, n)
            except (ModelError, measure.MeasureError) as exc:
                failed.append(f"drift, N = {n}: {exc}")
        for n in DIVIDES:
            try:
                band = picked.get((temp, n))
                if band is None:
                    candidates = [b for b in range(8) if store.has_full(b, temp)]
                    band = min(candidates, key=lambda b: abs(lock_point(params["curves"], b, temp, n)
                                                            - 0.5 * setup.vdd))
                progress(f"N = {n}: lock time from band {band}, 2 % slow and 2 % fast")
                print(f"lock_time_us = {lock_time_case(runner, params['curves'], band, n, temp, f'lock_{n}') * 1e6:.3f}")
            except (ModelError, measure.MeasureError, ValueError) as exc:
                failed.append(f"lock time, N = {n}: {exc}")

    progress(f"{runner.count} model runs")
    for text in failed:
        progress(f"failed: {text}")
    return 1 if failed else 0


def nominal(vdd=None, path=NOMINAL):
    """Write model/nominal.params from tt at 27 C and the corner's supply, or another
    file at another supply, every band over the control range."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT"):
        os.environ.pop(key, None)
    os.environ["SIGNOFF_CORNER"] = "tt"
    if vdd is not None:
        os.environ["SIGNOFF_VDD"] = f"{vdd:g}"
    os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build" / "model" / Path(path).stem))
    setup = Setup("model")
    progress(f"nominal parameters at tt, {setup.vdd} V, {setup.temp:g} C, in {setup.dir}")
    volts = control_points(setup.vdd)
    params = block_params(setup, volts[1:4])
    progress("every band over the control range")
    params["curves"] = curves_from(sweep(setup, setup.temp, staircase(range(8), volts), "curves"), setup.temp)
    for band in range(8):
        points = params["curves"].get((band, setup.temp), [])
        progress(f"band {band}: " + " ".join(f"{f / 1e6:.1f}" for _, f in points) + " MHz")
    option = "--nominal" if vdd is None else "--low-supply"
    write_params(path, params, f"hopquad model parameters, written by python3 -m hopquad.model {option} "
                 f"(tt, {setup.vdd:g} V, {setup.temp:g} C, circuits/ as of the run)")
    progress(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
