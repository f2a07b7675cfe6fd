"""Oscillator runs: the V-I and ring with the loads they see in the loop."""

import numpy as np

from . import measure, spice

CHAIN = """\
* bias and oscillator
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xvi vctrl ib_vi iin vdd 0 vi
xring iin ib_ring band2 band1 band0 ck ckb vdd 0 ring

* clock loads as in the loop
xdiv2 ck ckb rstb i ib q qb ti tib tq tqb vdd 0 div2
xmon ti tib tq tqb 0 0 vdd 0 0 0 0 0 cmp ib_mon vdd 0 monitor
Cw_i i 0 5f
Cw_ib ib 0 5f
Cw_q q 0 5f
Cw_qb qb 0 5f
Cw_ti ti 0 25f
Cw_iin iin 0 10f
Rcp_bias ib_cp vdd 10k
Rcmp_bias ib_cmp vdd 10k

* supplies and controls
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vcontrol vcontrol 0 PWL({control})
Rcontrol vcontrol vctrl 1k
Vband2 band2 0 PWL({band2})
Vband1 band1 0 PWL({band1})
Vband0 band0 0 PWL({band0})
Vrstb rstb 0 {vdd}
"""

# The ring's bias lines settle with about 8 ns time constants after a step.
FIRST_NS = 50.0
HOLD_NS = 45.0
MEASURE_NS = 8.0
EDGE_NS = 0.1


def schedule(points):
    """Start and end of each point's hold, in seconds."""
    starts, stops, start = [], [], 0.0
    for index in range(len(points)):
        hold = FIRST_NS if index == 0 else HOLD_NS
        starts.append(start)
        stops.append(start + hold * 1e-9)
        start += hold * 1e-9
    return starts, stops


def staircase(levels, starts):
    """PWL text that holds each level from its start, with short ramps between."""
    words = [f"0 {levels[0]:.5f}"]
    for level, start in zip(levels[1:], starts[1:]):
        words.append(f"{start * 1e9:.4f}n {words[-1].split()[1]}")
        words.append(f"{start * 1e9 + EDGE_NS:.4f}n {level:.5f}")
    return " ".join(words)


def deck(setup, points, prefix, header=None):
    """One transient that steps through the (band, vctrl) points and writes ck."""
    starts, stops = schedule(points)
    values = {"control": staircase([v for _, v in points], starts), "vdd": setup.vdd}
    for bit in range(3):
        levels = [setup.vdd if (band >> bit) & 1 else 0.0 for band, _ in points]
        values[f"band{bit}"] = staircase(levels, starts)
    lines = ["* oscillator sweep", setup.includes(header), CHAIN.format(**values),
             ".option method=trap", ".save v(ck)", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 20p {stops[-1] * 1e9:.3f}n 0 20p", f"wrdata {prefix}.txt v(ck)",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequency(time, ck, vdd, start, stop):
    """Mean frequency of ck between start and stop, or 0 when it doesn't oscillate."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"too few samples between {start:.3e} and {stop:.3e} s")
    swing = ck[inside].max() - ck[inside].min()
    rising = measure.edges(time[inside], ck[inside], vdd / 2, "rise")
    if swing < 0.8 * vdd or len(rising) < 3:
        return 0.0
    return (len(rising) - 1) / (rising[-1] - rising[0])


def sweep(setup, points, name, header=None):
    """Frequencies in Hz of the (band, vctrl) points, in order."""
    log = spice.run(deck(setup, points, name, header), setup.dir, name)
    table = measure.read_table(setup.dir / f"{name}.txt")
    _, stops = schedule(points)
    result = []
    for stop in stops:
        result.append(frequency(table["time"], table["v(ck)"], setup.vdd, stop - MEASURE_NS * 1e-9, stop))
    return result, log
