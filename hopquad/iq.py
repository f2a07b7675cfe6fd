"""Quadrature bench on the transistor ring and dividers."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, retry, spice
from .bench import NSEL, Setup

F_REF = 50e6
DIVIDES = (16, 18, 20)
KF_GUESS = 0.52
FREQUENCY_TOLERANCE = 0.015

# time steps and the divider reset, in seconds
STEP = 20e-12
PROBE_STEP = 40e-12
RELEASE = 1e-9
EDGE = 0.1e-9

# Each probe counts whole periods after its settling time, and its run is sized so
# that a ring as slow as SLOWEST still shows them, because a window of fixed length
# held only two edges of a 540 MHz ring at ss.
PROBE_SETTLE = 2e-9
PROBE_PERIODS = 3
SLOWEST = 450e6

# The figure is the mean over one whole feedback cycle, N/2 I cycles, because divn
# loads the I tap with a pattern that repeats once a feedback cycle, and three I
# cycles from 20 ns read up to 0.12 degrees off that cycle's mean (make iq-settle,
# three samples at tt and ss). A whole feedback cycle from 8 ns read within 0.025
# degrees of one from 20 ns in 16 of those 18 runs, and within 0.10 in all.
MEASURE_SETTLE = 8e-9

# Each corner's lock points without mismatch are kept in POINTS, written by
# python3 -m hopquad.iq --table (make iq-table). A sample starts each N there and
# runs it again, moved by the frequency that it read, while ck is more than
# FREQUENCY_TOLERANCE off target, at most RETRIES times. Mismatch moves a band by
# 1 to 3 % at a fixed vctrl, so one more run is the most a sample needs. A corner
# that the table does not hold searches the band with its own probes instead.
POINTS = Path(__file__).resolve().parent.parent / "benches" / "iq_points.txt"
RETRIES = 2
TABLE_TOLERANCE = 0.002

# The probes and the measured run share this netlist, device for device, because the
# kit draws mismatch in netlist order and the probes must see the sample's own ring.
CHAIN = Path(__file__).resolve().parent.parent / "benches" / "iq.sp"
SOURCES = ("control", "band2", "band1", "band0", "nsel1", "nsel0")

# Every run counts the ring's own cycles on a - ab beside ck, because the duty
# buffers can hold ck at a third of the ring's rate (extracted ring, ss, 125 C).
RING = ("v(xring.a)", "v(xring.ab)")
PROBE_WAVES = ["v(ck)", *RING]
WAVES = ["v(ck)", "v(ckb)", "v(out_i)", "v(out_ib)", "v(out_q)", "v(out_qb)", "v(threshold)", *RING]

# serializer phases in sampling order, 0, 90, 180 and 270 degrees
SERIALIZER = ("v(out_i)", "v(out_q)", "v(out_ib)", "v(out_qb)")
SPACINGS = ("i_q", "q_ib", "ib_qb", "qb_i")

# The probe inverter sits on an ideal supply, so its operating point holds still
# through the run. More movement than this means the record is not that probe's.
THRESHOLD_DRIFT = 1e-3

class BenchError(RuntimeError):
    pass


def mismatch_header(corner, seed, temp=None, vdd=None):
    """Corner header with the kit's mismatch models and a fixed seed.

    corner is a spice.Corner or the name of one of spice.CORNERS.
    """
    if not isinstance(corner, spice.Corner):
        corner = spice.resolve_corner(corner, environ={})
    process = corner.process
    lines = []
    for line in spice.header(corner, temp=temp, vdd=vdd).splitlines():
        if line.startswith(".lib") and line.endswith(f"mos_{process}") and "cornerMOS" in line:
            line += "_mismatch"
        if line.startswith(".temp"):
            lines.append(f".option seed={seed}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def differential_error(t, i, ib, q, qb, start, stop):
    """I/Q phase error in degrees between start and stop, positive when Q lags by more than 90.

    The phase of Q after I is taken on the differential zero crossings, as the mean
    of the rising and the falling delays over each I cycle in the span, so a duty
    error of the outputs cancels. The serializer does not see this figure.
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


