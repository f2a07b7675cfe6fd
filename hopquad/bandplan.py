"""Figures of the band plan from swept tuning curves."""

import numpy as np


class BandPlanError(ValueError):
    pass


def _check(curves):
    if not curves:
        raise BandPlanError("no bands")
    for band, (volts, freqs) in curves.items():
        volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
        if len(volts) != len(freqs) or len(volts) < 2:
            raise BandPlanError(f"band {band}: need matching control and frequency points")
        if np.any(np.diff(volts) <= 0):
            raise BandPlanError(f"band {band}: control points must rise")
        if not np.all(np.isfinite(freqs)):
            raise BandPlanError(f"band {band}: frequency is not a number")


def tunes(volts, freqs):
    """A band oscillates at every point and its frequency rises with control."""
    freqs = np.asarray(freqs, float)
    return bool(np.all(freqs > 0) and np.all(np.diff(freqs) > 0))


def ranges(curves):
    """(fmin, fmax) of each band over its whole control range."""
    _check(curves)
    return {band: (float(np.min(f)), float(np.max(f))) for band, (_, f) in curves.items()}


def coverage_pct(intervals, low, high):
    """Share of [low, high] inside the union of intervals, in percent."""
    if high <= low:
        raise BandPlanError("empty target range")
    spans = sorted((max(a, low), min(b, high)) for a, b in intervals if b > low and a < high)
    covered, end = 0.0, low
    for start, stop in spans:
        start = max(start, end)
        if stop > start:
            covered += stop - start
            end = stop
    return 100.0 * covered / (high - low)


def overlap_min_pct(curves):
    """Smallest overlap of neighbouring bands, as a share of the lower band's range."""
    spans = ranges(curves)
    bands = sorted(spans)
    if len(bands) < 2:
        raise BandPlanError("need two bands for an overlap")
    worst = None
    for lower, upper in zip(bands, bands[1:]):
        low_min, low_max = spans[lower]
        up_min, _ = spans[upper]
        share = 100.0 * (low_max - up_min) / (low_max - low_min)
        worst = share if worst is None else min(worst, share)
    return worst


def tuning_ratio_min(curves):
    spans = ranges(curves)
    return min(high / low for low, high in spans.values())


def gains(volts, freqs):
    """Segment gains (Hz/V) and K/f (1/V) between neighbouring points."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    slope = np.diff(freqs) / np.diff(volts)
    middle = 0.5 * (freqs[1:] + freqs[:-1])
    return slope, slope / middle


def kvco_variation_pct(window_curves):
    """Largest deviation of the segment gain from its band mean, in percent."""
    _check(window_curves)
    worst = 0.0
    for volts, freqs in window_curves.values():
        slope, _ = gains(volts, freqs)
        mean = slope.mean()
        if mean <= 0:
            raise BandPlanError("gain is not positive")
        worst = max(worst, float(np.max(np.abs(slope - mean)) / mean * 100.0))
    return worst


def kf_limits(window_curves):
    """Smallest and largest K/f over the window segments of every band."""
    _check(window_curves)
    values = np.concatenate([gains(v, f)[1] for v, f in window_curves.values()])
    return float(values.min()), float(values.max())


def window_margins_pct(window_curves, low, high):
    """Room of the top band's window above high and the bottom band's below low, in percent."""
    _check(window_curves)
    bands = sorted(window_curves)
    top = float(np.max(window_curves[bands[-1]][1]))
    bottom = float(np.min(window_curves[bands[0]][1]))
    if top <= 0 or bottom <= 0:
        raise BandPlanError("a window edge does not oscillate")
    return 100.0 * (top / high - 1.0), 100.0 * (1.0 - bottom / low)
