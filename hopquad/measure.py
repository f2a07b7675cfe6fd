"""Waveform measurements for the benches."""

import math
import re
from pathlib import Path

import numpy as np

# np.trapezoid and the array semantics used here arrived in numpy 2
if int(np.__version__.split(".")[0]) < 2:
    raise ImportError(f"hopquad needs numpy 2 or later, found {np.__version__}")


class MeasureError(ValueError):
    pass


def read_table(path):
    """Vectors of a wrdata file written with wr_vecnames and wr_singlescale.

    The first name is the scale (usually time). Each name maps to a float array.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # check the header
    names = lines[0][1]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names {names} (set wr_singlescale)")

    # parse the rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            bad = [field for field in fields if not _is_number(field)]
            if bad:
                raise MeasureError(f"{path}:{number}: not a number: {bad[0]}") from None
        raise
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}:{rows[row][0]}: NaN or infinite value")

    # check that the scale increases
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}:{rows[row][0]}: {names[0]} does not increase")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def edges(t, v, level, direction="rise"):
    """Times where v crosses level, interpolated linearly between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # find the sample pairs that straddle the level
    before, after = v[:-1], v[1:]
    if direction == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before >= level) & (after < level))

    # interpolate within each pair
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def pair_offsets(ref_edges, fb_edges):
    """Pair every feedback edge with its nearest reference edge.

    Returns the reference times and the offsets t_fb - t_ref in seconds,
    positive when the feedback lags.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise MeasureError(f"no edges to pair ({ref.size} reference, {fb.size} feedback)")

    # pick the nearer of the two neighbours
    above = np.clip(np.searchsorted(ref, fb), 0, ref.size - 1)
    below = np.clip(above - 1, 0, ref.size - 1)
    nearest = np.where(np.abs(fb - ref[below]) <= np.abs(fb - ref[above]), below, above)

    times = ref[nearest]
    return times, fb - times


def lock_figures(ref_edges, fb_edges, period=20e-9, cycles=25, band=5e-12, tolerance=1e-4):
    """Lock test over the last reference cycles of a record.

    Locked means the offset spread (max minus min) is within band and the
    mean feedback period is within tolerance of period. Only feedback edges
    within half a period of the last cycles+1 reference edges count.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < cycles + 1 or fb.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} edges of each clock, "
                           f"got {ref.size} reference and {fb.size} feedback")

    # keep the feedback edges of the window
    window = ref[-(cycles + 1):]
    inside = (fb >= window[0] - period / 2) & (fb <= window[-1] + period / 2)
    fb = fb[inside]
    if fb.size < 2:
        raise MeasureError(f"{fb.size} feedback edges in the last {cycles} reference cycles")

    _, offsets = pair_offsets(window, fb)
    mean = float(np.mean(offsets))
    spread = float(np.max(offsets) - np.min(offsets))
    fb_period = float((fb[-1] - fb[0]) / (fb.size - 1))
    locked = spread <= band and abs(fb_period - period) <= tolerance * period

    return {
        "locked": int(locked),
        "static_phase_error_ps": abs(mean) * 1e12,
        "offset_mean_ps": mean * 1e12,
        "offset_spread_ps": spread * 1e12,
        "fb_period_ns": fb_period * 1e9,
    }


def settling_time(times, offsets, final, threshold):
    """Last time at which |offset - final| is at or above threshold.

    Raises when the offset never leaves the threshold (no step in the record)
    or is still outside it at the last sample (not settled).
    """
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if times.ndim != 1 or times.shape != offsets.shape or times.size == 0:
        raise MeasureError(f"times and offsets shapes differ or are empty: "
                           f"{times.shape} and {offsets.shape}")
    if not threshold > 0:
        raise MeasureError(f"threshold must be positive, not {threshold}")

    outside = np.flatnonzero(np.abs(offsets - final) >= threshold)
    if outside.size == 0:
        raise MeasureError("offset never leaves the threshold, so no step is seen")
    if outside[-1] == times.size - 1:
        raise MeasureError("offset has not settled by the end of the record")
    return float(times[outside[-1]])


def spur_dbc(t, v, f_ref, cycles, samples_per_cycle=None):
    """Reference spur of an oscillator waveform, in dB below the carrier.

    The FFT spans the last `cycles` reference cycles of the record, resampled
    uniformly with samples_per_cycle points a reference cycle (by default no
    coarser than the median step of the record). The span is whole cycles, so
    no window is applied, and an integer-N carrier and its sidebands fall on bins.
    """
    return _spur(t, v, f_ref, cycles, samples_per_cycle, hann=False)


