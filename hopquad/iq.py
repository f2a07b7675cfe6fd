"""Quadrature bench on the transistor ring and dividers."""

import math
import os
import sys

import numpy as np

from . import measure, spice
from .bench import NSEL, Setup

F_REF = 50e6
DIVIDES = (16, 18, 20)
KF_GUESS = 0.52
FREQUENCY_TOLERANCE = 0.015

# time steps and holds, in seconds
STEP = 20e-12
PROBE_STEP = 40e-12
FIRST_HOLD = 30e-9
BAND_HOLD = 22e-9
POINT_HOLD = 35e-9
TARGET_HOLD = 35e-9
TARGET_FIRST = 40e-9
PROBE_SPAN = 5e-9
MEASURE_SPAN = 10e-9
EDGE = 0.1e-9

# The probes and the measured run share this netlist, device for device, because the
# kit draws mismatch in netlist order and the probes must see the sample's own ring.
CHAIN = """\
* bias and oscillator
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xvi vctrl ib_vi iin vdd 0 vi
xring iin ib_ring band2 band1 band0 0 ck ckb vdd 0 ring
xdiv2 ck ckb rstb i ib q qb ti tib tq tqb vdd 0 div2
xiq i ib q qb out_i out_ib out_q out_qb vdd 0 iq_driver
xdivn ti nsel1 nsel0 rstb fb vdd 0 divn
xmon ti tib tq tqb 0 0 vdd 0 0 0 0 0 cmp ib_mon vdd 0 monitor

* serializer inputs
xload_i load_i out_i vdd 0 sg13g2_inv_8
xload_ib load_ib out_ib vdd 0 sg13g2_inv_8
xload_q load_q out_q vdd 0 sg13g2_inv_8
xload_qb load_qb out_qb vdd 0 sg13g2_inv_8

* wire estimates as in the loop
Cw_out_i out_i 0 20f
Cw_out_ib out_ib 0 20f
Cw_out_q out_q 0 20f
Cw_out_qb out_qb 0 20f
Cw_i i 0 5f
Cw_ib ib 0 5f
Cw_q q 0 5f
Cw_qb qb 0 5f
Cw_fb fb 0 15f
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
Vnsel1 nsel1 0 PWL({nsel1})
Vnsel0 nsel0 0 PWL({nsel0})
Vrstb rstb 0 PWL(0 0 2n 0 2.1n {vdd})
"""

WAVES = ["v(ck)", "v(ckb)", "v(out_i)", "v(out_ib)", "v(out_q)", "v(out_qb)"]


class BenchError(RuntimeError):
    pass


