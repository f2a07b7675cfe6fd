"""Drawn ring bench: eight bands of the ring alone at both ends of the control range."""

import sys

from . import bandplan, measure, oscillator, spice
from .bench import Setup, with_schematics
from .osc import band_curves

# The ring is this configuration's one cell, so the V-I, the bias and the divider
# that loads ck and ckb come from their schematics.
AROUND = ("bias", "vi", "div2")

# Start the top band once from each rail of the duty trim's averages, because at
# ss and 125 C the extracted duty buffers held ck at a third of the ring's rate
# (band 7 at 0.89 V, ring 1017.6 MHz, ck 339.2 MHz). The sweep checks ck against
# the ring, so such a state fails the bench.
RAIL_BAND = 7
RAIL_STARTS = {"ckavg_low": (0.0, 1.0), "ckavg_high": (1.0, 0.0)}


def control_points(vdd):
    """Both ends of the control range, which give each band's span."""
    return [0.25, round(vdd - 0.25, 5)]


def rail_starts(setup, volts):
    """Ring and ck of the top band started from each rail of the averages; True when all follow the ring."""
    good = True
    for name, averages in RAIL_STARTS.items():
        ckavg, ckbavg = (share * setup.vdd for share in averages)
        print(f"ringosc: band {RAIL_BAND} at {volts:.5f} V from ckavg = {ckavg:.3f} V and "
              f"ckbavg = {ckbavg:.3f} V", flush=True)
        try:
            (freq,), _ = oscillator.sweep(setup, [(RAIL_BAND, volts)], name, averages=averages,
                                          report_clocks=True)
        except (measure.MeasureError, spice.SpiceError) as exc:
            print(f"ringosc: {name}: {exc}", flush=True)
            good = False
            continue
        print(f"ringosc: {name}: ck settles at {freq / 1e6:.1f} MHz", flush=True)
    return good


def main():
    setup = Setup("ringosc")
    added = with_schematics(setup, AROUND)
    volts = control_points(setup.vdd)
    print(f"ringosc: corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, in {setup.dir}", flush=True)
    print(f"ringosc: ring from {setup.netlist.name}, schematics of {', '.join(added) or 'none'} added", flush=True)

    # Run the rail starts even when a point of the sweep has ck off the ring,
    # so that the run shows both. Such a sweep gives no coverage, because its
    # frequencies are read on ck.
    try:
        curves = band_curves(setup, volts)
    except oscillator.ClockError as exc:
        print(f"ringosc: {exc}", flush=True)
        curves = None

    # coverage of the bands that tune
    if curves is not None:
        good = {b: c for b, c in curves.items() if bandplan.tunes(*c)}
        spans = bandplan.ranges(curves)
        print(f"bands = {len(good)}")
        print(f"coverage_pct = {bandplan.coverage_pct([spans[b] for b in good], 800e6, 1000e6):.2f}")

    # duty trim started from its rails
    followed = rail_starts(setup, volts[-1])
    if not followed:
        print("ringosc: ck does not follow the ring from a rail start of the duty trim", flush=True)
    if curves is None:
        print("ringosc: no coverage, because ck does not follow the ring in the sweep", flush=True)
    return 0 if followed and curves is not None else 1


if __name__ == "__main__":
    sys.exit(main())
