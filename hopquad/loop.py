"""Closed-loop bench."""

import math
import re
import resource
import sys
from dataclasses import dataclass

import numpy as np

from . import measure, oscillator, spice
from .bench import NSEL, ROOT, Setup, target_n

F_REF = 50e6
PERIOD = 1 / F_REF
EDGE = 300e-12
STOP = 2.5e-6
RELEASE = 2e-9
PROBE_STOP = 66e-9
KF_GUESS = 0.52
SEARCH_RUNS = 6

# The reference moves 100 ps early, which makes fb lag. In lock the pump's offset
# makes fb lead, so a ring left running free after the step fails the lock test.
STEP = 100e-12
STEP_TOLERANCE = 5e-12
OFFSET_BOUND = 100e-12
LEAST_CORRECTION = 50e-12

# Every run with the transistor ring takes the oscillator sweep's time step,
# because the step moves the ring's phase by more than the tolerance.
RING_STEP = 20e-12

# The settling run's time step follows the reference, and its tolerances are
# tightened so that step control, not the step limit, resolves each edge.
# With ngspice's defaults a 50 ps edge read up to 20 ps off. These tolerances
# now and then stop on a too small step at the bias core's pb node. At ff on the
# control-path change both sets stopped at the first fb edge with a 400 ps step
# limit and both ran through with 200 ps, so the whole settling stage (probe,
# align runs, main run) reruns on the next (step, options) pair of the ladder,
# and every run of one stage shares its step. In the clean-clone run of commit
# 81d54ec the ff probe stopped at 20 ns on all four pairs and ran through with a
# 100 ps limit, so that step closes the ladder.
SETTLING_STEP = PERIOD / 50
SETTLING_OPTIONS = ("reltol=2e-4 trtol=2", "reltol=2e-4 trtol=2 gmin=1e-15")
SETTLING_TRIES = tuple((step, options) for step in (SETTLING_STEP, SETTLING_STEP / 2, SETTLING_STEP / 4)
                       for options in SETTLING_OPTIONS)

# The reference edges of the probe move the ring's phase by tens of ps, so short
# runs with the main run's own stimulus line the first pumped edge up.
ALIGN_RUNS = 5
ALIGN_TOLERANCE = 2e-12

# behavioural ring and dividers
FIT_EXTRA = 0.03
FIT_MARGIN = 0.02
FB_FIRST = 10e-9
FB_EDGE = 130e-12
FB_RESISTANCE = 200

# A run whose operating point fails gmin and source stepping falls back to a
# pseudo-transient start, which drops the .ic preset. At ff one probe started
# with vctrl at 0.32 V instead of 0.58 V and ran the ring 12 % slow. Every run
# therefore takes the first good run's initial solution of the same deck as a
# nodeset, and fails when its own initial solution misses the preset. The
# nodeset stays fixed, because the ring starts from its balanced point and
# picks its phase from the last digits of the operating point, so runs that
# must line up (the align runs and the main run) need the same one.
PRESET_TOLERANCE = 1e-3

# A small step after the 100 ps step has settled shows the loop's gain near
# lock, which the 100 ps transient hardly sees. It takes the same direction.
SMALL_STEP = 15e-12
SMALL_RECORD = 1.5e-6
SMALL_TOLERANCE = 2e-12

# V-I current curve, read linearly between its points
VI_STEP = 0.5e-3

# ten-cycle transistor run
SHORT_CYCLES = 10
SHORT_OFFSET = 30e-12
SPUR_CYCLES = 8
SHORT_SHARE = 2 / 3

# The ring runs free before the pump starts, and that drift adds to the loop's
# correction. The tolerance holds it within 0.4 ps a cycle, and the drift that
# the last start probe's fb period predicts is taken off the correction before
# it is judged. At 2e-4 a pump-off run at ff drifted 21 ps in ten cycles.
START_RUNS = 5
START_TOLERANCE = 2e-5

TOP = """\
xtop ref_in out_i out_ib out_q out_qb band2 band1 band0 fast nsel1 nsel0 cp_en preset div_rstb
+ mon_clk mon_swap mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0
+ ref fb win_hi win_lo mon_cmp vdd 0 hopquad

* reference through 50 ohm with its pin load
Vref ref_src 0 PWL({ref_pwl})
Rref ref_src ref_in 50
Cpin ref_in 0 0.5p

* serializer inputs
xload_i load_i out_i vload 0 sg13g2_inv_8
xload_ib load_ib out_ib vload 0 sg13g2_inv_8
xload_q load_q out_q vload 0 sg13g2_inv_8
xload_qb load_qb out_qb vload 0 sg13g2_inv_8
Cw_out_i out_i 0 20f
Cw_out_ib out_ib 0 20f
Cw_out_q out_q 0 20f
Cw_out_qb out_qb 0 20f
Cw_fb fb 0 15f
Cw_ref ref 0 10f

* supplies
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vload vload 0 {vdd}

* controls at CMOS levels from the logic's side
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}
Vfast fast 0 0
Vnsel1 nsel1 0 {nsel1}
Vnsel0 nsel0 0 {nsel0}
Vcp_en cp_en 0 PWL(0 0 {enable_at} 0 {enable_end} {vdd})
Vpreset preset 0 0
Vdiv_rstb div_rstb 0 PWL(0 0 {release} 0 {release_end} {vdd})
Vmon_clk mon_clk 0 0
Vmon_swap mon_swap 0 0
Vmon_code5 mon_code5 0 {vdd}
Vmon_code4 mon_code4 0 0
Vmon_code3 mon_code3 0 0
Vmon_code2 mon_code2 0 0
Vmon_code1 mon_code1 0 0
Vmon_code0 mon_code0 0 0
"""

LOOP_CORE = ROOT / "benches" / "loop_core.sp"
SETTLING_TOP = ROOT / "benches" / "loop_settling.sp"
VI_DECK = ROOT / "benches" / "loop_vi.sp"


@dataclass
class Stimulus:
    rising: list
    enable_at: float
    first_pumped: float
    first_stepped: int


def stimulus(anchor, buffer_delay, stop, shift, release=RELEASE, period=PERIOD):
    """Reference edges at ref_in that meet fb at ref, moved by shift from the first pumped edge.

    anchor is the fb edge of the probe run that becomes the first pumped edge.
    A positive shift moves the reference early, so the offset t_fb - t_ref at
    the first pumped edge is +shift. The pump is enabled half a period before.
    """
    if not release < anchor < stop:
        raise ValueError(f"first pumped edge at {anchor:g} s is not between {release:g} and {stop:g} s")
    if not 0 <= buffer_delay < period / 4:
        raise ValueError(f"reference buffer delay {buffer_delay:g} s is out of range")
    first = anchor - math.floor((anchor - release) / period) * period
    rising, stepped = [], None
    for k in range(int((stop - first) / period) + 2):
        edge = first + k * period - buffer_delay
        if edge >= anchor - period / 2 - buffer_delay:
            stepped = k if stepped is None else stepped
            edge -= shift
        rising.append(edge)
    return Stimulus(rising, anchor - period / 2, anchor, stepped)