def mismatch_header(corner, seed, temp=None, vdd=None):
    """Corner header with the kit's mismatch models and a fixed seed."""
    process = spice.CORNERS[corner][0]
    lines = []
    for line in spice.header(corner, temp=temp, vdd=vdd).splitlines():
        if line.startswith(".lib") and line.endswith(f"mos_{process}") and "cornerMOS" in line:
            line += "_mismatch"
        if line.startswith(".temp"):
            lines.append(f".option seed={seed}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def quadrature_error(t, i, ib, q, qb, start, stop):
    """I/Q phase error in degrees between start and stop, positive when Q lags by more than 90.

    The phase of Q after I is taken on the differential zero crossings, as the mean
    of the rising and the falling delays over each I cycle in the span.
    """
    try:
        inphase = np.asarray(i, float) - np.asarray(ib, float)
        quadrature = np.asarray(q, float) - np.asarray(qb, float)
    except ValueError as exc:
        raise measure.MeasureError(f"phase waveforms differ in shape ({exc})") from None
    errors = {}
    for direction in ("rise", "fall"):
        i_edges = measure.edges(t, inphase, 0.0, direction)
        q_edges = measure.edges(t, quadrature, 0.0, direction)
        i_edges = i_edges[(i_edges >= start) & (i_edges <= stop)]
        phases = []
        for begin, end in zip(i_edges[:-1], i_edges[1:]):
            inside = q_edges[(q_edges > begin) & (q_edges <= end)]
            if inside.size != 1:
                raise measure.MeasureError(f"{inside.size} Q {direction} edges in the I cycle "
                                           f"at {begin * 1e9:.3f} ns")
            phases.append(360.0 * (inside[0] - begin) / (end - begin))
        if len(phases) < 2:
            raise measure.MeasureError(f"{len(phases)} whole I cycles between {start * 1e9:.3f} "
                                       f"and {stop * 1e9:.3f} ns, need 2")
        errors[direction] = float(np.mean(phases)) - 90.0
    error = 0.5 * (errors["rise"] + errors["fall"])
    return error - 360.0 if error > 180.0 else error


def phases(waves):
    """The four output phases of a wrdata table, in the order i, ib, q, qb."""
    names = ["v(out_i)", "v(out_ib)", "v(out_q)", "v(out_qb)"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} in the record")
    return [waves[name] for name in names]


def worst(errors):
    """Largest magnitude of the signed errors."""
    if not errors:
        raise measure.MeasureError("no quadrature errors to compare")
    return max(abs(error) for error in errors)


def duty_pct(t, v, level, start, stop):
    """Mean high time of v over its whole cycles between start and stop, in percent."""
    rising = measure.edges(t, v, level, "rise")
    falling = measure.edges(t, v, level, "fall")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise measure.MeasureError(f"{rising.size} rising edges between {start * 1e9:.3f} "
                                   f"and {stop * 1e9:.3f} ns, need 3")
    highs = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in the cycle at {begin * 1e9:.3f} ns")
        highs.append(inside[0] - begin)
    return 100.0 * float(np.sum(highs) / (rising[-1] - rising[0]))


def frequency(t, v, level, start, stop):
    """Mean frequency of v between start and stop, or 0 when it stops or loses swing."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"too few samples between {start:.3e} and {stop:.3e} s")
    rising = measure.edges(t[inside], v[inside], level, "rise")
    if v[inside].max() - v[inside].min() < 1.6 * level or rising.size < 3:
        return 0.0
    return (rising.size - 1) / (rising[-1] - rising[0])


def staircase(levels, starts):
    """PWL text that holds each level from its start, with short ramps between."""
    words = [f"0 {levels[0]:.5f}"]
    for level, previous, start in zip(levels[1:], levels[:-1], starts[1:]):
        words.append(f"{start * 1e9:.4f}n {previous:.5f}")
        words.append(f"{(start + EDGE) * 1e9:.4f}n {level:.5f}")
    return " ".join(words)


def holds(count, first, later):
    """Start and stop of each hold, in seconds."""
    starts = [0.0] + [first + k * later for k in range(count - 1)]
    stops = [first + k * later for k in range(count)]
    return starts, stops


def deck(setup, points, first, later, step, name):
    """One transient through (band, vctrl, N) points, writing the phases and clocks."""
    starts, stops = holds(len(points), first, later)
    values = {"vdd": setup.vdd, "control": staircase([v for _, v, _ in points], starts)}
    for bit in range(3):
        values[f"band{bit}"] = staircase([setup.vdd * ((b >> bit) & 1) for b, _, _ in points], starts)
    for bit, key in ((0, "nsel1"), (1, "nsel0")):
        values[key] = staircase([setup.vdd * NSEL[n][bit] for _, _, n in points], starts)
    lines = [f"* quadrature bench, {name}", setup.includes(), CHAIN.format(**values),
             ".option method=trap", ".save " + " ".join(WAVES), ".control", "set wr_singlescale",
             "set wr_vecnames", f"tran {step * 1e12:.1f}p {stops[-1] * 1e9:.3f}n 0 {step * 1e12:.1f}p",
             f"wrdata {name}.txt " + " ".join(WAVES), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stops


def probe(setup, points, first, later, name):
    """Frequencies of ck at the (band, vctrl) points, each over the end of its hold."""
    text, stops = deck(setup, [(b, v, 16) for b, v in points], first, later, PROBE_STEP, name)
    log = spice.run(text, setup.dir, name)
    waves = measure.read_table(setup.dir / f"{name}.txt")
    freqs = [frequency(waves["time"], waves["v(ck)"], setup.vdd / 2, stop - PROBE_SPAN, stop)
             for stop in stops]
    return freqs, measure.run_stats(log)["cpu_s"]


def pick_bands(freqs, targets):
    """Band whose frequency at mid control is nearest each target, in log frequency."""
    running = [band for band, f in enumerate(freqs) if f > 0]
    if not running:
        raise BenchError("no band oscillates at mid control")
    return [min(running, key=lambda band: abs(math.log(freqs[band] / target))) for target in targets]


def second_point(vdd, f_mid, target):
    """Control voltage predicted for the target, at least 60 mV from mid control."""
    middle = 0.5 * vdd
    volts = middle + math.log(target / f_mid) / KF_GUESS
    if abs(volts - middle) < 0.06:
        volts = middle + math.copysign(0.06, volts - middle)
    return min(max(volts, 0.25), vdd - 0.25)


def interpolate(volts, freqs, target):
    """Control voltage for the target, on a straight line in log frequency."""
    (v0, f0), (v1, f1) = sorted(zip(volts, freqs))
    if f0 <= 0 or f1 <= f0:
        raise BenchError(f"band does not tune between {v0:.3f} and {v1:.3f} V "
                         f"({f0 / 1e6:.1f} and {f1 / 1e6:.1f} MHz)")
    return v0 + (v1 - v0) * math.log(target / f0) / math.log(f1 / f0)


def lock_points(setup):
    """Band and control voltage of each N, from this sample's own frequency probes."""
    middle = 0.5 * setup.vdd
    targets = [n * F_REF for n in DIVIDES]

    # pick the bands at mid control
    mids, cpu_bands = probe(setup, [(band, middle) for band in range(8)], FIRST_HOLD, BAND_HOLD, "bands")
    for band, f in enumerate(mids):
        print(f"iq: band {band} at {middle:.3f} V runs at {f / 1e6:.1f} MHz", flush=True)
    bands = pick_bands(mids, targets)

    # measure each band again near its predicted lock point
    points = [(band, second_point(setup.vdd, mids[band], target)) for band, target in zip(bands, targets)]
    freqs, cpu_points = probe(setup, points, FIRST_HOLD, POINT_HOLD, "points")
    result = []
    for (band, volts), f, n, target in zip(points, freqs, DIVIDES, targets):
        print(f"iq: N = {n}, band {band}: {mids[band] / 1e6:.2f} MHz at {middle:.4f} V, "
              f"{f / 1e6:.2f} MHz at {volts:.4f} V", flush=True)
        lock = interpolate((middle, volts), (mids[band], f), target)
        if not 0.25 <= lock <= setup.vdd - 0.25:
            raise BenchError(f"N = {n} needs {lock:.3f} V in band {band}, outside the control range")
        result.append((band, lock, n))
    return result, cpu_bands + cpu_points


def main():
    setup = Setup("iq")
    setup.header, setup.netlist = setup.header.resolve(), setup.netlist.resolve()
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is not None and "SIGNOFF_HEADER" not in os.environ:
        setup.header.write_text(mismatch_header(setup.corner, int(seed), setup.temp, setup.vdd))
    print(f"iq: corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, "
          f"seed {seed or 'none'}, in {setup.dir}", flush=True)

    # set each N from the probes
    points, cpu_probes = lock_points(setup)

    # hold each N's lock point in one transient
    text, stops = deck(setup, points, TARGET_FIRST, TARGET_HOLD, STEP, "quadrature")
    log = spice.run(text, setup.dir, "quadrature")
    stats = measure.run_stats(log)
    waves = measure.read_table(setup.dir / "quadrature.txt")
    if waves["time"][-1] < stops[-1] - STEP:
        raise BenchError(f"record ends at {waves['time'][-1] * 1e9:.3f} ns, before {stops[-1] * 1e9:.3f} ns")

    # measure each hold
    t, half = waves["time"], setup.vdd / 2
    outputs = phases(waves)
    errors, failed = [], []
    for (band, volts, n), stop in zip(points, stops):
        start = stop - MEASURE_SPAN
        f = frequency(t, waves["v(ck)"], half, start, stop)
        error = quadrature_error(t, *outputs, start, stop)
        print(f"iq: N = {n}, band {band}, vctrl {volts:.4f} V, ck at {f / 1e6:.2f} MHz "
              f"against {n * F_REF / 1e6:.0f} MHz", flush=True)
        print(f"ck_mhz_n{n} = {f / 1e6:.3f}")
        print(f"duty_ck_n{n}_pct = {duty_pct(t, waves['v(ck)'], half, start, stop):.3f}")
        print(f"duty_ckb_n{n}_pct = {duty_pct(t, waves['v(ckb)'], half, start, stop):.3f}")
        print(f"quad_skew_n{n}_deg = {error:.3f}")
        errors.append(error)
        if abs(f / (n * F_REF) - 1) > FREQUENCY_TOLERANCE:
            failed.append(n)
    print(f"quad_error_deg = {worst(errors):.3f}")
    print(f"cpu_minutes = {(cpu_probes + stats['cpu_s']) / 60:.2f}")
    if failed:
        print(f"iq: ck is more than {FREQUENCY_TOLERANCE:.1%} off target at N = {failed}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