def spur_dbc_hann(t, v, f_ref, cycles, samples_per_cycle=None):
    """Reference spur as spur_dbc gives it, with a Hann window over the span.

    For a record whose carrier phase still moves (a loop still correcting),
    the unwindowed FFT leaks the carrier into the sideband bins as 1/k. The
    window keeps the leakage to the carrier's neighbours, and since the carrier
    and sidebands sit on bins it scales them alike. Needs at least 4 cycles.
    """
    if cycles < 4:
        raise MeasureError(f"a Hann window needs at least 4 reference cycles, not {cycles}")
    return _spur(t, v, f_ref, cycles, samples_per_cycle, hann=True)


def _spur(t, v, f_ref, cycles, samples_per_cycle, hann):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError(f"time and value shapes differ or are too short: {t.shape} and {v.shape}")
    if cycles < 2 or int(cycles) != cycles:
        raise MeasureError(f"cycles must be a whole number of at least 2, not {cycles}")
    cycles = int(cycles)

    # place the span at the end of the record
    span = cycles / f_ref
    start = t[-1] - span
    if start < t[0]:
        raise MeasureError(f"record of {(t[-1] - t[0]) * 1e9:.3f} ns is shorter "
                           f"than {cycles} reference cycles")

    # resample uniformly
    if samples_per_cycle is None:
        step = np.median(np.diff(t[t >= start]))
        samples_per_cycle = max(8, math.ceil(1 / (f_ref * step)))
    count = cycles * int(samples_per_cycle)
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, t, v)
    if hann:
        samples = (samples - np.mean(samples)) * (0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count))
    spectrum = np.abs(np.fft.rfft(samples))

    # find the carrier above f_ref
    carrier = cycles + 1 + int(np.argmax(spectrum[cycles + 1:]))

    # Compare with the mean-crossing rate, because a resampling coarser than
    # the carrier folds it to a lower bin without any other sign.
    crossings = edges(t[t >= start], v[t >= start], np.mean(v[t >= start])).size / span
    if abs(carrier * f_ref / cycles - crossings) > f_ref:
        raise MeasureError(f"FFT carrier at {carrier * f_ref / cycles / 1e6:.1f} MHz but the "
                           f"waveform crosses its mean at {crossings / 1e6:.1f} MHz, "
                           f"so the resampling aliases")
    if carrier + cycles >= spectrum.size:
        raise MeasureError(f"{samples_per_cycle} samples a reference cycle "
                           f"cannot resolve the upper sideband")

    # take the larger sideband
    spur = max(spectrum[carrier - cycles], spectrum[carrier + cycles])

    return {
        "spur_dbc": 20 * math.log10(spur / spectrum[carrier]) if spur > 0 else -math.inf,
        "carrier_hz": carrier * f_ref / cycles,
    }