def rising_spacings(t, outputs, level, start, stop, cycles=None):
    """Spacings of the serializer's rising edges in each whole I cycle between start and stop.

    outputs are out_i, out_q, out_ib and out_qb, in the serializer's order. Returns
    one row a cycle of the four spacings out_i to out_q, out_q to out_ib, out_ib to
    out_qb and out_qb to the next out_i, in degrees of that cycle, so each row sums
    to 360. With cycles given, the first that many I cycles are kept and fewer
    fail. A cycle without exactly one rising edge of each output, in that order,
    fails.
    """
    if len(outputs) != 4:
        raise measure.MeasureError(f"{len(outputs)} outputs, need out_i, out_q, out_ib and out_qb")
    edges = [measure.edges(t, v, level, "rise") for v in outputs]
    i_edges = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    rows = []
    for begin, end in zip(i_edges[:-1], i_edges[1:]):
        times = [begin]
        for name, found in zip(SERIALIZER[1:], edges[1:]):
            inside = found[(found > begin) & (found < end)]
            if inside.size != 1:
                raise measure.MeasureError(f"{inside.size} {name} rising edges in the I cycle "
                                           f"at {begin * 1e9:.3f} ns")
            times.append(inside[0])
        times.append(end)
        if np.any(np.diff(times) <= 0):
            raise measure.MeasureError(f"the rising edges in the I cycle at {begin * 1e9:.3f} ns "
                                       f"are out of the order {', '.join(SERIALIZER)}")
        rows.append(360.0 * np.diff(times) / (end - begin))
    need = 2 if cycles is None else max(cycles, 2)
    if len(rows) < need:
        raise measure.MeasureError(f"{len(rows)} whole I cycles between {start * 1e9:.3f} "
                                   f"and {stop * 1e9:.3f} ns, need {need}")
    return np.array(rows[:cycles])


def largest_error(errors):
    """The signed error of largest magnitude.

    A tie within a microdegree goes to the earlier spacing, so a pure skew of Q
    against I reads with the sign of the out_i to out_q spacing.
    """
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise measure.MeasureError("no spacing errors to compare")
    size = np.abs(errors)
    return float(errors[np.flatnonzero(size >= size.max() - 1e-6)[0]])


def split_errors(errors):
    """The alternating term and the rest of the four spacing errors.

    The alternating term (e1 - e2 + e3 - e4)/4 is the part that changes sign from
    one spacing to the next, the pattern that a duty error of ck leaves through
    div2. The rest is each error less that pattern.
    """
    errors = np.asarray(errors, float)
    if errors.shape != (4,):
        raise measure.MeasureError(f"{errors.size} spacing errors, need 4")
    pattern = np.array([1.0, -1.0, 1.0, -1.0])
    alternating = float(np.dot(errors, pattern) / 4)
    return alternating, errors - alternating * pattern


def serializer_figures(t, outputs, level, start, stop, cycles=None):
    """Quadrature of the four outputs as the serializer samples them at level.

    Returns the mean spacings, their errors from 90 degrees, the signed error of
    largest magnitude, the alternating term, the rest, and the duty of each output.
    """
    spacings = rising_spacings(t, outputs, level, start, stop, cycles).mean(axis=0)
    errors = spacings - 90.0
    alternating, rest = split_errors(errors)
    return {
        "spacings_deg": [float(x) for x in spacings],
        "errors_deg": [float(x) for x in errors],
        "error_deg": largest_error(errors),
        "alternating_deg": alternating,
        "rest_deg": [float(x) for x in rest],
        "duty_pct": [duty_pct(t, v, level, start, stop) for v in outputs],
    }