def reference_pwl(rising, vdd, stop):
    """PWL of a square reference with 300 ps edges rising at the given times."""
    points = [(0.0, 0.0)]
    for start in rising:
        for begin, level in ((start, vdd), (start + PERIOD / 2, 0.0)):
            if begin - EDGE / 2 <= points[-1][0] or begin + EDGE / 2 >= stop:
                continue
            points.append((begin - EDGE / 2, vdd - level))
            points.append((begin + EDGE / 2, level))
    return " ".join(f"{t * 1e9:.6f}n {v:g}" for t, v in points)


def lpf_nodes(netlist, instance="xlpf"):
    """Every filter node but ground, read from the cell netlist, to preset."""
    ports, nodes, inside = [], set(), False
    for line in netlist.read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == "lpf":
            inside, ports = True, words[2:]
        elif inside and words[0].startswith(".ends"):
            break
        elif inside and words[0][0] in "xrc":
            count = 3 if "rppd" in words else 2
            nodes.update(words[1:1 + count])
    if not ports:
        raise RuntimeError(f"no lpf subcircuit in {netlist}")
    ground = ports[1]
    inner = sorted(node for node in nodes if node not in (ground, "0"))
    return [ports[0] if node == ports[0] else f"{instance}.{node}" for node in inner]


def sweep_step(setup):
    """Maximum time step of the oscillator sweep deck, which every ring run must share."""
    text = oscillator.deck(setup, [(0, 0.5 * setup.vdd)], "step")
    found = set(re.findall(r"^\s*tran\s+\S+\s+\S+\s+\S+\s+(\d+(?:\.\d*)?)p\s*$", text, re.M | re.I))
    if len(found) != 1:
        raise RuntimeError(f"no single maximum step in the oscillator deck's 'tran' lines: {found}")
    return float(found.pop()) * 1e-12


def band_levels(setup, band):
    return {f"band{bit}": setup.vdd * ((band >> bit) & 1) for bit in range(3)}


def vi_curve(setup, band, low, high):
    """Output current of the transistor V-I in A against vctrl from low to high,
    in the settling run's circuit with the pump off."""
    # Round the sweep out to whole steps, one beyond the top, so it spans low to high.
    start = math.floor(low / VI_STEP) * VI_STEP
    end = (math.ceil(high / VI_STEP) + 1) * VI_STEP
    values = dict(vdd=setup.vdd, low=f"{start:.5f}", high=f"{end:.5f}", step=f"{VI_STEP:.5f}",
                  **band_levels(setup, band))

    # walk the bias core's nodeset as the oscillator sweep does, until the first point converges
    for index, drop in enumerate(oscillator.GATE_DROPS):
        values["bias_gate"] = f"{setup.vdd - drop:.5f}"
        deck = "\n".join(["* V-I output current", setup.includes(), LOOP_CORE.read_text().format(**values),
                          VI_DECK.read_text().format(**values)])
        try:
            spice.run(deck, setup.dir, "vi_current")
            break
        except spice.SpiceError:
            if index == len(oscillator.GATE_DROPS) - 1:
                raise
            print(f"loop: the V-I current run found no operating point with xbias.pb {drop:.2f} V "
                  f"below vdd, running it again", flush=True)
    table = measure.read_table(setup.dir / "vi_current.txt")
    if "i(vsense)" not in table:
        raise RuntimeError(f"vi_current.txt has no i(vsense) column: {list(table)}")
    volts, amps = next(iter(table.values())), table["i(vsense)"]
    return check_vi_curve(volts, amps, low, high)


def check_vi_curve(volts, amps, low, high):
    """The (volts, amps) curve, failing unless it spans low to high and rises throughout."""
    volts, amps = np.asarray(volts, dtype=float), np.asarray(amps, dtype=float)
    if volts.size < 3 or volts[0] > low + 1e-6 or volts[-1] < high - 1e-6:
        raise RuntimeError(f"V-I curve from {volts[0]:.4f} to {volts[-1]:.4f} V does not span "
                           f"{low:.4f} to {high:.4f} V")
    if np.any(amps <= 0) or np.any(np.diff(amps) <= 0):
        raise RuntimeError("the V-I output current is not positive and rising over the fitted span")
    return volts, amps


def current_points(curve, points):
    """(uA, Hz) points of the (vctrl, Hz) sweep points, reading the V-I curve at each vctrl."""
    volts, amps = curve
    return [(float(np.interp(v, volts, amps)) * 1e6, f) for v, f in points]


def current_voltage(curve, microamps):
    """vctrl at which the V-I gives microamps."""
    volts, amps = curve
    if not amps[0] * 1e6 <= microamps <= amps[-1] * 1e6:
        raise RuntimeError(f"{microamps:.3f} uA is outside the V-I curve's "
                           f"{amps[0] * 1e6:.3f} to {amps[-1] * 1e6:.3f} uA")
    return float(np.interp(microamps * 1e-6, amps, volts))


def current_slope(curve, volts):
    """dI/dvctrl of the V-I in uA/V at volts."""
    grid, amps = curve
    return float(np.interp(volts, grid, np.gradient(amps, grid))) * 1e6


# The monitor's gate nodes float while its clock is held, which leaves the matrix
# near singular and once stopped the tt probe at xbias.pb. A 1 Tohm shunt on every
# node cures it and moves no figure.
def tran_lines(step_max, stop, save, options=""):
    return [".option method=trap", f".options klu rshunt=1e12 {options}".rstrip(), ".save " + " ".join(save), ".control",
            "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"tran {step_max * 1e12:.2f}p {stop * 1e9:.6f}n 0 {step_max * 1e12:.2f}p",
            "wrdata waves.txt " + " ".join(save), "rusage all", "quit", ".endc", ".end"]


def preset_nodes(deck):
    """Nodes and voltages of a deck's .ic lines."""
    preset = {}
    for line in deck.splitlines():
        if line.lower().startswith(".ic "):
            for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line, re.I):
                preset[node.lower()] = float(value)
    return preset


def preset_lines(setup, title, preset):
    """.ic of the preset, and .nodeset of the first good initial solution of the deck with this title."""
    lines = [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in preset.items())]
    solution = getattr(setup, "nodesets", {}).get(title)
    if not solution:
        return lines
    pairs = [f"v({node})={value:.6g}" for node, value in solution.items() if node not in preset]
    return lines + [".nodeset " + " ".join(pairs[:8])] + [
        "+ " + " ".join(pairs[k:k + 8]) for k in range(8, len(pairs), 8)]


def run_preset(setup, deck, name):
    """Run a preset deck, check that it starts at its .ic, and keep the first initial solution."""
    preset = preset_nodes(deck)
    if not preset:
        raise RuntimeError(f"{name}: the deck has no .ic preset")
    log = spice.run(deck, setup.dir, name)
    solution = measure.initial_solution(log)
    for node, value in preset.items():
        if node not in solution:
            raise RuntimeError(f"{name}: preset node {node} is not in the initial solution")
        if abs(solution[node] - value) > PRESET_TOLERANCE:
            raise RuntimeError(f"{name}: the run started with {node} at {solution[node]:.4f} V, "
                               f"not at its preset {value:.4f} V (lost operating point)")
    if hasattr(setup, "nodesets"):
        setup.nodesets.setdefault(deck.splitlines()[0], solution)
    return log


