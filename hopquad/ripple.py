"""Ring supply ripple bench."""

import argparse
import math
import resource
import sys

import numpy as np

from . import jitter, linear, measure, model, oscillator, retry, spice
from .bench import ROOT, Setup
from .sensitivity import line_gains, ring_lines

AC_DECK = ROOT / "benches" / "ripple_ac.sp"
RUN_DECK = ROOT / "benches" / "ripple_run.sp"

F_REF = 50e6
DIVIDE = 18
RING_PORTS = ("iin", "ibias", "band2", "band1", "band0", "fast", "ck", "ckb", "vdd", "vss")
SUPPLY = "vdd"

# supplies of the frozen-state run, in the order of the split ring's ports
RING_PARTS = {"delay_cell": "cells", "duty_buffer": "cells", "replica_bias": "replica", "band_dac": "dac"}
RING_SUPPLIES = ("cells", "replica", "dac", "other")
SUPPLIES = RING_SUPPLIES + ("vi", "bias")
PATHS = {
    "cells": "ring cells and direct",
    "replica": "replica tracking",
    "dac": "band DAC",
    "other": "other ring parts",
    "vi": "V-I and its taps",
    "bias": "bias",
}

# The lowest point of the sweep stands for DC, far below the 80 kHz bias filters.
AC_SWEEP = "dec 1 10 10meg"
POINTS = {"dc": 10.0, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
STATES = 12

RIPPLE_V = 0.02
RIPPLE_HZ = 1e6

# running-ring comparison: point of the sweep and whole periods fitted
CHECKS = (("1mhz", 2), ("10mhz", 5))
CHECK_DELAY = 20e-9
CHECK_TOLERANCE = 0.10


class RippleError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Ring cell

def cell_lines(netlist, cell):
    """Words of each line of one subcircuit, continuations joined and comments dropped."""
    try:
        joined = spice.netlist_lines(netlist)
    except OSError as exc:
        raise RippleError(f"{netlist}: cannot read ({exc.strerror})") from None
    found, inside = [], False
    for line in joined:
        words = line.split()
        if inside and words[0] == ".subckt":
            break
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        if inside:
            found.append(words)
            if words[0].startswith(".ends"):
                return found
    if inside:
        raise RippleError(f"{netlist}: {cell} has no .ends")
    raise RippleError(f"{netlist}: no {cell} subcircuit")


def split_ring(netlist, lines, cell="ring", name="ring_split"):
    """The ring with each part's supply on a port of its own.

    Returns the subcircuit text, the supplies that carry a part, and the signal
    nodes of the delay cells. The supply port becomes one port for each of
    RING_SUPPLIES. A node that every delay cell shares is a bias line, and it
    must be one of the lines measured.
    """
    words = cell_lines(netlist, cell)
    ports = tuple(words[0][2:])
    if ports != RING_PORTS:
        raise RippleError(f"{cell} has ports {' '.join(ports)}, expected {' '.join(RING_PORTS)}")
    split_ports = [f"{SUPPLY}_{supply}" if port == SUPPLY else port for port in ports
                   for supply in (RING_SUPPLIES if port == SUPPLY else (None,))]
    text = [f".subckt {name} {' '.join(split_ports)}"]
    used, cells = set(), []

    # move each part onto its own supply
    for line in words[1:-1]:
        if line[0].startswith("."):
            raise RippleError(f"{cell}: unexpected {line[0]} inside the cell")
        plain = [index for index, word in enumerate(line) if "=" not in word]
        if line[0].startswith("x"):
            nodes, part = plain[1:-1], line[plain[-1]]
        else:
            nodes, part = plain[1:], None
        if part == "delay_cell":
            cells.append([line[index] for index in nodes])
        supply = RING_PARTS.get(part, "other")
        moved = list(line)
        for index in nodes:
            if moved[index] == SUPPLY:
                moved[index] = f"{SUPPLY}_{supply}"
                used.add(supply)
        text.append(" ".join(moved))
    text.append(f".ends {name}")

    # split the delay cells' nodes into bias lines and signal nodes
    if len(cells) < 2:
        raise RippleError(f"{cell} has {len(cells)} delay cells")
    shared = set(cells[0]).intersection(*cells[1:]) - {SUPPLY, "vss"}
    unmeasured = sorted(shared - set(lines))
    if unmeasured:
        raise RippleError(f"{cell}: every delay cell shares {', '.join(unmeasured)}, which is not a measured line")
    signals = []
    for nodes in cells:
        signals += [node for node in nodes if node not in shared and node not in (SUPPLY, "vss")
                    and node not in signals]
    return "\n".join(text) + "\n", [supply for supply in RING_SUPPLIES if supply in used], signals


def line_references(netlist, lines, cell="ring"):
    """The rail each line is referred to: "vdd" where it drives PMOS gates, "vss" where it drives NMOS gates.

    The gates are looked for among the MOS devices of the cell and one level
    down, in every part defined in the netlist.
    """
    kinds = {line: set() for line in lines}
    for words in cell_lines(netlist, cell)[1:-1]:
        plain = [word for word in words if "=" not in word]
        if not words[0].startswith("x") or len(plain) < 3:
            continue
        nodes, part = plain[1:-1], plain[-1]
        if "mos" in part:
            if len(nodes) == 4 and nodes[1] in kinds:
                kinds[nodes[1]].add(mos_rail(part))
            continue
        try:
            inner = cell_lines(netlist, part)
        except RippleError:
            continue
        ports = inner[0][2:]
        if len(ports) != len(nodes):
            raise RippleError(f"{cell}: {words[0]} has {len(nodes)} nodes, {part} has {len(ports)} ports")
        for index, node in enumerate(nodes):
            if node not in kinds:
                continue
            for device in inner[1:-1]:
                device = [word for word in device if "=" not in word]
                if device[0].startswith("x") and "mos" in device[-1] and len(device) == 6 \
                        and device[2] == ports[index]:
                    kinds[node].add(mos_rail(device[-1]))
    references = {}
    for line, found in kinds.items():
        if len(found) != 1:
            raise RippleError(f"{cell}: {line} drives {'both kinds of' if found else 'no'} MOS gates")
        references[line] = found.pop()
    return references


def mos_rail(part):
    if "pmos" in part:
        return SUPPLY
    if "nmos" in part:
        return "vss"
    raise RippleError(f"{part} is neither PMOS nor NMOS")


# Decks

# The running decks start as the oscillator sweep does and the frozen-state AC
# deck on its own options; each runs again whole down the sweep's ladder of
# bias-core nodesets when its operating point fails.
RUN_STARTS = oscillator.STARTS
AC_STARTS = retry.ladder((".options rshunt=1e12", ".options klu rshunt=1e12", ".options klu"))

def point_values(setup, band, vctrl):
    values = oscillator.controls((band, vctrl), setup.vdd)
    return {key: f"{level:.5f}" for key, level in values.items()}


def run_deck(setup, band, vctrl, saves, stop, name, ripple=0.0, frequency=1e6, delay=CHECK_DELAY,
             header=None, start=RUN_STARTS[0]):
    """Running ring with bias, V-I and ring on one rail, a sine of ripple volts on it."""
    step = oscillator.STEP_PS
    return RUN_DECK.read_text().format(
        includes=setup.includes(header), vdd=f"{setup.vdd:.5f}", half=f"{0.5 * setup.vdd:.5f}",
        bias_gate=f"{setup.vdd - start.gate_drop:.5f}", options=start.options, ripple=f"{ripple:.6f}",
        frequency=f"{frequency:.6e}", delay=f"{delay:.6e}", saves=" ".join(saves), step=f"{step:g}",
        stop=f"{stop * 1e9:.4f}", name=name, **point_values(setup, band, vctrl))


def ac_deck(setup, band, vctrl, split, supplies, lines, states, header=None, start=AC_STARTS[0]):
    """Frozen-state AC runs, one for each state and each supply that carries a part."""
    sources = [f"Vsup_{supply} vsup_{supply} 0 {setup.vdd:.5f} ac 0" for supply in SUPPLIES]
    holds = [f"Vhold_{node} xring.{node} 0 {level:.6f}" for node, level in states[0].items()]
    runs = []
    for index, state in enumerate(states):
        runs += [f"alter vhold_{node} dc = {level:.6f}" for node, level in state.items()]
        for supply in supplies:
            runs += [f"alter vsup_{supply} acmag = 1", f"ac {AC_SWEEP}"]
            columns = []
            for line in lines:
                runs += [f"let re_{line} = real(v(xring.{line}))", f"let im_{line} = imag(v(xring.{line}))"]
                columns += [f"re_{line}", f"im_{line}"]
            runs += [f"wrdata ac_{index}_{supply}.txt {' '.join(columns)}", f"alter vsup_{supply} acmag = 0",
                     f"echo state {index} supply {supply} done"]
    return AC_DECK.read_text().format(
        includes=setup.includes(header), split_ring=split,
        ring_supplies=" ".join(f"vsup_{supply}" for supply in RING_SUPPLIES), vdd=f"{setup.vdd:.5f}",
        supplies="\n".join(sources), holds="\n".join(holds),
        bias_gate=f"{setup.vdd - start.gate_drop:.5f}", options=start.options, runs="\n".join(runs),
        **point_values(setup, band, vctrl))


# Frozen states

def ring_edges(table, first, second):
    """Rising zero crossings of the first delay cell's differential input."""
    return measure.edges(table["time"], table[f"v(xring.{first})"] - table[f"v(xring.{second})"], 0.0, "rise")


def frozen_states(table, signals, count=STATES):
    """Signal node voltages at count evenly spaced phases of the last whole cycle."""
    missing = [node for node in signals if f"v(xring.{node})" not in table]
    if missing:
        raise measure.MeasureError(f"state run has no column for {', '.join(missing)}")
    rising = ring_edges(table, signals[0], signals[1])
    if rising.size < 3:
        raise measure.MeasureError(f"state run has {rising.size} ring cycles")
    start, stop = rising[-2], rising[-1]
    times = start + (np.arange(count) + 0.5) / count * (stop - start)
    return [{node: float(np.interp(t, table["time"], table[f"v(xring.{node})"])) for node in signals}
            for t in times]


# Transfers and pushing

def read_transfer(path, lines):
    """Frequencies and the complex transfer to each line from one AC run."""
    table = measure.read_table(path)
    names = list(table)
    if names[0] != "frequency":
        raise measure.MeasureError(f"{path}: scale is {names[0]}, not frequency")
    transfer = {}
    for line in lines:
        for part in ("re", "im"):
            if f"{part}_{line}" not in table:
                raise measure.MeasureError(f"{path}: no column {part}_{line}")
        transfer[line] = table[f"re_{line}"] + 1j * table[f"im_{line}"]
    return table["frequency"], transfer


def at_points(freqs, transfer, points=POINTS):
    """The transfer at each named frequency, which must be a point of the sweep."""
    freqs = np.asarray(freqs, dtype=float)
    picked = {}
    for name, frequency in points.items():
        index = np.flatnonzero(np.abs(freqs / frequency - 1) < 1e-6)
        if index.size != 1:
            raise measure.MeasureError(f"sweep has no single point at {frequency:g} Hz")
        picked[name] = {line: complex(values[index[0]]) for line, values in transfer.items()}
    return picked


def mean_transfer(transfers):
    """Mean over the frozen states of each line's transfer, and the largest spread as a share of the mean."""
    if not transfers:
        raise measure.MeasureError("no frozen states")
    lines = set(transfers[0])
    if any(set(item) != lines for item in transfers):
        raise measure.MeasureError("frozen states do not give the same lines")
    mean = {line: np.mean([item[line] for item in transfers]) for line in lines}
    spread = max((abs(item[line] - mean[line]) / abs(mean[line]) for item in transfers for line in lines
                  if abs(mean[line]) > 0), default=0.0)
    return mean, float(spread)


def pushing(gains, transfers, tracking=None):
    """Ring frequency in Hz for each volt on the supply, split by path.

    gains holds the ring's Hz/V to each line with the others held, and to its
    own supply (SUPPLY) with every line held. transfers holds, for each
    supply, its complex transfer to each line. The direct term goes to the
    cells, which are the only parts on the ring's supply once its lines are
    held. tracking names, for each line referred to the supply, the part that
    makes it: the cells then take the line as if it followed the supply
    exactly, and that part only its error in following.
    """
    tracking = tracking or {}
    if SUPPLY not in gains:
        raise RippleError(f"no gain to the ring's own supply ({SUPPLY})")
    for name, value in gains.items():
        if not math.isfinite(value):
            raise RippleError(f"gain to {name} is not a number")
    if "cells" not in transfers:
        raise RippleError("no transfer from the cells' supply")
    parts = {}
    for supply, transfer in transfers.items():
        missing = [line for line in transfer if line not in gains]
        if missing or not transfer:
            raise RippleError(f"no gain to {', '.join(missing) or 'any line'} for the {supply} path")
        parts[supply] = sum(gains[line] * complex(value) for line, value in transfer.items())
    parts["cells"] += gains[SUPPLY]
    lines = set(next(iter(transfers.values())))
    unused = sorted(set(gains) - lines - {SUPPLY})
    if unused:
        raise RippleError(f"gains to {', '.join(unused)} have no transfer")

    # refer the supply's own lines to the supply
    for line, maker in tracking.items():
        if line not in lines or maker not in parts:
            raise RippleError(f"{line} tracks the supply through {maker}, which the transfers do not hold")
        parts["cells"] += gains[line]
        parts[maker] -= gains[line]
    return parts


def makers(transfers, references):
    """For each line referred to the supply, the part with the largest transfer to it."""
    return {line: max(transfers, key=lambda supply: abs(transfers[supply][line]))
            for line, rail in references.items() if rail == SUPPLY}


def in_phase(parts):
    """Total and each part projected on the total's phase, so the parts add up to |total|."""
    total = sum(parts.values())
    if total == 0:
        return 0.0, {name: 0.0 for name in parts}
    unit = total / abs(total)
    return abs(total), {name: float((value * unit.conjugate()).real) for name, value in parts.items()}


def per_100mv(hz_per_volt):
    return hz_per_volt * 0.1 / 1e6


# Loop

def error_transfer(frequency, params):
    """|1 / (1 + G)| of the linear loop, which the ring's own phase sees."""
    return float(abs(1 - linear.closed_loop(np.array([frequency]), params)[0]))


def ring_phase(pushing_hz_per_volt, ripple, frequency, carrier, error):
    """Peak time shift in s of the ring's edges for a sine of ripple volts at frequency."""
    if not (frequency > 0 and carrier > 0 and ripple >= 0 and error >= 0):
        raise RippleError("ripple, frequencies and error transfer must be positive")
    return abs(pushing_hz_per_volt) * ripple / (2 * math.pi * frequency * carrier) * error


# Running ring

def modulation(edges, frequency, start, periods):
    """Complex amplitude in Hz of the frequency modulation at frequency.

    The cycle frequencies between rising edges over whole periods from start
    are fitted with a sine and cosine referred to start, plus a quadratic for
    the slow settling of the bias filters. The result is a + jb for a sine
    term a and a cosine term b, so a supply of A sin(w (t - start)) and this
    amplitude over A give the phasor of the AC runs.
    """
    edges = np.asarray(edges, dtype=float)
    if not (frequency > 0 and periods >= 1):
        raise measure.MeasureError("modulation needs a positive frequency and a whole period")
    stop = start + periods / frequency
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 8 * periods or (inside[0] - start) * frequency > 0.02 or (stop - inside[-1]) * frequency > 0.02:
        raise measure.MeasureError(f"{inside.size} ring edges do not cover {periods} periods of {frequency:g} Hz")
    middle = (inside[1:] + inside[:-1]) / 2
    cycle = 1 / np.diff(inside)
    angle = 2 * math.pi * frequency * (middle - start)
    span = (middle - start) / (stop - start) - 0.5
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(span), span, span ** 2])
    solution, *_ = np.linalg.lstsq(basis, cycle, rcond=None)
    return complex(solution[0], solution[1]), float(solution[2])