def threshold(waves, vdd, start, stop):
    """The serializer's input threshold in the record, the probe inverter's operating point."""
    if "v(threshold)" not in waves:
        raise measure.MeasureError("no v(threshold) in the record")
    t, v = waves["time"], waves["v(threshold)"]
    inside = v[(t >= start) & (t <= stop)]
    if inside.size < 2:
        raise measure.MeasureError(f"no threshold samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    if float(inside.max() - inside.min()) > THRESHOLD_DRIFT:
        raise measure.MeasureError(f"the threshold moves by {(inside.max() - inside.min()) * 1e3:.2f} mV "
                                   f"in the measured span")
    level = float(inside.mean())
    if not 0.3 * vdd < level < 0.7 * vdd:
        raise measure.MeasureError(f"threshold of {level:.4f} V is far from mid-supply {vdd / 2:.4f} V")
    return level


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


def frequency(t, v, level, start, stop, periods):
    """Mean frequency of v over its last whole periods between start and stop.

    Fails with the reason when v has lost its swing or shows fewer than periods
    whole periods in the span, because a ring that reads as stopped must fail
    its sample rather than read as zero.
    """
    if periods < 1 or int(periods) != periods:
        raise measure.MeasureError(f"periods must be a whole number of at least 1, not {periods}")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"too few samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    swing = float(v[inside].max() - v[inside].min())
    if swing < 1.6 * level:
        raise measure.MeasureError(f"swing of {swing:.3f} V between {start * 1e9:.3f} and "
                                   f"{stop * 1e9:.3f} ns, so the ring has stopped")
    rising = measure.edges(t[inside], v[inside], level, "rise")
    if rising.size < periods + 1:
        raise measure.MeasureError(f"{rising.size} rising edges between {start * 1e9:.3f} and "
                                   f"{stop * 1e9:.3f} ns, need {int(periods) + 1}")
    rising = rising[-(int(periods) + 1):]
    return periods / (rising[-1] - rising[0])


def probe_stop():
    """End of a probe run, so that a ring at SLOWEST shows PROBE_PERIODS whole periods.

    Two more steps are added, because an edge is only found between two samples
    inside the span.
    """
    return PROBE_SETTLE + (PROBE_PERIODS + 1) / SLOWEST + 2 * PROBE_STEP


def measured_cycles(n):
    """I cycles in one feedback cycle of N."""
    return n // 2


def measure_span(n):
    """Settling time and end of the measured run of N, for one whole feedback cycle."""
    slowest = n * F_REF * (1 - FREQUENCY_TOLERANCE)
    return MEASURE_SETTLE, MEASURE_SETTLE + 2 * (measured_cycles(n) + 1) / slowest + 2 * STEP


def levels(point, vdd):
    """Source levels of one (band, vctrl, N) point."""
    band, volts, n = point
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} is not a 3-bit code")
    if n not in NSEL:
        raise ValueError(f"N = {n} is not one of {sorted(NSEL)}")
    values = {"control": float(volts)}
    for bit in range(3):
        values[f"band{bit}"] = vdd if (band >> bit) & 1 else 0.0
    values["nsel1"], values["nsel0"] = (vdd * bit for bit in NSEL[n])
    return values


# Start the bias core near its own state, as the oscillator sweep does, and hold one
# ring node off balance in the operating point, so that the ring starts at once
# instead of from rounding noise. The sweep's 1 Tohm node shunts are left out,
# because with them each operating point took about twice as long here. A point
# without an operating point retries alone on the sweep's nodeset ladder, with
# the shunts and without KLU as its second option set, as the sweep's fallback.
BIAS_GATE_DROP = retry.BIAS_GATE_DROP
OPTIONS = ".options klu"
STARTS = retry.ladder((OPTIONS, ".options rshunt=1e12"))


