"""Ring frequency gain to its bias lines."""

import math
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, oscillator, retry, spice

DECK = Path(__file__).resolve().parent.parent / "benches" / "sensitivity.sp"
RING_LINES = ("vbn", "vbnf", "vbp")
NEEDED_LINES = ("vbn", "vbp")
SUPPLY = "vdd"
STEP_V = 2e-3

# The decks start as the oscillator sweep does and walk its ladder of bias-core
# nodesets and solver options when the operating point fails, as one did at
# sf_hot (xbias.pb, "Transient op failed").
STARTS = oscillator.STARTS


def ring_lines(netlist, cell="ring"):
    """The bias lines of RING_LINES that the ring cell has, in that order.

    A line counts when an element inside the cell connects to it and it is not
    a port, because only an inner node can be held by a source at xring.<line>.
    """
    ports, nodes = None, set()
    for words in _cell_lines(Path(netlist), cell):
        if words[0] == ".subckt":
            ports = words[2:]
        else:
            nodes.update(_element_nodes(words))
    if ports is None:
        raise ValueError(f"no {cell} subcircuit in {netlist}")
    found = tuple(line for line in RING_LINES if line in nodes and line not in ports)
    missing = [line for line in NEEDED_LINES if line not in found]
    if missing:
        raise ValueError(f"{cell} in {netlist} has no inner line {', '.join(missing)}")
    return found


def _cell_lines(netlist, cell):
    try:
        joined = spice.netlist_lines(netlist)
    except OSError as exc:
        raise ValueError(f"{netlist}: cannot read ({exc.strerror})") from None

    inside = False
    for line in joined:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and words[0].startswith(".ends"):
            return
        if inside:
            yield words
    if inside:
        raise ValueError(f"{netlist}: {cell} has no .ends")


def _element_nodes(words):
    if words[0].startswith("."):
        return []
    plain = [word for word in words if "=" not in word]
    kind = words[0][0]
    if kind == "x":
        return plain[1:-1]
    if kind == "m":
        return plain[1:5]
    return plain[1:3]


@dataclass
class LineGains:
    """Frequency gains of one point, with the runs that gave them."""
    band: int
    vctrl: float
    step: float
    levels: dict
    f_free: float
    f_held: float
    runs: dict = field(default_factory=dict)
    gains: dict = field(default_factory=dict)
    cpu_s: float = 0.0


def window():
    """Start and stop in s of the frequency window, as in the oscillator sweep."""
    stop = oscillator.RUN_NS * 1e-9
    return stop - oscillator.MEASURE_NS * 1e-9, stop


def tran_line():
    return f"tran {oscillator.STEP_PS:g}p {oscillator.RUN_NS:g}n 0 {oscillator.STEP_PS:g}p"


def deck(setup, band, vctrl, holds, runs, saves, header=None, start=STARTS[0]):
    """The sensitivity deck with its held lines and its list of runs, from one start of the ladder."""
    values = oscillator.controls((band, vctrl), setup.vdd)
    hold_lines = [f"Vhold_{line} xring.{line} 0 {level:.6f}" for line, level in holds.items()]
    return DECK.read_text().format(
        includes=setup.includes(header), vdd=f"{setup.vdd:.5f}", half=f"{0.5 * setup.vdd:.5f}",
        bias_gate=f"{setup.vdd - start.gate_drop:.5f}", options=start.options,
        control=f"{values['control']:.5f}", band2=f"{values['band2']:.5f}",
        band1=f"{values['band1']:.5f}", band0=f"{values['band0']:.5f}",
        holds="\n".join(hold_lines) or "* none", saves=" ".join(saves), runs="\n".join(runs))


def free_deck(setup, band, vctrl, held, name, header=None, start=STARTS[0]):
    """One run with every line free, saving the lines for their mean levels."""
    saves = ["v(ck)"] + [f"v(xring.{line})" for line in held]
    runs = [tran_line(), f"wrdata {name}_free.txt {' '.join(saves)}", "echo lines free done"]
    return deck(setup, band, vctrl, {}, runs, saves, header, start)