def loop_deck(setup, band, n, vstart, ref_rising, enable_at, stop, step_max, save):
    nsel1, nsel0 = NSEL[n]
    values = dict(
        ref_pwl=reference_pwl(ref_rising, setup.vdd, stop),
        vdd=setup.vdd, nsel1=setup.vdd * nsel1, nsel0=setup.vdd * nsel0,
        enable_at=f"{enable_at * 1e9:.4f}n", enable_end=f"{enable_at * 1e9 + 0.1:.4f}n",
        release=f"{RELEASE * 1e9:.4f}n", release_end=f"{RELEASE * 1e9 + 0.1:.4f}n",
        **band_levels(setup, band))
    preset = {f"xtop.{node}": vstart for node in setup.filter_nodes}
    # Hold the duty trim's averages at mid supply, because from the rails the
    # trim's loop stops the operating point at xbias.pb.
    preset.update({f"xtop.xring.{node}": 0.5 * setup.vdd for node in ("ckavg", "ckbavg")})
    lines = ["* whole loop", setup.includes(top=True), TOP.format(**values)]
    lines += preset_lines(setup, "* whole loop", preset)
    return "\n".join(lines + tran_lines(step_max, stop, save)) + "\n"


def settling_deck(setup, band, n, fit, vstart, ref_rising, enable_at, stop, step_max, save,
                  fb_edge=FB_EDGE, options=SETTLING_OPTIONS[0]):
    """The loop with the behavioural ring and dividers, preset at vstart.

    fit is the ring's curve against the V-I's output current in uA, and
    fb_edge the 10 to 90 % rise time of the behavioural fb.
    """
    centre, coefficients = fit
    offset = f"(i(vsense)*1e6 - {centre:.6f})"
    log_ratio = (f"{coefficients[0] - math.log(n * F_REF):.8e} {coefficients[1]:+.8e}*{offset}"
                 f" {coefficients[2]:+.8e}*{offset}*{offset}")
    values = dict(
        ratio=f"exp({log_ratio})", half=setup.vdd / 2, omega=f"{2 * math.pi * F_REF:.8e}",
        fb_first=f"{FB_FIRST:.4e}", width=f"{2 * math.pi * F_REF * fb_edge / math.log(9):.6e}",
        fb_resistance=FB_RESISTANCE, ref_pwl=reference_pwl(ref_rising, setup.vdd, stop),
        vdd=setup.vdd,
        enable_at=f"{enable_at * 1e9:.4f}n", enable_end=f"{enable_at * 1e9 + 0.1:.4f}n",
        **band_levels(setup, band))
    title = "* loop with behavioural ring and dividers"
    preset = {node: vstart for node in setup.filter_nodes}
    preset["lead"] = 0.0
    lines = [title, setup.includes(), LOOP_CORE.read_text().format(**values),
             SETTLING_TOP.read_text().format(**values)]
    lines += preset_lines(setup, title, preset)
    return "\n".join(lines + tran_lines(step_max, stop, save, options)) + "\n"


def find_lock_point(setup, target):
    """Preset band, control voltage and frequency that put the ring on target,
    with every (vctrl, Hz) point of that band the search ran."""
    middle = 0.5 * setup.vdd
    freqs, _ = oscillator.sweep(setup, [(band, middle) for band in range(8)], "bands")
    for band, f in enumerate(freqs):
        print(f"loop: band {band} at {middle:.3f} V runs at {f / 1e6:.1f} MHz", flush=True)
    running = [b for b in range(8) if freqs[b] > 0]
    if not running:
        raise RuntimeError("no band oscillates")
    band = min(running, key=lambda b: abs(math.log(freqs[b] / target)))

    # secant search on log frequency, bounded by a run count
    low, high = 0.25, setup.vdd - 0.25
    tried = [(middle, freqs[band])]
    volts = middle + math.log(target / freqs[band]) / KF_GUESS
    for run in range(SEARCH_RUNS):
        volts = min(max(volts, low), high)
        (f,), _ = oscillator.sweep(setup, [(band, volts)], f"search{run}")
        print(f"loop: band {band} at {volts:.4f} V runs at {f / 1e6:.3f} MHz", flush=True)
        if f <= 0:
            raise RuntimeError(f"band {band} stops at {volts:.4f} V")
        tried.append((volts, f))
        (v0, f0), (v1, f1) = tried[-2], tried[-1]
        if abs(f1 / target - 1) < 2e-4:
            return band, volts, f1, tried
        gain = (math.log(f1) - math.log(f0)) / (v1 - v0) if v1 != v0 else KF_GUESS
        if gain <= 0:
            raise RuntimeError(f"band {band} does not tune near {volts:.4f} V")
        step = math.log(target / f1) / gain
        if abs(step) < 1e-3:
            return band, volts + step, f1 * math.exp(gain * step), tried
        volts = v1 + step
    raise RuntimeError(f"lock voltage not found in {SEARCH_RUNS} runs")


def find_lock_voltage(setup, target):
    """Preset band and control voltage that put the ring on target."""
    band, volts, f, _ = find_lock_point(setup, target)
    return band, volts, f


def curve_points(setup, band, vlock, tried):
    """The search's points of the preset band, with one more when it has fewer than three."""
    points = sorted({round(v, 6): f for v, f in tried}.items())
    if len(points) < 3:
        side = 1 if vlock >= 0.5 * setup.vdd else -1
        volts = vlock + side * FIT_EXTRA
        (f,), _ = oscillator.sweep(setup, [(band, volts)], "fit")
        print(f"loop: band {band} at {volts:.4f} V runs at {f / 1e6:.3f} MHz", flush=True)
        points = sorted(points + [(round(volts, 6), f)])
    return points


def fit_curve(points):
    """Quadratic fit of log frequency against vctrl around the middle point."""
    volts = np.array([v for v, _ in points], dtype=float)
    freqs = np.array([f for _, f in points], dtype=float)
    if volts.size < 3 or np.any(freqs <= 0):
        raise ValueError(f"need three or more running points to fit, got {list(points)}")
    centre = float(np.median(volts))
    c2, c1, c0 = np.polyfit(volts - centre, np.log(freqs), 2)
    if c1 <= 0:
        raise ValueError(f"the fitted curve does not rise at {centre:.4f} V")
    return centre, (float(c0), float(c1), float(c2))


def fit_voltage(fit, target):
    """Control voltage at which the fitted curve gives target."""
    centre, (c0, c1, c2) = fit
    goal = math.log(target) - c0
    if abs(c2) < 1e-12:
        return centre + goal / c1
    roots = np.roots([c2, c1, -goal]).real
    return centre + float(min(roots, key=abs))


def fit_gain(fit, volts):
    centre, (_, c1, c2) = fit
    return c1 + 2 * c2 * (volts - centre)