def deck(setup, runs, step, name, saves, gate_drop=BIAS_GATE_DROP, options=OPTIONS):
    """One ngspice process that runs each (band, vctrl, N, stop) point from its own operating point."""
    if not runs:
        raise ValueError("no points to run")
    if not CHAIN.is_file():
        raise BenchError(f"no chain netlist {CHAIN}")
    values = levels(runs[0][:3], setup.vdd)
    parameters = " ".join(f"{key}={values[key]:.5f}" for key in SOURCES)
    lines = [f"* quadrature bench, {name}", setup.includes(),
             f".param {parameters} release={RELEASE * 1e9:.4f}n ramp={(RELEASE + EDGE) * 1e9:.4f}n",
             f".include {CHAIN}",
             f".ic v(xring.a)={setup.vdd:.5f} v(xring.ab)={0.5 * setup.vdd:.5f} "
             f"v(xring.ckavg)={0.5 * setup.vdd:.5f} v(xring.ckbavg)={0.5 * setup.vdd:.5f}",
             f".nodeset v(xbias.pb)={setup.vdd - gate_drop:.5f}",
             ".option method=trap", options, ".save " + " ".join(saves),
             ".control", "set wr_singlescale", "set wr_vecnames"]

    # step the sources, then run each point from its own operating point
    for index, (band, volts, n, stop) in enumerate(runs):
        for key, level in levels((band, volts, n), setup.vdd).items():
            lines.append(f"alter v{key} dc = {level:.5f}")
        # Round the end up, so the record holds the whole measured window.
        lines.append(f"tran {step * 1e12:.1f}p {math.ceil(stop * 1e13) / 1e4:.4f}n 0 {step * 1e12:.1f}p")
        lines.append(f"wrdata {name}_{index}.txt " + " ".join(saves))
        lines.append(f"echo point {index} band {band} vctrl {volts:.5f} N {n} done")
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(setup, runs, step, name, saves):
    """Run the points and return their records and the analysis seconds, operating points included."""
    def make_deck(indices, run, begin):
        return deck(setup, [runs[index] for index in indices], step, run, saves, begin.gate_drop,
                    begin.options)

    def describe(index):
        band, volts, n, _ = runs[index]
        return f"N = {n}, band {band} at {volts:.4f} V"

    # Count the analysis of every retry too. A failed run's log may hold no
    # statistics, and then it counts none.
    totals = {"runs": 0, "points": 0, "total_s": 0.0, "cpu_s": 0.0}

    def add(stats):
        totals["runs"] += 1
        for key in ("points", "total_s", "cpu_s"):
            totals[key] += stats[key]

    def counted(text, rundir, run):
        try:
            log = spice.run(text, rundir, run)
        except spice.SpiceError:
            path = Path(rundir) / f"{run}.log"
            try:
                add(measure.run_stats(path.read_text() if path.is_file() else ""))
            except measure.MeasureError:
                add({"points": 0, "total_s": 0.0, "cpu_s": 0.0})
            raise
        add(measure.run_stats(log))
        return log

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    retry.run_points(make_deck, setup.dir, name, len(runs), STARTS, describe, "iq", counted)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"iq: {name}, {len(runs)} points in {totals['runs']} ngspice runs, {totals['points']} time points, "
          f"{totals['total_s']:.1f} s of analysis ({totals['cpu_s']:.1f} s transient), {process:.1f} s of "
          f"process CPU", flush=True)
    records = [record(setup.dir / f"{name}_{index}.txt", saves, stop, step)
               for index, (_, _, _, stop) in enumerate(runs)]
    return records, totals["total_s"]


def record(path, saves, stop, step):
    """The waves of one point, checked for its vectors and its length."""
    waves = measure.read_table(path)
    missing = [name for name in saves if name not in waves]
    if missing:
        raise measure.MeasureError(f"{path.name}: no {', '.join(missing)} in the record")
    measure.check_record(waves["time"], stop, step)
    return waves


def probe_frequencies(records, points, vdd):
    """Frequency of ck in each probe record, failing on the first point that gives none."""
    if len(records) != len(points):
        raise BenchError(f"{len(records)} probe records for {len(points)} points")
    freqs = []
    for waves, (band, volts, _) in zip(records, points):
        try:
            freqs.append(frequency(waves["time"], waves["v(ck)"], vdd / 2, PROBE_SETTLE,
                                   probe_stop(), PROBE_PERIODS))
            measure.clock_against_ring(waves, vdd, PROBE_SETTLE, probe_stop(), ring=RING)
        except measure.MeasureError as exc:
            raise BenchError(f"band {band} at {volts:.3f} V gives no frequency: {exc}") from None
    return freqs


def probe(setup, points, name):
    """Frequencies of ck at the (band, vctrl, N) points, each from its own operating point."""
    runs = [(band, volts, n, probe_stop()) for band, volts, n in points]
    try:
        records, cpu = simulate(setup, runs, PROBE_STEP, name, PROBE_WAVES)
    except measure.MeasureError as exc:
        raise BenchError(f"{name} probe: {exc}") from None
    return probe_frequencies(records, points, setup.vdd), cpu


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
    mids, cpu_bands = probe(setup, [(band, middle, DIVIDES[0]) for band in range(8)], "bands")
    for band, f in enumerate(mids):
        print(f"iq: band {band} at {middle:.3f} V runs at {f / 1e6:.1f} MHz", flush=True)
    bands = pick_bands(mids, targets)

    # measure each band again near its predicted lock point
    points = [(band, second_point(setup.vdd, mids[band], target)) for band, target in zip(bands, targets)]
    freqs, cpu_points = probe(setup, [(band, volts, n) for (band, volts), n in zip(points, DIVIDES)],
                              "points")
    result = []
    for (band, volts), f, n, target in zip(points, freqs, DIVIDES, targets):
        print(f"iq: N = {n}, band {band}: {mids[band] / 1e6:.2f} MHz at {middle:.4f} V, "
              f"{f / 1e6:.2f} MHz at {volts:.4f} V", flush=True)
        lock = interpolate((middle, volts), (mids[band], f), target)
        if not 0.25 <= lock <= setup.vdd - 0.25:
            raise BenchError(f"N = {n} needs {lock:.3f} V in band {band}, outside the control range")
        result.append((band, lock, n))
    return result, cpu_bands + cpu_points


