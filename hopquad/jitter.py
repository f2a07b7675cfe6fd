"""Random-jitter bench."""

import math
import resource
import sys
from pathlib import Path

import numpy as np

from . import linear, loop, measure, model, noise_budget, noise_split, oscillator, pump, retry, sensitivity, spice
from .bench import NSEL, Setup, target_n, with_schematics

CONTROL_DECK = Path(__file__).resolve().parent.parent / "benches" / "control_noise.sp"

F_REF = 50e6
ICP = 18e-6
GAIN_STEP = 0.02
KF_GUESS = 0.52
SEARCH_RUNS = 4
SETTLE_NS = 30.0
DIVIDER_RELEASE = 2e-9
KICKS = 20
CYCLES_PER_KICK = 4
SETTLE_CYCLES = 2
STEPS_PER_CYCLE = 200
KICK_CHARGE = 2e-15
KICK_RISE = 2e-12
KICK_FLAT = 6e-12
RING_TOLERANCE = 1e-2
NOISE_PHASES = 12
RING_CORE = ("a", "ab", "b", "bb", "c", "cb")
TOP_DEVICES = 8
RESISTOR_LISTED = 0.02
SPLIT_TOLERANCE = 1e-3
NOISE_SWEEP = "dec 10 1k 10g"
FIT_HIGHEST = 1e9
SPECTRUM = np.geomspace(1e3, 1e9, 601)
PD_CYCLES = 3
PD_STEP = 5e-12

# Every deck with a bias core seeds xbias.pb as the oscillator sweep does and,
# when its operating point fails, runs again whole down the sweep's ladder of
# nodesets, here with ngspice's default solver options first, since the decks
# ran on them at tt, ss and ff. At sf_hot the line-sensitivity deck stopped on
# "Transient op failed" at xbias.pb before any deck here had a retry.
STARTS = retry.ladder(("", ".options rshunt=1e12", ".options klu"))

# An edge stage's block runs with its other ports on the shunts first. At
# sf_hot divn's DC sweep found no operating point that way (xe.clk_mid, with
# clk floating), so a stage that fails runs again with those ports tied to
# ground, then to vdd, through a resistor too weak to load a driven port.
EDGE_TIES = (None, "0", "vdd")
TIE_OHMS = 100e3


# Every copy of the oscillator carries its own bias, supply and loads, so a kick
# in one copy reaches the other through nothing.
CHAIN = """\
* oscillator copy{suffix}
xbias{suffix} ib_cp{suffix} ib_vi{suffix} ib_ring{suffix} ib_cmp{suffix} ib_mon{suffix} vdd{suffix} 0 bias
xvi{suffix} vctrl{suffix} ib_vi{suffix} iin{suffix} vdd{suffix} 0 vi
xring{suffix} iin{suffix} ib_ring{suffix} band2 band1 band0 0 ck{suffix} ckb{suffix} vdd{suffix} 0 ring
xdiv2{suffix} ck{suffix} ckb{suffix} rstb i{suffix} ib{suffix} q{suffix} qb{suffix} ti{suffix} tib{suffix} tq{suffix} tqb{suffix} vdd{suffix} 0 div2
Cw_i{suffix} i{suffix} 0 5f
Cw_ib{suffix} ib{suffix} 0 5f
Cw_q{suffix} q{suffix} 0 5f
Cw_qb{suffix} qb{suffix} 0 5f
Cw_iin{suffix} iin{suffix} 0 10f
Rcp_bias{suffix} ib_cp{suffix} vdd{suffix} 10k
Rcmp_bias{suffix} ib_cmp{suffix} vdd{suffix} 10k
Vsupply{suffix} vsupply{suffix} 0 {vdd}
Rsupply{suffix} vsupply{suffix} vdd{suffix} 1
Vcontrol{suffix} vctrl{suffix} 0 {vctrl} ac 1
"""


# The tap loads sit on the reference copy alone, which gives the divider edges.
# Both rings drive the same div2. The loads past the taps get their own supply,
# because their current through the shared 1 ohm moved the reference ring by
# 60 ppm against the kicked one.
TAP_LOADS = """\
* tap loads of the reference copy, on a supply of their own
xdivn_ref ti_ref nsel1 nsel0 rstb fb_ref vdd_tap 0 divn
xmon_ref ti_ref tib_ref tq_ref tqb_ref 0 0 vdd_tap 0 0 0 0 0 cmp_ref ib_mon_ref vdd_tap 0 monitor
Cw_fb_ref fb_ref 0 25f
xiq_driver_ref i_ref ib_ref q_ref qb_ref out_i_ref out_ib_ref out_q_ref out_qb_ref vdd_tap 0 iq_driver
Cout_i_ref out_i_ref 0 42f
Cout_ib_ref out_ib_ref 0 42f
Cout_q_ref out_q_ref 0 42f
Cout_qb_ref out_qb_ref 0 42f
Vsupply_tap vsupply_tap 0 {vdd}
Rsupply_tap vsupply_tap vdd_tap 1
"""


CONTROLS = """\
* static controls
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}
Vnsel1 nsel1 0 {nsel1}
Vnsel0 nsel0 0 {nsel0}
Vrstb rstb 0 {rstb}
"""


def controls(setup, band, n, release=None):
    """Static controls, with the dividers' reset released at release s, or high throughout."""
    nsel1, nsel0 = NSEL[n]
    rstb = f"{setup.vdd}" if release is None else f"PWL(0 0 {release * 1e9:g}n 0 {release * 1e9 + 0.05:g}n {setup.vdd})"
    return CONTROLS.format(band2=setup.vdd * ((band >> 2) & 1), band1=setup.vdd * ((band >> 1) & 1),
                           band0=setup.vdd * (band & 1), nsel1=setup.vdd * nsel1,
                           nsel0=setup.vdd * nsel0, rstb=rstb)


# Lock point