def supply_power_mw(t, v, i, t_start, t_stop):
    """Mean power drawn from a supply between t_start and t_stop, in mW.

    v is the source voltage (array or constant) and i its ngspice branch
    current, such as i(vdd). ngspice counts that current positive from the
    plus node through the source to the minus node, so it is negative while
    the source delivers power. The result is the mean of -v*i, so a supply
    feeding the circuit gives a positive figure.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    v = np.broadcast_to(np.asarray(v, dtype=float), t.shape)
    if t.ndim != 1 or i.shape != t.shape:
        raise MeasureError(f"time and current shapes differ: {t.shape} and {i.shape}")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"interval {t_start:g} to {t_stop:g} s is not inside "
                           f"the data ({t[0]:g} to {t[-1]:g} s)")

    # integrate the delivered power over the interval
    power = -v * i
    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    values = np.interp(times, t, power)
    return float(np.trapezoid(values, times) / (t_stop - t_start) * 1e3)


_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_POINTS = re.compile(rf"^\s*Transient timepoints\s*=\s*{_NUMBER}\s*$", re.M)
_TRAN_TIME = re.compile(rf"^\s*Transient analysis time\s*=\s*{_NUMBER}\s*$", re.M)
_TOTAL_TIME = re.compile(rf"^\s*Total analysis time \(seconds\)\s*=\s*{_NUMBER}\s*$", re.M)


def run_stats(log):
    """Transient time points and CPU seconds from an ngspice log.

    Reads the statistics that 'rusage all' or '.option acct' prints, taking
    the last report in the log. The CPU time is 'Transient analysis time',
    or 'Total analysis time' when the former is missing. The total, which
    also holds the operating points, is given as total_s where it is printed.
    """
    points = _POINTS.findall(log)
    if not points:
        raise MeasureError("log has no 'Transient timepoints' line (run rusage all or .option acct)")
    total = _TOTAL_TIME.findall(log)
    cpu = _TRAN_TIME.findall(log) or total
    if not cpu:
        raise MeasureError("log has no 'Transient analysis time' or 'Total analysis time' line")

    points = int(float(points[-1]))
    cpu_s = float(cpu[-1])
    if points <= 0 or cpu_s <= 0:
        raise MeasureError(f"no transient in the log ({points} points, {cpu_s} s)")
    total_s = float(total[-1]) if total else cpu_s
    return {"points": points, "cpu_s": cpu_s, "points_per_s": points / cpu_s, "total_s": total_s}


def initial_solution(log):
    """Node voltages of the 'Initial Transient Solution' table in an ngspice log.

    Source branch currents (names with '#') are left out. The table ends at
    the first blank line after its header.
    """
    lines = log.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise MeasureError("log has no 'Initial Transient Solution' table") from None
    header = next((k for k in range(start + 1, min(start + 6, len(lines)))
                   if lines[k].split() == ["Node", "Voltage"]), None)
    if header is None or not lines[header + 1].strip().startswith("----"):
        raise MeasureError("the initial solution has no 'Node Voltage' header")

    nodes = {}
    for line in lines[header + 2:]:
        fields = line.split()
        if not fields:
            break
        if len(fields) != 2 or not _is_number(fields[1]):
            raise MeasureError(f"unreadable line in the initial solution: {line.strip()!r}")
        value = float(fields[1])
        if not math.isfinite(value):
            raise MeasureError(f"{fields[0]} is {fields[1]} in the initial solution")
        if "#" not in fields[0]:
            nodes[fields[0].lower()] = value
    if not nodes:
        raise MeasureError("the initial solution lists no node")
    return nodes


def check_record(t, stop, tolerance):
    """Fail unless the record runs from zero to within tolerance of stop."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"record has {t.size} time points")
    if t[0] > tolerance:
        raise MeasureError(f"record starts at {t[0]:g} s, not at zero")
    if t[-1] < stop - tolerance:
        raise MeasureError(f"record ends at {t[-1] * 1e9:.4f} ns, short of the "
                           f"{stop * 1e9:.4f} ns stop time")
    return float(t[-1])


def offset_near(ref_edges, fb_edges, when, period=20e-9):
    """Offset t_fb - t_ref of the feedback edge nearest to `when`.

    Raises when no feedback edge lies within half a period of `when`.
    """
    fb = np.asarray(fb_edges, dtype=float)
    if fb.size == 0:
        raise MeasureError("no feedback edges")
    index = int(np.argmin(np.abs(fb - when)))
    if abs(fb[index] - when) > period / 2:
        raise MeasureError(f"no feedback edge within half a period of {when * 1e9:.3f} ns")
    _, offsets = pair_offsets(ref_edges, fb[index:index + 1])
    return float(offsets[0])


def lock_verdict(ref_edges, fb_edges, first_offset, bound=100e-12, least_correction=50e-12,
                 **lock_options):
    """Lock test of a step response, on top of lock_figures.

    Besides the band and period of lock_figures, lock needs the final mean
    offset within bound, and that mean must have moved at least
    least_correction from first_offset (the offset at the first pumped edge)
    toward the other side. A ring that runs free after the step keeps its
    offset near first_offset, so it fails the second test.
    """
    figures = lock_figures(ref_edges, fb_edges, **lock_options)
    mean = figures["offset_mean_ps"] * 1e-12
    if first_offset == 0:
        raise MeasureError("the first offset is zero, so no correction can be judged")
    correction = (first_offset - mean) * np.sign(first_offset)
    figures["correction_ps"] = float(correction * 1e12)
    figures["offset_bounded"] = int(abs(mean) <= bound)
    figures["corrected"] = int(correction >= least_correction)
    figures["band_and_period"] = figures["locked"]
    figures["locked"] = int(figures["locked"] and figures["offset_bounded"] and figures["corrected"])
    return figures


