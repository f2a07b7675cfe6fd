"""Linear phase model of the loop."""

import itertools
import math
import sys

import numpy as np

KEYS = ("icp", "r", "c1", "c2", "kvco", "n")
F_REF = 50e6


def nominal(gain=0.52, n=18, f_ref=F_REF):
    """Nominal loop, with Kvco taken from K/f at the lock frequency."""
    return {"icp": 18e-6, "r": 19e3, "c1": 50e-12, "c2": 2.0e-12,
            "kvco": gain * n * f_ref, "n": n}


def check(p):
    """Return the parameters as floats, or raise on a missing or invalid one."""
    missing = [key for key in KEYS if key not in p]
    if missing:
        raise KeyError(f"loop parameters missing: {', '.join(missing)}")
    values = {}
    for key in KEYS:
        try:
            value = float(p[key])
        except (TypeError, ValueError):
            raise ValueError(f"loop parameter {key} is not a number: {p[key]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"loop parameter {key} must be positive, got {p[key]!r}")
        values[key] = value
    return values


def _polynomials(p):
    """Open-loop gain as numerator and denominator in s, highest power first."""
    q = check(p)
    gain = q["icp"] * q["kvco"] / q["n"]
    numerator = np.array([gain * q["r"] * q["c1"], gain])
    denominator = np.array([q["r"] * q["c1"] * q["c2"], q["c1"] + q["c2"], 0.0, 0.0])
    return numerator, denominator


def open_loop(f, p):
    """Open-loop gain at frequencies f in Hz (f > 0)."""
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ValueError("open-loop gain needs frequencies above zero")
    numerator, denominator = _polynomials(p)
    s = 2j * np.pi * f
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def closed_loop(f, p):
    """Reference phase to output phase over N, at frequencies f in Hz (f >= 0)."""
    f = np.asarray(f, dtype=float)
    if np.any(f < 0):
        raise ValueError("closed-loop gain needs frequencies of zero or more")
    numerator, denominator = _polynomials(p)
    s = 2j * np.pi * f
    forward = np.polyval(numerator, s)
    return forward / (forward + np.polyval(denominator, s))


# Search helpers

def first_crossing(func, level, low, high, points=4000):
    """Lowest frequency in [low, high] where func falls through level."""
    grid = np.geomspace(low, high, points)
    values = func(grid) - level
    below = np.nonzero(values < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"no fall through {level} between {low:g} and {high:g} Hz")
    index = below[0]
    left, right = grid[index - 1], grid[index]
    for _ in range(100):
        middle = math.sqrt(left * right)
        if func(np.array([middle]))[0] - level >= 0:
            left = middle
        else:
            right = middle
    return math.sqrt(left * right)


def largest(func, low, high, points=4000):
    """Frequency and value of the largest func in [low, high], refined by golden section."""
    grid = np.geomspace(low, high, points)
    values = func(grid)
    if not np.all(np.isfinite(values)):
        raise ValueError("function is not finite on the search grid")
    index = int(np.argmax(values))
    left = math.log(grid[max(index - 1, 0)])
    right = math.log(grid[min(index + 1, points - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    value = lambda x: func(np.array([math.exp(x)]))[0]
    for _ in range(80):
        a = right - ratio * (right - left)
        b = left + ratio * (right - left)
        if value(a) >= value(b):
            right = b
        else:
            left = a
    best = math.exp((left + right) / 2)
    return best, max(value(math.log(best)), values[index])


def settling_time(times, values, level):
    """Time after which |values| stays below level, interpolated between samples."""
    times = np.asarray(times, dtype=float)
    values = np.abs(np.asarray(values, dtype=float))
    if times.shape != values.shape or len(times) < 2:
        raise ValueError("times and values must be equal arrays of two or more samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("values are not finite")
    if level <= 0:
        raise ValueError("settling level must be positive")
    above = np.nonzero(values >= level)[0]
    if len(above) == 0:
        return float(times[0])
    last = above[-1]
    if last == len(times) - 1:
        raise ValueError("waveform is still above the level at its end")
    v0, v1 = values[last], values[last + 1]
    t0, t1 = times[last], times[last + 1]
    return float(t0 + (t1 - t0) * (v0 - level) / (v0 - v1))


# Figures

def figures(p):
    """Bandwidth, peaking, crossover and phase margin of the loop."""
    check(p)
    magnitude = lambda f: np.abs(closed_loop(f, p))
    gain = lambda f: np.abs(open_loop(f, p))
    bandwidth = first_crossing(magnitude, 1 / math.sqrt(2), 1e3, 1e10)
    _, peak = largest(lambda f: 20 * np.log10(magnitude(f)), 1e3, bandwidth)
    crossover = first_crossing(gain, 1.0, 1e3, 1e10)
    margin = 180 + math.degrees(float(np.angle(open_loop(crossover, p))))
    return {"bandwidth_mhz": bandwidth / 1e6, "peaking_db": float(max(peak, 0.0)),
            "phase_margin_deg": margin, "crossover_mhz": crossover / 1e6}


# Step response

def _state_matrix(p):
    """Continuous model in states (C1 voltage, vctrl, phase error in ref cycles)."""
    q = check(p)
    r, c1, c2 = q["r"], q["c1"], q["c2"]
    return np.array([
        [-1 / (r * c1), 1 / (r * c1), 0.0],
        [1 / (r * c2), -1 / (r * c2), q["icp"] / c2],
        [0.0, -q["kvco"] / q["n"], 0.0],
    ])


def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 25):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_error(p, times, step_s=100e-12):
    """Phase error in seconds after a reference phase step of step_s at t = 0."""
    times = np.asarray(times, dtype=float)
    if np.any(times < 0):
        raise ValueError("times must not be negative")
    matrix = _state_matrix(p)
    start = np.array([0.0, 0.0, step_s])
    return np.array([(_expm(matrix * t) @ start)[2] for t in times.ravel()]).reshape(times.shape)


def step_settling(p, step_s=100e-12, levels=(5e-12, 2e-12)):
    """Times after which the error of a reference phase step stays below each level.

    The error is the exact response of the continuous model (matrix exponential
    of its state equations, the same as inverse Laplace of the error transfer).
    """
    if not levels or any(level <= 0 for level in levels):
        raise ValueError("settling levels must be positive")
    matrix = _state_matrix(p)
    rates = np.linalg.eigvals(matrix)
    if np.any(rates.real >= 0):
        raise ValueError("loop is not stable")
    slowest = float(np.min(-rates.real))
    floor = min(levels)
    horizon = math.log(1e3 * abs(step_s) / floor) / slowest
    points = 4000
    dt = horizon / points
    transition = _expm(matrix * dt)
    state = np.array([0.0, 0.0, step_s])
    error = np.empty(points + 1)
    for k in range(points + 1):
        error[k] = state[2]
        state = transition @ state
    times = np.arange(points + 1) * dt
    if np.max(np.abs(error[-points // 10:])) >= floor / 10:
        raise ValueError("step response has not settled within the horizon")
    settled = []
    for level in levels:
        coarse = settling_time(times, error, level)
        if coarse <= 0:
            settled.append(0.0)
            continue
        left, right = max(coarse - 2 * dt, 0.0), coarse + 2 * dt
        for _ in range(60):
            middle = (left + right) / 2
            if abs(step_error(p, middle, step_s)) >= level:
                left = middle
            else:
                right = middle
        settled.append((left + right) / 2)
    return tuple(settled)


def model_error(p, times, errors, step_s=100e-12):
    """Largest difference between a simulated step error and the model, as a share of the step."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise ValueError("times and errors must be equal, non-empty arrays")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors are not finite")
    if step_s == 0:
        raise ValueError("step must not be zero")
    return float(np.max(np.abs(errors - step_error(p, times, step_s))) / abs(step_s))


# Spread

def spread(p, gains=(0.46, 0.52, 0.58), f_ref=F_REF, tolerance=0.10, extra_c2=1e-12,
           tracking=False, report=None):
    """Figures over K/f, Icp·R, R, C1, C2 and extra vctrl load, on a three-level grid.

    With tracking set, R stays nominal and C1 and C2 move together.
    """
    q = check(p)
    factors = (1 - tolerance, 1.0, 1 + tolerance)
    fixed = (1.0,)
    rows = []
    grid = list(itertools.product(gains, factors, fixed if tracking else factors, factors,
                                  fixed if tracking else factors,
                                  (0.0, extra_c2 / 2, extra_c2)))
    for count, (gain, icp_r, r, c1, c2, extra) in enumerate(grid, 1):
        c2 = c1 if tracking else c2
        case = {"icp": q["icp"] * icp_r / r, "r": q["r"] * r, "c1": q["c1"] * c1,
                "c2": q["c2"] * c2 + extra, "kvco": gain * q["n"] * f_ref, "n": q["n"]}
        row = figures(case)
        row["settle_5ps_us"], row["settle_2ps_us"] = (t * 1e6 for t in step_settling(case))
        rows.append(row)
        if report and count % 100 == 0:
            report(f"spread {count} of {len(grid)}")
    return rows


def main():
    progress = lambda text: print(f"# {text}", file=sys.stderr, flush=True)
    p = nominal()

    progress("nominal loop")
    for name, value in figures(p).items():
        print(f"{name} = {value:.4g}")
    settle_5, settle_2 = step_settling(p)
    print(f"settle_5ps_us = {settle_5 * 1e6:.4g}")
    print(f"settle_2ps_us = {settle_2 * 1e6:.4g}")
    for t in (0.2e-6, 0.5e-6, 1.1e-6, 1.8e-6):
        print(f"step_error_{t * 1e9:.0f}ns_ps = {step_error(p, t) * 1e12:.4g}")

    # Print each spread as it ends
    for label, tracking in (("independent", False), ("tracking", True)):
        progress(f"spread over gain, Icp*R, R, C1, C2 and vctrl load ({label})")
        rows = spread(p, tracking=tracking, report=progress)
        for key in rows[0]:
            values = [row[key] for row in rows]
            print(f"{label}_{key}_min = {min(values):.4g}")
            print(f"{label}_{key}_max = {max(values):.4g}")
        progress(f"{len(rows)} {label} cases done")


if __name__ == "__main__":
    main()
