"""Duty buffer runs"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import blockbench, iq, measure, netlist, oscillator, retry, spice
from .bench import BLOCK_FILES, ROOT

TRIM_DECK = ROOT / "benches" / "duty_trim.sp"
START_DECK = ROOT / "benches" / "duty_start.sp"
EXTRACTED = ROOT / "build" / "extracted" / "ring.spice"
AROUND = ("bias", "vi", "div2")

# trim runs: offset behind XRA, and the window after the averages settle
STEP_V = 0.06
TRIM_WINDOW = (25e-9, 40e-9)
STEP_TOLERANCE = 0.05
SETTLED_PCT = 0.05

# start runs: band 7 from both rails of ckavg and from mid supply
START_CONTROLS = (0.85, 0.89)
START_WINDOW = (40e-9, 60e-9)
FOLLOW_TOLERANCE = 0.005
XRA_LINE = "XRA ck ckavg "


class DutyError(RuntimeError):
    pass


def stepped_ring(text):
    """The ring subcircuit renamed ring_stepped, with a source {step} between XRA and ckavg."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt ring ")]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".ends ring"]
    taps = [k for k, line in enumerate(lines) if line.startswith(XRA_LINE)]
    if len(heads) != 1 or len(ends) != 1 or len(taps) != 1:
        raise DutyError(f"ring.sp holds {len(heads)} ring headers, {len(ends)} ends and "
                        f"{len(taps)} lines starting {XRA_LINE.strip()!r}, expected one each")
    lines[heads[0]] = ".subckt ring_stepped " + lines[heads[0]][len(".subckt ring "):]
    lines[ends[0]] = ".ends ring_stepped"
    lines[taps[0]] = "XRA ck ckrc " + lines[taps[0]][len(XRA_LINE):]
    lines.insert(taps[0] + 1, "Vstep ckavg ckrc dc {step}")
    return "\n".join(lines) + "\n"


def deck(text, header, cells, params, start=None):
    """A bench deck with the corner, the cells and its parameters below its title line.

    A start replaces the deck's xbias.pb nodeset and its solver options.
    """
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DutyError("deck has no title line")
    if start is not None:
        seeds = [k for k, line in enumerate(lines) if line.lower().startswith(".nodeset v(xbias.pb)")]
        options = [k for k, line in enumerate(lines) if line.lower().startswith(".options ")]
        if len(seeds) != 1 or len(options) != 1:
            raise DutyError(f"deck has {len(seeds)} xbias.pb nodesets and {len(options)} .options lines, "
                            f"expected one each")
        # Keep the seed as an expression of vdd: on the extracted ring at ss the same
        # seed written as a number (0.59 V) lost the operating point from a rail start.
        lines[seeds[0]] = f".nodeset v(xbias.pb)={{vdd-{start.gate_drop:.2f}}}"
        lines[options[0]] = start.options
    values = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    top = [lines[0], f".include {header}", f".include {cells}"]
    if values:
        top.append(f".param {values}")
    return "\n".join(top + lines[1:]) + "\n"


def window(time, start, stop):
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"record does not hold {start * 1e9:g} to {stop * 1e9:g} ns")
    return (time >= start) & (time <= stop)