def probe(setup, deck, name):
    """fb edge and reference buffer delay of a probe run with the pump off."""
    run_preset(setup, deck, name)
    waves = measure.read_table(setup.dir / "waves.txt")
    measure.check_record(waves["time"], PROBE_STOP, 1e-12)
    ref_in = measure.edges(waves["time"], waves["v(ref_in)"], setup.vdd / 2, "rise")
    ref = measure.edges(waves["time"], waves["v(ref)"], setup.vdd / 2, "rise")
    fb = measure.edges(waves["time"], waves["v(fb)"], setup.vdd / 2, "rise")
    if len(fb) < 2 or len(ref) < 2 or len(ref_in) != len(ref):
        raise RuntimeError(f"probe run {name} gave {len(fb)} fb and {len(ref)} ref edges")
    delay = float(np.mean(ref - ref_in))
    print(f"loop: {name} puts fb at {fb[-1] * 1e9:.4f} ns, reference buffer delay "
          f"{delay * 1e12:.1f} ps", flush=True)
    return float(fb[-1]), delay


def aligned(setup, make_deck, shift, stop, name, probed=None):
    """Stimulus whose first pumped edge meets fb with the offset shift.

    make_deck(rising, enable_at, stop, save) builds the run. Each check run is
    the main run cut a quarter period after the first pumped edge, so the two
    see the same edges up to there. probed, when given, is the (fb edge,
    buffer delay) of a probe run already made on the same deck.
    """
    if probed is None:
        rising = [RELEASE + k * PERIOD for k in range(4)]
        deck = make_deck(rising, PROBE_STOP, PROBE_STOP, ["v(ref_in)", "v(ref)", "v(fb)"])
        probed = probe(setup, deck, f"{name}_probe")
    anchor, delay = probed
    slope, last = -1.0, None
    for attempt in range(ALIGN_RUNS):
        stim = stimulus(anchor, delay, stop, shift)
        check_stop = anchor + PERIOD / 4
        deck = make_deck(stim.rising, stim.enable_at, check_stop, ["v(ref)", "v(fb)"])
        run_preset(setup, deck, f"{name}_align{attempt}")
        waves = measure.read_table(setup.dir / "waves.txt")
        measure.check_record(waves["time"], check_stop, 1e-12)
        ref = measure.edges(waves["time"], waves["v(ref)"], setup.vdd / 2, "rise")
        fb = measure.edges(waves["time"], waves["v(fb)"], setup.vdd / 2, "rise")
        offset = measure.offset_near(ref, fb, anchor)
        print(f"loop: {name}_align{attempt} gives {offset * 1e12:.2f} ps at the first pumped edge "
              f"for {shift * 1e12:.2f} ps", flush=True)
        if abs(offset - shift) <= ALIGN_TOLERANCE:
            return stim

        # secant on the offset against the anchor; fb moves with the reference's timing
        if last is not None and anchor != last[0]:
            slope = min(max((offset - last[1]) / (anchor - last[0]), -2.0), -0.2)
        last = (anchor, offset)
        anchor -= (offset - shift) / slope
    raise RuntimeError(f"{name}: first pumped edge not within {ALIGN_TOLERANCE * 1e12:g} ps "
                       f"of {shift * 1e12:.2f} ps after {ALIGN_RUNS} runs")


def fb_rise_time(setup, band, n, vlock):
    """10 to 90 % rise time of the transistor fb at the PFD, from a run with the pump off."""
    rising = [RELEASE + k * PERIOD for k in range(4)]
    deck = loop_deck(setup, band, n, vlock, rising, PROBE_STOP, PROBE_STOP, RING_STEP, ["v(fb)"])
    run_preset(setup, deck, "fb_edge")
    waves = measure.read_table(setup.dir / "waves.txt")
    measure.check_record(waves["time"], PROBE_STOP, 1e-12)
    low = measure.edges(waves["time"], waves["v(fb)"], 0.1 * setup.vdd, "rise")
    high = measure.edges(waves["time"], waves["v(fb)"], 0.9 * setup.vdd, "rise")
    if len(low) < 2 or len(low) != len(high) or np.any(high < low):
        raise RuntimeError(f"fb edge run gave {len(low)} and {len(high)} threshold crossings")
    return float(np.mean((high - low)[-2:]))


def read_run(setup, stop, step_max, log, name):
    """Waves, edges and run statistics of a main run, with the record checked."""
    waves = measure.read_table(setup.dir / "waves.txt")
    measure.check_record(waves["time"], stop, step_max)
    stats = measure.run_stats(log)
    print(f"loop: {name} ran {stats['points']} points in {stats['cpu_s'] / 60:.2f} CPU minutes "
          f"({stats['points_per_s']:.1f} a second)", flush=True)
    ref = measure.edges(waves["time"], waves["v(ref)"], setup.vdd / 2, "rise")
    fb = measure.edges(waves["time"], waves["v(fb)"], setup.vdd / 2, "rise")
    return waves, ref, fb, stats


def child_cpu_minutes():
    """CPU time of every finished child process so far (ngspice, the model's simulator)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


class Report:
    """Figures and failures of one bench run."""

    def __init__(self):
        self.failures = []
        self.start = self.mark = child_cpu_minutes()

    def cpu(self, name):
        """Print the CPU minutes of the children since the last call."""
        now = child_cpu_minutes()
        self.figure(f"{name}_cpu_minutes", now - self.mark, 2)
        self.mark = now

    def figure(self, name, value, digits=3):
        print(f"{name} = {value:.{digits}f}", flush=True)

    def fail(self, text):
        print(f"loop: FAIL {text}", flush=True)
        self.failures.append(text)

    def attempt(self, what, action):
        """Run one measurement; a measurement that can't be made is a failure."""
        try:
            return action()
        except (measure.MeasureError, ValueError, RuntimeError) as exc:
            self.fail(f"{what}: {exc}")
            return None


def check_step(report, name, measured, wanted):
    report.figure(name, measured * 1e12, 2)
    if abs(measured - wanted) > STEP_TOLERANCE:
        report.fail(f"{name} is {measured * 1e12:.2f} ps, not {wanted * 1e12:.2f} "
                    f"within {STEP_TOLERANCE * 1e12:.0f} ps")
        return False
    return True


# ck is checked against the ring's own cycles on a - ab, because the duty buffers
# can hold ck at a third of the ring's rate (extracted ring, ss, 125 C).
RING_NODES = ("v(xtop.xring.a)", "v(xtop.xring.ab)")