def check_run(setup, band, vctrl, signals, frequency, periods, name):
    """Pushing in Hz/V of the running ring, from a sine of RIPPLE_V on its rail."""
    saves = [f"v(xring.{signals[0]})", f"v(xring.{signals[1]})"]
    stop = CHECK_DELAY + periods / frequency + 2e-9
    retry.run_deck(lambda start: run_deck(setup, band, vctrl, saves, stop, name, RIPPLE_V, frequency, start=start),
                   setup.dir, name, RUN_STARTS, "ripple", (f"{name}.txt",))
    table = measure.read_table(setup.dir / f"{name}.txt")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"{name} ends at {table['time'][-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    amplitude, mean = modulation(ring_edges(table, *signals[:2]), frequency, CHECK_DELAY, periods)
    return amplitude / RIPPLE_V, mean


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring supply ripple at the lock point of N = 18")
    parser.add_argument("--check", action="store_true",
                        help="also run the ring with a sine on its rail at 1 and 10 MHz and compare")
    args = parser.parse_args(argv)
    setup = Setup("ripple")
    target = DIVIDE * F_REF
    print(f"ripple: corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, N = {DIVIDE}, in {setup.dir}", flush=True)
    cpu = {}

    # find the lock point
    mark = cpu_seconds()
    band, vlock, f_lock, kvco = jitter.lock_point(setup, target)
    cpu["lock"] = cpu_seconds() - mark
    print(f"band = {band}")
    print(f"vlock = {vlock:.4f}")
    print(f"f_lock_mhz = {f_lock / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}", flush=True)

    # measure the ring's gain to each line and to its own supply
    mark = cpu_seconds()
    lines = list(ring_lines(setup.netlist))
    split, ring_supplies, signals = split_ring(setup.netlist, lines)
    references = line_references(setup.netlist, lines)
    referred = ", ".join(f"{line} to {references[line]}" for line in lines)
    print(f"ripple: lines {referred}; ring parts on {', '.join(ring_supplies)}; held nodes {', '.join(signals)}",
          flush=True)
    gains = line_gains(setup, band, vlock, [SUPPLY] + lines)
    cpu["gains"] = cpu_seconds() - mark
    for name in [SUPPLY] + lines:
        print(f"gain_{name}_mhz_per_v = {gains[name] / 1e6:.2f}")

    # freeze the running ring at states across its cycle
    mark = cpu_seconds()
    saves = [f"v(xring.{node})" for node in signals + lines]
    retry.run_deck(lambda start: run_deck(setup, band, vlock, saves, oscillator.RUN_NS * 1e-9, "states", start=start),
                   setup.dir, "states", RUN_STARTS, "ripple", ("states.txt",))
    table = measure.read_table(setup.dir / "states.txt")
    states = frozen_states(table, signals)
    window = table["time"] >= (oscillator.RUN_NS - oscillator.MEASURE_NS) * 1e-9
    rising = ring_edges(table, signals[0], signals[1])
    rising = rising[rising >= table["time"][window][0]]
    f_states = (rising.size - 1) / (rising[-1] - rising[0])
    print(f"ripple: state run at {f_states / 1e6:.3f} MHz, lines at "
          + ", ".join(f"{line} {np.mean(table[f'v(xring.{line})'][window]):.4f} V" for line in lines), flush=True)
    if abs(f_states / f_lock - 1) > jitter.RING_TOLERANCE:
        raise RippleError(f"the state run is at {f_states / 1e6:.3f} MHz, not at the lock point")

    # find the transfer from each supply to the lines at each state
    supplies = ring_supplies + ["vi", "bias"]
    outputs = [f"ac_{index}_{supply}.txt" for index in range(len(states)) for supply in supplies]
    retry.run_deck(lambda start: ac_deck(setup, band, vlock, split, supplies, lines, states, start=start),
                   setup.dir, "transfer", AC_STARTS, "ripple", outputs)
    cpu["transfer"] = cpu_seconds() - mark
    transfers = {name: {} for name in POINTS}
    for supply in supplies:
        picked = [at_points(*read_transfer(setup.dir / f"ac_{index}_{supply}.txt", lines))
                  for index in range(len(states))]
        for name in POINTS:
            transfers[name][supply], spread = mean_transfer([item[name] for item in picked])
            if name == "1mhz":
                print(f"ripple: {supply} at 1 MHz, spread over {len(states)} states {100 * spread:.1f} %", flush=True)

    # combine gains and transfers, each supply line tracked by its maker
    tracking = makers(transfers["dc"], references)
    for line, maker in tracking.items():
        print(f"ripple: {line} follows the supply through {PATHS[maker]}, "
              f"{abs(transfers['dc'][maker][line]):.3f} V/V at DC", flush=True)
    totals = {}
    for name in POINTS:
        parts = pushing(gains, transfers[name], tracking)
        total, shares = in_phase(parts)
        totals[name] = sum(parts.values())
        print(f"pushing_{name}_mhz = {per_100mv(total):.2f}")
        print(f"pushing_{name}_deg = {math.degrees(np.angle(totals[name])):.1f}")
        for supply in supplies:
            print(f"pushing_{name}_{supply}_mhz = {per_100mv(shares[supply]):.2f}")
        print(f"ripple: at {name}, " + ", ".join(f"{PATHS[supply]} {per_100mv(shares[supply]):+.1f}"
                                                 for supply in supplies) + " MHz per 100 mV", flush=True)

    # take the pump and filter as the model does, then the loop's error transfer
    mark = cpu_seconds()
    params = model.block_params(setup, [round(vlock, 5)], report=False)
    cpu["pump"] = cpu_seconds() - mark
    volts, up = zip(*[(row[0], row[1]) for row in params["pump"]])
    current = float(np.interp(vlock, volts, up))
    loop = {"icp": params["pump_gain"] * current, "r": params["filter_r"], "c1": params["filter_c1"],
            "c2": params["filter_c2"], "kvco": kvco, "n": DIVIDE}
    figures = linear.figures(loop)
    error = error_transfer(RIPPLE_HZ, loop)
    phase = ring_phase(totals["1mhz"], RIPPLE_V, RIPPLE_HZ, f_lock, error)
    print(f"pump_gain = {params['pump_gain']:.4f}")
    print(f"pump_current_ua = {current * 1e6:.2f}")
    print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.3f}")
    print(f"error_transfer_1mhz = {error:.4f}")
    print(f"ripple_phase_ps = {phase * 1e12:.1f}")
    print(f"ripple_phase_ui = {phase * 2 * f_lock:.3f}", flush=True)

    # compare with the running ring
    failures = []
    if args.check:
        for point, periods in CHECKS:
            name = f"check_{point}"
            mark = cpu_seconds()
            measured, mean = check_run(setup, band, vlock, signals, POINTS[point], periods, name)
            cpu[name] = cpu_seconds() - mark
            predicted = totals[point]
            ratio = abs(measured) / abs(predicted)
            print(f"{name}_mhz = {per_100mv(abs(measured)):.2f}")
            print(f"{name}_deg = {math.degrees(np.angle(measured)):.1f}")
            print(f"{name}_ratio = {ratio:.3f}")
            print(f"ripple: running ring at {mean / 1e6:.3f} MHz, method {per_100mv(abs(predicted)):.2f} "
                  f"at {math.degrees(np.angle(predicted)):.1f} deg", flush=True)
            if abs(ratio - 1) > CHECK_TOLERANCE:
                failures.append(f"{name}: running ring gives {ratio:.3f} of the method")

    for name, seconds in cpu.items():
        print(f"cpu_minutes_{name} = {seconds / 60:.2f}")
    print(f"cpu_minutes = {sum(cpu.values()) / 60:.2f}")
    print("ripple: schematic, frozen-state AC to the ring's bias lines combined with the ring's measured gains",
          flush=True)
    for failure in failures:
        print(f"ripple: FAIL {failure}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
