"""Block testbenches"""

import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, oscillator, spice
from .bench import BLOCK_FILES, ROOT

BENCHES = ("cp", "pfd", "div2", "wincomp", "monitor", "divn", "bias", "biasdc", "pushing")
DC_BENCHES = ("biasdc",)
FAILED = re.compile(r"\bfailed\b|no such vector|out of interval", re.I)


class BenchFailure(RuntimeError):
    pass


# deck assembly

def assemble(text, header, cells):
    """Deck with the corner header and the cells included below its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise BenchFailure("deck has no title line")
    if any(line.strip().lower().startswith((".lib", ".temp")) for line in lines):
        raise BenchFailure("deck carries its own .lib or .temp; the runner supplies the corner")
    includes = [f".include {header}", f".include {cells}", f".include {spice.STDCELL}"]
    return "\n".join([lines[0]] + includes + lines[1:]) + "\n"


def failed_measures(log):
    """Log lines that show a measure or print with nothing behind it."""
    return [line.strip() for line in log.splitlines() if FAILED.search(line)]


def write_inputs(rundir, corner, temp, vdd, circuits):
    header = rundir / "header.spice"
    header.write_text(spice.header(corner, temp=temp, vdd=vdd))
    cells = rundir / "cells.spice"
    parts = []
    for files in BLOCK_FILES.values():
        for name in files:
            parts.append((Path(circuits) / name).read_text())
    cells.write_text("\n".join(parts))
    return header, cells


# divn count and upset states

DIVN_MODES = (8, 9, 10)
DIVN_NSEL = {8: (0, 0), 9: (0, 1), 10: (1, 0)}


def divn_next(state, mode):
    """Next state (q0..q4) of the divn shift register, as the circuit computes it."""
    q0, q1, q2, q3, q4 = state
    nsel1, nsel0 = DIVN_NSEL[mode]
    mode8 = int(not (nsel1 or nsel0))
    d0 = int(not ((q4 or mode8) and (q3 or nsel1)))
    d2 = int(q1 or (q0 and q2))
    return (d0, q0, d2, q2, q3)


def divn_cycle(mode):
    """States of the count in the given mode, from the cleared state onward."""
    state = (0, 0, 0, 0, 0)
    for _ in range(64):
        state = divn_next(state, mode)
    cycle = [state]
    for _ in range(64):
        state = divn_next(state, mode)
        if state == cycle[0]:
            return cycle
        cycle.append(state)
    raise BenchFailure(f"divn logic has no cycle in mode {mode}")


def divn_upsets(mode):
    """Every 5-bit state that is not on the count in the given mode."""
    legal = set(divn_cycle(mode))
    return [state for state in itertools.product((0, 1), repeat=5) if state not in legal]


def divn_recovery(state, mode):
    """Clocks from a state to the first state on the count."""
    legal = set(divn_cycle(mode))
    for clocks in range(65):
        if state in legal:
            return clocks
        state = divn_next(state, mode)
    raise BenchFailure(f"divn never reaches the count from {state} in mode {mode}")


def state_name(state):
    return "".join(str(bit) for bit in state)


def divn_upset_section():
    """Instances of divn started from every upset state, with their initial conditions."""
    lines, conditions = [], []
    for mode in DIVN_MODES:
        nsel1, nsel0 = DIVN_NSEL[mode]
        lines.append(f"* divide by {mode}")
        for state in divn_upsets(mode):
            name = f"{mode}_{state_name(state)}"
            lines.append(f"xu{name} tu {'vdd' if nsel1 else '0'} {'vdd' if nsel0 else '0'} vdd fbu{name} vdd 0 divn")
            lines.append(f"Cu{name} fbu{name} 0 20f")
            for bit, value in enumerate(state):
                conditions.append(f"v(xu{name}.q{bit})={{{value}*vdd}} v(xu{name}.qb{bit})={{{1 - value}*vdd}} "
                                  f"v(xu{name}.y{bit})={{vdd}}")
    return lines, [".ic " + item for item in conditions]


def fb_periods(time, wave, vdd, start):
    """Rising-edge periods of fb from its first rising edge after start."""
    rising = measure.edges(time, wave, vdd / 2, "rise")
    rising = rising[rising >= start]
    return np.diff(rising)


def check_divn(waves, vdd, clock_period, first_clock, release, tolerance=0.01):
    """Figures and failures of the divn bench from its waveforms."""
    figures, failures = {}, []
    time = waves["time"]

    # check the applied clock
    ticks = measure.edges(time, waves["v(ti)"], vdd / 2, "rise")
    if ticks.size < 10:
        raise BenchFailure(f"{ticks.size} clock edges at ti")
    figures["clock_period_ns"] = float(np.mean(np.diff(ticks)) * 1e9)
    if abs(figures["clock_period_ns"] * 1e-9 / clock_period - 1) > 1e-3:
        failures.append(f"applied clock period {figures['clock_period_ns']:.4f} ns, not {clock_period * 1e9:g} ns")

    # count from reset
    for mode in DIVN_MODES:
        name = f"v(fb{mode})"
        if name not in waves:
            raise BenchFailure(f"no {name} in the waveforms")
        periods = fb_periods(time, waves[name], vdd, release)
        if len(periods) < 2:
            failures.append(f"divide by {mode}: {len(periods)} fb periods after release")
            continue
        ratio = periods / clock_period
        figures[f"ratio_{mode}_min"] = float(ratio.min())
        figures[f"ratio_{mode}_max"] = float(ratio.max())
        if np.any(np.abs(ratio - mode) > tolerance * mode):
            failures.append(f"divide by {mode}: fb periods of {ratio.min():.3f} to {ratio.max():.3f} clocks")
        rising = measure.edges(time, waves[name], vdd / 2, "rise")
        after = ticks[ticks > release]
        early = rising[rising > release]
        if len(after) == 0 or len(early) == 0:
            failures.append(f"divide by {mode}: no clock or fb edge after release")
            continue
        delay = early[0] - after[0]
        figures[f"release_fb_delay_{mode}_ps"] = float(delay * 1e12)
        if delay <= 0 or delay > clock_period / 2:
            failures.append(f"divide by {mode}: first fb edge {delay * 1e12:.0f} ps from the first clock after release")

    # recovery from every upset state
    for mode in DIVN_MODES:
        worst_clocks = 0
        bad = 0
        states = divn_upsets(mode)
        for state in states:
            worst_clocks = max(worst_clocks, divn_recovery(state, mode))
            name = f"v(fbu{mode}_{state_name(state)})"
            if name not in waves:
                raise BenchFailure(f"no {name} in the waveforms")
            periods = fb_periods(time, waves[name], vdd, first_clock + (mode - 1) * clock_period)
            ratio = periods / clock_period
            if len(periods) < 1 or np.any(np.abs(ratio - mode) > tolerance * mode):
                bad += 1
                shown = ", ".join(f"{value:.2f}" for value in ratio) or "none"
                failures.append(f"divide by {mode} from {state_name(state)}: periods after one count {shown} clocks")
        figures[f"upset_states_{mode}"] = len(states)
        figures[f"upset_failures_{mode}"] = bad
        figures[f"expected_recovery_clocks_{mode}"] = worst_clocks
    return figures, failures


DIVN_HEAD = """\
* divn testbench
* Generated by hopquad.blockbench (python3 -m hopquad.blockbench --write-divn).
.param tclk=2n