def mean_between(time, wave, start, stop):
    """Time-weighted mean of wave from start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"too few samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def rate(time, wave, start, stop, least_swing):
    """Frequency of wave between start and stop at the middle of its own swing, 0 if it swings less."""
    inside = window(time, start, stop)
    part = np.asarray(wave, dtype=float)[inside]
    low, high = part.min(), part.max()
    if high - low < least_swing:
        return 0.0
    rising = measure.edges(np.asarray(time, dtype=float)[inside], part, 0.5 * (low + high), "rise")
    if rising.size < 3:
        return 0.0
    return (rising.size - 1) / (rising[-1] - rising[0])


def trim_run(waves, vdd, start=TRIM_WINDOW[0], stop=TRIM_WINDOW[1]):
    """Duty of ck, the offset that ckavg holds over ck, and ckavg - ckbavg, over whole ck cycles.

    The duty of each half of the window is also given, to show the averages have settled.
    """
    time = np.asarray(waves["time"], dtype=float)
    window(time, start, stop)
    ck = np.asarray(waves["v(ck)"], dtype=float)
    rising = measure.edges(time, ck, vdd / 2, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 7:
        raise measure.MeasureError(f"{rising.size} rising edges of ck in the window, need 7")
    first, last = rising[0], rising[-1]
    middle = rising[rising.size // 2]
    average = np.asarray(waves["v(xring.ckavg)"], dtype=float)
    average_b = np.asarray(waves["v(xring.ckbavg)"], dtype=float)
    return {
        "duty_pct": iq.duty_pct(time, ck, vdd / 2, first, last),
        "duty_halves_pct": (iq.duty_pct(time, ck, vdd / 2, first, middle),
                            iq.duty_pct(time, ck, vdd / 2, middle, last)),
        "offset_v": mean_between(time, average - ck, first, last),
        "averages_v": mean_between(time, average - average_b, first, last),
        "frequency_hz": (rising.size - 1) / (last - first),
    }


def trim_gain(runs, vdd, step=STEP_V, tolerance=STEP_TOLERANCE, settled_pct=SETTLED_PCT):
    """Loop gain of the duty trim from runs keyed by the offset behind XRA (-step, 0, +step).

    A loop of infinite gain moves the mean of ck against ckb by the applied
    offset, so the duty of ck by offset / (2 vdd) the other way. The gain is
    moved / (ideal - moved) from the duty and from the average difference.
    """
    if sorted(runs) != sorted((-step, 0.0, step)):
        raise DutyError(f"trim runs at {sorted(runs)} V, expected {-step:g}, 0 and {step:g}")
    figures, failures = {}, []
    low, mid, high = runs[-step], runs[0.0], runs[step]

    # applied offset, measured as ckavg over ck
    applied = high["offset_v"] - low["offset_v"]
    figures["trim_step_applied_mv"] = 1e3 * applied / 2
    if abs(applied / (2 * step) - 1) > tolerance:
        failures.append(f"applied step {1e3 * applied / 2:.2f} mV, outside {1e3 * step:g} mV "
                        f"+- {100 * tolerance:g} %")

    # settled averages in every run
    for name, run in (("low", low), ("zero", mid), ("high", high)):
        first, second = run["duty_halves_pct"]
        if abs(second - first) > settled_pct:
            failures.append(f"run {name}: duty halves {first:.3f} and {second:.3f} % differ by more "
                            f"than {settled_pct:g} %")

    ideal = -100 * applied / (2 * vdd)
    moved = high["duty_pct"] - low["duty_pct"]
    figures["duty_ck_pct"] = mid["duty_pct"]
    figures["trim_duty_moved_pct"] = moved / 2
    figures["trim_duty_ideal_pct"] = ideal / 2
    share = moved / ideal
    residual = (high["averages_v"] - low["averages_v"]) / applied
    if not 0 < share < 1:
        failures.append(f"duty moved {moved / 2:+.3f} % against an ideal {ideal / 2:+.3f} %")
    else:
        figures["trim_loop_gain"] = share / (1 - share)
    if not 0 < residual < 1:
        failures.append(f"ckavg - ckbavg kept {100 * residual:.1f} % of the applied step")
    else:
        figures["trim_loop_gain_averages"] = 1 / residual - 1
    figures["ring_mhz"] = mid["frequency_hz"] / 1e6
    return figures, failures


def start_verdict(points, tolerance=FOLLOW_TOLERANCE):
    """Figures and failures of the start runs: ring and ck frequencies keyed by (control, start)."""
    figures, failures = {}, []
    for (control, start), (ring, clock) in sorted(points.items()):
        key = f"{round(1000 * control):d}mv_{start}"
        figures[f"ring_{key}_mhz"] = ring / 1e6
        figures[f"ck_{key}_mhz"] = clock / 1e6
        if not ring > 0:
            failures.append(f"{control:g} V from {start}: the ring does not oscillate")
        elif abs(clock / ring - 1) > tolerance:
            failures.append(f"{control:g} V from {start}: ck at {clock / 1e6:.1f} MHz, ring at {ring / 1e6:.1f} MHz")
    return figures, failures


def write_cells(rundir, sources, extra=""):
    cells = rundir / "cells.spice"
    cells.write_text("\n".join(Path(path).read_text() for path in sources) + extra)
    return cells


def circuit_files(blocks):
    return [ROOT / "circuits" / name for block in blocks for name in BLOCK_FILES[block]]


def run_trim(corner, rundir):
    found = spice.resolve_corner(corner)
    rundir = spice.prepare(rundir)
    header = rundir / "header.spice"
    header.write_text(spice.header(found))
    cells = write_cells(rundir, circuit_files(["ring", *AROUND]),
                        "\n" + stepped_ring((ROOT / "circuits" / "ring.sp").read_text()))
    print(f"duty-trim: corner {corner}, {found.vdd} V, {found.temp:g} C, band 3 at mid supply, "
          f"steps of {1e3 * STEP_V:g} mV behind XRA, in {rundir}", flush=True)

    runs, cpu = {}, 0.0
    for step in (-STEP_V, 0.0, STEP_V):
        name = f"trim_{round(1e3 * step):+d}mv"
        text = TRIM_DECK.read_text()
        log = retry.run_deck(lambda start: deck(text, header, cells, {"step": step}, start),
                             rundir, name, oscillator.STARTS, "duty-trim", ("trim.txt",))
        cpu += measure.run_stats(log)["cpu_s"]
        table = rundir / f"{name}.txt"
        (rundir / "trim.txt").replace(table)
        runs[step] = trim_run(measure.read_table(table), found.vdd)
        print(f"duty-trim: {1e3 * step:+.0f} mV, ck duty {runs[step]['duty_pct']:.3f} %, "
              f"ckavg over ck {1e3 * runs[step]['offset_v']:+.2f} mV", flush=True)
    figures, failures = trim_gain(runs, found.vdd)
    figures["cpu_minutes"] = cpu / 60
    return figures, failures


def run_start(corner, rundir, source=EXTRACTED, temp=None):
    environ = dict(os.environ, SIGNOFF_TEMP=f"{temp:g}") if temp is not None else None
    found = spice.resolve_corner(corner, environ)
    if not Path(source).is_file():
        raise DutyError(f"no extracted ring at {source}; run make layout and signoff extract signoff/ring.toml ring")
    rundir = spice.prepare(rundir)
    header = rundir / "header.spice"
    header.write_text(spice.header(found))

    # merge equal fingers, as the ringosc bench does
    merged = rundir / "ring_merged.spice"
    before, after = netlist.merge_file(source, merged)
    cells = write_cells(rundir, [merged, *circuit_files(AROUND)])
    vdd = found.vdd
    controls = sorted({*START_CONTROLS, round(vdd - 0.25, 5)})
    # Kick the ring toward the clock state that rail averages hold, because against
    # it the operating point can fail and ngspice's transient start ran for many
    # minutes. Also start once against it, as ringosc does, because from there a
    # trial buffer with N5 at 9:8 fell into the third state that the others missed.
    starts = {"low": (vdd, vdd / 2, 0.0, vdd), "high": (vdd / 2, vdd, vdd, 0.0), "mid": (vdd, vdd / 2, vdd / 2, vdd / 2),
              "against": (vdd, vdd / 2, vdd, 0.0)}
    print(f"duty-start: corner {corner}, {vdd} V, {found.temp:g} C, band 7 at "
          f"{', '.join(f'{volts:g}' for volts in controls)} V, ring from {source} ({before} MOS "
          f"merged to {after}), in {rundir}", flush=True)

    points, cpu = {}, 0.0
    for control in controls:
        for start, (node_a, node_ab, average, average_b) in starts.items():
            name = f"start_{round(1000 * control):d}mv_{start}"
            params = {"control": control, "a_start": node_a, "ab_start": node_ab,
                      "ckavg_start": average, "ckbavg_start": average_b}
            text = START_DECK.read_text()
            log = retry.run_deck(lambda start: deck(text, header, cells, params, start),
                                 rundir, name, oscillator.STARTS, "duty-start", ("start.txt",))
            cpu += measure.run_stats(log)["cpu_s"]
            table = rundir / f"{name}.txt"
            (rundir / "start.txt").replace(table)
            waves = measure.read_table(table)
            ring = rate(waves["time"], waves["v(xring.a)"], *START_WINDOW, least_swing=0.1)
            clock = rate(waves["time"], waves["v(ck)"], *START_WINDOW, least_swing=0.8 * vdd)
            points[(control, start)] = (ring, clock)
            print(f"duty-start: {control:g} V from {start}, ckavg {average:g} V, ckbavg {average_b:g} V: "
                  f"ring {ring / 1e6:.1f} MHz, ck {clock / 1e6:.1f} MHz", flush=True)
    figures, failures = start_verdict(points)
    figures["cpu_minutes"] = cpu / 60
    return figures, failures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hopquad.duty")
    parser.add_argument("run", choices=("trim", "start"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature of the start runs, the corner's own by default")
    parser.add_argument("--dir", help="run folder, build/duty/RUN-CORNER by default")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="ring netlist of the start runs")
    args = parser.parse_args(argv)
    suffix = f"-{args.temp:g}" if args.temp is not None else ""
    rundir = Path(args.dir or ROOT / "build" / "duty" / f"{args.run}-{args.corner}{suffix}").resolve()
    try:
        if args.run == "trim":
            figures, failures = run_trim(args.corner, rundir)
        else:
            figures, failures = run_start(args.corner, rundir, Path(args.netlist).resolve(), args.temp)
    except (DutyError, netlist.NetlistError, spice.SpiceError, spice.CornerError, measure.MeasureError,
            OSError) as error:
        print(f"duty-{args.run}: FAIL: {error}", flush=True)
        return 1
    return blockbench.report(f"duty-{args.run}", args.corner, figures, failures, ".4f")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