def check_ck_against_ring(report, waves, vdd, start, stop, what):
    """Cycles of ck and of the ring over one window; a difference of more than one fails."""
    found = report.attempt(f"{what}, ck against the ring", lambda: measure.clock_against_ring(
        waves, vdd, start, stop, clock="v(xtop.ck)", ring=RING_NODES))
    if found is None:
        return False
    print(f"loop: {what}: ck {found['clock_hz'] / 1e6:.3f} MHz and the ring {found['ring_hz'] / 1e6:.3f} MHz "
          f"on a - ab, {found['clock_cycles']} and {found['ring_cycles']} cycles from "
          f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns", flush=True)
    return True


def check_ring_cycles(report, counts, n):
    """Every fb cycle holds exactly N ring cycles."""
    counts = np.asarray(counts)
    if counts.size == 0:
        report.fail("no whole fb cycle to count ring cycles in")
        return False
    report.figure("transistor_ck_per_fb_min", int(counts.min()), 0)
    report.figure("transistor_ck_per_fb_max", int(counts.max()), 0)
    if counts.min() != n or counts.max() != n:
        report.fail(f"{counts.min()} to {counts.max()} ring cycles in an fb cycle, not {n}")
        return False
    return True


def judge_lock(report, ref, fb, first_offset, prefix=""):
    lock = report.attempt("lock", lambda: measure.lock_verdict(
        ref, fb, first_offset, bound=OFFSET_BOUND, least_correction=LEAST_CORRECTION))
    if lock is None:
        return None
    report.figure(f"{prefix}offset_mean_ps", lock["offset_mean_ps"], 2)
    report.figure(f"{prefix}offset_spread_ps", lock["offset_spread_ps"], 2)
    report.figure(f"{prefix}fb_period_ns", lock["fb_period_ns"], 6)
    report.figure(f"{prefix}correction_ps", lock["correction_ps"], 2)
    if not lock["offset_bounded"]:
        print(f"loop: mean offset outside {OFFSET_BOUND * 1e12:.0f} ps", flush=True)
    if not lock["corrected"]:
        print(f"loop: the loop corrected less than {LEAST_CORRECTION * 1e12:.0f} ps of the step",
              flush=True)
    return lock


def settling_figures(report, ref, fb, anchor, final, prefix=""):
    times, offsets = measure.pair_offsets(ref, fb)
    after = times >= anchor - PERIOD / 2
    for delay in (1.1e-6, 1.8e-6):
        index = np.searchsorted(times, anchor + delay)
        if index < len(offsets):
            report.figure(f"{prefix}phase_error_{delay * 1e9:.0f}ns_ps", offsets[index] * 1e12, 2)
    settle = report.attempt("settling", lambda: measure.settling_time(
        times[after], offsets[after], final, 5e-12))
    if settle is not None:
        report.figure("settling_5ps_us", (settle - anchor) * 1e6, 3)
    return times, offsets


# Whole transistor loop

def run_whole(setup, band, n, vlock, stop, report):
    def make_deck(rising, enable_at, run_stop, save):
        return loop_deck(setup, band, n, vlock, rising, enable_at, run_stop, RING_STEP, save)

    # main run with the stepped reference
    stim = aligned(setup, make_deck, STEP, stop, "whole")
    anchor = stim.first_pumped
    save = ["v(ref)", "v(fb)", "v(xtop.ck)", *RING_NODES, "v(xtop.vctrl)", "v(vdd)", "i(vsupply)"]
    deck = make_deck(stim.rising, stim.enable_at, stop, save)
    log = run_preset(setup, deck, "loop")
    waves, ref, fb, stats = read_run(setup, stop, RING_STEP, log, "whole loop")
    time = waves["time"]

    # measured step and lock
    step = report.attempt("step", lambda: measure.offset_near(ref, fb, anchor))
    if step is None:
        return
    step_good = check_step(report, "step_measured_ps", step, STEP)
    lock = judge_lock(report, ref, fb, step)
    report.figure("locked", int(bool(lock) and lock["locked"] and step_good), 0)
    if lock:
        report.figure("static_phase_error_ps", lock["static_phase_error_ps"], 2)
        settling_figures(report, ref, fb, anchor, lock["offset_mean_ps"] * 1e-12)

    # spur and power over the last 20 cycles
    check_ck_against_ring(report, waves, setup.vdd, time[-1] - 20 * PERIOD, time[-1], "whole loop")
    spur = report.attempt("spur", lambda: measure.spur_dbc(time, waves["v(xtop.ck)"], F_REF, 20))
    if spur:
        report.figure("spur_dbc", spur["spur_dbc"], 2)
        report.figure("carrier_mhz", spur["carrier_hz"] / 1e6, 3)
    power = report.attempt("power", lambda: measure.supply_power_mw(
        time, waves["v(vdd)"], waves["i(vsupply)"], time[-1] - 20 * PERIOD, time[-1]))
    if power is not None:
        report.figure("power_mw", power, 3)
    report.figure("timepoints", stats["points"], 0)
    report.figure("points_per_second", stats["points_per_s"], 1)
    report.figure("cpu_minutes", stats["cpu_s"] / 60, 2)


# Settling run with the behavioural ring and dividers

def small_stepped(stim, cycles, shift):
    """Reference edges of stim moved early by shift from the edge that meets fb
    cycles periods after the first pumped edge on."""
    first = stim.first_stepped + cycles
    if not (0 < cycles and first < len(stim.rising)):
        raise ValueError(f"no reference edge {cycles} cycles after the first pumped edge")
    return [edge - shift if index >= first else edge for index, edge in enumerate(stim.rising)]


def pulse_widths(time, wave, level, starts, reach=PERIOD / 4):
    """Width at level of the pulse that rises within reach of each start time."""
    rises = measure.edges(time, wave, level, "rise")
    falls = measure.edges(time, wave, level, "fall")
    widths = []
    for start in starts:
        k = int(np.searchsorted(rises, start - reach))
        if k >= rises.size or rises[k] > start + reach:
            raise measure.MeasureError(f"no pulse rises within {reach * 1e9:.0f} ns of {start * 1e9:.3f} ns")
        j = int(np.searchsorted(falls, rises[k]))
        if j >= falls.size or falls[j] > rises[k] + reach:
            raise measure.MeasureError(f"the pulse rising at {rises[k] * 1e9:.3f} ns does not fall")
        widths.append(falls[j] - rises[k])
    return np.array(widths)


def static_split(time, up, dn, ref, fb, level):
    """Split of the mean offset t_fb - t_ref over the given edges into the pump's and the PFD's parts.

    An ideal PFD makes up wider than dn by the offset, and an ideal pump
    delivers no charge when the two are equally wide. The pump's part is
    the width difference up - dn that the loop settles to, which the pump's
    switching charge and current mismatch need for zero net charge. The
    PFD's part is the rest of the offset, the skew of its paths from the
    ref and fb inputs to its up and dn outputs.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size < 2 or fb.size == 0:
        raise measure.MeasureError(f"{ref.size} reference and {fb.size} fb edges to split")

    # the fb edge nearest each reference edge
    fb = fb[np.argmin(np.abs(fb[None, :] - ref[:, None]), axis=1)]
    offsets = fb - ref
    if np.any(np.abs(offsets) > PERIOD / 4):
        raise measure.MeasureError("an fb edge is more than a quarter period from its reference edge")
    up_widths = pulse_widths(time, up, level, ref)
    dn_widths = pulse_widths(time, dn, level, fb)
    offset = float(np.mean(offsets))
    pump = float(np.mean(up_widths) - np.mean(dn_widths))
    return {"offset_ps": offset * 1e12, "up_width_ps": float(np.mean(up_widths)) * 1e12,
            "dn_width_ps": float(np.mean(dn_widths)) * 1e12, "pump_ps": pump * 1e12,
            "pfd_ps": (offset - pump) * 1e12}


def run_settling(setup, band, n, fit, span, vfit, stop, report, fb_edge=FB_EDGE,
                 options=SETTLING_OPTIONS[0], step_limit=SETTLING_STEP):
    def make_deck(rising, enable_at, run_stop, save):
        return settling_deck(setup, band, n, fit, vfit, rising, enable_at, run_stop, step_limit,
                             save, fb_edge, options)

    # main run with the stepped reference, and the small step once the large one has settled
    stim = aligned(setup, make_deck, STEP, stop + SMALL_RECORD + PERIOD, "settling")
    anchor = stim.first_pumped
    cycles = round((stop - anchor) / PERIOD)
    small_anchor = anchor + cycles * PERIOD
    run_stop = small_anchor + SMALL_RECORD + PERIOD / 2
    save = ["v(ref)", "v(fb)", "v(vctrl)", "v(lead)", "i(vsense)", "v(up)", "v(dn)"]
    deck = make_deck(small_stepped(stim, cycles, SMALL_STEP), stim.enable_at, run_stop, save)
    log = run_preset(setup, deck, "settling")
    waves, ref, fb, stats = read_run(setup, run_stop, step_limit, log, "settling run")
    time = waves["time"]

    # The fitted curve holds near the points it came from, so the V-I current must stay there.
    after = time >= anchor
    vctrl = waves["v(vctrl)"][after]
    current = waves["i(vsense)"][after] * 1e6
    report.figure("settling_vctrl_min", float(vctrl.min()), 4)
    report.figure("settling_vctrl_max", float(vctrl.max()), 4)
    report.figure("settling_vi_min_ua", float(current.min()), 3)
    report.figure("settling_vi_max_ua", float(current.max()), 3)
    low, high = span
    if current.min() < low or current.max() > high:
        report.fail(f"the V-I current left the fitted span {low:.3f} to {high:.3f} uA")

    # the 100 ps step, on the edges before the small step
    cut = small_anchor - PERIOD / 2
    main_ref, main_fb = ref[ref < cut], fb[fb < cut]
    step = report.attempt("settling step", lambda: measure.offset_near(main_ref, main_fb, anchor))
    if step is None:
        return None
    check_step(report, "step_measured_ps", step, STEP)
    lock = judge_lock(report, main_ref, main_fb, step, "settling_")
    report.figure("settling_locked", lock["locked"] if lock else 0, 0)
    if not lock:
        return None
    report.figure("static_phase_error_ps", lock["static_phase_error_ps"], 2)
    final = lock["offset_mean_ps"] * 1e-12
    times, offsets = settling_figures(report, main_ref, main_fb, anchor, final, "settling_")

    # settled control voltage and V-I current over the lock window
    window = (time >= main_ref[-26]) & (time < cut)
    vsettled = float(np.mean(waves["v(vctrl)"][window]))
    report.figure("settling_vctrl", vsettled, 5)
    report.figure("settling_vi_ua", float(np.mean(waves["i(vsense)"][window])) * 1e6, 3)

    # split the static phase error over the lock window
    split = report.attempt("static phase error split", lambda: static_split(
        time, waves["v(up)"], waves["v(dn)"], main_ref[-26:-1], main_fb, setup.vdd / 2))
    if split:
        report.figure("lock_up_width_ps", split["up_width_ps"], 2)
        report.figure("lock_dn_width_ps", split["dn_width_ps"], 2)
        report.figure("static_split_pump_ps", split["pump_ps"], 2)
        report.figure("static_split_pfd_ps", split["pfd_ps"], 2)

    # small step, taken from the settled offset
    small = report.attempt("small step", lambda: measure.offset_near(ref, fb, small_anchor) - final)
    if small is None:
        return None
    report.figure("small_step_measured_ps", small * 1e12, 2)
    if abs(small - SMALL_STEP) > SMALL_TOLERANCE:
        report.fail(f"the small step is {small * 1e12:.2f} ps, not {SMALL_STEP * 1e12:.0f} "
                    f"within {SMALL_TOLERANCE * 1e12:.0f} ps")
    paired, errors = measure.pair_offsets(ref, fb)
    later = paired >= cut
    end = report.attempt("small step lock", lambda: measure.lock_figures(ref, fb))
    if end:
        report.figure("small_final_offset_ps", end["offset_mean_ps"] - final * 1e12, 2)
    return dict(lock=lock, step=step, anchor=anchor, times=times, offsets=offsets, vsettled=vsettled,
                small=small, small_times=paired[later], small_offsets=errors[later] - final)


def settle(setup, band, n, fit, span, vfit, stop, report, fb_edge, tries=SETTLING_TRIES,
           runner=None):
    """The settling stage on the first (step limit, options) pair of tries that runs through.

    Only a stop on a too small time step moves on to the next pair; any other
    failure, or a stop on the last pair, is raised.
    """
    runner = runner or run_settling
    for index, (step_limit, options) in enumerate(tries):
        print(f"loop: settling run with a {step_limit * 1e12:.0f} ps step limit and .options {options}",
              flush=True)
        try:
            settled = runner(setup, band, n, fit, span, vfit, stop, report, fb_edge, options, step_limit)
        except spice.SpiceError as exc:
            if "timestep too small" not in str(exc).lower() or index == len(tries) - 1:
                raise
            print("loop: the settling run stopped on a too small time step", flush=True)
            continue
        report.figure("settling_step_limit_ps", step_limit * 1e12, 0)
        return settled
    raise ValueError("no settling tries given")


# Ten reference cycles of the whole transistor loop, started in lock

def start_voltage(setup, band, n, vstart, gain, runner=None):
    """Control voltage that puts the transistor fb on the reference period, its probe,
    and the fb period there.

    The fitted curve comes from the oscillator bench, whose frequency can differ
    from the ring's in the loop by more than the lock tolerance, so short runs
    with the pump off trim the settled voltage, bounded by START_RUNS. From
    the second run on, the step takes the gain that the runs themselves show.
    runner(deck, name) returns the probe's (fb edge, buffer delay) and its fb edges.
    """
    runner = runner or start_probe
    rising = [RELEASE + k * PERIOD for k in range(4)]
    save = ["v(ref_in)", "v(ref)", "v(fb)"]
    tried = []
    for attempt in range(START_RUNS):
        deck = loop_deck(setup, band, n, vstart, rising, PROBE_STOP, PROBE_STOP, RING_STEP, save)
        probed, fb = runner(setup, deck, f"transistor_start{attempt}")
        if len(fb) < 2:
            raise RuntimeError(f"transistor_start{attempt} gave {len(fb)} fb edges")
        period = float(fb[-1] - fb[-2])
        print(f"loop: at {vstart:.6f} V the transistor fb period is {period * 1e9:.6f} ns",
              flush=True)
        if abs(period / PERIOD - 1) <= START_TOLERANCE:
            return vstart, probed, period
        tried.append((vstart, math.log(period / PERIOD)))
        if len(tried) > 1 and tried[-1][0] != tried[-2][0]:
            slope = (tried[-2][1] - tried[-1][1]) / (tried[-1][0] - tried[-2][0])
            gain = slope if slope > 0 else gain
        vstart += tried[-1][1] / gain
    raise RuntimeError(f"transistor fb period not within {START_TOLERANCE:g} of 20 ns "
                       f"after {START_RUNS} runs")


def start_probe(setup, deck, name):
    probed = probe(setup, deck, name)
    waves = measure.read_table(setup.dir / "waves.txt")
    return probed, measure.edges(waves["time"], waves["v(fb)"], setup.vdd / 2, "rise")


def ten_cycle_verdict(start_offset, end_offset, settled_offset, drift, c1_change):
    """Figures and failures of the ten-cycle run, judged with the pump-off drift removed.

    Offsets are t_fb - t_ref at the first pumped edge and ten cycles later,
    drift is the offset change of the same run with the pump off, and
    c1_change is the integrator's change over the run. The error to the
    settled offset must shrink to SHORT_SHARE of its start, and C1 must
    move the way that shrinks it (up for a lagging fb).
    """
    correction = end_offset - start_offset
    net = correction - drift
    start_error = start_offset - settled_offset
    end_error = start_error + net
    figures = {"correction_ps": correction * 1e12, "drift_ps": drift * 1e12,
               "net_correction_ps": net * 1e12, "end_error_ps": end_error * 1e12}
    failures = []
    if not abs(end_error) <= abs(start_error) * SHORT_SHARE:
        failures.append(f"the error to lock went from {start_error * 1e12:.2f} to {end_error * 1e12:.2f} ps "
                        f"in {SHORT_CYCLES} cycles, pump-off drift of {drift * 1e12:.2f} ps removed")
    if not c1_change * start_error > 0:
        failures.append(f"C1 moved {c1_change * 1e6:.2f} uV against a start error of "
                        f"{start_error * 1e12:.2f} ps")
    return figures, failures


def run_short(setup, band, n, vstart, settled_offset, report, probed, period, drift_run=False):
    """The ten-cycle run from vstart, with the fb period of its start probe.

    drift_run adds the same deck with the pump held off, which checks the
    drift that the probe's period predicts.
    """
    def make_deck(rising, enable_at, run_stop, save):
        return loop_deck(setup, band, n, vstart, rising, enable_at, run_stop, RING_STEP, save)

    # start at the settled offset plus a small one of the same sign as the step
    wanted = settled_offset + SHORT_OFFSET
    stim = aligned(setup, make_deck, wanted, PROBE_STOP + (SHORT_CYCLES + 1) * PERIOD, "transistor",
                   probed)
    anchor = stim.first_pumped
    stop = anchor + (SHORT_CYCLES + 0.5) * PERIOD
    integrator = [node for node in setup.filter_nodes if "." in node]
    if len(integrator) != 1:
        raise RuntimeError(f"no single C1 node among the filter nodes {setup.filter_nodes}")
    c1 = f"v(xtop.{integrator[0]})"
    save = ["v(ref)", "v(fb)", "v(xtop.ck)", *RING_NODES, "v(xtop.vctrl)", c1, "v(vdd)", "i(vsupply)"]
    deck = make_deck(stim.rising, stim.enable_at, stop, save)
    log = run_preset(setup, deck, "transistor")
    waves, ref, fb, stats = read_run(setup, stop, RING_STEP, log, "ten-cycle transistor run")
    time = waves["time"]
    good = True

    # fb count and ring cycles in each fb cycle
    counted = fb[(fb > anchor - PERIOD / 2) & (fb <= anchor + (SHORT_CYCLES - 0.5) * PERIOD)]
    report.figure("transistor_fb_count", len(counted), 0)
    if len(counted) != SHORT_CYCLES:
        report.fail(f"{len(counted)} fb edges in {SHORT_CYCLES} reference cycles")
        good = False
    ck = measure.edges(time, waves["v(xtop.ck)"], setup.vdd / 2, "rise")
    inside = fb[fb >= anchor - PERIOD / 2]
    counts = report.attempt("ring cycles", lambda: measure.edges_between(ck, inside))
    if counts is None:
        return 0
    good = check_ring_cycles(report, counts, n) and good
    good = check_ck_against_ring(report, waves, setup.vdd, anchor - PERIOD / 2, stop, "ten-cycle run") and good

    # applied offset and the correction over the ten cycles
    first = report.attempt("transistor offset", lambda: measure.offset_near(ref, fb, anchor))
    last = report.attempt("transistor offset", lambda: measure.offset_near(
        ref, fb, anchor + SHORT_CYCLES * PERIOD))
    if first is None or last is None:
        return 0
    check_step(report, "transistor_start_offset_ps", first, wanted)

    # Read the pump's net charge on C1 between pump pulses. vctrl itself still
    # carries the last pulse there (R times C2 is 38 ns), which swamps the 0.05 mV
    # that ten cycles move C1 by.
    mids = [anchor - PERIOD / 2, anchor + (SHORT_CYCLES - 0.5) * PERIOD]
    vstart_run, vend = np.interp(mids, time, waves[c1])
    report.figure("transistor_c1_change_uv", (vend - vstart_run) * 1e6, 2)

    # judge the correction with the drift of the free-running ring removed
    drift = SHORT_CYCLES * (period - PERIOD)
    figures, failures = ten_cycle_verdict(first, last, settled_offset, drift, vend - vstart_run)
    for name in ("correction_ps", "drift_ps", "net_correction_ps", "end_error_ps"):
        report.figure(f"transistor_{name}", figures[name], 2)
    for text in failures:
        report.fail(text)
    good = good and not failures
    if drift_run:
        pump_off_drift(setup, make_deck, stim, stop, anchor, report)

    # Window the spur's FFT, because the carrier phase still moves with the correction
    # and leaks into the sideband bins of an unwindowed span (-48 against -69 dBc at tt).
    print(f"loop: spur (Hann window) and power from the last {SPUR_CYCLES} cycles of the "
          f"ten-cycle run", flush=True)
    spur = report.attempt("spur", lambda: measure.spur_dbc_hann(
        time, waves["v(xtop.ck)"], F_REF, SPUR_CYCLES))
    if spur:
        report.figure("spur_dbc", spur["spur_dbc"], 2)
        report.figure("carrier_mhz", spur["carrier_hz"] / 1e6, 3)
    power = report.attempt("power", lambda: measure.supply_power_mw(
        time, waves["v(vdd)"], waves["i(vsupply)"], time[-1] - SPUR_CYCLES * PERIOD, time[-1]))
    if power is not None:
        report.figure("power_mw", power, 3)
    return int(good)


def pump_off_drift(setup, make_deck, stim, stop, anchor, report):
    """Offset change over the ten cycles of the ten-cycle deck with the pump held off."""
    deck = make_deck(stim.rising, stop + PERIOD, stop, ["v(ref)", "v(fb)"])
    log = run_preset(setup, deck, "transistor_pump_off")
    _, ref, fb, _ = read_run(setup, stop, RING_STEP, log, "pump-off ten-cycle run")
    first = report.attempt("pump-off offset", lambda: measure.offset_near(ref, fb, anchor))
    last = report.attempt("pump-off offset", lambda: measure.offset_near(
        ref, fb, anchor + SHORT_CYCLES * PERIOD))
    if first is not None and last is not None:
        report.figure("transistor_pump_off_drift_ps", (last - first) * 1e12, 2)


def compare_model(setup, band, n, fit_points, vfit, settled, stop, report, fb_edge=FB_EDGE):
    """Model against the settling run on the same preset and measured steps."""
    try:
        from . import model
    except ModuleNotFoundError as exc:
        if exc.name != f"{__package__}.model":
            raise
        model = None
    phase_step = getattr(model, "phase_step", None)
    if phase_step is None:
        print("loop: no model_error_pct, because hopquad.model.phase_step does not exist yet",
              flush=True)
        return

    # The reference moved early by the step, which the model takes as a negative delay.
    print("loop: running the model on the same preset and 100 ps step", flush=True)
    times, offsets = phase_step(setup, band, n, vfit, -settled["step"], stop, curve=fit_points, fb_edge=fb_edge)

    # keep both responses for a look at where they part
    for name, pair in (("settling", (settled["times"], settled["offsets"])), ("model", (times, offsets))):
        np.savetxt(setup.dir / f"{name}_offsets.txt", np.column_stack(pair), header="ref_s offset_s")
    share = report.attempt("model error", lambda: measure.step_difference_pct(
        settled["times"], settled["offsets"], times, offsets, settled["step"]))
    if share is not None:
        report.figure("model_error_pct", share, 2)

    # The small step starts from each loop's own settled offset and is compared
    # on the change from it, since the static offsets are compared above.
    model_final = report.attempt("model settled offset", lambda: settled_offset(offsets))
    if model_final is None:
        return
    report.figure("model_static_offset_ps", model_final * 1e12, 2)
    small = settled["small"]
    print(f"loop: running the model on a {small * 1e12:.2f} ps step from its settled offset",
          flush=True)
    times, offsets = phase_step(setup, band, n, vfit, -(model_final + small), SMALL_RECORD,
                                curve=fit_points, fb_edge=fb_edge)
    offsets = offsets - model_final
    for name, pair in (("settling_small", (settled["small_times"], settled["small_offsets"])),
                       ("model_small", (times, offsets))):
        np.savetxt(setup.dir / f"{name}_offsets.txt", np.column_stack(pair), header="ref_s offset_s")
    share = report.attempt("small-step model error", lambda: measure.step_difference_pct(
        settled["small_times"], settled["small_offsets"], times, offsets, small))
    if share is not None:
        report.figure("model_error_small_pct", share, 2)


def settled_offset(offsets, cycles=25):
    """Mean of the last offsets of a step response."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < cycles or not np.all(np.isfinite(offsets[-cycles:])):
        raise measure.MeasureError(f"need {cycles} finite offsets, got {offsets.size}")
    return float(np.mean(offsets[-cycles:]))


def main(argv):
    whole = "--whole" in argv
    stop = float(argv[argv.index("--stop-us") + 1]) * 1e-6 if "--stop-us" in argv else STOP
    setup = Setup("loop")
    setup.filter_nodes = lpf_nodes(setup.netlist)
    setup.nodesets = {}
    n = target_n(setup)
    target = n * F_REF
    form = "whole transistor loop" if whole else "settling run and ten-cycle transistor run"
    print(f"loop: {form}, corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, N = {n}, "
          f"in {setup.dir}", flush=True)
    sweep = sweep_step(setup)
    if abs(sweep - RING_STEP) > 1e-15:
        raise RuntimeError(f"the oscillator sweep steps at {sweep * 1e12:g} ps, the loop at "
                           f"{RING_STEP * 1e12:g} ps")
    print(f"loop: {STEP * 1e12:.0f} ps reference step, time step {RING_STEP * 1e12:g} ps "
          f"in every ring run", flush=True)
    report = Report()

    # find the preset from a short oscillator sweep
    band, vlock, f_preset, tried = find_lock_point(setup, target)
    print(f"band = {band}")
    print(f"vlock = {vlock:.4f}")
    print(f"preset_error_pct = {100 * (f_preset / target - 1):.4f}")
    report.cpu("search")

    if whole:
        # Trim the preset with pump-off runs. The settled sweep still reads the
        # ring in the loop about 0.04 % fast at tt, twice the search tolerance,
        # and a preset off by the old 0.3 to 0.5 % left the loop slewing C1 at
        # the end of the record.
        fit = fit_curve(curve_points(setup, band, vlock, tried))
        vpreset, _, _ = start_voltage(setup, band, n, vlock, fit_gain(fit, vlock))
        report.figure("whole_preset_trim_mv", (vpreset - vlock) * 1e3, 3)
        run_whole(setup, band, n, vpreset, stop, report)
        report.cpu("whole")
    else:
        # fit the preset band's curve against the V-I current at the search's own points
        fit_points = curve_points(setup, band, vlock, tried)
        curve = vi_curve(setup, band, fit_points[0][0] - FIT_MARGIN, fit_points[-1][0] + FIT_MARGIN)
        points = current_points(curve, fit_points)
        for (volts, f), (microamps, _) in zip(fit_points, points):
            print(f"loop: band {band} at {volts:.4f} V takes {microamps:.3f} uA from the V-I "
                  f"and runs at {f / 1e6:.3f} MHz", flush=True)
        fit = fit_curve(points)
        ifit = fit_voltage(fit, target)
        vfit = current_voltage(curve, ifit)
        gain = fit_gain(fit, ifit) * current_slope(curve, vfit)
        report.figure("fit_vi_ua", ifit, 3)
        report.figure("fit_kf_per_ua", fit_gain(fit, ifit), 6)
        report.figure("fit_vlock", vfit, 5)
        report.figure("fit_kf_per_v", gain, 4)
        print("loop: the behavioural ring follows the fitted curve of frequency against the "
              "transistor V-I's output current", flush=True)

        # give the behavioural fb the transistor divider's own edge
        fb_edge = fb_rise_time(setup, band, n, vlock)
        report.figure("fb_rise_ps", fb_edge * 1e12, 1)

        print("loop: static phase error, step and settling are from the settling run", flush=True)
        span = (curve[1][0] * 1e6, curve[1][-1] * 1e6)
        settled = settle(setup, band, n, fit, span, vfit, stop, report, fb_edge)
        report.cpu("settling")
        short = 0
        if settled:
            vstart, probed, period = start_voltage(setup, band, n, settled["vsettled"], gain)
            report.figure("transistor_start_trim_mv", (vstart - settled["vsettled"]) * 1e3, 3)
            short = run_short(setup, band, n, vstart, settled["lock"]["offset_mean_ps"] * 1e-12,
                              report, probed, period, "--drift-run" in argv)
            report.figure("transistor_locked", short, 0)
            report.cpu("transistor")
        # every failure so far voids lock, a step out of tolerance among them
        locked = bool(settled) and settled["lock"]["locked"] and short and not report.failures
        report.figure("locked", int(locked), 0)
        if settled:
            compare_model(setup, band, n, fit_points, vfit, settled, stop, report, fb_edge)
            report.cpu("model")

    report.figure("bench_cpu_minutes", child_cpu_minutes() - report.start, 2)
    if report.failures:
        print(f"loop: {len(report.failures)} failures", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
