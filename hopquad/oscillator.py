"""Oscillator runs: the V-I and ring with the loads they see in the loop."""

import numpy as np

from . import measure, retry, spice

CHAIN = """\
* bias and oscillator
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xvi vctrl ib_vi iin vdd 0 vi
xring iin ib_ring band2 band1 band0 0 ck ckb vdd 0 ring

* clock loads as in the loop
xdiv2 ck ckb rstb i ib q qb ti tib tq tqb vdd 0 div2
* The monitor hangs on div2's tap buffers, which keep it off the ring. Its XOR
* inputs (two 1 um NMOS and two 2 um PMOS gates at 0.13 um on each tap) stand in
* as 8 fF a tap: at tt and 125 C six points moved by at most 0.008 % against the
* whole monitor, and each point ran on about a quarter less CPU.
Cmon_ti ti 0 8f
Cmon_tib tib 0 8f
Cmon_tq tq 0 8f
Cmon_tqb tqb 0 8f
Rmon_bias ib_mon vdd 10k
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
# nodes floated while its clock was held and the singular matrix then stopped the
# operating point at xbias.pb on two of forty points (ss, -40 C). The monitor is
# now a load of capacitors here, and the shunts stay.
STEP_PS = 20.0

# Measure only the last 12 ns of each point. The operating point puts the bias
# lines where they settle, but the ring's first edges kick them through the tail
# and load devices by a few mV, and they recover on their MIMs. With the tuning
# diode at eight times its first current they recover within about 8 ns, and at
# ss and -40 C two points of forty still read their half windows 0.06 to 0.1 %
# apart at 20 ns. A point whose two half windows disagree runs once more at the
# long length.
RUN_NS = 20.0
LONG_RUN_NS = 40.0
MEASURE_NS = 12.0
SETTLED_TOLERANCE = 5e-4

# A point with fewer than four cycles in its window also runs at the long length,
# measured from the same 8 ns on, because the extracted ring at ss ran band 0 at
# 0.25 V with only three cycles in the last 12 ns.
SLOW_MEASURE_NS = LONG_RUN_NS - (RUN_NS - MEASURE_NS)

# ck is checked against the ring's own cycles on a - ab, because the duty
# buffers can hold ck at a third of the ring's rate (extracted ring, ss, 125 C).
RING_NODES = ("v(xring.a)", "v(xring.ab)")
SAVES = ("v(ck)",) + RING_NODES


TRANSIENT_START = "optran 1 1 1 100p 2n 0"


class UnsettledError(measure.MeasureError):
    pass


class ShortWindowError(measure.MeasureError):
    pass


class ClockError(measure.MeasureError):
    pass


def controls(point, vdd):
    """Source levels of one (band, vctrl) point."""
    band, volts = point
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} is not a 3-bit code")
    levels = {"control": float(volts)}
    for bit in range(3):
        levels[f"band{bit}"] = vdd if (band >> bit) & 1 else 0.0
    return levels


# solver options of a sweep, and the sets a point retries alone with
# At ss and -40 C a few points (bands 5 and 6 near 0.43 and 0.71 V) find no
# operating point, NaN at xbias.pb, with KLU and the shunts together, even from a
# cold start. Each converged with one of the two dropped, so a failed point runs
# again alone under each set in turn at every rung of the nodeset ladder.
BIAS_GATE_DROP = retry.BIAS_GATE_DROP
GATE_DROPS = retry.GATE_DROPS
OPTIONS = ".options klu rshunt=1e12"
FALLBACK_OPTIONS = (".options rshunt=1e12", ".options klu")
STARTS = retry.ladder((OPTIONS,) + FALLBACK_OPTIONS)
RETRIES = STARTS[1:]


def deck(setup, points, prefix, header=None, run_ns=RUN_NS, options=OPTIONS, gate_drop=BIAS_GATE_DROP,
         chain=CHAIN, fields=None, averages=(0.5, 0.5)):
    """One ngspice run with a transient of run_ns for each (band, vctrl) point.

    chain is the circuit text around the ring, with the source levels and any
    fields of its own as format fields. averages are the starting levels of the
    duty trim's ckavg and ckbavg, as shares of vdd.
    """
    if not points:
        raise ValueError("no points to sweep")
    first = controls(points[0], setup.vdd)
    values = {name: f"{level:.5f}" for name, level in first.items()}
    values["vdd"] = setup.vdd
    values.update(fields or {})
    # Hold the duty trim's averages, at mid supply unless a start from a rail is
    # wanted, because with the ring held the clocks sit at the rails and the
    # trim's loop then stops the operating point.
    ckavg, ckbavg = (share * setup.vdd for share in averages)
    lines = ["* oscillator sweep", setup.includes(header), chain.format(**values),
             f".ic v(xring.a)={setup.vdd:.5f} v(xring.ab)={0.5 * setup.vdd:.5f} "
             f"v(xring.ckavg)={ckavg:.5f} v(xring.ckbavg)={ckbavg:.5f}",
             f".nodeset v(xbias.pb)={setup.vdd - gate_drop:.5f}",
             ".option method=trap", options, ".save " + " ".join(SAVES), ".control",
             "set wr_singlescale", "set wr_vecnames"]

    # Cut ngspice's transient start to 2 ns in a start from a rail, because the
    # retry ladder rejects such a start anyway, and its default 10 us of an
    # oscillating ring ran over 30 CPU minutes at ss and -40 C.
    if tuple(averages) != (0.5, 0.5):
        lines.append(TRANSIENT_START)

    # step the sources, then run each point from its own operating point
    for index, point in enumerate(points):
        for name, level in controls(point, setup.vdd).items():
            lines.append(f"alter v{name} dc = {level:.5f}")
        lines.append(f"tran {STEP_PS:g}p {run_ns:g}n 0 {STEP_PS:g}p")
        lines.append(f"wrdata {prefix}_{index}.txt " + " ".join(SAVES))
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


def settled_frequency(time, ck, vdd, start, stop, tolerance=SETTLED_TOLERANCE):
    """Mean frequency of ck between start and stop, checked for settling.

    Returns (Hz, difference of the second half window's frequency from the
    first, as a share), or (0, 0) when ck does not swing over the window or
    its later half. The halves are split by cycles, so each holds the same
    count. Raises UnsettledError when they differ by more than tolerance.
    """
    time = np.asarray(time, dtype=float)
    ck = np.asarray(ck, dtype=float)
    if time.ndim != 1 or time.shape != ck.shape or time.size < 2:
        raise measure.MeasureError(f"time and ck shapes differ or are empty: {time.shape} and {ck.shape}")
    if stop <= start:
        raise measure.MeasureError(f"window {start:.3e} to {stop:.3e} s is empty")

    # the record must hold the whole window
    slack = 1e-6 * stop
    if time[0] > start + slack or time[-1] < stop - slack:
        raise measure.MeasureError(f"record from {time[0]:.3e} to {time[-1]:.3e} s does not hold "
                                   f"the window {start:.3e} to {stop:.3e} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"too few samples between {start:.3e} and {stop:.3e} s")

    # stopped, or dying out in the later half
    late = (time >= 0.5 * (start + stop)) & (time <= stop)
    for part in (inside, late):
        if ck[part].max() - ck[part].min() < 0.8 * vdd:
            return 0.0, 0.0

    # equal cycle counts in the two halves
    rising = measure.edges(time[inside], ck[inside], vdd / 2, "rise")
    cycles = len(rising) - 1
    half = cycles // 2
    if half < 2:
        raise ShortWindowError(f"{max(cycles, 0)} cycles of full swing in the window, "
                               f"need 4 to compare its halves")
    first = half / (rising[half] - rising[0])
    second = half / (rising[-1] - rising[-1 - half])
    difference = second / first - 1
    if abs(difference) > tolerance:
        raise UnsettledError(f"half windows read {first / 1e6:.3f} and {second / 1e6:.3f} MHz, "
                             f"{100 * difference:+.3f} % apart, more than {100 * tolerance:.2f} %")
    return cycles / (rising[-1] - rising[0]), difference


def read_points(setup, points, name, run_ns, measure_ns=MEASURE_NS, report_clocks=False):
    """Settled frequencies of a run's points, with the (index, message) of each that
    is unsettled and of each with too few cycles in its window.

    Every point's ck must follow the ring's own cycles over the window, or the
    run fails with a ClockError that names each point that does not, once all
    are read. With report_clocks each point's two rates are printed.
    """
    stop = run_ns * 1e-9
    start = stop - measure_ns * 1e-9
    found, unsettled, short, off_ring = {}, {}, {}, []
    for index, point in enumerate(points):
        table = measure.read_table(setup.dir / f"{name}_{index}.txt")
        try:
            clocks = measure.clock_against_ring(table, setup.vdd, start, stop, ring=RING_NODES)
        except measure.ClockMismatchError as exc:
            off_ring.append(f"{name}, {describe(point)}: {exc}")
            continue
        except measure.MeasureError as exc:
            raise measure.MeasureError(f"{name}, {describe(point)}: {exc}") from None
        if report_clocks:
            print(f"sweep {name}: {describe(point)}, ring {clocks['ring_hz'] / 1e6:.1f} MHz and ck "
                  f"{clocks['clock_hz'] / 1e6:.1f} MHz ({clocks['ring_cycles']} and "
                  f"{clocks['clock_cycles']} cycles from {start * 1e9:g} to {stop * 1e9:g} ns)", flush=True)
        try:
            found[index] = settled_frequency(table["time"], table["v(ck)"], setup.vdd, start, stop)
        except UnsettledError as exc:
            unsettled[index] = str(exc)
        except ShortWindowError as exc:
            short[index] = str(exc)
    if off_ring:
        raise ClockError("ck does not follow the ring\n" + "\n".join(off_ring))
    return found, unsettled, short


def describe(point):
    return f"band {point[0]} at {point[1]:.5f} V"


def run_points(setup, points, run, header, run_ns, chain=CHAIN, fields=None, averages=(0.5, 0.5)):
    """Run the points in one process, then each whose operating point failed alone
    under the later starts of STARTS (see hopquad.retry.run_points)."""
    def make_deck(indices, name, begin):
        return deck(setup, [points[index] for index in indices], name, header, run_ns, begin.options,
                    begin.gate_drop, chain, fields, averages)

    return retry.run_points(make_deck, setup.dir, run, len(points), STARTS,
                            lambda index: describe(points[index]), "sweep")


def sweep(setup, points, name, header=None, chain=CHAIN, fields=None, averages=(0.5, 0.5),
          report_clocks=False):
    """Settled frequencies in Hz of the (band, vctrl) points, in order.

    Points run for RUN_NS, and those whose half windows disagree run again for
    LONG_RUN_NS, as do those with too few cycles in the window, which are then
    measured over SLOW_MEASURE_NS. A point still unsettled or short of cycles
    then fails the sweep. averages and report_clocks go to deck and read_points.
    """
    runs = [(name, list(range(len(points))), RUN_NS, MEASURE_NS)]
    found, log = {}, ""
    while runs:
        run, indices, run_ns, measure_ns = runs.pop(0)
        subset = [points[index] for index in indices]
        for index in range(len(subset)):
            (setup.dir / f"{run}_{index}.txt").unlink(missing_ok=True)
        log = run_points(setup, subset, run, header, run_ns, chain, fields, averages)
        read, unsettled, short = read_points(setup, subset, run, run_ns, measure_ns, report_clocks)
        found.update({indices[index]: value for index, value in read.items()})
        if not unsettled and not short:
            continue

        # run the late and the slow points again at the long length
        if run_ns < LONG_RUN_NS:
            for late, what, suffix, window in ((unsettled, "unsettled", "long", MEASURE_NS),
                                               (short, "short of cycles", "slow", SLOW_MEASURE_NS)):
                if not late:
                    continue
                again = [indices[index] for index in sorted(late)]
                print(f"sweep {name}: {len(again)} of {len(subset)} points {what} at {run_ns:g} ns, "
                      f"running them for {LONG_RUN_NS:g} ns and measuring the last {window:g} ns: "
                      + ", ".join(describe(points[k]) for k in again), flush=True)
                runs.append((f"{name}_{suffix}", again, LONG_RUN_NS, window))
            continue
        lines = [f"point {indices[index]} ({describe(subset[index])}): {message}"
                 for index, message in sorted({**unsettled, **short}.items())]
        error = UnsettledError if unsettled else ShortWindowError
        raise error(f"sweep {name}: the ring has not settled or shows too few cycles after "
                    f"{run_ns:g} ns, measured over its last {measure_ns:g} ns\n" + "\n".join(lines))

    # report the settling margin
    spread = max(range(len(points)), key=lambda k: abs(found[k][1]))
    print(f"sweep {name}: {len(points)} points, half windows within "
          f"{100 * abs(found[spread][1]):.3f} % (largest at {describe(points[spread])})", flush=True)
    return [found[index][0] for index in range(len(points))], log
