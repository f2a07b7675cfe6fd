"""Pump, filter and window measurements at one corner."""

import math

import numpy as np

from . import measure, spice

PERIOD = 20e-9
EDGE = 300e-12
HOLD_CYCLES = 8
COUNTED_CYCLES = 3
STEP = 5e-12

BIAS = """\
* bias, with the outputs this bench does not use on resistors
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
Rvi_bias ib_vi vdd 10k
Rring_bias ib_ring vdd 10k
Rmon_bias ib_mon vdd 10k
"""

CURRENTS = """\
* pump currents
* Each pump has its own bias copy, because the bias output feeds one diode.
xbias_up ib_up vi1 ring1 cmp1 mon1 vdd 0 bias
xbias_dn ib_dn vi2 ring2 cmp2 mon2 vdd 0 bias
Rvi1 vi1 vdd 10k
Rring1 ring1 vdd 10k
Rcmp1 cmp1 vdd 10k
Rmon1 mon1 vdd 10k
Rvi2 vi2 vdd 10k
Rring2 ring2 vdd 10k
Rcmp2 cmp2 vdd 10k
Rmon2 mon2 vdd 10k

* up pump on, down pump on, both enabled
xcp_up vdd 0 0 vdd vdd 0 vmid ib_up out_up vdd 0 cp
xcp_dn 0 vdd vdd 0 vdd 0 vmid ib_dn out_dn vdd 0 cp
Vmid vmid 0 {half}

* both outputs follow the sweep through ammeters
Vsweep sweep 0 0
Vup out_up sweep 0
Vdn out_dn sweep 0
Vsupply vdd 0 {vdd}
"""

OFFSET = """\
{bias}
* reference through the squarer from a 50 ohm source
Vref ref_src 0 PWL({ref_pwl})
Rref ref_src ref_in 50
Cref_pin ref_in 0 0.5p
xref_buf ref_in ref vdd 0 refbuf
Cw_ref ref 0 10f
Cw_fb fb 0 10f
{fb}
* detector and pump, with the top level's wire loads
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vdd 0 vmid ib_cp vctrl vdd 0 cp
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f
Vmid vmid 0 {half}
Rcmp_bias ib_cmp vdd 10k

* vctrl held by a source that counts the charge
Vctrl vctrl 0 PWL({control})
Vsupply vdd 0 {vdd}
"""

FILTER = """\
{bias}
* the control node with every block that loads it
xcp 0 vdd 0 vdd vdd 0 vmid ib_cp vctrl vdd 0 cp
xlpf vctrl 0 lpf
xwin vctrl ib_cmp vmid hi lo vdd 0 wincomp
xvi vctrl ib_vi_in iin vdd 0 vi
xring iin ib_ring_in 0 vdd 0 0 ck ckb vdd 0 ring
Rvi_in ib_vi_in ib_vi 1
Rring_in ib_ring_in ib_ring 1
Cw_vctrl vctrl 0 20f

* bias point through a large resistor, and the test current
Vbias vbias 0 {volts}
Rbias vbias vctrl {rbias}
Itest 0 vctrl DC 0 AC 1
Vsupply vdd 0 {vdd}
"""

WINDOW = """\
{bias}
* comparators on a slow triangle of vctrl
xwin vctrl ib_cmp vmid hi lo vdd 0 wincomp
Vctrl vctrl 0 PWL(0 {low} {top_at} {high} {end_at} {low})
Vsupply vdd 0 {vdd}
"""

PRESET = """\
{bias}
* preset path from the ladder tap through the pump's gate
xwin vctrl ib_cmp vmid hi lo vdd 0 wincomp
xcp 0 vdd 0 vdd 0 vdd vmid ib_cp vctrl vdd 0 cp
Idraw vctrl 0 DC 0
Vsupply vdd 0 {vdd}
"""

FB_SQUARER = """\
* feedback through a squarer identical to the reference's
Vfb fb_src 0 PWL({pwl})
Rfb fb_src fb_in 50
Cfb_pin fb_in 0 0.5p
xfb_buf fb_in fb vdd 0 refbuf
"""

