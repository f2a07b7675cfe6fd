"""Loop phase-noise budget."""

import math

import numpy as np

from . import linear

F_LOW = 10e3
F_HIGH = 25e6


class BudgetError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BudgetError(f"{name} is empty or not finite")
    return values


# Impulse sensitivity

def kick_shifts(ref_edges, kicked_edges, kicks, period, settle_cycles=2):
    """Edge shift that each kick leaves behind, in seconds (positive when edges come later).

    Edges of the kicked ring are paired with the unkicked reference edge by edge.
    Each kick is judged on two windows of the kicked ring's edges, as long as
    the shortest gap between kicks: the one just before it and the one after
    it, less its first settle_cycles.
    A steady drift between the copies, taken as the median slope inside the
    windows, is removed first, because a small supply difference between them
    would otherwise add to every shift.
    """
    ref = _finite("reference edges", ref_edges)
    kicked = _finite("kicked edges", kicked_edges)
    kicks = _finite("kick times", kicks)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise BudgetError("need two or more kick times in increasing order")
    span = float(np.min(np.diff(kicks)))

    # pair edges from the first window on, since the copies start up apart
    ref = ref[ref > kicks[0] - span]
    if ref.size < 4 or kicked.size < 4:
        raise BudgetError(f"too few edges to pair ({ref.size} and {kicked.size})")
    first = int(np.argmin(np.abs(kicked - ref[0])))
    count = min(ref.size, kicked.size - first)
    offsets = kicked[first:first + count] - ref[:count]
    if count < 4 or np.max(np.abs(offsets - offsets[0])) > period / 4:
        raise BudgetError("edges of the two rings wander by more than a quarter period, so they do not pair")

    # Place the windows on the kicked ring's own edges, because the reference
    # ring may run up to half a cycle ahead of it.
    times = kicked[first:first + count]

    # find the windows before and after each kick
    windows = []
    for kick in kicks:
        for start, stop in ((kick - span + settle_cycles * period, kick), (kick + settle_cycles * period, kick + span)):
            inside = np.flatnonzero((times > start) & (times < stop))
            if inside.size < 2:
                raise BudgetError(f"fewer than two settled edges in a window of the kick at {kick:.4e} s")
            windows.append(inside)

    # remove the steady drift, then compare levels
    rate = float(np.median(np.concatenate([np.diff(offsets[w]) / np.diff(times[w]) for w in windows])))
    flat = offsets - rate * times
    levels = np.array([np.mean(flat[w]) for w in windows]).reshape(-1, 2)
    spreads = np.array([np.ptp(flat[w]) for w in windows[1::2]])
    return levels[:, 1] - levels[:, 0], spreads


def fine_crossings(time, value, level=0.0):
    """Rising crossings of level, from a cubic through the four samples around each one.

    Linear interpolation errs by tens of femtoseconds at 200 steps a cycle, and
    differently in a copy whose edges sit elsewhere on the time grid.
    """
    time = _finite("time", time)
    value = _finite("values", value) - level
    if time.shape != value.shape:
        raise BudgetError("time and values differ in length")
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    index = index[(index >= 1) & (index + 2 < value.size)]
    found = []
    for k in index:
        t, v = time[k - 1:k + 3], value[k - 1:k + 3]
        scale = t[2] - t[1]
        coefficients = np.polyfit((t - t[1]) / scale, v, 3)
        left, right = 0.0, 1.0
        for _ in range(50):
            middle = (left + right) / 2
            if np.polyval(coefficients, middle) < 0:
                left = middle
            else:
                right = middle
        found.append(t[1] + scale * (left + right) / 2)
    return np.array(found)


def kick_phases(kicks, rising):
    """Phase of each kick in cycles after the rising crossing before it.

    The cycle is the one that ends at that crossing, so a kick that moves the
    next crossing does not move its own phase.
    """
    kicks = _finite("kick times", kicks)
    rising = _finite("rising crossings", rising)
    index = np.searchsorted(rising, kicks) - 1
    if np.any(index < 1) or np.any(index >= rising.size):
        raise BudgetError("a kick lies outside the recorded cycles")
    return (kicks - rising[index]) / (rising[index] - rising[index - 1])