def lock_point(setup, target, runs=SEARCH_RUNS):
    """Band, control voltage, frequency and gain that put the ring on target.

    Two bands at mid-supply give the band step, which picks the band. Each
    further run holds two points GAIN_STEP either side of the estimate, so the
    last run also gives the gain at the lock point.
    """
    middle = 0.5 * setup.vdd
    (f3, f4), _ = oscillator.sweep(setup, [(3, middle), (4, middle)], "bands")
    print(f"jitter: bands 3 and 4 at {middle:.3f} V run at {f3 / 1e6:.1f} and {f4 / 1e6:.1f} MHz", flush=True)
    if not 0 < f3 < f4:
        raise RuntimeError("bands 3 and 4 do not run in order")
    step = math.log(f4 / f3)
    band = int(min(max(3 + round(math.log(target / f3) / step), 0), 7))
    estimate = f3 * math.exp(step * (band - 3))
    volts = middle + math.log(target / estimate) / KF_GUESS
    low, high = 0.25 + GAIN_STEP, setup.vdd - 0.25 - GAIN_STEP
    for run in range(runs):
        volts = min(max(volts, low), high)
        (f_low, f_high), _ = oscillator.sweep(setup, [(band, volts - GAIN_STEP), (band, volts + GAIN_STEP)],
                                              f"search{run}")
        print(f"jitter: band {band} at {volts:.4f} V +- {GAIN_STEP} V runs at {f_low / 1e6:.3f} "
              f"and {f_high / 1e6:.3f} MHz", flush=True)
        if not 0 < f_low < f_high:
            raise RuntimeError(f"band {band} does not tune near {volts:.4f} V")
        gain = math.log(f_high / f_low) / (2 * GAIN_STEP)
        centre = math.sqrt(f_low * f_high)
        move = math.log(target / centre) / gain
        if abs(move) <= GAIN_STEP / 2:
            return band, volts + move, target, (f_high - f_low) / (2 * GAIN_STEP)
        volts += move
    raise RuntimeError(f"lock point not found in {runs} runs")


# Impulse sensitivity

def kick_times(period, start, kicks=KICKS, cycles=CYCLES_PER_KICK):
    """Start of each kick pulse, stepping through the cycle by 1/kicks each time."""
    return np.array([start + (k * cycles + (k + 0.5) / kicks) * period for k in range(kicks)])


def kick_pwl(starts, charge=KICK_CHARGE, rise=KICK_RISE, flat=KICK_FLAT):
    """PWL of trapezoidal current pulses that each carry the given charge."""
    peak = charge / (rise + flat)
    words = ["0 0"]
    for t in starts:
        for time, level in ((t, 0.0), (t + rise, peak), (t + rise + flat, peak),
                            (t + 2 * rise + flat, 0.0)):
            words.append(f"{time * 1e9:.6f}n {level:.6e}")
    return " ".join(words)