# The same source as the loop bench's behavioural divider, so the detector sees
# the divider's edge. Node lead holds how far fb runs ahead of its grid, in ps.
FB_DIVIDER = """\
* feedback with the divider's edge
Vlead lead 0 PWL({lead})
Bdivider fbsharp 0 V={half}*(1 + tanh(sin({omega}*(time - {first}) + {omega}*1e-12*v(lead))/{width}))
Rdivider fbsharp fb 200
Cw_fb_top fb 0 15f
"""

R_BIAS = 10e6
RAMP = 4e-6


class PumpError(RuntimeError):
    pass


def _deck(setup, body, control, header=None):
    # KLU, because SPARSE can miss a pivot while gmin stepping finds the
    # operating point, and the run then reads as failed.
    lines = ["* pump and filter measurement", setup.includes(header), body, ".options klu",
             ".control", "set wr_singlescale", "set wr_vecnames", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(setup, step=0.02, header=None, name="pump_currents"):
    """Up and down currents in A against vctrl from 0 to vdd, both positive."""
    body = CURRENTS.format(vdd=setup.vdd, half=setup.vdd / 2)
    control = [f"dc Vsweep 0 {setup.vdd} {step}", f"wrdata {name}.txt i(vup) i(vdn)"]
    spice.run(_deck(setup, body, control, header), setup.dir, name)
    table = measure.read_table(setup.dir / f"{name}.txt")
    volts = table[next(iter(table))]
    up, down = table["i(vup)"], -table["i(vdn)"]
    if len(volts) < 3 or not np.all(np.isfinite(up)) or not np.all(np.isfinite(down)):
        raise PumpError(f"{name}: sweep gave {len(volts)} points")
    return volts, up, down


def offset_schedule(levels, period=PERIOD, hold=HOLD_CYCLES, counted=COUNTED_CYCLES, stepped=True):
    """Reference rising edges, the vctrl PWL text and the counted window of each level.

    The first edge comes one period in and each level lasts hold cycles. The
    counted cycles of a level are whole cycles that start half a period after a
    rising edge, away from the pulses, and end a cycle before the next level,
    because the step of vctrl charges the node through the source. The pump's
    replica loop takes about three cycles to settle after a step.

    With stepped false every level holds one vctrl, so a level may count all
    its cycles. With one cycle a level, the first level's window then holds no
    reference edge and can only serve for settling.
    """
    if not levels or counted < 1 or hold < counted or (hold == counted and stepped):
        raise PumpError("need levels and more held cycles than counted ones")
    if not stepped and len(set(levels)) > 1:
        raise PumpError("levels of an unstepped schedule must be equal")
    rising = [period * (1 + k) for k in range(hold * len(levels) + 1)]
    windows, control = [], []
    for index, level in enumerate(levels):
        start = period * hold * index
        if index == 0:
            control.append(f"0 {level:.5f}")
        else:
            control.append(f"{start * 1e9 + period * 0.5e9 - 0.1:.4f}n {levels[index - 1]:.5f}")
            control.append(f"{start * 1e9 + period * 0.5e9:.4f}n {level:.5f}")
        end = start + period * (hold - 0.5)
        windows.append((end - counted * period, end))
    return rising, " ".join(control), windows


def clock_pwl(rising, vdd, stop, period=PERIOD, edge=EDGE):
    """PWL of a square clock with the given rising edges and real edges."""
    points = [(0.0, 0.0)]
    for start in rising:
        for middle, level in ((start, vdd), (start + period / 2, 0.0)):
            if middle - edge / 2 <= points[-1][0] or middle + edge / 2 >= stop:
                continue
            points.append((middle - edge / 2, vdd - level))
            points.append((middle + edge / 2, level))
    return " ".join(f"{t * 1e9:.6f}n {v:g}" for t, v in points)


def feedback(setup, rising, skews, stop, edge=None, delay=0.0, period=PERIOD, hold=HOLD_CYCLES):
    """Netlist of fb, one skew a level of the schedule.

    Without edge, fb comes through a squarer like the reference's. With edge,
    fb has that 10 to 90 % rise time and its rising edges sit delay after the
    reference source's, which stands for the squarer's delay. Each new skew
    starts a quarter period before the level's first edge, where fb is low and
    flat.
    """
    if edge is None:
        shifted = [at + skews[min((index + 1) // hold, len(skews) - 1)] for index, at in enumerate(rising)]
        return FB_SQUARER.format(pwl=clock_pwl(shifted, setup.vdd, stop))
    if edge <= 0 or not math.isfinite(edge):
        raise PumpError(f"fb edge of {edge!r} s")
    lead = [f"0 {-skews[0] * 1e12:.4f}"]
    for index in range(1, len(skews)):
        change = (period * hold * index - period / 4) * 1e9
        lead.append(f"{change:.4f}n {-skews[index - 1] * 1e12:.4f}")
        lead.append(f"{change + 0.1:.4f}n {-skews[index] * 1e12:.4f}")
    omega = 2 * math.pi / period
    return FB_DIVIDER.format(lead=" ".join(lead), half=setup.vdd / 2, omega=f"{omega:.8e}",
                             first=f"{rising[0] + delay:.6e}", width=f"{omega * edge / math.log(9):.6e}")


def reference_delay(setup, header=None, name="pump_delay", cycles=3):
    """Delay in s of the reference squarer with the detector as its load."""
    rising = [PERIOD * (1 + k) for k in range(cycles)]
    stop = PERIOD * (cycles + 0.5)
    waves = _pump_run(setup, rising, [0.0], f"0 {setup.vdd / 2:.5f}", stop, ["v(ref)"], header, name)
    edges = measure.edges(waves["time"], waves["v(ref)"], setup.vdd / 2, "rise")
    if edges.size != cycles:
        raise PumpError(f"{name}: {edges.size} reference edges for {cycles} cycles")
    delay = float(np.mean(edges - np.array(rising)))
    if not 0 < delay < PERIOD / 4:
        raise PumpError(f"{name}: reference squarer delay of {delay:g} s")
    return delay


def charge(time, current, start, stop):
    """Charge in C that a current delivers between start and stop (trapezoid)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise measure.MeasureError("time and current must be equal arrays of two or more samples")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s is outside the record")
    inner = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inner], [stop]))
    return float(np.trapezoid(np.interp(times, time, current), times))


def pulse_widths(time, wave, level, start, stop):
    """Widths in s of the high pulses of wave that rise and fall between start and stop."""
    rises = measure.edges(time, wave, level, "rise")
    falls = measure.edges(time, wave, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > rise]
        if after.size and after[0] < stop:
            widths.append(after[0] - rise)
    return np.array(widths)


def _pump_run(setup, rising, skews, control, stop, save, header, name, fb_edge=None, delay=0.0,
              hold=HOLD_CYCLES):
    """Run the detector and pump on the given reference edges and return the checked record."""
    body = OFFSET.format(bias=BIAS, ref_pwl=clock_pwl(rising, setup.vdd, stop),
                         fb=feedback(setup, rising, skews, stop, fb_edge, delay, hold=hold), half=setup.vdd / 2,
                         control=control, vdd=setup.vdd)
    body += ".option method=trap\n"
    lines = [f"tran {STEP * 1e12:g}p {stop * 1e9:.3f}n 0 {STEP * 1e12:g}p",
             f"wrdata {name}.txt " + " ".join(save)]
    spice.run(_deck(setup, body, lines, header), setup.dir, name)
    waves = measure.read_table(setup.dir / f"{name}.txt")
    if waves["time"][-1] < stop * 0.999:
        raise PumpError(f"{name}: record ends at {waves['time'][-1]:g} s, before {stop:g} s")
    return waves


def _offset_run(setup, levels, skews, save, header, name, fb_edge, delay, hold=HOLD_CYCLES,
                counted=COUNTED_CYCLES, stepped=True):
    """Run the offset schedule with one fb skew a level, and return its windows and waves."""
    rising, control, windows = offset_schedule(levels, hold=hold, counted=counted, stepped=stepped)
    stop = windows[-1][1] + PERIOD / 4
    return windows, _pump_run(setup, rising, skews, control, stop, save, header, name, fb_edge, delay, hold)


def charge_offset(setup, levels, up_current, header=None, name="pump_offset", fb_edge=None, delay=0.0,
                  hold=HOLD_CYCLES):
    """Net pump charge a cycle at zero phase error, at each vctrl level.

    Returns a list of dicts with the level, the charge in C (positive into
    vctrl), the equivalent offset in s (charge over the up current there),
    the up and dn pulse widths and the measured ref-to-fb skew, which is
    removed from the charge with the up current.
    """
    windows, waves = _offset_run(setup, levels, [0.0] * len(levels), ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vctrl)"],
                                 header, name, fb_edge, delay, hold)
    time = waves["time"]

    half = setup.vdd / 2
    results = []
    for level, (start, end) in zip(levels, windows):
        ref = measure.edges(time, waves["v(ref)"], half, "rise")
        fb = measure.edges(time, waves["v(fb)"], half, "rise")
        ref, fb = ref[(ref > start) & (ref < end)], fb[(fb > start) & (fb < end)]
        if ref.size != fb.size or ref.size == 0:
            raise PumpError(f"{name}: {ref.size} ref and {fb.size} fb edges at {level} V")
        skew = float(np.mean(fb - ref))
        up = pulse_widths(time, waves["v(up)"], half, start, end)
        dn = pulse_widths(time, waves["v(dn)"], half, start, end)
        if up.size != ref.size or dn.size != ref.size:
            raise PumpError(f"{name}: {up.size} up and {dn.size} dn pulses for {ref.size} edges at {level} V")

        # The source's current counts positive into vctrl from the pump
        cycles = (end - start) / PERIOD
        per_cycle = charge(time, waves["i(vctrl)"], start, end) / cycles
        current = float(up_current(level))
        corrected = per_cycle - current * skew
        results.append({"vctrl": level, "charge": corrected, "offset": corrected / current,
                        "up_width": float(np.mean(up)), "dn_width": float(np.mean(dn)),
                        "skew": skew})
    return results


def skew_charges(setup, level, skews, header=None, name="pump_skews", fb_edge=None, delay=0.0,
                 hold=HOLD_CYCLES, counted=COUNTED_CYCLES, settle=0):
    """Net pump charge a cycle at one vctrl level for each applied fb-minus-ref skew.

    Each skew holds for hold cycles, as a level of charge_offset does unless
    told otherwise, after settle more levels at the first skew, and the skew
    that counts is the one measured at the detector's inputs. vctrl never
    steps, so a skew may count every cycle it holds, and with one cycle a skew
    the count is the first edge after the skew's change. Returns a list of
    dicts with the measured skew in s and the charge in C a cycle (positive
    into vctrl), one for each of skews.
    """
    if settle < 0 or not skews:
        raise PumpError("need skews and no negative count of settling levels")
    if hold == 1 and settle < 1:
        raise PumpError("one cycle a skew needs a settling level, because the first level holds no edge")
    skews = [skews[0]] * settle + list(skews)
    windows, waves = _offset_run(setup, [level] * len(skews), skews, ["v(ref)", "v(fb)", "i(vctrl)"],
                                 header, name, fb_edge, delay, hold, counted, stepped=False)
    time = waves["time"]

    half = setup.vdd / 2
    ref_all = measure.edges(time, waves["v(ref)"], half, "rise")
    fb_all = measure.edges(time, waves["v(fb)"], half, "rise")
    results = []
    for skew, (start, end) in zip(skews[settle:], windows[settle:]):
        ref = ref_all[(ref_all > start) & (ref_all < end)]
        fb = fb_all[(fb_all > start - PERIOD / 4) & (fb_all < end + PERIOD / 4)]
        if ref.size == 0 or fb.size < ref.size:
            raise PumpError(f"{name}: {ref.size} ref and {fb.size} fb edges at {skew * 1e12:.1f} ps")
        partners = np.array([fb[np.argmin(np.abs(fb - edge))] for edge in ref])
        cycles = (end - start) / PERIOD
        results.append({"skew": float(np.mean(partners - ref)),
                        "charge": charge(time, waves["i(vctrl)"], start, end) / cycles})
    return results


def _skew_charge_arrays(skews, charges):
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or skews.ndim != 1 or skews.size < 2:
        raise PumpError("need two or more skews with one charge each")
    if not np.all(np.isfinite(skews)) or not np.all(np.isfinite(charges)) or np.ptp(skews) < 1e-12:
        raise PumpError("skews or charges are not usable")
    return skews, charges


def pulsed_gain(skews, charges, current):
    """Net charge per unit of skew over the DC current, from a straight-line fit."""
    skews, charges = _skew_charge_arrays(skews, charges)
    if not math.isfinite(current) or current <= 0:
        raise PumpError(f"pump current {current!r} A is not usable")
    gain = float(np.polyfit(skews, charges, 1)[0]) / current
    if not 0.5 < gain < 2.5:
        raise PumpError(f"pulsed gain {gain:.3f} of the DC current, outside 0.5 to 2.5")
    return gain


def zero_charge_skew(skews, charges):
    """Skew in s where the straight line through the charges crosses zero."""
    skews, charges = _skew_charge_arrays(skews, charges)
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise PumpError("net charge does not rise with skew")
    return float(-intercept / slope)


def skew_table(rows):
    """(skew, charge) points of skew_charges rows, in rising skew.

    The net charge must rise with skew over the whole table and the table must
    span zero skew, because the model takes the zero-error charge there.
    """
    if len(rows) < 2:
        raise PumpError(f"a skew table needs two or more points, got {len(rows)}")
    table = sorted((float(row["skew"]), float(row["charge"])) for row in rows)
    skews, charges = _skew_charge_arrays(*zip(*table))
    if np.any(np.diff(skews) <= 0):
        raise PumpError("two table points share one skew")
    if np.any(np.diff(charges) <= 0):
        falls = int(np.flatnonzero(np.diff(charges) <= 0)[0])
        raise PumpError(f"net charge does not rise with skew between {skews[falls] * 1e12:.1f} and "
                        f"{skews[falls + 1] * 1e12:.1f} ps")
    if not skews[0] < 0 < skews[-1]:
        raise PumpError(f"skew table from {skews[0] * 1e12:.1f} to {skews[-1] * 1e12:.1f} ps does not span zero")
    return table


def table_charge(table, skew, up_current, down_current):
    """Net charge a cycle at skew from a skew table, extended beyond its ends
    with the DC up current above and the DC down current below."""
    skews, charges = np.array(table, dtype=float).T
    if skew > skews[-1]:
        return float(charges[-1] + up_current * (skew - skews[-1]))
    if skew < skews[0]:
        return float(charges[0] + down_current * (skew - skews[0]))
    return float(np.interp(skew, skews, charges))


def table_crossing(table):
    """Skew in s where the table's charge crosses zero, by linear interpolation."""
    skews, charges = np.array(table, dtype=float).T
    if not charges[0] < 0 < charges[-1]:
        raise PumpError(f"net charge runs from {charges[0]:g} to {charges[-1]:g} C and does not cross zero")
    above = int(np.flatnonzero(charges > 0)[0])
    (s0, q0), (s1, q1) = table[above - 1], table[above]
    return float(s0 - q0 * (s1 - s0) / (q1 - q0))


def fit_filter(freqs, impedance, taus=None):
    """R, C1, C2 and a shunt conductance G from the impedance of the control node.

    The node admittance is G + sC2 + sC1/(1 + sRC1). For each trial RC1 the
    rest is linear, so the fit scans RC1 and solves the others by least
    squares, each row weighted by the admittance magnitude.
    """
    freqs = np.asarray(freqs, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freqs.shape != impedance.shape or freqs.ndim != 1 or freqs.size < 6:
        raise PumpError("need six or more frequencies with one impedance each")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0) or np.any(freqs <= 0):
        raise PumpError("impedance or frequency is not usable")
    omega = 2 * np.pi * freqs
    admittance = 1 / impedance
    weight = 1 / np.abs(admittance)

    def solve(tau):
        denominator = 1 + (omega * tau) ** 2
        rows_real = np.column_stack([np.ones_like(omega), np.zeros_like(omega), omega ** 2 * tau / denominator])
        rows_imag = np.column_stack([np.zeros_like(omega), omega, omega / denominator])
        matrix = np.vstack([rows_real * weight[:, None], rows_imag * weight[:, None]])
        target = np.concatenate([admittance.real * weight, admittance.imag * weight])
        values, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return values, float(np.sum((matrix @ values - target) ** 2))

    grid = taus if taus is not None else np.geomspace(1e-9, 1e-4, 500)
    errors = [solve(tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if solve(math.exp(a))[1] <= solve(math.exp(b))[1]:
            high = b
        else:
            low = a
    tau = math.exp((low + high) / 2)
    (g, c2, c1), residual = solve(tau)
    if c1 <= 0 or c2 <= 0:
        raise PumpError(f"filter fit gave C1 = {c1:g} F and C2 = {c2:g} F")
    return {"r": tau / c1, "c1": float(c1), "c2": float(c2), "g": float(g),
            "residual": residual / (2 * freqs.size)}


def filter_values(setup, volts, header=None, name="filter_ac"):
    """R, C1 and C2 of the control node at one vctrl, from its AC impedance."""
    body = FILTER.format(bias=BIAS, volts=volts, rbias=R_BIAS, vdd=setup.vdd)
    control = ["ac dec 20 10k 100meg", f"wrdata {name}.txt vr(vctrl) vi(vctrl)"]
    spice.run(_deck(setup, body, control, header), setup.dir, name)
    table = measure.read_table(setup.dir / f"{name}.txt")
    freqs = table[next(iter(table))]
    found = fit_filter(freqs, table["vr(vctrl)"] + 1j * table["vi(vctrl)"])
    found["g"] -= 1 / R_BIAS
    return found


def thresholds(time, control, output, level):
    """Control values where output rises and where it falls through level (first of each)."""
    rises = measure.edges(time, output, level, "rise")
    falls = measure.edges(time, output, level, "fall")
    if rises.size == 0 or falls.size == 0:
        raise PumpError(f"comparator output has {rises.size} rising and {falls.size} falling edges")
    return float(np.interp(rises[0], time, control)), float(np.interp(falls[0], time, control))


def window(setup, header=None, name="window"):
    """Window thresholds in V: hi_on, hi_off, lo_on, lo_off."""
    low, high = 0.2 * setup.vdd, 0.8 * setup.vdd
    body = WINDOW.format(bias=BIAS, low=low, high=high, top_at=f"{RAMP * 1e9:.1f}n",
                         end_at=f"{2 * RAMP * 1e9:.1f}n", vdd=setup.vdd)
    body += ".option method=trap\n"
    control = [f"tran 100p {2 * RAMP * 1e9:.1f}n 0 1n", f"wrdata {name}.txt v(vctrl) v(hi) v(lo)"]
    spice.run(_deck(setup, body, control, header), setup.dir, name)
    waves = measure.read_table(setup.dir / f"{name}.txt")
    time, vctrl = waves["time"], waves["v(vctrl)"]
    hi_on, hi_off = thresholds(time, vctrl, waves["v(hi)"], setup.vdd / 2)
    lo_on, lo_off = thresholds(time, vctrl, waves["v(lo)"], setup.vdd / 2)
    if not lo_on <= lo_off < hi_off <= hi_on:
        raise PumpError(f"window thresholds out of order: lo {lo_on:.4f}/{lo_off:.4f}, "
                        f"hi {hi_off:.4f}/{hi_on:.4f} V")
    return {"hi_on": hi_on, "hi_off": hi_off, "lo_on": lo_on, "lo_off": lo_off}


def preset(setup, draw=10e-6, header=None, name="preset"):
    """Preset voltage and the source resistance of the preset path."""
    body = PRESET.format(bias=BIAS, vdd=setup.vdd)
    control = [f"dc Idraw 0 {draw} {draw}", f"wrdata {name}.txt v(vctrl)"]
    spice.run(_deck(setup, body, control, header), setup.dir, name)
    table = measure.read_table(setup.dir / f"{name}.txt")
    volts = table["v(vctrl)"]
    if volts.size != 2:
        raise PumpError(f"{name}: {volts.size} points, expected 2")
    resistance = (volts[0] - volts[1]) / draw
    if not 0 < resistance < 1e6:
        raise PumpError(f"{name}: preset path of {resistance:g} ohm")
    return {"vmid": float(volts[0]), "preset_r": float(resistance)}