def measure_point(waves, point, vdd):
    """Figures of one N's measured run."""
    band, volts, n = point
    start, stop = measure_span(n)
    t, half = waves["time"], vdd / 2
    missing = [name for name in SERIALIZER if name not in waves]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} in the record")
    try:
        measure.clock_against_ring(waves, vdd, start, stop, ring=RING)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"N = {n}, band {band} at {volts:.4f} V: {exc}") from None
    level = threshold(waves, vdd, start, stop)
    found = serializer_figures(t, [waves[name] for name in SERIALIZER], level, start, stop,
                               measured_cycles(n))
    found.update({
        "ck_mhz": frequency(t, waves["v(ck)"], half, start, stop, 2 * measured_cycles(n)) / 1e6,
        "duty_ck_pct": duty_pct(t, waves["v(ck)"], half, start, stop),
        "duty_ckb_pct": duty_pct(t, waves["v(ckb)"], half, start, stop),
        "threshold_v": level,
        "diff_deg": differential_error(t, *phases(waves), start, stop),
    })
    return found


def read_points(path, corner, vdd, temp):
    """The table's (band, vctrl, N) points of one corner, supply and temperature.

    Returns None when the table holds no line for them. A line that does not
    read as corner, vdd, temp, N, band, vctrl, or a corner with some N missing
    or given twice, fails.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no lock-point table {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        try:
            if len(words) != 6:
                raise ValueError(f"{len(words)} fields, need 6")
            name, supply, degrees, n, band, volts = (words[0], float(words[1]), float(words[2]),
                                                     int(words[3]), int(words[4]), float(words[5]))
            levels((band, volts, n), supply)
        except ValueError as exc:
            raise BenchError(f"{path.name} line {number} does not read: {exc}") from None
        if name != corner or abs(supply - vdd) > 1e-6 or abs(degrees - temp) > 1e-6:
            continue
        if n in found:
            raise BenchError(f"{path.name} gives N = {n} twice for {corner}, {vdd:g} V, {temp:g} C")
        found[n] = (band, volts, n)
    if not found:
        return None
    missing = [n for n in DIVIDES if n not in found]
    if missing:
        raise BenchError(f"{path.name} has no N = {missing} for {corner}, {vdd:g} V, {temp:g} C")
    return [found[n] for n in DIVIDES]


def moved_point(point, f, vdd, kf=KF_GUESS):
    """The point moved along the band by the frequency that it read, in log frequency."""
    band, volts, n = point
    if not f > 0:
        raise BenchError(f"N = {n}, band {band} at {volts:.4f} V gives no frequency")
    moved = volts + math.log(n * F_REF / f) / kf
    if not 0.25 <= moved <= vdd - 0.25:
        raise BenchError(f"N = {n} needs {moved:.3f} V in band {band}, outside the control range")
    return (band, moved, n)


def measured_runs(setup, points, tolerance=FREQUENCY_TOLERANCE, retries=RETRIES):
    """Measured runs of the points, each N run again from where its ck read, while
    ck is more than tolerance off target. Returns the final point, record and
    figures of each N, the points still off target, and the analysis seconds.

    The first N runs alone, and the others start moved by the frequency that it
    read, because mismatch moves every band of one sample by about the same share.
    """
    final = {}
    runs = {n: 0 for _, _, n in points}
    pending, waiting = list(points[:1]), list(points[1:])
    cpu = 0.0
    attempt = 0
    while pending:
        name = "quadrature" if attempt == 0 else f"quadrature_pass{attempt + 1}"
        spans = [(band, volts, n, measure_span(n)[1]) for band, volts, n in pending]
        records, seconds = simulate(setup, spans, STEP, name, WAVES)
        cpu += seconds
        again = []
        for point, waves in zip(pending, records):
            found = measure_point(waves, point, setup.vdd)
            final[point[2]] = (point, found)
            runs[point[2]] += 1
            band, volts, n = point
            off = found["ck_mhz"] * 1e6 / (n * F_REF) - 1
            if abs(off) > tolerance and runs[n] <= retries:
                print(f"iq: N = {n}, band {band} at {volts:.4f} V runs {off:+.2%} off target, "
                      f"so it runs again", flush=True)
                again.append(moved_point(point, found["ck_mhz"] * 1e6, setup.vdd))

        # start the waiting N from the first one's offset
        if waiting:
            band, volts, n = pending[0]
            ratio = final[n][1]["ck_mhz"] * 1e6 / (n * F_REF)
            print(f"iq: N = {n} ran {ratio - 1:+.2%} off target, so the other N start moved by as much",
                  flush=True)
            again += [moved_point(point, point[2] * F_REF * ratio, setup.vdd) for point in waiting]
            waiting = []
        pending = again
        attempt += 1
    off_target = [n for n in DIVIDES
                  if abs(final[n][1]["ck_mhz"] * 1e6 / (n * F_REF) - 1) > tolerance]
    return [final[n] for n in DIVIDES], off_target, cpu


def start_points(setup, path=POINTS):
    """Each N's start from the table, or from this sample's own band search."""
    points = read_points(path, setup.corner, setup.vdd, setup.temp)
    if points is not None:
        print(f"iq: start points from {Path(path).name} for {setup.corner}, {setup.vdd:g} V, "
              f"{setup.temp:g} C", flush=True)
        return points, 0.0
    print(f"iq: {Path(path).name} holds no points for {setup.corner}, {setup.vdd:g} V, "
          f"{setup.temp:g} C, so the band is searched", flush=True)
    return lock_points(setup)


def report(n, found, vdd):
    """Print the figures of one N."""
    print(f"ck_mhz_n{n} = {found['ck_mhz']:.3f}")
    print(f"duty_ck_n{n}_pct = {found['duty_ck_pct']:.3f}")
    print(f"duty_ckb_n{n}_pct = {found['duty_ckb_pct']:.3f}")
    print(f"threshold_n{n}_v = {found['threshold_v']:.4f}")
    print(f"threshold_offset_n{n}_mv = {(found['threshold_v'] - vdd / 2) * 1e3:.2f}")
    for name, spacing in zip(SPACINGS, found["spacings_deg"]):
        print(f"spacing_{name}_n{n}_deg = {spacing:.3f}")
    for name, duty in zip(SERIALIZER, found["duty_pct"]):
        print(f"duty_{name[2:-1]}_n{n}_pct = {duty:.3f}")
    print(f"quad_se_n{n}_deg = {found['error_deg']:.3f}")
    print(f"quad_alternating_n{n}_deg = {found['alternating_deg']:.3f}")
    print(f"quad_rest_n{n}_deg = {max(abs(x) for x in found['rest_deg']):.3f}")
    print(f"quad_diff_n{n}_deg = {found['diff_deg']:.3f}")


def run(setup):
    """Lock points, measured runs and figures of one sample; returns the N off target."""
    points, cpu_probes = start_points(setup)
    results, failed, cpu_measure = measured_runs(setup, points)

    # measure each N
    errors = []
    for point, found in results:
        band, volts, n = point
        print(f"iq: N = {n}, band {band}, vctrl {volts:.4f} V, ck at {found['ck_mhz']:.2f} MHz "
              f"against {n * F_REF / 1e6:.0f} MHz", flush=True)
        report(n, found, setup.vdd)
        errors.append(found["error_deg"])
    print(f"quad_error_deg = {worst(errors):.3f}")
    print(f"cpu_minutes = {(cpu_probes + cpu_measure) / 60:.2f}")
    return failed


def write_table(path=POINTS):
    """Lock points of every corner without mismatch, searched and then run until ck
    is within TABLE_TOLERANCE of target, written to path."""
    lines = ["# Lock points of the quadrature bench without mismatch, one line for each corner and N:",
             "# corner, vdd (V), temperature (C), N, band, vctrl (V).",
             "# Generated by python3 -m hopquad.iq --table (make iq-table); run it again after a",
             "# change to the ring, the V-I or the bias. A stale table costs the iq bench reruns,",
             "# not its verdict, because every sample runs each N until ck is on target."]
    for corner, (_, vdd, temp, _) in spice.CORNERS.items():
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
                    "SIGNOFF_TEMP", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT"):
            os.environ.pop(key, None)
        os.environ["SIGNOFF_CORNER"] = corner
        os.environ["SIGNOFF_DIR"] = str(Path(__file__).resolve().parent.parent / "build" / "work" / "iq"
                                        / f"{corner}_table")
        setup = Setup("iq")
        print(f"iq: table at {corner}, {setup.vdd:g} V, {setup.temp:g} C, in {setup.dir}", flush=True)
        points, _ = lock_points(setup)
        results, off, _ = measured_runs(setup, points, TABLE_TOLERANCE, 3)
        if off:
            raise BenchError(f"{corner}: N = {off} not within {TABLE_TOLERANCE:.1%} of target")
        for (band, volts, n), found in results:
            print(f"iq: {corner} N = {n}, band {band}, {volts:.4f} V, ck at {found['ck_mhz']:.2f} MHz",
                  flush=True)
            lines.append(f"{corner} {setup.vdd:g} {setup.temp:g} {n} {band} {volts:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"iq: wrote {path}", flush=True)
    return 0


# The settle study runs each N once, long, and reads the figure over windows that
# start later and hold more cycles, so every window shares one step and one stimulus.
# The reference is the mean over whole feedback cycles (N/2 I cycles) after
# STUDY_REFERENCE, because divn loads the I tap with a pattern that repeats once a
# feedback cycle and moves single I cycles by up to 0.2 degrees.
STUDY_STOP = 60e-9
STUDY_REFERENCE = 20e-9
STUDY_SETTLES = (6e-9, 8e-9, 10e-9, 12e-9, 15e-9, 20e-9)
STUDY_CYCLES = (2, 3, 4, 5, 6)


def window_error(rows, times, start, cycles):
    """Signed figure of the first whole I cycles that begin at or after start."""
    rows = rows[times >= start]
    if rows.shape[0] < cycles:
        raise measure.MeasureError(f"{rows.shape[0]} whole I cycles after {start * 1e9:.3f} ns, "
                                   f"need {cycles}")
    return largest_error(rows[:cycles].mean(axis=0) - 90.0)


def study_windows(waves, n, vdd):
    """Reference figure of one long record and each window's difference from it."""
    t = waves["time"]
    level = threshold(waves, vdd, STUDY_SETTLES[0], t[-1])
    outputs = [waves[name] for name in SERIALIZER]
    rows = rising_spacings(t, outputs, level, 0.0, t[-1])
    times = measure.edges(t, outputs[0], level, "rise")[:rows.shape[0]]
    late = rows[times >= STUDY_REFERENCE]
    periods = late.shape[0] // (n // 2)
    if periods < 1:
        raise measure.MeasureError(f"no whole feedback cycle after {STUDY_REFERENCE * 1e9:.0f} ns")
    reference = largest_error(late[:periods * (n // 2)].mean(axis=0) - 90.0)
    deltas = {(settle, cycles): window_error(rows, times, settle, cycles) - reference
              for settle in STUDY_SETTLES for cycles in STUDY_CYCLES + (n // 2,)}
    return reference, periods, deltas


def settle_study(setup):
    """Figure of each N over shorter and earlier windows against whole feedback cycles."""
    points, _ = start_points(setup)
    runs = [(band, volts, n, STUDY_STOP) for band, volts, n in points]
    records, seconds = simulate(setup, runs, STEP, "settle", WAVES)
    largest = {}
    for (band, volts, n), waves in zip(points, records):
        reference, periods, deltas = study_windows(waves, n, setup.vdd)
        print(f"iq: N = {n}, band {band}, vctrl {volts:.4f} V: {reference:+.3f} deg over {periods} "
              f"feedback cycles from {STUDY_REFERENCE * 1e9:.0f} ns", flush=True)
        for (settle, cycles), delta in deltas.items():
            name = "whole" if cycles == n // 2 else str(cycles)
            key = (settle, name)
            largest[key] = max(largest.get(key, 0.0), abs(delta))
            print(f"iq: N = {n}, from {settle * 1e9:.0f} ns over {cycles} cycles: {delta:+.3f} deg "
                  f"from the reference", flush=True)
    for (settle, name), delta in sorted(largest.items(), key=lambda item: (item[0][0], item[0][1])):
        print(f"settle_delta_s{settle * 1e9:.0f}_c{name}_deg = {delta:.3f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    return 0


def sample_figures(path):
    """Figures of one sample's bench log, keyed by name; a log without them fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise BenchError(f"{path}: cannot read ({exc.strerror})") from None
    found = spice.figures(text)
    missing = [name for name in ["quad_error_deg"] + [f"{key}_n{n}_{unit}" for n in DIVIDES
               for key, unit in (("quad_se", "deg"), ("quad_alternating", "deg"), ("quad_rest", "deg"),
                                 ("quad_diff", "deg"), ("duty_ck", "pct"))]
               if name not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing[:3])} in the log")
    return found


def summary(paths):
    """Worst figure, differential figure and the spread of the two terms and of ck duty over samples."""
    if not paths:
        raise BenchError("no sample logs to summarise")
    samples = {Path(path).parent.name: sample_figures(path) for path in paths}
    pooled = {key: np.array([found[f"{key}_n{n}_{unit}"] for found in samples.values() for n in DIVIDES])
              for key, unit in (("quad_alternating", "deg"), ("quad_rest", "deg"), ("duty_ck", "pct"))}
    worst_name = max(samples, key=lambda name: samples[name]["quad_error_deg"])
    diff_name = max(samples, key=lambda name: max(abs(samples[name][f"quad_diff_n{n}_deg"]) for n in DIVIDES))
    result = {
        "samples": len(samples),
        "worst_deg": samples[worst_name]["quad_error_deg"],
        "worst_sample": worst_name,
        "diff_deg": max(abs(samples[diff_name][f"quad_diff_n{n}_deg"]) for n in DIVIDES),
        "diff_sample": diff_name,
        "over_limit": sorted(name for name, found in samples.items() if found["quad_error_deg"] > 3.0),
    }
    for key, values in pooled.items():
        result[f"{key}_mean"] = float(values.mean())
        result[f"{key}_std"] = float(values.std(ddof=1)) if values.size > 1 else 0.0
        result[f"{key}_min"], result[f"{key}_max"] = float(values.min()), float(values.max())
    return result


def print_summary(paths):
    """Print the summary of the sample logs."""
    found = summary(paths)
    print(f"iq: {found['samples']} samples, worst {found['worst_deg']:.3f} deg in {found['worst_sample']}, "
          f"differential {found['diff_deg']:.3f} deg in {found['diff_sample']}, over 3 deg: "
          f"{', '.join(found['over_limit']) or 'none'}")
    for key, unit in (("quad_alternating", "deg"), ("quad_rest", "deg"), ("duty_ck", "%")):
        print(f"iq: {key} mean {found[key + '_mean']:.3f} {unit}, standard deviation "
              f"{found[key + '_std']:.3f}, {found[key + '_min']:.3f} to {found[key + '_max']:.3f}")
    return 0


def main(argv=()):
    if "--table" in argv:
        return write_table()
    if argv and argv[0] == "--summary":
        try:
            return print_summary(argv[1:])
        except BenchError as exc:
            print(f"iq: summary fails: {exc}", flush=True)
            return 1
    setup = Setup("iq")
    setup.header, setup.netlist = setup.header.resolve(), setup.netlist.resolve()
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is not None and "SIGNOFF_HEADER" not in os.environ:
        setup.header.write_text(mismatch_header(spice.resolve_corner(setup.corner), int(seed),
                                                setup.temp, setup.vdd))
    print(f"iq: corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, "
          f"seed {seed or 'none'}, in {setup.dir}", flush=True)

    # fail the sample with its reason
    try:
        if "--settle" in argv:
            return settle_study(setup)
        failed = run(setup)
    except (BenchError, measure.MeasureError, spice.SpiceError) as exc:
        print(f"iq: sample fails: {exc}", flush=True)
        return 1
    if failed:
        print(f"iq: ck is more than {FREQUENCY_TOLERANCE:.1%} off target at N = {failed}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