def isf(phases, shifts, period, charge):
    """Sensitivity of phase to injected charge, in rad/C, sorted by phase.

    A kick that makes later edges come earlier advances the phase, which counts
    as positive.
    """
    phases = _finite("kick phases", phases)
    shifts = _finite("kick shifts", shifts)
    if phases.shape != shifts.shape:
        raise BudgetError("phases and shifts differ in length")
    if not period > 0 or charge == 0:
        raise BudgetError("period must be positive and charge non-zero")
    order = np.argsort(phases)
    return phases[order], -2 * math.pi * shifts[order] / (period * charge)


def periodic_interp(phases, values, at):
    """Linear interpolation of a periodic function of phase in cycles."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped = np.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    extended = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.mod(at, 1.0), wrapped, extended)


# Device noise

def fit_white_flicker(freqs, density):
    """White level A and flicker coefficient B of a density A + B/f, by relative least squares."""
    freqs = _finite("frequencies", freqs)
    density = _finite("noise density", density)
    if freqs.shape != density.shape or freqs.size < 3:
        raise BudgetError("need three or more matching frequency and density points")
    if np.any(freqs <= 0):
        raise BudgetError("frequencies must be positive")
    scale = np.abs(density) + np.max(np.abs(density)) * 1e-12
    matrix = np.column_stack((np.ones_like(freqs), 1 / freqs)) / scale[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, density / scale, rcond=None)
    return float(white), float(flicker)


def ring_frequency_noise(isf_phases, isf_values, noise_phases, white, flicker, cells=3):
    """White level and flicker coefficient of the ring's angular frequency noise.

    white and flicker hold, per noise phase, the densities of the current into
    the kicked node, into its complement and into both together (columns 0, 1, 2),
    as A in A^2/Hz and B in A^2 of A + B/f. The complement's sensitivity is the
    kicked node's half a cycle later. White noise adds per cell as the cycle mean
    of the quadratic form; flicker is taken as one source per cell with a
    modulation of the sign of the cross term, whose cycle mean sets the gain.
    Returns (S_w, S_f) with S_omega(f) = S_w + S_f / f in (rad/s)^2/Hz.
    """
    white = np.atleast_2d(_finite("white densities", white))
    flicker = np.atleast_2d(_finite("flicker densities", flicker))
    noise_phases = _finite("noise phases", noise_phases)
    if white.shape != (noise_phases.size, 3) or flicker.shape != white.shape:
        raise BudgetError("noise densities need three columns, one row per phase")
    g_node = periodic_interp(isf_phases, isf_values, noise_phases)
    g_comp = periodic_interp(isf_phases, isf_values, noise_phases + 0.5)

    # add white noise as a quadratic form per phase
    cross = (white[:, 2] - white[:, 0] - white[:, 1]) / 2
    form = g_node ** 2 * white[:, 0] + g_comp ** 2 * white[:, 1] + 2 * g_node * g_comp * cross
    s_white = cells * float(np.mean(form))

    # add flicker as one modulated amplitude per cell
    cross = (flicker[:, 2] - flicker[:, 0] - flicker[:, 1]) / 2
    amplitude = (g_node * np.sqrt(np.clip(flicker[:, 0], 0, None))
                 + np.sign(cross) * g_comp * np.sqrt(np.clip(flicker[:, 1], 0, None)))
    s_flicker = cells * float(np.mean(amplitude)) ** 2
    return s_white, s_flicker


def ring_flicker(isf_phases, isf_values, noise_phases, flicker, cells=3):
    """Flicker coefficients of the ring's angular frequency noise, three ways, in (rad/s)^2.

    flicker holds the B of each phase as in ring_frequency_noise. "signed" is
    that function's form, one source per cell whose two sides move together with
    the sign of the cross term. "independent" takes the current into each node as
    a source of its own and adds the two in power. "estimate" splits each side by
    the correlation that the cross term shows: the correlated part moves both
    sides as in "signed", and the rest is added in power as in "independent".
    """
    flicker = np.atleast_2d(_finite("flicker densities", flicker))
    noise_phases = _finite("noise phases", noise_phases)
    if flicker.shape != (noise_phases.size, 3):
        raise BudgetError("noise densities need three columns, one row per phase")
    g_node = periodic_interp(isf_phases, isf_values, noise_phases)
    g_comp = periodic_interp(isf_phases, isf_values, noise_phases + 0.5)
    node = np.sqrt(np.clip(flicker[:, 0], 0, None))
    comp = np.sqrt(np.clip(flicker[:, 1], 0, None))
    cross = (flicker[:, 2] - flicker[:, 0] - flicker[:, 1]) / 2
    product = node * comp
    rho = np.divide(cross, product, out=np.zeros_like(cross), where=product > 0)
    rho = np.clip(rho, -1.0, 1.0)

    # move both sides together, or each on its own
    together = g_node * node + np.sign(cross) * g_comp * comp
    signed = cells * float(np.mean(together)) ** 2
    independent = cells * (float(np.mean(g_node * node)) ** 2 + float(np.mean(g_comp * comp)) ** 2)

    # split each side by its correlation
    common = np.sqrt(np.abs(rho)) * (g_node * node + np.sign(rho) * g_comp * comp)
    rest = np.sqrt(1 - np.abs(rho))
    estimate = cells * (float(np.mean(common)) ** 2 + float(np.mean(rest * g_node * node)) ** 2
                        + float(np.mean(rest * g_comp * comp)) ** 2)
    return {"signed": signed, "independent": independent, "estimate": estimate}


# Source spectra as output timing noise, one-sided, in s^2/Hz

def from_angular(freqs, s_omega, f_carrier):
    """Timing noise of an oscillator from its angular frequency noise."""
    freqs = np.asarray(freqs, dtype=float)
    return np.asarray(s_omega) / ((2 * math.pi * freqs) ** 2 * (2 * math.pi * f_carrier) ** 2)


def from_control(freqs, s_volts, kvco, f_carrier):
    """Timing noise of an oscillator from noise on its control input."""
    freqs = np.asarray(freqs, dtype=float)
    return kvco ** 2 * np.asarray(s_volts) / (freqs ** 2 * (2 * math.pi * f_carrier) ** 2)


def from_frequency(freqs, s_hz, f_carrier):
    """Timing noise of an oscillator from its frequency noise in Hz^2/Hz."""
    freqs = np.asarray(freqs, dtype=float)
    return np.asarray(s_hz) / (freqs ** 2 * (2 * math.pi * f_carrier) ** 2)


def from_pump(freqs, white, flicker, duty, icp, f_ref):
    """Reference-referred timing noise of a pump whose noise reaches the filter for a share duty.

    Gating white noise by duty scales its density by duty, while flicker, slow
    against the reference, is scaled by duty squared.
    """
    if not 0 < duty <= 1:
        raise BudgetError(f"pump duty must lie in (0, 1], got {duty}")
    freqs = np.asarray(freqs, dtype=float)
    return (duty * white + duty ** 2 * flicker / freqs) / (icp * f_ref) ** 2


def from_edges(sigma, f_ref):
    """White timing noise of an edge with rms jitter sigma, sampled once a reference cycle."""
    return 2 * sigma ** 2 / f_ref


# Loop transfer and integration

def transfers(freqs, p):
    """Reference and oscillator transfers |G/(1+G)|^2 and |1/(1+G)|^2."""
    gain = linear.open_loop(freqs, p)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


def integrate(freqs, density, low=F_LOW, high=F_HIGH):
    """rms of a one-sided density between low and high, trapezoid on log-spaced points."""
    freqs = _finite("frequencies", freqs)
    density = _finite("density", density)
    if freqs.shape != density.shape or np.any(np.diff(freqs) <= 0):
        raise BudgetError("frequencies must increase and match the density")
    if np.any(density < 0):
        raise BudgetError("density must not be negative")
    if low < freqs[0] * (1 - 1e-9) or high > freqs[-1] * (1 + 1e-9):
        raise BudgetError(f"band {low:g} to {high:g} Hz is outside the data")
    grid = np.geomspace(low, high, 4001)
    values = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(density, 1e-300))))
    return math.sqrt(float(np.trapezoid(values, grid)))


def single_sideband_dbc(density, f_carrier):
    """L(f) in dBc/Hz of a carrier from its one-sided timing noise."""
    phase = np.asarray(density) * (2 * math.pi * f_carrier) ** 2
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))


def combine(freqs, sources, p):
    """Output timing noise of each source through its own path of the loop.

    sources maps a name to (path, density), where path is "reference" for
    sources at the phase detector input, "oscillator" for those at the ring and
    "output" for those after the loop, which reach the output unfiltered.
    """
    ref_gain, osc_gain = transfers(freqs, p)
    gains = {"reference": ref_gain, "oscillator": osc_gain, "output": np.ones_like(ref_gain)}
    result = {}
    for name, (path, density) in sources.items():
        if path not in gains:
            raise BudgetError(f"{name}: unknown path {path!r}")
        density = _finite(name, np.broadcast_to(density, np.shape(freqs)))
        result[name] = density * gains[path]
    return result
