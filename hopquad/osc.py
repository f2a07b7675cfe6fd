"""Oscillator bench: eight bands swept over the control range."""

import sys

from . import bandplan, oscillator
from .bench import Setup

WINDOW = (0.38, 0.50, 0.62)
DRIFT_TEMPS = (-40.0, 125.0)


def control_points(vdd):
    return [0.25] + [round(share * vdd, 5) for share in WINDOW] + [round(vdd - 0.25, 5)]


def band_curves(setup, volts):
    """Frequency of every band at each control voltage, printed a band a line."""
    points = [(band, v) for band in range(8) for v in volts]
    freqs, _ = oscillator.sweep(setup, points, "sweep")
    found = dict(zip(points, freqs))
    curves = {band: (volts, [found[(band, v)] for v in volts]) for band in range(8)}
    for band, (_, f) in curves.items():
        print(f"band {band}: " + " ".join(f"{x / 1e6:7.1f}" for x in f) + " MHz", flush=True)
    return curves


def main():
    setup = Setup("osc")
    volts = control_points(setup.vdd)
    print(f"osc: corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, in {setup.dir}", flush=True)

    curves = band_curves(setup, volts)

    # band plan figures over the whole control range
    good = {b: c for b, c in curves.items() if bandplan.tunes(*c)}
    print(f"bands = {len(good)}")
    spans = bandplan.ranges(curves)
    print(f"coverage_pct = {bandplan.coverage_pct([spans[b] for b in good], 800e6, 1000e6):.2f}")
    print(f"tuning_ratio_min = {bandplan.tuning_ratio_min(curves):.4f}")
    print(f"overlap_min_pct = {bandplan.overlap_min_pct(curves):.2f}")

    # gain inside the comparator window
    window = {b: (volts[1:-1], f[1:-1]) for b, (_, f) in curves.items()}
    if len(good) == 8:
        print(f"kvco_variation_pct = {bandplan.kvco_variation_pct(window):.2f}")
        low, high = bandplan.kf_limits(window)
        print(f"kf_min = {low:.4f}")
        print(f"kf_max = {high:.4f}")
        low, high = bandplan.kf_limits(curves)
        print(f"kf_full_min = {low:.4f}")
        print(f"kf_full_max = {high:.4f}")
        windows = [(f[0], f[-1]) for _, f in window.values()]
        print(f"window_coverage_pct = {bandplan.coverage_pct(windows, 800e6, 1000e6):.2f}")
        top, bottom = bandplan.window_margins_pct(window, 800e6, 1000e6)
        print(f"window_top_margin_pct = {top:.2f}")
        print(f"window_bottom_margin_pct = {bottom:.2f}")
    else:
        print("osc: no gain figures, because a band does not tune", flush=True)

    # drift over temperature at a fixed band, from this run and one at the other end
    middle = volts.index(round(0.5 * setup.vdd, 5))
    band = min(range(8), key=lambda b: abs(curves[b][1][middle] - 900e6))
    ends = {}
    for temp in DRIFT_TEMPS:
        if temp == setup.temp:
            ends[temp] = curves[band][1][1:-1]
        else:
            ends[temp], _ = oscillator.sweep(setup, [(band, v) for v in volts[1:-1]],
                                             f"drift{temp:g}", setup.header_at(temp))
    cold, hot = ends[DRIFT_TEMPS[0]], ends[DRIFT_TEMPS[1]]
    print(f"drift_band = {band}")
    for share, f_cold, f_hot in zip(WINDOW, cold, hot):
        if f_cold <= 0 or f_hot <= 0:
            print(f"osc: band {band} stops at {share} vdd at a temperature end", flush=True)
            return 1
        print(f"drift_{round(share * 100):03d}_pct = {100.0 * (f_hot - f_cold) / f_cold:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
