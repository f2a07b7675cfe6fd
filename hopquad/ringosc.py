"""Drawn ring bench: eight bands of the ring alone over the control range."""

import sys

from . import bandplan
from .bench import Setup, with_schematics
from .osc import band_curves

# The ring is this configuration's one cell, so the V-I, the bias and the divider
# that loads ck and ckb come from their schematics.
AROUND = ("bias", "vi", "div2")


def control_points(vdd):
    """Both ends of the control range and its middle, which show a band's span and that it tunes."""
    return [0.25, round(0.5 * vdd, 5), round(vdd - 0.25, 5)]


def main():
    setup = Setup("ringosc")
    added = with_schematics(setup, AROUND)
    volts = control_points(setup.vdd)
    print(f"ringosc: corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, in {setup.dir}", flush=True)
    print(f"ringosc: ring from {setup.netlist.name}, schematics of {', '.join(added) or 'none'} added", flush=True)

    curves = band_curves(setup, volts)

    # coverage of the bands that tune
    good = {b: c for b, c in curves.items() if bandplan.tunes(*c)}
    spans = bandplan.ranges(curves)
    print(f"bands = {len(good)}")
    print(f"coverage_pct = {bandplan.coverage_pct([spans[b] for b in good], 800e6, 1000e6):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
