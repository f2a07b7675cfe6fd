"""Oscillator runs: the V-I and ring with the loads they see in the loop."""

import numpy as np

from . import measure, spice

CHAIN = """\
* bias and oscillator
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xvi vctrl ib_vi iin vdd 0 vi
xring iin ib_ring band2 band1 band0 0 ck ckb vdd 0 ring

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
Vcontrol vcontrol 0 {control}
Rcontrol vcontrol vctrl 1k
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}
Vrstb rstb 0 {vdd}
"""

# Each point is a transient of its own from its own operating point, so no bias
# line has to settle after a step. One ring node is held off balance while the
# operating point is found, which starts the ring at once instead of from
# rounding noise. Every node gets a 1 Tohm shunt, because the monitor's gate
# nodes float while its clock is held and the singular matrix then stopped the
# operating point at xbias.pb on two of forty points (ss, -40 C).
STEP_PS = 20.0
RUN_NS = 13.0
MEASURE_NS = 9.0


def controls(point, vdd):
    """Source levels of one (band, vctrl) point."""
    band, volts = point
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} is not a 3-bit code")
    levels = {"control": float(volts)}
    for bit in range(3):
        levels[f"band{bit}"] = vdd if (band >> bit) & 1 else 0.0
    return levels


# Start the bias core's operating point near its own state, because from a cold
# guess it fails now and then at xbias.pb (point 31 at tt and -40 C). A nodeset
# only seeds the first iteration, so the point it lands on is unchanged.
BIAS_GATE_DROP = 0.55


def deck(setup, points, prefix, header=None):
    """One ngspice run with a short transient for each (band, vctrl) point."""
    if not points:
        raise ValueError("no points to sweep")
    first = controls(points[0], setup.vdd)
    values = {name: f"{level:.5f}" for name, level in first.items()}
    values["vdd"] = setup.vdd
    lines = ["* oscillator sweep", setup.includes(header), CHAIN.format(**values),
             f".ic v(xring.a)={setup.vdd:.5f} v(xring.ab)={0.5 * setup.vdd:.5f}",
             f".nodeset v(xbias.pb)={setup.vdd - BIAS_GATE_DROP:.5f}",
             ".option method=trap", ".options klu rshunt=1e12", ".save v(ck)", ".control",
             "set wr_singlescale", "set wr_vecnames"]

    # step the sources, then run each point from its own operating point
    for index, point in enumerate(points):
        for name, level in controls(point, setup.vdd).items():
            lines.append(f"alter v{name} dc = {level:.5f}")
        lines.append(f"tran {STEP_PS:g}p {RUN_NS:g}n 0 {STEP_PS:g}p")
        lines.append(f"wrdata {prefix}_{index}.txt v(ck)")
        lines.append(f"echo point {index} band {point[0]} vctrl {point[1]:.5f} done")
    lines += ["rusage all", "quit", ".endc", ".end"]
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
    for index in range(len(points)):
        (setup.dir / f"{name}_{index}.txt").unlink(missing_ok=True)
    log = spice.run(deck(setup, points, name, header), setup.dir, name)
    stop = RUN_NS * 1e-9
    result = []
    for index in range(len(points)):
        table = measure.read_table(setup.dir / f"{name}_{index}.txt")
        result.append(frequency(table["time"], table["v(ck)"], setup.vdd, stop - MEASURE_NS * 1e-9, stop))
    return result, log
