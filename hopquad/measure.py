"""Waveform measurements for the benches."""

import math
import re
from pathlib import Path

import numpy as np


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
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v)))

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
    or 'Total analysis time' when the former is missing.
    """
    points = _POINTS.findall(log)
    if not points:
        raise MeasureError("log has no 'Transient timepoints' line (run rusage all or .option acct)")
    cpu = _TRAN_TIME.findall(log) or _TOTAL_TIME.findall(log)
    if not cpu:
        raise MeasureError("log has no 'Transient analysis time' or 'Total analysis time' line")

    points = int(float(points[-1]))
    cpu_s = float(cpu[-1])
    if points <= 0 or cpu_s <= 0:
        raise MeasureError(f"no transient in the log ({points} points, {cpu_s} s)")
    return {"points": points, "cpu_s": cpu_s, "points_per_s": points / cpu_s}