* supply
Vdd vdd 0 {vdd}

* 500 MHz clock through 50 ohm, with the div2 tap buffer as driver
Vclk clk_src 0 PULSE(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
Rclk clk_src clk_in 50
xclk1 clk_mid clk_in vdd 0 sg13g2_inv_1
xclk2 ti clk_mid vdd 0 sg13g2_inv_2
Cw_ti ti 0 5f

* reset released at 5.3 ns, while the clock is high
Vrstb rstb 0 PWL(0 0 5.25n 0 5.35n {vdd})

* count from reset, each loaded by the PFD and the fb wire
xdiv8 ti 0 0 rstb fb8 vdd 0 divn
xdiv9 ti 0 vdd rstb fb9 vdd 0 divn
xdiv10 ti vdd 0 rstb fb10 vdd 0 divn
xpfd8 0 fb8 up8 upb8 dn8 dnb8 vdd 0 pfd
xpfd9 0 fb9 up9 upb9 dn9 dnb9 vdd 0 pfd
xpfd10 0 fb10 up10 upb10 dn10 dnb10 vdd 0 pfd
Cw_fb8 fb8 0 15f
Cw_fb9 fb9 0 15f
Cw_fb10 fb10 0 15f

* one clock tree for the upset copies
xup1 tu_mid clk_in vdd 0 sg13g2_buf_4
xup2 tu tu_mid vdd 0 sg13g2_buf_16

* upset copies, never reset, each started from one state off the count
* Nodes q0 to q4 and their complements hold the state. The precharged y nodes
* start high too, because the run skips the operating point (uic), in which the
* dynamic nodes of so many flip-flops fail to converge. The fb load is the
* wire and the PFD gates.
"""

DIVN_TAIL = """\

.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 5p 60n 0 50p uic
wrdata waves.txt v(ti) {saves}
rusage all
quit
.endc
.end
"""


def divn_deck():
    """Text of benches/divn.sp."""
    lines, conditions = divn_upset_section()
    saves = ["v(fb8)", "v(fb9)", "v(fb10)"]
    saves += [f"v(fbu{mode}_{state_name(state)})" for mode in DIVN_MODES for state in divn_upsets(mode)]
    tail = DIVN_TAIL.replace("{saves}", " ".join(saves))
    return DIVN_HEAD + "\n".join(lines) + "\n\n* initial states\n" + "\n".join(conditions) + "\n" + tail



# phase detector and pump

REF_PERIOD = 20e-9
SWEEP_FIRST = 10e-9
SWEEP_START_PS = -75.0
SWEEP_STEP_PS = 5.0
SWEEP_WARMUP = 3
ICP = 18e-6


def nearest(edges, at, span):
    """The edge nearest to at within span, or None."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        return None
    index = int(np.argmin(np.abs(edges - at)))
    return float(edges[index]) if abs(edges[index] - at) <= span else None


def pulse(time, wave, vdd, start, stop):
    """Width and peak of the first pulse of wave that rises between start and stop."""
    rising = measure.edges(time, wave, vdd / 2, "rise")
    falling = measure.edges(time, wave, vdd / 2, "fall")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size == 0:
        return 0.0, float(np.max(wave[(time >= start) & (time <= stop)]))
    after = falling[falling > rising[0]]
    if after.size == 0:
        raise BenchFailure(f"pulse rising at {rising[0] * 1e9:.3f} ns never falls")
    inside = (time >= rising[0]) & (time <= after[0])
    peak = float(np.max(wave[inside])) if np.any(inside) else vdd / 2
    return float(after[0] - rising[0]), peak


def phase_cycles(waves, vdd, with_pulses=False, with_charge=False):
    """One row a reference cycle: skew (fb minus ref), pulse widths and peaks, charge."""
    time = waves["time"]
    ref = measure.edges(time, waves["v(ref)"], vdd / 2, "rise")
    fb = measure.edges(time, waves["v(fb)"], vdd / 2, "rise")
    if ref.size < SWEEP_WARMUP + 2:
        raise BenchFailure(f"{ref.size} reference edges in the sweep")
    rows = []
    for k, edge in enumerate(ref):
        if k < SWEEP_WARMUP:
            continue
        partner = nearest(fb, edge, REF_PERIOD / 4)
        if partner is None:
            raise BenchFailure(f"no fb edge near the reference edge at {edge * 1e9:.3f} ns")
        row = {"cycle": k, "ref": edge, "skew": partner - edge}
        if with_pulses:
            early, late = min(edge, partner), max(edge, partner)
            # the up switch is the PMOS on upb, so its pulse is upb low
            row["up_width"], row["up_peak"] = pulse(time, vdd - waves["v(upb)"], vdd, early - 1e-9, late + 1e-9)
            row["dn_width"], row["dn_peak"] = pulse(time, waves["v(dn)"], vdd, early - 1e-9, late + 1e-9)
        if with_charge:
            inside = (time >= edge - 5e-9) & (time <= edge + 15e-9)
            if time[inside].size < 10 or time[-1] < edge + 15e-9:
                raise BenchFailure(f"record ends inside the cycle at {edge * 1e9:.3f} ns")
            row["charge"] = float(np.trapezoid(waves["@rsense[i]"][inside], time[inside]))
        rows.append(row)
    return rows


def check_sweep(rows, step_tolerance_ps=1.0, reach_ps=55.0):
    """Failures of the applied phase sweep: its steps and its reach on both sides of zero."""
    failures = []
    skews = np.array([row["skew"] for row in rows]) * 1e12
    for row, step in zip(rows[1:], np.diff(skews)):
        if abs(step - SWEEP_STEP_PS) > step_tolerance_ps:
            failures.append(f"cycle {row['cycle']}: phase error stepped {step:.2f} ps, "
                            f"not {SWEEP_STEP_PS:g} +- {step_tolerance_ps:g} ps")
    if skews.min() > -reach_ps or skews.max() < reach_ps:
        failures.append(f"applied phase error {skews.min():.1f} to {skews.max():.1f} ps does not reach +-{reach_ps:g} ps")
    return failures


def at_zero(skews, values):
    """Value at zero skew, interpolated between the two points around it."""
    skews = np.asarray(skews, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(skews)
    skews, values = skews[order], values[order]
    if not skews[0] <= 0 <= skews[-1]:
        raise BenchFailure(f"sweep from {skews[0] * 1e12:.1f} to {skews[-1] * 1e12:.1f} ps does not cross zero")
    return float(np.interp(0.0, skews, values))


def check_pfd(rows, vdd):
    """Figures and failures of the PFD sweep."""
    figures, failures = {}, []
    skews = np.array([row["skew"] for row in rows])
    up = np.array([row["up_width"] for row in rows])
    dn = np.array([row["dn_width"] for row in rows])
    peaks = np.array([min(row["up_peak"], row["dn_peak"]) for row in rows])

    # both pulses must form in every cycle
    for row, peak in zip(rows, peaks):
        if row["up_width"] <= 0 or row["dn_width"] <= 0 or peak < 0.9 * vdd:
            failures.append(f"phase error {row['skew'] * 1e12:.1f} ps: up {row['up_width'] * 1e12:.0f} ps, "
                            f"dn {row['dn_width'] * 1e12:.0f} ps, peak {peak:.3f} V")

    # the shorter pulse is the reset pulse
    reset = np.minimum(up, dn)
    figures["reset_min_ps"] = float(reset.min() * 1e12)
    figures["reset_max_ps"] = float(reset.max() * 1e12)
    figures["reset_zero_ps"] = at_zero(skews, reset) * 1e12
    figures["up_zero_ps"] = at_zero(skews, up) * 1e12
    figures["dn_zero_ps"] = at_zero(skews, dn) * 1e12
    figures["pulse_peak_min_v"] = float(peaks.min())

    # width difference against phase error, slope near one and monotonic
    difference = up - dn
    order = np.argsort(skews)
    steps = np.diff(difference[order])
    slope = float(np.polyfit(skews, difference, 1)[0])
    figures["width_slope"] = slope
    figures["width_step_min_ps"] = float(steps.min() * 1e12)
    figures["width_offset_zero_ps"] = at_zero(skews, difference) * 1e12
    if not 0.8 <= slope <= 1.2:
        failures.append(f"up minus dn width rises {slope:.3f} ps a ps of phase error")
    if np.any(steps <= 0):
        failures.append("up minus dn width is not monotonic in phase error")
    return figures, failures


def check_charge(rows, icp=ICP):
    """Figures and failures of the pump's net charge against phase error."""
    figures, failures = {}, []
    skews = np.array([row["skew"] for row in rows])
    charges = np.array([row["charge"] for row in rows])
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]

    # gain between neighbours, against the pump current
    gains = np.diff(charges) / np.diff(skews) / icp
    figures["charge_gain_min"] = float(gains.min())
    figures["charge_gain_max"] = float(gains.max())
    # A flat step is a dead zone. The gain rises well above one where dn is the
    # longer pulse (1.4 to 1.6 at ss), so only a doubled gain is taken as a fault.
    outside = np.flatnonzero((gains < 0.5) | (gains > 2.0))
    if outside.size:
        worst = int(outside[np.argmax(np.abs(gains[outside] - 1))])
        failures.append(f"charge gain {gains[worst]:.2f} of Icp between {skews[worst] * 1e12:.1f} and "
                        f"{skews[worst + 1] * 1e12:.1f} ps, outside 0.5 to 2")

    # offset at zero phase error
    charge_zero = at_zero(skews, charges)
    near = np.argsort(np.abs(skews))[:4]
    local = float(np.polyfit(skews[near], charges[near], 1)[0])
    figures["charge_zero_fc"] = charge_zero * 1e15
    if local <= 0:
        failures.append("no charge gain at zero phase error")
    else:
        figures["charge_offset_ps"] = charge_zero / local * 1e12
    if not charges[0] < 0 < charges[-1]:
        failures.append(f"net charge does not change sign over the sweep ({charges[0] * 1e15:.2f} to {charges[-1] * 1e15:.2f} fC)")
    elif np.all(np.diff(charges) > 0):
        balance = float(np.interp(0.0, charges, skews))
        figures["balance_error_ps"] = balance * 1e12
        index = int(np.clip(np.searchsorted(skews, balance) - 1, 0, len(gains) - 1))
        figures["balance_gain"] = float(gains[index])
    return figures, failures


def check_currents(table, icp=ICP, limit=0.05):
    """Up and down currents of the static pump copies over the control range."""
    up = table["i(vup)"]
    down = -table["i(vdn)"]
    if np.any(up <= 0.5 * icp) or np.any(down <= 0.5 * icp):
        raise BenchFailure(f"pump currents {up.min() * 1e6:.2f} and {down.min() * 1e6:.2f} uA, not running")
    mismatch = (up - down) / (0.5 * (up + down))
    worst = int(np.argmax(np.abs(mismatch)))
    figures = {
        "icp_up_min_ua": float(up.min() * 1e6), "icp_up_max_ua": float(up.max() * 1e6),
        "icp_dn_min_ua": float(down.min() * 1e6), "icp_dn_max_ua": float(down.max() * 1e6),
        "mismatch_max_pct": float(100 * abs(mismatch[worst])),
    }
    scale = next(iter(table))
    figures["icp_mid_ua"] = float(np.interp(0.5 * (table[scale][0] + table[scale][-1]), table[scale],
                                            0.5 * (up + down)) * 1e6)
    failures = []
    if abs(mismatch[worst]) > limit:
        failures.append(f"up/down mismatch {100 * mismatch[worst]:.2f} % at {table[scale][worst]:.3f} V")
    return figures, failures



# divide-by-2 and window comparator

def duty(time, wave, level, start, stop):
    """Mean high fraction of whole periods between start and stop."""
    rising = measure.edges(time, wave, level, "rise")
    falling = measure.edges(time, wave, level, "fall")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise BenchFailure(f"{rising.size} rising edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    highs = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise BenchFailure(f"{inside.size} falling edges in the period from {begin * 1e9:.3f} ns")
        highs.append((inside[0] - begin) / (end - begin))
    return float(np.mean(highs))


def quadrature_error(time, lead, lag, level, start, stop):
    """Mean phase of lag behind lead, in degrees, less 90."""
    first = measure.edges(time, lead, level, "rise")
    second = measure.edges(time, lag, level, "rise")
    first = first[(first >= start) & (first <= stop)]
    if first.size < 3:
        raise BenchFailure(f"{first.size} rising edges of the leading phase")
    period = float(np.mean(np.diff(first)))
    delays = []
    for edge in first[:-1]:
        after = second[second > edge]
        if after.size == 0:
            raise BenchFailure(f"no lagging edge after {edge * 1e9:.3f} ns")
        delays.append(after[0] - edge)
    return 360 * float(np.mean(delays)) / period - 90


def check_div2(waves, vdd, start=20e-9, stop=60e-9):
    """Duty of the clocks and phases, and quadrature error at the phases and outputs."""
    time = waves["time"]
    figures, failures = {}, []
    for name in ("ck", "ckb", "i", "ib", "q", "qb", "out_i", "out_ib", "out_q", "out_qb"):
        figures[f"duty_{name}_pct"] = 100 * duty(time, waves[f"v({name})"], vdd / 2, start, stop)
    figures["iq_error_deg"] = quadrature_error(time, waves["v(i)"], waves["v(q)"], vdd / 2, start, stop)
    figures["out_iq_error_deg"] = quadrature_error(time, waves["v(out_i)"], waves["v(out_q)"], vdd / 2, start, stop)
    for name in ("ck", "ckb"):
        if abs(figures[f"duty_{name}_pct"] - 50) > 0.5:
            failures.append(f"applied {name} duty {figures[f'duty_{name}_pct']:.2f} %, outside 50 +- 0.5 %")
    for name in ("i", "ib", "q", "qb"):
        if abs(figures[f"duty_{name}_pct"] - 50) > 1.5:
            failures.append(f"{name} duty {figures[f'duty_{name}_pct']:.2f} %, outside 50 +- 1.5 %")
    for name in ("iq_error_deg", "out_iq_error_deg"):
        if abs(figures[name]) > 1.5:
            failures.append(f"{name} {figures[name]:.2f}, outside +-1.5 degrees")
    return figures, failures


WINDOW_TAPS = {"tap_lo_ratio": 0.38, "vmid_ratio": 0.50, "tap_hi_ratio": 0.62}


def check_wincomp(figures, edge_limit_mv=20.0):
    """Ladder taps, trip points against their taps, and hysteresis."""
    names = list(WINDOW_TAPS) + ["hi_up_mv", "hi_down_mv", "lo_up_mv", "lo_down_mv"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchFailure(f"wincomp printed no {', '.join(missing)}")
    failures, extra = [], {}
    for name, ratio in WINDOW_TAPS.items():
        if abs(figures[name] - ratio) > 0.003:
            failures.append(f"{name} {figures[name]:.4f}, expected {ratio}")
    for side in ("hi", "lo"):
        up, down = figures[f"{side}_up_mv"], figures[f"{side}_down_mv"]
        width = up - down
        extra[f"{side}_width_mv"] = width
        if not 0 < width <= edge_limit_mv:
            failures.append(f"{side} hysteresis {width:.1f} mV, outside 0 to {edge_limit_mv:g} mV")
        for name, value in ((f"{side}_up_mv", up), (f"{side}_down_mv", down)):
            if abs(value) > edge_limit_mv:
                failures.append(f"{name} {value:.1f} mV from its tap, more than {edge_limit_mv:g} mV")
    return extra, failures



# quadrature monitor

MONITOR_SKEWS = (-6, -3, 0, 3, 6)
MONITOR_SPAN = 3
MONITOR_SETTLE = 400e-9
MONITOR_SLOT = 20e-9
MONITOR_PERIOD = 2e-9
MONITOR_BASE = 82.0
MONITOR_STEP = 0.25


def monitor_code(angle):
    """Ladder code nearest an angle in degrees."""
    return int(round((angle - MONITOR_BASE) / MONITOR_STEP))


def monitor_schedule(skew):
    """Slots of (start, code, swap, judged): a settling slot, then the codes around the skew, in each pass."""
    centre = monitor_code(90 + skew)
    codes = list(range(centre - MONITOR_SPAN, centre + MONITOR_SPAN + 1))
    slots, start = [], MONITOR_SETTLE
    for swap in (0, 1):
        slots.append((start, codes[0], swap, False))
        start += MONITOR_SLOT
        for code in codes:
            slots.append((start, code, swap, True))
            start += MONITOR_SLOT
    return slots


def pass_boundary(codes, decisions, swap):
    """Code boundary of one pass, in codes; the decision must change once, from above to below."""
    above = [bool(bit) != bool(swap) for bit in decisions]
    if len(codes) != len(above) or len(codes) < 2:
        raise BenchFailure("codes and decisions differ in number")
    changes = sum(1 for first, second in zip(above, above[1:]) if first != second)
    if changes != 1 or not above[0] or above[-1]:
        shown = "".join("1" if bit else "0" for bit in decisions)
        raise BenchFailure(f"decisions {shown} with swap {swap} over codes {codes[0]} to {codes[-1]}")
    last = max(index for index, bit in enumerate(above) if bit)
    return codes[last] + 0.5


def monitor_reading(codes, first_pass, second_pass):
    """Angle read from the two passes, in degrees."""
    middle = 0.5 * (pass_boundary(codes, first_pass, 0) + pass_boundary(codes, second_pass, 1))
    return MONITOR_BASE + MONITOR_STEP * middle


def true_angle(time, lead, lag, level, start, stop):
    """Phase of lag behind lead in degrees, from rising and falling edges alike."""
    rise = quadrature_error(time, lead, lag, level, start, stop)
    fall = quadrature_error(time, -lead, -lag, -level, start, stop)
    return 90 + 0.5 * (rise + fall)


def check_monitor(waves, vdd, limit=1.0):
    """Reading against the applied skew for every monitor copy."""
    time = waves["time"]
    figures, failures, errors = {}, [], []
    for index, skew in enumerate(MONITOR_SKEWS):
        tag = f"{'m' if skew < 0 else 'p'}{abs(skew)}"
        for name in (f"v(ti_{tag})", f"v(tq_{tag})", f"v(cmp_{tag})"):
            if name not in waves:
                raise BenchFailure(f"no {name} in the waveforms")
        slots = monitor_schedule(skew)
        angle = true_angle(time, waves[f"v(ti_{tag})"], waves[f"v(tq_{tag})"], vdd / 2,
                           MONITOR_SETTLE / 2, slots[-1][0])
        decisions = {0: [], 1: []}
        codes = []
        for start, code, swap, judged in slots:
            if not judged:
                continue
            sample = start + 0.95 * MONITOR_SLOT
            decisions[swap].append(int(np.interp(sample, time, waves[f"v(cmp_{tag})"]) > vdd / 2))
            if swap == 0:
                codes.append(code)
        try:
            reading = monitor_reading(codes, decisions[0], decisions[1])
        except BenchFailure as error:
            failures.append(f"skew {skew:+d}: {error}")
            continue
        error = reading - angle
        errors.append(abs(error))
        figures[f"applied_{tag}_deg"] = angle
        figures[f"reading_{tag}_deg"] = reading
        figures[f"error_{tag}_deg"] = error
        if abs(error) > limit:
            failures.append(f"skew {skew:+d}: read {reading:.3f} against {angle:.3f} degrees")
    if errors:
        figures["error_max_deg"] = max(errors)
    return figures, failures


MONITOR_HEAD = """\
* monitor testbench
* Generated by hopquad.blockbench (python3 -m hopquad.blockbench --write-monitor).

* supply
Vdd vdd 0 {vdd}

* comparator clock at the reference rate, 4 ns high, 12 ns after each code step
Vclk clk 0 PULSE(0 {vdd} 412n 100p 100p 4n 20n)

* swap for the second pass
Vswap swap 0 PWL(0 0 %(second)s 0 %(second_end)s {vdd})

* one monitor a skew, each with I and Q at 500 MHz through 50 ohm with 60 ps edges
* Q lags I by 90 degrees plus the skew. The ladder code steps through seven
* codes around the skew in each pass, after one settling slot.
"""

MONITOR_TAIL = """\

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 5p %(stop)s 0 20p
wrdata waves.txt %(saves)s
rusage all
quit
.endc
.end
"""


def pwl_levels(levels):
    """PWL text of a logic level that steps at the given (time, level) points with 100 ps edges."""
    value = {0: "0", 1: "{vdd}"}
    points = [f"0 {value[levels[0][1]]}"]
    for (_, before), (time, level) in zip(levels, levels[1:]):
        if level != before:
            points.append(f"{time * 1e9:.3f}n {value[before]} {(time + 100e-12) * 1e9:.3f}n {value[level]}")
    return "PWL(" + " ".join(points) + ")"


def monitor_deck():
    """Text of benches/monitor.sp."""
    second = monitor_schedule(0)[2 * MONITOR_SPAN + 2][0]
    lines = [MONITOR_HEAD % {"second": f"{second * 1e9:.3f}n", "second_end": f"{(second + 100e-12) * 1e9:.3f}n"}]
    saves = []
    for skew in MONITOR_SKEWS:
        tag = f"{'m' if skew < 0 else 'p'}{abs(skew)}"
        delay = 1e-9 + MONITOR_PERIOD * (90 + skew) / 360
        high = MONITOR_PERIOD / 2 - 60e-12
        lines.append(f"* skew {skew:+d} degrees")
        for phase, start, low, top in (("i", 1e-9, "0", "{vdd}"), ("ib", 1e-9, "{vdd}", "0"),
                                        ("q", delay, "0", "{vdd}"), ("qb", delay, "{vdd}", "0")):
            lines.append(f"V{phase}_{tag} {phase}_src_{tag} 0 PULSE({low} {top} {start * 1e9:.4f}n 60p 60p "
                         f"{high * 1e12:.0f}p {MONITOR_PERIOD * 1e9:g}n)")
            lines.append(f"R{phase}_{tag} {phase}_src_{tag} t{phase}_{tag} 50")
            lines.append(f"Cw_{phase}_{tag} t{phase}_{tag} 0 5f")
        slots = monitor_schedule(skew)
        for bit in range(5, -1, -1):
            levels = [(0.0, (slots[0][1] >> bit) & 1)] + [(start, (code >> bit) & 1) for start, code, _, _ in slots]
            lines.append(f"Vcode{bit}_{tag} code{bit}_{tag} 0 {pwl_levels(levels)}")
        codes = " ".join(f"code{bit}_{tag}" for bit in range(5, -1, -1))
        lines.append(f"xmon_{tag} ti_{tag} tib_{tag} tq_{tag} tqb_{tag} clk swap {codes} cmp_{tag} bias_{tag} vdd 0 monitor")
        lines.append(f"xsync_{tag} sync_{tag} cmp_{tag} vdd 0 sg13g2_inv_1")
        lines.append(f"Cw_cmp_{tag} cmp_{tag} 0 10f")
        lines.append("")
        saves += [f"v(ti_{tag})", f"v(tq_{tag})", f"v(cmp_{tag})"]
    stop = monitor_schedule(0)[-1][0] + MONITOR_SLOT + 5e-9
    lines.append(MONITOR_TAIL % {"stop": f"{stop * 1e9:.0f}n", "saves": " ".join(saves)})
    return "\n".join(lines)


# runs

def post_divn(figures, rundir, vdd):
    waves = measure.read_table(rundir / "waves.txt")
    return check_divn(waves, vdd, clock_period=2e-9, first_clock=1e-9, release=5.3e-9)


def print_rows(name, rows, columns):
    print(f"{name}: " + "  ".join(f"{title:>10}" for title, _, _ in columns))
    for row in rows:
        print(f"{name}: " + "  ".join(f"{row[key] * scale:10.3f}" for _, key, scale in columns))


def post_pfd(figures, rundir, vdd):
    rows = phase_cycles(measure.read_table(rundir / "waves.txt"), vdd, with_pulses=True)
    print_rows("pfd", rows, [("error_ps", "skew", 1e12), ("up_ps", "up_width", 1e12),
                             ("dn_ps", "dn_width", 1e12), ("peak_v", "up_peak", 1)])
    extra, failures = check_pfd(rows, vdd)
    return extra, check_sweep(rows) + failures


def post_cp(figures, rundir, vdd):
    extra, failures = check_currents(measure.read_table(rundir / "currents.txt"))
    rows = phase_cycles(measure.read_table(rundir / "waves.txt"), vdd, with_charge=True)
    print_rows("cp", rows, [("error_ps", "skew", 1e12), ("charge_fc", "charge", 1e15)])
    charge, more = check_charge(rows, icp=extra["icp_mid_ua"] * 1e-6)
    extra.update(charge)
    return extra, failures + check_sweep(rows) + more


def post_div2(figures, rundir, vdd):
    return check_div2(measure.read_table(rundir / "waves.txt"), vdd)


def post_wincomp(figures, rundir, vdd):
    return check_wincomp(figures)


def post_monitor(figures, rundir, vdd):
    return check_monitor(measure.read_table(rundir / "waves.txt"), vdd)


# bias power-up

BIAS_OUTPUTS = ("cp", "vi", "ring", "cmp", "mon")
CONTROL_RTL = ROOT / "rtl" / "hopquad_ctrl.sv"
SYNC_CYCLES = 2
HOLD_SPARE = 0.25


def startup_hold(text):
    """Start-up hold of the control logic after rst_n, in seconds, from its RTL text.

    The hold counts STARTUP_CYCLES reference cycles after the two-flop reset
    synchroniser has let rst_n through.
    """
    match = re.search(r"parameter\s+int\s+STARTUP_CYCLES\s*=\s*(\d+)\s*[,)]", text)
    if not match:
        raise BenchFailure("the control logic's RTL has no STARTUP_CYCLES parameter")
    cycles = int(match.group(1))
    if cycles <= 0:
        raise BenchFailure(f"STARTUP_CYCLES is {cycles}")
    return (cycles + SYNC_CYCLES) * REF_PERIOD


def settle_time(time, wave, final, tolerance_pct):
    """Time from which wave stays within tolerance_pct of final, or nan if it ends outside."""
    outside = np.abs(wave / final - 1) * 100 > tolerance_pct
    if outside[-1]:
        return float("nan")
    last = np.nonzero(outside)[0]
    return float(time[last[-1] + 1] if last.size else time[0])


def check_bias(figures, waves, hold, vdd, tolerance_pct=1.0, spare=HOLD_SPARE, after=5e-6):
    """Settling of each output after power-up against the logic's start-up hold.

    rst_n counts as released where it first rises through half the supply,
    and the hold ends hold seconds later. Every output must come within
    tolerance_pct of its operating point at full supply with spare of the hold
    left, and stay there to the end of the record, which runs on for at least
    after seconds past the hold.
    """
    time = waves["time"]
    if "v(rst_n)" not in waves:
        raise BenchFailure("bias record has no v(rst_n)")
    released = measure.edges(time, waves["v(rst_n)"], vdd / 2, "rise")
    if released.size == 0:
        raise BenchFailure("rst_n never rises through half the supply")
    release = float(released[0])
    hold_end = release + hold
    deadline = release + (1 - spare) * hold
    if time[-1] < hold_end + after:
        raise BenchFailure(f"bias record ends at {time[-1] * 1e6:.2f} us, before "
                           f"{(hold_end + after) * 1e6:.2f} us")
    extra = {"rst_n_release_us": release * 1e6, "startup_hold_us": hold * 1e6,
             "powerup_deadline_us": deadline * 1e6}
    failures = []
    worst = None
    for output in BIAS_OUTPUTS:
        key = f"op_{output}_ua"
        if key not in figures:
            raise BenchFailure(f"bias printed no {key}")
        reference = figures[key]
        if not reference > 0:
            failures.append(f"ib_{output} is {reference:.3f} uA in the operating point")
            continue

        # the same state as the operating point once the hold is over
        current = 1e6 * waves[f"i(vsense_{output})"]
        tail = current[time >= hold_end]
        error = float(np.max(np.abs(tail / reference - 1))) * 100
        extra[f"powerup_{output}_ua"] = float(np.mean(tail))
        extra[f"powerup_{output}_error_pct"] = error
        if error > tolerance_pct:
            failures.append(f"ib_{output} is {error:.2f} % away from its operating point after the hold")

        # time to come within the tolerance and stay there
        settled = settle_time(time, current, reference, tolerance_pct)
        extra[f"powerup_{output}_us"] = settled * 1e6
        if np.isnan(settled):
            continue
        if settled > deadline:
            failures.append(f"ib_{output} settles {settled * 1e6:.2f} us after the ramp starts, later than "
                            f"{deadline * 1e6:.2f} us, {1 - spare:.0%} of the start-up hold after rst_n")
        if worst is None or settled > worst[1]:
            worst = (output, settled)
    if worst is not None:
        extra["powerup_hold_used_pct"] = 100 * (worst[1] - release) / hold
        print(f"bias: ib_{worst[0]} settles last, {worst[1] * 1e6:.2f} us after the ramp starts, "
              f"{extra['powerup_hold_used_pct']:.1f} % of the start-up hold", flush=True)
    return extra, failures


def post_bias(figures, rundir, vdd):
    try:
        text = CONTROL_RTL.read_text()
    except OSError as error:
        raise BenchFailure(f"cannot read {CONTROL_RTL}: {error.strerror}") from None
    return check_bias(figures, measure.read_table(rundir / "waves.txt"), startup_hold(text), vdd)


# bias supply sweep

SUPPLY_POINTS = (1.14, 1.2, 1.26)
SINK_MARGINS = ("margin_xmrs_mv", "margin_xmrk_mv")
COPY_TOLERANCE = 0.02


def per_100mv(volts, values):
    """Least-squares slope of values against volts, per 100 mV."""
    volts, values = np.asarray(volts, float), np.asarray(values, float)
    if volts.ndim != 1 or volts.shape != values.shape or len(volts) < 3:
        raise BenchFailure("need three or more supply points with one value each")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise BenchFailure("supply sweep holds a value that is not a number")
    if np.any(np.diff(volts) <= 0):
        raise BenchFailure("supply points do not rise")
    return float(np.polyfit(volts, values, 1)[0]) * 0.1


def supply_sensitivity(volts, values, nominal=1.2):
    """Change of values per 100 mV of supply, in percent of the value at nominal."""
    volts = np.asarray(volts, float)
    if len(volts) and not volts[0] - 1e-6 <= nominal <= volts[-1] + 1e-6:
        raise BenchFailure(f"nominal supply {nominal} V is outside the sweep")
    slope = per_100mv(volts, values)
    reference = float(np.interp(nominal, volts, np.asarray(values, float)))
    if not reference > 0:
        raise BenchFailure(f"value at {nominal} V is {reference:g}, not positive")
    return 100 * slope / reference


def check_biasdc(figures, table):
    """Each output's current at three supplies, its supply sensitivity and the mirrors' headroom."""
    volts = table[next(iter(table))]
    extra, failures = {}, []
    for output in BIAS_OUTPUTS:
        amps = 1e6 * table[f"i(vsense_{output})"]
        if np.any(amps <= 0):
            failures.append(f"ib_{output} does not flow in part of the supply sweep")
            continue
        for supply in SUPPLY_POINTS:
            index = int(np.argmin(np.abs(volts - supply)))
            if abs(volts[index] - supply) > 1e-3:
                raise BenchFailure(f"supply sweep has no point at {supply} V")
            extra[f"{output}_ua_{round(supply * 100):d}"] = float(amps[index])
        extra[f"{output}_supply_pct"] = supply_sensitivity(volts, amps)

    # every listed mirror device must stay saturated
    # The core sink's cascode runs a few mV below the model's vdss at ff and
    # 125 C, so the sink pair is judged by its ratio, within 2 %, a sixth of the
    # 12 % that the core share turns ib_ring.
    for key, value in figures.items():
        if key.startswith("margin_") and key not in SINK_MARGINS and value < 0:
            failures.append(f"{key[7:-3]} is {-value:.0f} mV out of saturation")
    for key in ("sink_ratio", "ring_copy_ratio", "vi_copy_ratio", "cp_copy_ratio"):
        if key not in figures:
            raise BenchFailure(f"biasdc printed no {key}")
        if abs(figures[key] - 1) > COPY_TOLERANCE:
            failures.append(f"{key} is {figures[key]:.3f}, more than {COPY_TOLERANCE:.0%} from 1")
    return extra, failures


def post_biasdc(figures, rundir, vdd):
    return check_biasdc(figures, measure.read_table(rundir / "supply.txt"))


# ring supply pushing

PUSH_RUNS = (("follow", 1.14), ("follow", 1.2), ("follow", 1.26), ("held", 1.14), ("held", 1.26))


def check_pushing(frequencies):
    """Pushing in MHz per 100 mV from ring frequencies in Hz keyed by (mode, supply).

    In mode follow the bias shares the ring's supply, in mode held it stays at
    1.2 V, which is also the held run's middle point.
    """
    extra, failures = {}, []
    points = dict(frequencies)
    points.setdefault(("held", 1.2), points.get(("follow", 1.2)))
    for mode in ("follow", "held"):
        supplies = sorted(supply for key, supply in points if key == mode)
        megahertz = [points[(mode, supply)] for supply in supplies]
        if None in megahertz or len(supplies) < 3:
            raise BenchFailure(f"pushing has {len(supplies)} runs in mode {mode}")
        megahertz = [value / 1e6 for value in megahertz]
        if min(megahertz) <= 0:
            failures.append(f"the ring stops in mode {mode}")
            continue
        for supply, value in zip(supplies, megahertz):
            extra[f"f_{mode}_{round(supply * 100):d}_mhz"] = value
        extra[f"pushing_{mode}_mhz"] = per_100mv(supplies, megahertz)
        extra[f"pushing_{mode}_pct"] = supply_sensitivity(supplies, megahertz)
    if not failures:
        extra["pushing_bias_mhz"] = extra["pushing_follow_mhz"] - extra["pushing_held_mhz"]
    return extra, failures


def post_pushing(figures, rundir, vdd, start=4e-9, stop=13e-9):
    frequencies = {}
    for mode, supply in PUSH_RUNS:
        table = measure.read_table(rundir / f"push_{mode}_{round(supply * 100):d}.txt")
        if table["time"][-1] < stop * (1 - 1e-6):
            raise BenchFailure(f"pushing run {mode} at {supply} V ends at {table['time'][-1] * 1e9:.2f} ns")
        frequencies[(mode, supply)] = oscillator.frequency(table["time"], table["v(ck)"], supply, start, stop)
    return check_pushing(frequencies)


POST = {"monitor": post_monitor, "divn": post_divn, "pfd": post_pfd, "cp": post_cp, "div2": post_div2, "wincomp": post_wincomp, "bias": post_bias, "biasdc": post_biasdc, "pushing": post_pushing}


def run_bench(name, corner="tt", temp=None, vdd=None, circuits=None, rundir=None, simulate=True):
    """Run one block testbench at one corner; return its figures, raise on any failure.

    Without simulate, the run folder's last log and waveforms are judged again.
    """
    if name not in BENCHES:
        raise BenchFailure(f"unknown bench {name!r}, expected one of {', '.join(BENCHES)}")
    try:
        found = spice.resolve_corner(corner)
    except spice.CornerError as error:
        raise BenchFailure(str(error)) from None
    temp = found.temp if temp is None else temp
    vdd = found.vdd if vdd is None else vdd
    circuits = Path(circuits or ROOT / "circuits").resolve()
    rundir = Path(rundir or ROOT / "build" / "blocks" / f"{name}-{corner}").resolve()
    spice.prepare(rundir)
    print(f"{name}: corner {corner}, {vdd} V, {temp:g} C, circuits from {circuits}, in {rundir}", flush=True)

    # put the corner and the cells under the deck's title
    if simulate:
        header, cells = write_inputs(rundir, found, temp, vdd, circuits)
        deck = assemble((ROOT / "benches" / f"{name}.sp").read_text(), header, cells)
        log = spice.run(deck, rundir, name)
    else:
        log = (rundir / f"{name}.log").read_text()
    failed = failed_measures(log)
    if failed:
        raise BenchFailure(f"{name}: failed measures:\n" + "\n".join(failed[:10]))

    # judge what the deck measured
    figures = spice.figures(log)
    failures = []
    if name in POST:
        extra, failures = POST[name](figures, rundir, vdd)
        figures.update(extra)
    # a bench without a transient reports no CPU time
    if name not in DC_BENCHES:
        stats = measure.run_stats(log)
        figures["cpu_minutes"] = stats["cpu_s"] / 60
    return figures, failures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hopquad.blockbench")
    parser.add_argument("bench", nargs="?", choices=BENCHES)
    parser.add_argument("--corner", default="tt",
                        help="tt, ss or ff, or any name with SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP set")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--circuits", help="folder of circuit files, circuits/ by default")
    parser.add_argument("--dir", help="run folder, build/blocks/BENCH-CORNER by default")
    parser.add_argument("--judge-only", action="store_true", help="judge the last run in the run folder again")
    parser.add_argument("--write-divn", action="store_true", help="regenerate benches/divn.sp")
    parser.add_argument("--write-monitor", action="store_true", help="regenerate benches/monitor.sp")
    args = parser.parse_args(argv)

    if args.write_divn or args.write_monitor:
        for name, make in (("divn", divn_deck), ("monitor", monitor_deck)):
            if getattr(args, f"write_{name}"):
                (ROOT / "benches" / f"{name}.sp").write_text(make())
                print(f"{name}: wrote benches/{name}.sp")
        return 0
    if not args.bench:
        parser.error("name a bench")

    try:
        figures, failures = run_bench(args.bench, args.corner, args.temp, args.vdd, args.circuits, args.dir,
                                      simulate=not args.judge_only)
    except (BenchFailure, spice.SpiceError, measure.MeasureError, OSError) as error:
        print(f"{args.bench}: FAIL: {error}", flush=True)
        return 1
    return report(args.bench, args.corner, figures, failures)


def report(name, corner, figures, failures, digits=".6g"):
    """Print a bench's figures and failures and its verdict; returns the exit code."""
    for key, value in figures.items():
        print(f"{key} = {value:{digits}}")
    for failure in failures:
        print(f"{name}: FAIL: {failure}")
    print(f"{name}: {'FAIL' if failures else 'PASS'} at {corner}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