def edges_between(clock_edges, fb_edges):
    """Clock edges in each interval between consecutive feedback edges."""
    clock = np.asarray(clock_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if fb.size < 2:
        raise MeasureError(f"{fb.size} feedback edges, need at least 2")
    if np.any(np.diff(fb) <= 0):
        raise MeasureError("feedback edges do not increase")
    return np.diff(np.searchsorted(clock, fb))


def first_stepped(offsets, step):
    """Index of the first offset at least half the step in size and of its sign."""
    offsets = np.asarray(offsets, dtype=float)
    if not step:
        raise MeasureError("step must not be zero")
    hits = np.flatnonzero(offsets * np.sign(step) >= abs(step) / 2)
    if hits.size == 0:
        raise MeasureError(f"no offset reaches half of the {step * 1e12:.1f} ps step")
    return int(hits[0])


def step_difference_pct(times_a, offsets_a, times_b, offsets_b, step, period=20e-9,
                        least_cycles=50):
    """Largest difference of two step responses, as a share of the step in percent.

    Both responses are offsets at reference edges in the same sign convention.
    Each is aligned at its own first stepped edge (first_stepped), then compared
    edge by edge over the cycles both cover, which must be at least
    least_cycles and lie on the same reference grid.
    """
    runs = []
    for times, offsets in ((times_a, offsets_a), (times_b, offsets_b)):
        times = np.asarray(times, dtype=float)
        offsets = np.asarray(offsets, dtype=float)
        if times.ndim != 1 or times.shape != offsets.shape:
            raise MeasureError(f"times and offsets shapes differ: {times.shape} and {offsets.shape}")
        if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(times)):
            raise MeasureError("NaN or infinite value in a step response")
        start = first_stepped(offsets, step)
        runs.append((times[start:] - times[start], offsets[start:]))

    # compare over the common cycles
    count = min(runs[0][0].size, runs[1][0].size)
    if count < least_cycles:
        raise MeasureError(f"the responses share {count} cycles, need {least_cycles}")
    (time_a, a), (time_b, b) = [(t[:count], v[:count]) for t, v in runs]
    if np.max(np.abs(time_a - time_b)) > period / 4:
        raise MeasureError("the two responses are not on the same reference grid")
    return float(np.max(np.abs(a - b)) / abs(step) * 100)


# A ring of three differential stages holds a rising zero crossing of a - ab once
# a cycle. The band keeps rounding noise on a stopped ring from counting as cycles.
CYCLE_HYSTERESIS = 0.05


def cycle_times(t, v, level, hysteresis, start, stop):
    """Times between start and stop where v rises past level + hysteresis, each
    after v has been below level - hysteresis, so one cycle counts once."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if hysteresis <= 0:
        raise MeasureError(f"hysteresis must be positive, not {hysteresis}")
    if stop <= start:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s is empty")
    if t[0] > start or t[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"record from {t[0]:.3e} to {t[-1]:.3e} s does not hold "
                           f"the window {start:.3e} to {stop:.3e} s")
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    high = level + hysteresis

    # mark the samples past either threshold and keep each low-to-high change
    state = np.where(v >= high, 1, np.where(v <= level - hysteresis, -1, 0))
    marked = np.flatnonzero(state)
    if marked.size < 2:
        return np.zeros(0)
    rising = marked[1:][(state[marked[1:]] == 1) & (state[marked[:-1]] == -1)]

    # interpolate the crossing of the upper threshold
    fraction = (high - v[rising - 1]) / (v[rising] - v[rising - 1])
    return t[rising - 1] + fraction * (t[rising] - t[rising - 1])


class ClockMismatchError(MeasureError):
    pass


def _rate(times):
    return (times.size - 1) / (times[-1] - times[0]) if times.size >= 2 else 0.0


def clock_against_ring(waves, vdd, start, stop, clock="v(ck)", ring=("v(xring.a)", "v(xring.ab)"),
                       tolerance=1):
    """Cycles of the clock and of the ring's differential node pair over one window.

    waves is a wrdata table (read_table). Returns the two counts and rates in Hz,
    and raises when a trace is missing or the counts differ by more than
    tolerance cycles, as when the duty buffers hold the clock at a fraction of
    the ring's rate.
    """
    missing = [name for name in (clock, *ring) if name not in waves]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the record, so the clock can't be "
                           f"checked against the ring")
    band = CYCLE_HYSTERESIS * vdd
    clock_edges = cycle_times(waves["time"], waves[clock], 0.5 * vdd, band, start, stop)
    positive, negative = (np.asarray(waves[name], float) for name in ring)
    if positive.shape != negative.shape:
        raise MeasureError(f"{ring[0]} and {ring[1]} shapes differ: {positive.shape} and {negative.shape}")
    differential = positive - negative
    ring_edges = cycle_times(waves["time"], differential, 0.0, band, start, stop)
    found = {"clock_cycles": int(clock_edges.size), "ring_cycles": int(ring_edges.size),
             "clock_hz": _rate(clock_edges), "ring_hz": _rate(ring_edges)}
    if abs(found["clock_cycles"] - found["ring_cycles"]) > tolerance:
        raise ClockMismatchError(f"{clock} runs {found['clock_cycles']} cycles at {found['clock_hz'] / 1e6:.1f} MHz "
                           f"and the ring {found['ring_cycles']} at {found['ring_hz'] / 1e6:.1f} MHz on "
                           f"{ring[0]} - {ring[1]} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                           f"more than {tolerance} apart")
    return found