def isf_deck(setup, band, n, vlock, period, starts, stop, step, extra=(), nodes=RING_CORE + ("vbn", "vbp"),
             start=STARTS[0]):
    # Reset the dividers while the rings start, as the logic does. From the held
    # operating point div2 at ss and 125 C otherwise ran in a false state, with i
    # and ib alike at the ring's rate and half the swing, and divn saw no edge.
    lines = ["* ring sensitivity by charge kicks", setup.includes(), controls(setup, band, n, DIVIDER_RELEASE)]
    for suffix in ("", "_ref"):
        lines.append(CHAIN.format(suffix=suffix, vdd=setup.vdd, vctrl=f"{vlock:.5f}"))
    lines.append(TAP_LOADS.format(vdd=setup.vdd))
    lines.append(f"Ikick 0 xring.a PWL({kick_pwl(starts)})")

    # hold both rings off balance and the duty trim's averages at mid supply
    # With the rings balanced the trim's loop drove the operating point at ff into
    # ngspice's transient start, which ran for tens of minutes. Both rings are held
    # alike, so the kicked ring and its copy still start in step.
    holds = {"a": setup.vdd, "ab": 0.5 * setup.vdd, "ckavg": 0.5 * setup.vdd, "ckbavg": 0.5 * setup.vdd}
    lines.append(".ic " + " ".join(f"v(xring{suffix}.{node})={volts:.5f}"
                                   for suffix in ("", "_ref") for node, volts in holds.items()))
    save = ["v(xring.a)", "v(xring.ab)", "v(xring_ref.a)", "v(ti_ref)", "v(fb_ref)"]
    save += [f"v(xring_ref.{node})" for node in nodes if node != "a"]
    save += [f"v({node})" for node in extra if f"v({node})" not in save]
    lines += [start.nodesets(setup.vdd, ("xbias", "xbias_ref")), start.options]
    lines += [".option method=trap", ".save " + " ".join(save), ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran {step * 1e12:.4f}p {stop * 1e9:.4f}n 0 {step * 1e12:.4f}p",
              "wrdata isf.txt " + " ".join(save), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_isf(setup, band, n, vlock, f_lock, kicks=KICKS, name="isf", extra=(), nodes=RING_CORE + ("vbn", "vbp")):
    period = 1 / f_lock
    step = period / STEPS_PER_CYCLE
    starts = kick_times(period, SETTLE_NS * 1e-9, kicks)
    stop = starts[-1] + (CYCLES_PER_KICK + 0.5) * period
    log = retry.run_deck(lambda begin: isf_deck(setup, band, n, vlock, period, starts, stop, step, extra, nodes, begin),
                         setup.dir, name, STARTS, "jitter", ("isf.txt",))
    waves = measure.read_table(setup.dir / "isf.txt")
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"sensitivity run ended at {waves['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return waves, starts, period, measure.run_stats(log)


def measure_isf(setup, waves, starts, period):
    """Phase sensitivity of node a, its kick charge share and the settled spread of each kick."""
    time = waves["time"]
    rising = noise_budget.fine_crossings(time, waves["v(xring_ref.a)"] - waves["v(xring_ref.ab)"])
    kicked = noise_budget.fine_crossings(time, waves["v(xring.a)"] - waves["v(xring.ab)"])
    shifts, spreads = noise_budget.kick_shifts(rising, kicked, starts, period, SETTLE_CYCLES)

    # place each kick centre in the kicked ring's own cycle
    centres = starts + KICK_RISE + KICK_FLAT / 2
    phases = noise_budget.kick_phases(centres, kicked)
    phases, values = noise_budget.isf(phases, shifts, period, KICK_CHARGE)

    # estimate node capacitance from the step each kick leaves on a
    difference = waves["v(xring.a)"] - waves["v(xring_ref.a)"]
    jump = np.interp(starts + 2 * KICK_RISE + KICK_FLAT, time, difference) - np.interp(starts, time, difference)
    capacitance = KICK_CHARGE / float(np.median(jump))
    settled = time > starts[0] - 5 * period
    swing = float(np.ptp(waves["v(xring_ref.a)"][settled]))
    return phases, values, spreads, capacitance, swing, rising


def ring_states(waves, rising, phases, nodes):
    """Voltages of the ring nodes at the given phases of the last unkicked cycle before the first kick."""
    start, stop = rising[-2], rising[-1]
    times = start + np.asarray(phases) * (stop - start)
    return [{node: float(np.interp(t, waves["time"], waves[f"v(xring_ref.{node})"]))
             for node in nodes} for t in times]


# Device noise at frozen states

def noise_header(setup, band, n):
    return "\n".join([setup.includes(), controls(setup, band, n)])


def ring_noise_deck(setup, band, n, vlock, states, start=STARTS[0]):
    """Short-circuit noise currents into a, into ab and into both, at each frozen state.

    The ring nodes and its bias lines are held by sources at their values from the
    transient, so the DC operating point is the ring's state at that phase. The
    sources short the nodes, so each one carries the noise current that the
    devices inject there. The bias lines are held too, because their noise is
    counted once, through the control path.
    """
    lines = ["* ring noise at frozen states", noise_header(setup, band, n),
             CHAIN.format(suffix="", vdd=setup.vdd, vctrl=f"{vlock:.5f}")]
    for node in states[0]:
        lines.append(f"Vhold_{node} xring.{node} 0 {states[0][node]:.6f}")
    lines += trim_holds(setup)
    lines += [start.nodesets(setup.vdd), start.options]
    lines += ["Hsense_node sense_node 0 Vhold_a 1", "Hsense_comp sense_comp 0 Vhold_ab 1",
              "Hsense_half sense_half 0 Vhold_a 1", "Hsense_both sense_both sense_half Vhold_ab 1",
              ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    plot = 0
    for index, state in enumerate(states):
        for node in state:
            lines.append(f"alter Vhold_{node} dc = {state[node]:.6f}")
        for output in ("node", "comp", "both"):
            lines.append(f"noise v(sense_{output}) Vcontrol {NOISE_SWEEP}")
            plot += 1
            lines.append(f"wrdata ring_{index}_{output}.txt noise{2 * plot - 1}.onoise_spectrum")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_holds(setup):
    """Sources that hold the duty trim's averages at mid supply in a frozen state.

    With the ring nodes held, the clocks sit at a rail and the averages would
    follow them, which drives the trim to one side and stops the operating
    point. In the running ring they sit near mid supply, and the trim's noise
    reaches the duty buffers, not the ring nodes.
    """
    return [f"Vhold_{node} xring.{node} 0 {0.5 * setup.vdd:.6f}" for node in ("ckavg", "ckbavg")]


def weight_sources(output, gains):
    """Controlled sources that put the sum of each line's voltage times its gain on one node."""
    names = list(gains)
    if not names:
        raise ValueError(f"no lines to weight onto {output}")
    lines, previous = [], "0"
    for index, line in enumerate(names):
        node = output if index == len(names) - 1 else f"{output}_{index}"
        lines.append(f"E{output}_{line} {node} {previous} xring.{line} 0 {gains[line]:.6e}")
        previous = node
    return lines


def control_noise_deck(setup, band, n, vlock, state, gains, start=STARTS[0]):
    """Noise of the V-I, bias and band current on the bias lines, weighted by the ring's gain to each.

    The ring nodes are held at one state, so the lines see the ring's load but
    no oscillation. Three outputs: every line with each device's part, every
    line but vbp (as if vbp were held stiff), and vbn alone as the bench took
    it before the line gains.
    """
    if "vbn" not in gains or "vbp" not in gains:
        raise ValueError(f"gains of vbn and vbp are needed, got {sorted(gains)}")
    weights = weight_sources("lines_all", gains)
    weights += weight_sources("lines_vbp_held", {line: gain for line, gain in gains.items() if line != "vbp"})
    return CONTROL_DECK.read_text().format(
        includes=setup.includes(), controls=controls(setup, band, n),
        chain=CHAIN.format(suffix="", vdd=setup.vdd, vctrl=f"{vlock:.5f}"),
        holds="\n".join([f"Vhold_{node} xring.{node} 0 {state[node]:.6f}" for node in RING_CORE]
                         + trim_holds(setup)),
        weights="\n".join(weights), sweep=NOISE_SWEEP, nodesets=start.nodesets(setup.vdd), options=start.options)


PUMP = """\
* pump with both currents on, into a held control node
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xcp up upb dn dnb en preset vmid ib_cp vctrl vdd 0 cp
Rvi_bias ib_vi vdd 10k
Rring_bias ib_ring vdd 10k
Rcmp_bias ib_cmp vdd 10k
Rmon_bias ib_mon vdd 10k
Vsupply vdd 0 {vdd}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Ven en 0 {vdd}
Vpreset preset 0 0
Vmid vmid 0 {vmid} ac 1
Vhold vctrl 0 {vlock}
Hsense sense 0 Vhold 1

* filter alone, for its resistor noise on an open control node
xlpf free 0 lpf
Iprobe 0 free 0 ac 1
"""


def pump_noise_deck(setup, vlock, start=STARTS[0]):
    lines = ["* pump and filter noise", setup.includes(),
             PUMP.format(vdd=setup.vdd, vmid=0.5 * setup.vdd, vlock=f"{vlock:.5f}"),
             start.nodesets(setup.vdd), start.options,
             ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
             f"noise v(sense) Vmid {NOISE_SWEEP}", "wrdata pump.txt noise1.onoise_spectrum",
             f"noise v(free) Iprobe {NOISE_SWEEP}", "wrdata filter.txt noise3.onoise_spectrum",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path, column):
    """Frequencies and one noise column of a wrdata file written after a noise run."""
    table = measure.read_table(path)
    names = [name for name in table if name.split(".")[-1] == column]
    if len(names) != 1:
        raise measure.MeasureError(f"{path}: no single column {column} in {sorted(table)}")
    freqs, density = table[list(table)[0]], table[names[0]]
    if freqs[0] > 1.01e3 or freqs[-1] < 1e9:
        raise measure.MeasureError(f"{path}: spectrum spans {freqs[0]:g} to {freqs[-1]:g} Hz")
    return freqs, density


def control_referred(path):
    """Noise on vbn referred to vctrl through the low-frequency gain between them.

    Noise that enters after the V-I's own pole moves the ring through vbn alone,
    so dividing it by the gain at its own frequency would overstate it.
    """
    freqs, output = read_spectrum(path, "onoise_spectrum")
    _, referred = read_spectrum(path, "inoise_spectrum")
    if np.any(referred <= 0) or np.any(output <= 0):
        raise measure.MeasureError(f"{path}: noise density is zero or negative")
    return freqs, output * referred[0] / output[0]


def fit_below(freqs, density, highest=FIT_HIGHEST):
    """White and flicker parts of a spectrum, fitted below the frequency where gate noise lifts it."""
    inside = freqs <= highest * (1 + 1e-9)
    return noise_budget.fit_white_flicker(freqs[inside], density[inside])


def on_grid(freqs, density, grid=SPECTRUM):
    """A density resampled on the budget's grid, log-log."""
    if np.any(density <= 0):
        raise measure.MeasureError("noise density is zero or negative")
    return np.exp(np.interp(np.log(grid), np.log(freqs), np.log(density)))


# Edge jitter of the reference, phase detector and divider paths

EDGE_PATHS = (
    ("reference", "refbuf", "ref", "10f"),
    ("pump", "pfd", "up", "5f"),
    ("pump", "pfd", "dn", "5f"),
    ("divider", "div2", "ti", "25f"),
    ("divider", "divn", "fb", "25f"),
    ("output", "iq_driver", "out_i", "42f"),
)

# Stages whose waveforms come from the reference copy of the kick transient
COPY_GROUPS = ("divider", "output")


def block_ports(netlist, block):
    for line in netlist.read_text().lower().splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == ".subckt" and words[1] == block:
            return words[2:]
    raise RuntimeError(f"no {block} subcircuit in {netlist}")


def inverter_chain(netlist, block, port, longest=3):
    """Nodes of the inverters that drive a port, earliest first, ending at the port.

    A node counts as an inverter output when every MOS whose drain is on it shares
    one gate and both device types are there. The chain stops at a node driven any
    other way (a latch or a clocked stage) or at a port of the block.
    """
    lines, ports, inside = [], None, False
    for line in netlist.read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == block:
            inside, ports = True, words[2:]
        elif inside and words[0].startswith(".ends"):
            break
        elif inside and words[0].startswith("x") and len(words) > 5:
            lines.append(words)
    if ports is None:
        raise RuntimeError(f"no {block} subcircuit in {netlist}")
    if port not in ports:
        raise RuntimeError(f"{block} has no port {port}")
    chain = [port]
    while len(chain) <= longest:
        drivers = [w for w in lines if w[1] == chain[0] and "mos" in w[5]]
        gates = {w[2] for w in drivers}
        kinds = {"n" if "nmos" in w[5] else "p" for w in drivers}
        if len(gates) != 1 or kinds != {"n", "p"}:
            break
        chain.insert(0, gates.pop())
        if chain[0] in ports:
            break
    if len(chain) < 2:
        raise RuntimeError(f"{block}.{port} is not driven by an inverter")
    return chain


def edge_stages(netlist):
    """One entry per inverter on each edge path: group, block, port, input and output node."""
    stages = []
    for group, block, port, load in EDGE_PATHS:
        chain = inverter_chain(netlist, block, port)
        for node_in, node_out in zip(chain[:-1], chain[1:]):
            stages.append({"group": group, "block": block, "port": port, "load": load,
                           "input": node_in, "output": node_out})
    return stages


def edge_harness(setup, stage, tie=None):
    """The stage's block with its input held, its other ports on their own nodes.

    Only the inverter between the held input and its output matters, so the
    other ports are left to the shunt conductance, or tied through TIE_OHMS to
    ground or vdd when tie is "0" or "vdd".
    """
    ports = block_ports(setup.netlist, stage["block"])
    nodes = ["0" if p == "vss" else p if p == "vdd" else f"e_{p}" for p in ports]
    node = (lambda name: f"e_{name}" if name in ports else f"xe.{name}")
    stage["hold"], stage["probe"] = node(stage["input"]), node(stage["output"])
    lines = [setup.includes(), f"Vsupply vdd 0 {setup.vdd}", ".option rshunt=1e12",
             f"xe {' '.join(nodes)} {stage['block']}",
             f"Cload e_{stage['port']} 0 {stage['load']}",
             f"Vhold {stage['hold']} 0 {{hold}} ac 1"]
    if tie is not None:
        if tie not in ("0", "vdd"):
            raise ValueError(f"a port ties to 0 or vdd, not {tie}")
        free = [p for p in ports if p not in ("vdd", "vss", stage["port"]) and f"e_{p}" != stage["hold"]]
        lines += [f"Rtie_{p} e_{p} {tie} {TIE_OHMS:g}" for p in free]
    return "\n".join(lines)


def edge_run(setup, stage, name, deck, output):
    """Run an edge deck with the stage's tie, or find the first tie of EDGE_TIES whose operating point holds."""
    ties = [stage["tie"]] if "tie" in stage else EDGE_TIES
    for tie in ties:
        (setup.dir / output).unlink(missing_ok=True)
        try:
            spice.run(deck(edge_harness(setup, stage, tie)), setup.dir, name)
        except spice.SpiceError:
            log = setup.dir / f"{name}.log"
            if not retry.op_failure(log.read_text() if log.is_file() else ""):
                raise
            print(f"jitter: {stage['block']}.{stage['output']} found no operating point with its other "
                  f"ports {'on the shunts' if tie is None else 'tied to ' + tie}", flush=True)
            continue
        if tie is not None and "tie" not in stage:
            print(f"jitter: {stage['block']}.{stage['output']} runs with its other ports tied to {tie}", flush=True)
        stage["tie"] = tie
        return
    raise spice.SpiceError(f"{name}: {stage['block']}.{stage['output']} finds no operating point with any tie")


def switching_point(setup, stage, name):
    """Input voltage that puts the stage's output at vdd/2, from a DC sweep."""
    def deck(harness):
        lines = ["* edge stage, switching point", harness.format(hold=setup.vdd / 2), ".control",
                 "set wr_singlescale", "set wr_vecnames", f"dc Vhold 0 {setup.vdd} 5m",
                 f"wrdata {name}.txt v({stage['probe']})", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    edge_run(setup, stage, name, deck, f"{name}.txt")
    table = measure.read_table(setup.dir / f"{name}.txt")
    return crossing_point(table[list(table)[0]], table[f"v({stage['probe']})"], setup.vdd / 2,
                          f"{stage['block']}.{stage['output']}")


def edge_noise(setup, stage, name):
    """Output noise density of the stage with its input held at the switching point."""
    def deck(harness):
        lines = ["* edge stage, output noise", harness.format(hold=f"{stage['trip']:.6f}"), ".control",
                 "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
                 f"noise v({stage['probe']}) Vhold {NOISE_SWEEP}",
                 f"wrdata {name}.txt noise1.onoise_spectrum", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    edge_run(setup, stage, name, deck, f"{name}.txt")
    return read_spectrum(setup.dir / f"{name}.txt", "onoise_spectrum")


PHASE_DETECTOR = """\
* reference and feedback through matched buffers, so the phase error is zero
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
Vref ref_src 0 PWL({pwl})
Rref ref_src ref_in 50
Cpin ref_in 0 0.5p
xrefbuf ref_in ref vdd 0 refbuf
Vfb fb_src 0 PWL({pwl})
Rfb fb_src fb_in 50
Cpin_fb fb_in 0 0.5p
xfbbuf fb_in fb vdd 0 refbuf
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en preset vmid ib_cp vctrl vdd 0 cp
Cw_ref ref 0 10f
Cw_fb fb 0 25f
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f
Rvi_bias ib_vi vdd 10k
Rring_bias ib_ring vdd 10k
Rcmp_bias ib_cmp vdd 10k
Rmon_bias ib_mon vdd 10k
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Ven en 0 {vdd}
Vpreset preset 0 0
Vmid vmid 0 {vmid}
Vhold vctrl 0 {vlock}
"""


def phase_detector_run(setup, vlock, saves):
    """Pump pulse widths at zero phase error and the waveforms of the edge stages."""
    rising = [2e-9 + k / F_REF for k in range(PD_CYCLES)]
    stop = PD_CYCLES / F_REF

    def deck(start):
        lines = ["* phase detector at zero phase error", setup.includes(),
                 PHASE_DETECTOR.format(pwl=loop.reference_pwl(rising, setup.vdd, stop), vdd=setup.vdd,
                                       vmid=0.5 * setup.vdd, vlock=f"{vlock:.5f}"),
                 start.nodesets(setup.vdd), start.options,
                 ".option method=trap", ".save " + " ".join(saves), ".control", "set wr_singlescale",
                 "set wr_vecnames", f"tran {PD_STEP * 1e12:.1f}p {stop * 1e9:.3f}n 0 {PD_STEP * 1e12:.1f}p",
                 "wrdata pd.txt " + " ".join(saves), "rusage all", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    log = retry.run_deck(deck, setup.dir, "pd", STARTS, "jitter", ("pd.txt",))
    return measure.read_table(setup.dir / "pd.txt"), measure.run_stats(log)


def pulse_widths(time, value, level, after):
    """Width of every high pulse that starts after a given time."""
    rises = measure.edges(time, value, level, "rise")
    falls = measure.edges(time, value, level, "fall")
    widths = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < 2:
        raise measure.MeasureError(f"only {len(widths)} pulses after {after * 1e9:.1f} ns")
    return np.array(widths)


def top_node(instance_line, ports, node):
    """Name in the deck of a block's node, given the instance line that places it."""
    words = instance_line.split()
    if node in ports:
        return words[1 + ports.index(node)]
    return f"{words[0]}.{node}"


def instance_line(deck, instance):
    for line in deck.splitlines():
        if line.split()[:1] == [instance]:
            return line
    raise RuntimeError(f"no instance {instance} in the deck")


def crossing_slopes(time, value, level):
    """Times and |dv/dt| of every crossing of level, both directions."""
    before, after = value[:-1], value[1:]
    index = np.flatnonzero((before - level) * (after - level) < 0)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    dt = time[index + 1] - time[index]
    return time[index] + fraction * dt, np.abs(value[index + 1] - value[index]) / dt


def edge_slope(time, value, level, events, window):
    """Mean |dv/dt| of the crossing nearest before each event, within window."""
    times, slopes = crossing_slopes(np.asarray(time), np.asarray(value), level)
    picked = []
    for event in events:
        near = np.flatnonzero((times <= event + 1e-12) & (times >= event - window))
        if near.size:
            picked.append(slopes[near[-1]])
    if len(picked) < max(1, len(events) // 2):
        raise measure.MeasureError(f"only {len(picked)} of {len(events)} edges found")
    return float(np.mean(picked))


def stage_jitter(stage, slope, vdd):
    """rms edge jitter of one stage from its output noise and its slope.

    The noise is integrated up to half the inverse of the full-swing edge time,
    because an edge only sees the noise that changes during its own transition.
    """
    f_edge = slope / (2 * vdd)
    inside = stage["freqs"] <= f_edge
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"{stage['block']}.{stage['output']}: edge band {f_edge:g} Hz "
                                   f"holds too few noise points")
    sigma_v = math.sqrt(float(np.trapezoid(stage["density"][inside], stage["freqs"][inside])))
    return sigma_v / slope


# Edge jitter of the duty buffers with their trim

DUTY_SPAN = 0.4
DUTY_STEP = 1e-3


def duty_deck(setup, band, n, vlock, state, common, analysis, start=STARTS[0]):
    """The ring at one frozen state with a swept differentially against ab about their common level.

    Every other ring node and bias line is held, and the trim's averages sit at
    mid supply, so the noise at ck is that of the two duty buffers, their trim
    pairs and the averaging resistors alone.
    """
    lines = ["* duty buffers at their switching point", noise_header(setup, band, n),
             CHAIN.format(suffix="", vdd=setup.vdd, vctrl=f"{vlock:.5f}")]
    for node in state:
        if node not in ("a", "ab"):
            lines.append(f"Vhold_{node} xring.{node} 0 {state[node]:.6f}")
    lines += [f"Vhold_a xring.a 0 {{hold}} ac 1", f"Vcommon common2 0 {2 * common:.6f}",
              "Ehold_ab xring.ab common2 xring.a 0 -1"]
    lines += trim_holds(setup)
    lines += [start.nodesets(setup.vdd), start.options, ".control", "set sqrnoise", "set wr_singlescale",
              "set wr_vecnames"] + analysis + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def duty_stage(setup, band, n, vlock, state, name="duty"):
    """Switching point and output noise at ck of the duty buffers, as an edge stage."""
    common = 0.5 * (state["a"] + state["ab"])
    low, high = max(common - DUTY_SPAN, 0.0), min(common + DUTY_SPAN, setup.vdd)
    sweep = [f"dc Vhold_a {low:.5f} {high:.5f} {DUTY_STEP:g}", f"wrdata {name}_dc.txt v(ck)"]
    retry.run_deck(lambda begin: duty_deck(setup, band, n, vlock, state, common, sweep, begin).replace(
        "{hold}", f"{common:.6f}"), setup.dir, f"{name}_dc", STARTS, "jitter", (f"{name}_dc.txt",))
    table = measure.read_table(setup.dir / f"{name}_dc.txt")
    trip = crossing_point(table[list(table)[0]], table["v(ck)"], setup.vdd / 2, "ck of the duty buffers")
    analysis = [f"noise v(ck) Vhold_a {NOISE_SWEEP}", f"wrdata {name}_noise.txt noise1.onoise_spectrum"]
    retry.run_deck(lambda begin: duty_deck(setup, band, n, vlock, state, common, analysis, begin).replace(
        "{hold}", f"{trip:.6f}"), setup.dir, f"{name}_noise", STARTS, "jitter", (f"{name}_noise.txt",))
    freqs, density = read_spectrum(setup.dir / f"{name}_noise.txt", "onoise_spectrum")
    return {"group": "output", "block": "duty_buffer", "port": "ck", "input": "a", "output": "ck",
            "trip": trip, "common": common, "freqs": freqs, "density": density}


def crossing_point(sweep, out, level, what):
    """The one sweep value where out crosses level, interpolated."""
    sweep, out = np.asarray(sweep, dtype=float), np.asarray(out, dtype=float)
    if sweep.size < 2 or sweep.shape != out.shape or not np.all(np.isfinite(out)):
        raise measure.MeasureError(f"{what}: no usable sweep")
    above = out >= level
    crossing = np.flatnonzero(above[:-1] != above[1:])
    if crossing.size != 1:
        raise RuntimeError(f"{what} crosses {level:g} V {crossing.size} times in its DC sweep")
    k = crossing[0]
    return float(sweep[k] + (level - out[k]) * (sweep[k + 1] - sweep[k]) / (out[k + 1] - out[k]))


# Budget

def cpu_seconds():
    """CPU seconds of this process and the simulators it has run so far."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def loop_parameters(kvco, n, icp=ICP):
    return {"icp": icp, "r": 19e3, "c1": 50e-12, "c2": 2.0e-12, "kvco": kvco, "n": n}


def pump_gain(setup, vlock):
    """Pulsed gain of the pump around its zero-charge point at vlock, and its up current there.

    The runs and skews are those of the model's block fit, with fb rising in
    the model's default edge time.
    """
    volts, up, _ = pump.currents(setup)
    up_at = lambda v: float(np.interp(v, volts, up))
    delay = pump.reference_delay(setup)
    level = round(vlock, 5)
    offset = pump.charge_offset(setup, [level], up_at, fb_edge=model.FB_EDGE, delay=delay)[0]
    skews = sorted(-offset["offset"] * share for share in model.GAIN_SHARES)
    if skews[1] - skews[0] < model.GAIN_SPAN:
        skews = [skews[0] - model.GAIN_SPAN / 2, skews[1] + model.GAIN_SPAN / 2]
    charges = pump.skew_charges(setup, level, skews, fb_edge=model.FB_EDGE, delay=delay)
    measured = [row["skew"] for row in charges], [row["charge"] for row in charges]
    return pump.pulsed_gain(*measured, up_at(level)), up_at(level), pump.zero_charge_skew(*measured)


def oscillator_rj(density, p):
    """rms jitter in s of a timing density at the ring, through the loop's high-pass."""
    _, osc_gain = noise_budget.transfers(SPECTRUM, p)
    return noise_budget.integrate(SPECTRUM, density * osc_gain)


def shares(freqs, total, groups, details, f_lock, p, what):
    """Control share in s, and the rms jitter of each group and of each detail.

    Each part keeps its share of the total at every frequency, so the group
    variances add up to the control share.
    """
    density, by_group = noise_split.split_on_grid(freqs, total, groups, SPECTRUM)
    _, by_detail = noise_split.split_on_grid(freqs, total, details, SPECTRUM)
    timing = lambda hz: noise_budget.from_frequency(SPECTRUM, hz, f_lock)
    share = oscillator_rj(timing(density), p)
    groups_rj = {name: oscillator_rj(timing(part), p) for name, part in by_group.items()}
    details_rj = {name: oscillator_rj(timing(part), p) for name, part in by_detail.items()}
    added = math.sqrt(sum(value ** 2 for value in groups_rj.values()))
    if abs(added / share - 1) > SPLIT_TOLERANCE:
        raise RuntimeError(f"{what} add up to {added * 1e12:.3f} ps, the control share is {share * 1e12:.3f} ps")
    return share, groups_rj, details_rj


def control_split(freqs, total, devices, f_lock, p, blocks=noise_split.BLOCKS):
    """Control share in s, and the rms jitter of each block and each device in it."""
    return shares(freqs, total, noise_split.by_block(devices, blocks), devices, f_lock, p, "blocks")


def class_split(freqs, total, devices, classes, f_lock, p):
    """rms jitter of each source class and of each resistor group, as shares of the control share."""
    share, classes_rj, resistors_rj = shares(freqs, total, noise_split.by_class(devices, classes),
                                             noise_split.by_resistor(devices, classes), f_lock, p, "classes")
    resistive = math.sqrt(sum(classes_rj[name] ** 2 for name in noise_split.CLASSES[1:]))
    listed = math.sqrt(sum(value ** 2 for value in resistors_rj.values()))
    if abs(listed - resistive) > SPLIT_TOLERANCE * share:
        raise RuntimeError(f"resistors add up to {listed * 1e12:.3f} ps, their classes to {resistive * 1e12:.3f} ps")
    return classes_rj, resistors_rj


def write_spectra(path, f_carrier, spectra):
    names = list(spectra)
    total = np.sum([spectra[name] for name in names], axis=0)
    table = np.column_stack([SPECTRUM, total] + [spectra[name] for name in names])
    header = "\n".join(["hopquad output timing noise by source, one-sided, s^2/Hz",
                        "estimate from .noise at frozen states and the ring's impulse sensitivity",
                        f"carrier_hz {f_carrier:.6e}",
                        " ".join(["frequency_hz", "total"] + names)])
    np.savetxt(path, table, header=header, fmt="%.6e")


def main():
    setup = Setup("jitter")
    n = target_n(setup)
    target = n * F_REF
    print(f"jitter: corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, N = {n}, in {setup.dir}", flush=True)
    added = with_schematics(setup, ["iq_driver"])
    if added:
        print(f"jitter: {', '.join(added)} taken from circuits/, because the run's netlist lacks it", flush=True)
    lines = sensitivity.ring_lines(setup.netlist)
    print(f"jitter: the ring's bias lines are {', '.join(lines)}", flush=True)
    cpu = {}
    mark = cpu_seconds()

    # find the lock point and the gain there
    band, vlock, f_lock, kvco = lock_point(setup, target)
    print(f"band = {band}")
    print(f"vlock = {vlock:.4f}")
    print(f"f_lock_mhz = {f_lock / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"kf_per_v = {kvco / f_lock:.4f}", flush=True)
    cpu["lock"], mark = cpu_seconds() - mark, cpu_seconds()

    # measure the ring's gain to each line with the others held
    record = sensitivity.measure_lines(setup, band, vlock, lines, name="lines")
    for line in lines:
        print(f"gain_{line}_mhz_per_v = {record.gains[line] / 1e6:.1f}")
    levels = ", ".join(f"{line} {record.levels[line]:.4f} V" for line in lines)
    print(f"jitter: lines held at their running means ({levels}) give {record.f_held / 1e6:.3f} MHz, "
          f"{record.f_free / 1e6:.3f} MHz free", flush=True)
    cpu["lines"], mark = cpu_seconds() - mark, cpu_seconds()

    # kick node a against an unkicked copy
    stages = edge_stages(setup.netlist)
    deck = isf_deck(setup, band, n, vlock, 1 / f_lock, kick_times(1 / f_lock, SETTLE_NS * 1e-9), 1e-9, 1e-12)
    divider_nodes = {}
    for stage in stages:
        if stage["group"] in COPY_GROUPS:
            line = instance_line(deck, f"x{stage['block']}_ref")
            divider_nodes[id(stage)] = top_node(line, block_ports(setup.netlist, stage["block"]), stage["output"])
    print(f"jitter: {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC into xring.a, "
          f"{STEPS_PER_CYCLE} steps a cycle", flush=True)
    nodes = RING_CORE + lines
    extra = sorted(set(divider_nodes.values()) | {"ck_ref"})
    waves, starts, period, stats = run_isf(setup, band, n, vlock, f_lock, extra=extra, nodes=nodes)
    cpu["isf"] = stats["cpu_s"]
    phases, isf_values, spreads, capacitance, swing, rising = measure_isf(setup, waves, starts, period)
    before = rising[rising < starts[0]][-9:]
    f_ring = (before.size - 1) / (before[-1] - before[0]) if before.size == 9 else 0.0
    print(f"f_ring_mhz = {f_ring / 1e6:.3f}")
    if abs(f_ring / f_lock - 1) > RING_TOLERANCE:
        raise RuntimeError(f"the kicked ring runs at {f_ring / 1e6:.3f} MHz, not at its lock point")
    charge_swing = capacitance * swing
    gamma = isf_values * charge_swing
    print(f"node_capacitance_ff = {capacitance * 1e15:.2f}")
    print(f"node_swing_v = {swing:.4f}")
    print(f"kick_share_pct = {100 * KICK_CHARGE / charge_swing:.3f}")
    print(f"isf_rms = {math.sqrt(float(np.mean(gamma ** 2))):.4f}")
    print(f"isf_dc = {float(np.mean(gamma)):.4f}")
    print(f"kick_spread_fs_max = {np.max(spreads) * 1e15:.2f}", flush=True)
    for phase, value in zip(phases, gamma):
        print(f"jitter: isf at phase {phase:.3f} is {value:+.4f}")

    # measure ring noise at frozen states across the cycle
    noise_phases = (np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES
    states = ring_states(waves, rising[rising < starts[0]], noise_phases, nodes)
    retry.run_deck(lambda begin: ring_noise_deck(setup, band, n, vlock, states, begin), setup.dir, "ring_noise",
                   STARTS, "jitter", [f"ring_{index}_{output}.txt" for index in range(NOISE_PHASES)
                                      for output in ("node", "comp", "both")])
    white = np.zeros((NOISE_PHASES, 3))
    flicker = np.zeros((NOISE_PHASES, 3))
    for index in range(NOISE_PHASES):
        for column, output in enumerate(("node", "comp", "both")):
            spectrum = read_spectrum(setup.dir / f"ring_{index}_{output}.txt", "onoise_spectrum")
            white[index, column], flicker[index, column] = fit_below(*spectrum)
    s_white, _ = noise_budget.ring_frequency_noise(phases, isf_values, noise_phases, white, flicker)
    terms = noise_budget.ring_flicker(phases, isf_values, noise_phases, flicker)
    s_flicker = terms["estimate"]
    if not s_white > 0:
        raise RuntimeError("the ring's white frequency noise is zero or negative")
    print(f"ring_white_current_pa = {math.sqrt(float(np.mean(white[:, 0]))) * 1e12:.3f}")
    print(f"ring_flicker_corner_khz = {s_flicker / s_white / 1e3:.2f}")
    print(f"ring_flicker_corner_signed_khz = {terms['signed'] / s_white / 1e3:.2f}")
    print(f"ring_flicker_corner_independent_khz = {terms['independent'] / s_white / 1e3:.2f}")
    print("jitter: the estimate takes the correlated part of each side's flicker with the sign of the "
          "cross term and the rest as a source of its own", flush=True)
    cpu["ring"], mark = cpu_seconds() - mark, cpu_seconds()

    # measure control path noise on the lines weighted by their gains
    retry.run_deck(lambda begin: control_noise_deck(setup, band, n, vlock, states[0], record.gains, begin),
                   setup.dir, "control_noise", STARTS, "jitter",
                   ("control_devices.raw", "control_vbp_held.txt", "control_vbn.txt"))
    raw = noise_split.read_raw(setup.dir / "control_devices.raw")
    control_freqs, control_total, devices = noise_split.device_spectra(*raw, "control_devices.raw")
    referred = raw[1][:, raw[0].index("inoise_spectrum")]
    print(f"jitter: the line gains give {math.sqrt(control_total[0] / referred[0]) / 1e6:.1f} MHz/V from vctrl "
          f"at {control_freqs[0]:g} Hz, against {kvco / 1e6:.1f} MHz/V from the sweep")
    vbp_held = on_grid(*read_spectrum(setup.dir / "control_vbp_held.txt", "onoise_spectrum"))
    vbn_only = on_grid(*control_referred(setup.dir / "control_vbn.txt"))
    cpu["control"], mark = cpu_seconds() - mark, cpu_seconds()

    # measure the pump's pulsed gain at the lock point, as the model does
    gain, current, balance = pump_gain(setup, vlock)
    icp = gain * current
    print(f"pump_up_ua = {current * 1e6:.3f}")
    print(f"pump_gain = {gain:.4f}")
    print(f"pump_balance_ps = {balance * 1e12:.2f}")
    print(f"icp_ua = {icp * 1e6:.3f}", flush=True)
    cpu["pump_gain"], mark = cpu_seconds() - mark, cpu_seconds()

    # measure pump and filter noise
    retry.run_deck(lambda begin: pump_noise_deck(setup, vlock, begin), setup.dir, "pump_noise", STARTS, "jitter",
                   ("pump.txt", "filter.txt"))
    pump_white, pump_flicker = fit_below(*read_spectrum(setup.dir / "pump.txt", "onoise_spectrum"))
    print(f"pump_white_current_pa = {math.sqrt(max(pump_white, 0.0)) * 1e12:.3f}")
    resistor = on_grid(*read_spectrum(setup.dir / "filter.txt", "onoise_spectrum"))

    # estimate edge jitter of the reference, phase detector and divider paths
    for index, stage in enumerate(stages):
        stage["trip"] = switching_point(setup, stage, f"trip{index}")
        stage["freqs"], stage["density"] = edge_noise(setup, stage, f"edge{index}")
    pd_line = {"refbuf": "xrefbuf ref_in ref vdd 0 refbuf", "pfd": "xpfd ref fb up upb dn dnb vdd 0 pfd"}
    pd_nodes = {}
    for stage in stages:
        if stage["block"] in pd_line:
            pd_nodes[id(stage)] = top_node(pd_line[stage["block"]], block_ports(setup.netlist, stage["block"]),
                                           stage["output"])
    pd_saves = [f"v({node})" for node in sorted(set(pd_nodes.values()) | {"ref", "up", "dn"})]
    pd, _ = phase_detector_run(setup, vlock, pd_saves)
    level = setup.vdd / 2
    width_up = pulse_widths(pd["time"], pd["v(up)"], level, 1 / F_REF)
    width_dn = pulse_widths(pd["time"], pd["v(dn)"], level, 1 / F_REF)
    duty = float(np.mean(width_up) + np.mean(width_dn)) / 2 * F_REF
    print(f"pump_pulse_up_ps = {np.mean(width_up) * 1e12:.1f}")
    print(f"pump_pulse_dn_ps = {np.mean(width_dn) * 1e12:.1f}", flush=True)

    # measure the duty buffers at their switching point
    duty_pair = duty_stage(setup, band, n, vlock, states[0])
    print(f"jitter: duty buffers switch at a = {duty_pair['trip']:.4f} V about {duty_pair['common']:.4f} V",
          flush=True)

    sigma = {"reference": 0.0, "pump": 0.0, "divider": 0.0, "output": 0.0}
    for stage in stages + [duty_pair]:
        if stage is duty_pair:
            table, node = waves, "ck_ref"
            events = measure.edges(table["time"], table["v(ck_ref)"], level, "rise")
        elif stage["group"] in COPY_GROUPS:
            table, node = waves, divider_nodes[id(stage)]
            events = measure.edges(table["time"], table[f"v({stage['port']}_ref)"], level, "rise")
        else:
            table, node = pd, pd_nodes[id(stage)]
            events = measure.edges(table["time"], table[f"v({stage['port']})"], level, "rise")
        slope = edge_slope(table["time"], table[f"v({node})"], level, events[1:], 400e-12)
        jitter = stage_jitter(stage, slope, setup.vdd)
        sigma[stage["group"]] = math.hypot(sigma[stage["group"]], jitter)
        print(f"jitter: {stage['block']} {stage['input']} to {stage['output']}: "
              f"{slope * 1e-9:.2f} V/ns, {jitter * 1e15:.1f} fs", flush=True)
    for group, value in sigma.items():
        print(f"edge_{group}_fs = {value * 1e15:.1f}")

    # combine the sources through the loop
    p = loop_parameters(kvco, n, icp)
    loop_figures = linear.figures(p)
    print(f"bandwidth_mhz = {loop_figures['bandwidth_mhz']:.3f}")
    sources = {
        "ring": ("oscillator", noise_budget.from_angular(SPECTRUM, s_white + s_flicker / SPECTRUM, f_lock)),
        "control": ("oscillator", noise_budget.from_frequency(
            SPECTRUM, on_grid(control_freqs, control_total), f_lock)),
        "pump": ("reference", noise_budget.from_pump(SPECTRUM, pump_white, pump_flicker, duty, icp, F_REF)
                 + noise_budget.from_edges(sigma["pump"], F_REF)),
        "resistor": ("oscillator", noise_budget.from_control(SPECTRUM, resistor, kvco, f_lock)),
        "reference": ("reference", noise_budget.from_edges(sigma["reference"], F_REF) * np.ones_like(SPECTRUM)),
        "divider": ("reference", noise_budget.from_edges(sigma["divider"], F_REF) * np.ones_like(SPECTRUM)),
        "output": ("output", noise_budget.from_edges(sigma["output"], f_lock / 2) * np.ones_like(SPECTRUM)),
    }
    spectra = noise_budget.combine(SPECTRUM, sources, p)
    total = np.sum(list(spectra.values()), axis=0)
    write_spectra(setup.dir / "phase_noise.txt", f_lock, spectra)
    for name, density in spectra.items():
        print(f"rj_{name}_ps = {noise_budget.integrate(SPECTRUM, density) * 1e12:.3f}")

    # split the control share by block, and compare it with vbp held and with vbn alone
    share, blocks, by_device = control_split(control_freqs, control_total, devices, f_lock, p)
    held = oscillator_rj(noise_budget.from_frequency(SPECTRUM, vbp_held, f_lock), p)
    vbn_alone = oscillator_rj(noise_budget.from_control(SPECTRUM, vbn_only, kvco, f_lock), p)
    print(f"rj_control_vbp_held_ps = {held * 1e12:.3f}")
    print(f"rj_control_vbn_only_ps = {vbn_alone * 1e12:.3f}")
    print(f"jitter: control share {share * 1e12:.2f} ps from every line, {held * 1e12:.2f} ps with vbp held stiff, "
          f"{vbn_alone * 1e12:.2f} ps from vbn alone referred to vctrl as before the line gains")
    for name, value in blocks.items():
        print(f"jitter: control share by block, {name} {value * 1e12:.2f} ps "
              f"({100 * (value / share) ** 2:.1f} % of its variance)")
    for name, value in sorted(by_device.items(), key=lambda item: -item[1])[:TOP_DEVICES]:
        print(f"jitter: control share by device, {name} ({noise_split.block_of(name)}) {value * 1e12:.2f} ps")
    classes_rj, resistors_rj = class_split(control_freqs, control_total, devices,
                                           noise_split.device_classes(raw[0]), f_lock, p)
    for name, value in classes_rj.items():
        print(f"jitter: control share by source class, {name} {value * 1e12:.2f} ps "
              f"({100 * (value / share) ** 2:.1f} % of its variance)")
    resistive = math.sqrt(sum(classes_rj[name] ** 2 for name in noise_split.CLASSES[1:]))
    print(f"rj_control_resistors_ps = {resistive * 1e12:.3f}")
    for name, value in sorted(resistors_rj.items(), key=lambda item: -item[1]):
        if value >= RESISTOR_LISTED * share or name in dict(noise_split.RESISTORS):
            print(f"jitter: control share by resistor, {name} {value * 1e12:.2f} ps "
                  f"({100 * (value / share) ** 2:.1f} % of its variance)")
    at_1mhz = float(np.interp(math.log(1e6), np.log(SPECTRUM), total))
    print(f"phase_noise_1mhz_dbc = {noise_budget.single_sideband_dbc(at_1mhz, f_lock):.2f}")
    cpu["rest"] = cpu_seconds() - mark
    print(f"cpu_minutes_isf = {cpu['isf'] / 60:.2f}")
    print(f"cpu_minutes_lines = {cpu['lines'] / 60:.2f}")
    print(f"cpu_minutes_pump_gain = {cpu['pump_gain'] / 60:.2f}")
    print(f"cpu_minutes = {sum(value for key, value in cpu.items() if key != 'isf') / 60:.2f}")
    print(f"rj_ps = {noise_budget.integrate(SPECTRUM, total) * 1e12:.3f}")
    print("jitter: random jitter is an estimate from .noise at frozen states and the ring's "
          "impulse sensitivity, not from a noisy transient", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
