"""Band 7's window top with the ring on a lowered rail."""

import sys

from . import blockbench, measure, oscillator, osc, spice
from .bench import ROOT, Setup

CHAIN = ROOT / "benches" / "low_rail.sp"
TEMPS = (-40.0, 125.0)
RAILS = (("full", 0.0), ("low", 0.05))
TOP_BAND = 7
TOP_HZ = 1000e6
MARGIN_PCT = 4.0


def margin_pct(frequency, target=TOP_HZ):
    """Room of frequency above target, in percent."""
    if not frequency > 0:
        raise measure.MeasureError(f"band {TOP_BAND} reads {frequency:g} Hz at its window top")
    return 100.0 * (frequency / target - 1.0)


def temp_label(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def judge(frequencies, limit=MARGIN_PCT):
    """Figures and failures from band 7's window-top frequency keyed by (rail, temperature).

    Each rail gives its worst margin over the temperatures, as
    band7_top_margin_pct for the lowered rail and band7_top_margin_full_pct for
    the full one, and any margin below limit fails.
    """
    figures, failures = {}, []
    for rail, _ in RAILS:
        temps = sorted(temp for name, temp in frequencies if name == rail)
        if temps != sorted(TEMPS):
            raise measure.MeasureError(f"rail {rail} has runs at {temps}, expected {list(TEMPS)}")
        margins = {}
        for temp in temps:
            margins[temp] = margin_pct(frequencies[(rail, temp)])
            figures[f"band7_top_mhz_{rail}_{temp_label(temp)}"] = frequencies[(rail, temp)] / 1e6
            figures[f"band7_top_margin_{rail}_{temp_label(temp)}_pct"] = margins[temp]
            if margins[temp] < limit:
                failures.append(f"band {TOP_BAND} at the {rail} rail and {temp:g} C is {margins[temp]:.2f} % "
                                f"above {TOP_HZ / 1e6:g} MHz, under {limit:g} %")
        key = "band7_top_margin_pct" if rail == "low" else f"band7_top_margin_{rail}_pct"
        figures[key] = min(margins.values())
    return figures, failures


def main():
    setup = Setup("low_rail")
    chain = CHAIN.read_text()
    volts = round(osc.WINDOW[-1] * setup.vdd, 5)
    print(f"low_rail: corner {setup.corner}, {setup.vdd} V, band {TOP_BAND} at {volts} V, in {setup.dir}",
          flush=True)

    # one settled point for each rail and temperature end
    frequencies = {}
    try:
        for temp in TEMPS:
            header = setup.header_at(temp)
            for rail, drop in RAILS:
                print(f"low_rail: {temp:g} C, ring rail {1e3 * drop:.0f} mV below vdd ({rail})", flush=True)
                (frequency,), _ = oscillator.sweep(setup, [(TOP_BAND, volts)], f"{rail}_{temp_label(temp)}",
                                                   header, chain=chain, fields={"ring_drop": f"{drop:.5f}"})
                frequencies[(rail, temp)] = frequency
        figures, failures = judge(frequencies)
    except (measure.MeasureError, spice.SpiceError, OSError) as error:
        print(f"low_rail: FAIL: {error}", flush=True)
        return 1

    return blockbench.report("low_rail", setup.corner, figures, failures, ".4f")


if __name__ == "__main__":
    sys.exit(main())