def held_deck(setup, band, vctrl, levels, lines, step, name, header=None, start=STARTS[0]):
    """Runs with every line held at its level, then each asked line stepped down and up."""
    runs = [tran_line(), f"wrdata {name}_held.txt v(ck)", "echo lines held done"]
    for line in lines:
        source = "vring" if line == SUPPLY else f"vhold_{line}"
        level = setup.vdd if line == SUPPLY else levels[line]
        for side, sign in (("down", -1), ("up", 1)):
            runs += [f"alter {source} dc = {level + sign * step:.6f}", tran_line(),
                     f"wrdata {name}_{line}_{side}.txt v(ck)", f"echo {line} {side} done"]
        runs.append(f"alter {source} dc = {level:.6f}")
    return deck(setup, band, vctrl, levels, runs, ["v(ck)"], header, start)


def read_run(path, vdd, saves=()):
    """Frequency of ck in the window, and the mean of each saved line there."""
    table = measure.read_table(path)
    start, stop = window()
    for name in ("v(ck)",) + tuple(saves):
        if name not in table:
            raise measure.MeasureError(f"{path}: no column {name}")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"{path}: run ends at {table['time'][-1] * 1e9:.3f} ns, "
                                   f"before {stop * 1e9:.3f} ns")
    frequency = oscillator.frequency(table["time"], table["v(ck)"], vdd, start, stop)
    if frequency <= 0:
        raise measure.MeasureError(f"{path}: the ring does not oscillate")

    # average the lines over whole ring cycles
    inside = (table["time"] >= start) & (table["time"] <= stop)
    rising = measure.edges(table["time"][inside], table["v(ck)"][inside], vdd / 2, "rise")
    time = np.concatenate([[rising[0]], table["time"][(table["time"] > rising[0]) & (table["time"] < rising[-1])],
                           [rising[-1]]])
    means = {name: float(np.trapezoid(np.interp(time, table["time"], table[name]), time) / (time[-1] - time[0]))
             for name in saves}
    return frequency, means


def gains(runs, step):
    """Hz/V of each line from its (down, up) frequencies, a central difference."""
    if not step > 0 or not math.isfinite(step):
        raise ValueError(f"step {step} V is not a positive number")
    result = {}
    for line, (down, up) in runs.items():
        if not (down > 0 and up > 0):
            raise ValueError(f"{line}: ring stopped ({down:g}, {up:g} Hz)")
        result[line] = (up - down) / (2 * step)
    return result


def check_lines(lines, held):
    lines = list(lines)
    if not lines:
        raise ValueError("no lines to measure")
    if len(set(lines)) != len(lines):
        raise ValueError(f"lines repeat: {lines}")
    unknown = [line for line in lines if line != SUPPLY and line not in held]
    if unknown:
        raise ValueError(f"the ring has no line {', '.join(unknown)} (it has {', '.join(held)} and {SUPPLY})")
    return lines


def measure_lines(setup, band, vctrl, lines, step=STEP_V, name="lines", header=None):
    """Gains to the asked lines at one point, every ring line held but the stepped one."""
    held = ring_lines(setup.netlist)
    lines = check_lines(lines, held)
    gains({}, step)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # find the mean level of every line with the ring running free
    free = f"{name}_free.txt"
    retry.run_deck(lambda start: free_deck(setup, band, vctrl, held, name, header, start), setup.dir,
                   f"{name}_free", STARTS, "sensitivity", (free,))
    f_free, means = read_run(setup.dir / free, setup.vdd, [f"v(xring.{line})" for line in held])
    levels = {line: means[f"v(xring.{line})"] for line in held}

    # hold them there and step each asked line both ways
    names = [f"{name}_held"] + [f"{name}_{line}_{side}" for line in lines for side in ("down", "up")]
    retry.run_deck(lambda start: held_deck(setup, band, vctrl, levels, lines, step, name, header, start),
                   setup.dir, f"{name}_held", STARTS, "sensitivity", [f"{run}.txt" for run in names])
    f_held, _ = read_run(setup.dir / f"{name}_held.txt", setup.vdd)
    runs = {line: tuple(read_run(setup.dir / f"{name}_{line}_{side}.txt", setup.vdd)[0]
                        for side in ("down", "up")) for line in lines}

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return LineGains(band, float(vctrl), step, levels, f_free, f_held, runs, gains(runs, step), cpu)


def line_gains(setup, band, vctrl, lines, step=STEP_V, name="lines", header=None):
    """Hz/V of the ring's frequency to each asked line ("vdd" is the ring's own supply)."""
    return measure_lines(setup, band, vctrl, lines, step, name, header).gains
