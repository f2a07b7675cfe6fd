"""Whole-loop bench: every block on transistors, from a preset with a phase error."""

import math
import sys

import numpy as np

from . import measure, oscillator, spice
from .bench import NSEL, TARGET_N, Setup

F_REF = 50e6
PERIOD = 1 / F_REF
STEP = 100e-12
EDGE = 300e-12
STOP = 2.5e-6
RELEASE = 2e-9
PROBE_STOP = 66e-9
KF_GUESS = 0.52
SEARCH_RUNS = 6

TOP = """\
xtop ref_in out_i out_ib out_q out_qb band2 band1 band0 nsel1 nsel0 cp_en preset div_rstb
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


def lpf_nodes(netlist):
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
    return [ports[0] if node == ports[0] else f"xlpf.{node}" for node in inner]


def loop_deck(setup, band, n, vlock, ref_rising, enable_at, stop, step_max, save):
    nsel1, nsel0 = NSEL[n]
    values = dict(
        ref_pwl=reference_pwl(ref_rising, setup.vdd, stop),
        vdd=setup.vdd,
        band2=setup.vdd * ((band >> 2) & 1), band1=setup.vdd * ((band >> 1) & 1),
        band0=setup.vdd * (band & 1),
        nsel1=setup.vdd * nsel1, nsel0=setup.vdd * nsel0,
        enable_at=f"{enable_at * 1e9:.4f}n", enable_end=f"{enable_at * 1e9 + 0.1:.4f}n",
        release=f"{RELEASE * 1e9:.4f}n", release_end=f"{RELEASE * 1e9 + 0.1:.4f}n",
    )
    preset = " ".join(f"v(xtop.{node})={vlock:.5f}" for node in setup.filter_nodes)
    lines = ["* whole loop", setup.includes(top=True), TOP.format(**values),
             f".ic {preset}", ".option method=trap",
             ".save " + " ".join(save), ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step_max * 1e12:.2f}p {stop * 1e9:.3f}n 0 {step_max * 1e12:.2f}p",
             "wrdata waves.txt " + " ".join(save), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def find_lock_voltage(setup, target):
    """Preset band and control voltage that put the ring on target."""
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
            return band, volts, f1
        gain = (math.log(f1) - math.log(f0)) / (v1 - v0) if v1 != v0 else KF_GUESS
        if gain <= 0:
            raise RuntimeError(f"band {band} does not tune near {volts:.4f} V")
        step = math.log(target / f1) / gain
        if abs(step) < 1e-3:
            return band, volts + step, f1 * math.exp(gain * step)
        volts = v1 + step
    raise RuntimeError(f"lock voltage not found in {SEARCH_RUNS} runs")


def main(argv):
    stop = float(argv[argv.index("--stop-us") + 1]) * 1e-6 if "--stop-us" in argv else STOP
    setup = Setup("loop")
    setup.filter_nodes = lpf_nodes(setup.netlist)
    n = TARGET_N[setup.corner]
    target = n * F_REF
    print(f"loop: corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, N = {n}, in {setup.dir}", flush=True)

    # find the preset from a short oscillator sweep
    band, vlock, f_preset = find_lock_voltage(setup, target)
    print(f"band = {band}")
    print(f"vlock = {vlock:.4f}")
    print(f"preset_error_pct = {100 * (f_preset / target - 1):.4f}")

    # probe the feedback phase and the reference buffer delay with the pump off
    probe_rising = [RELEASE + k * PERIOD for k in range(4)]
    save = ["v(ref_in)", "v(ref)", "v(fb)"]
    deck = loop_deck(setup, band, n, vlock, probe_rising, PROBE_STOP, PROBE_STOP, 20e-12, save)
    spice.run(deck, setup.dir, "probe")
    probe = measure.read_table(setup.dir / "waves.txt")
    ref_in = measure.edges(probe["time"], probe["v(ref_in)"], setup.vdd / 2, "rise")
    ref = measure.edges(probe["time"], probe["v(ref)"], setup.vdd / 2, "rise")
    fb = measure.edges(probe["time"], probe["v(fb)"], setup.vdd / 2, "rise")
    if len(fb) < 2 or len(ref) < 2 or len(ref_in) != len(ref):
        raise RuntimeError(f"probe run gave {len(fb)} fb and {len(ref)} ref edges")
    buffer_delay = float(np.mean(ref - ref_in))
    anchor = float(fb[-1])
    print(f"loop: fb edge at {anchor * 1e9:.4f} ns, reference buffer delay {buffer_delay * 1e12:.1f} ps", flush=True)

    # align the reference to fb, then step it by 100 ps where the pump starts
    first = anchor - math.floor((anchor - RELEASE) / PERIOD) * PERIOD
    rising = []
    for k in range(int(stop / PERIOD) + 2):
        edge = first + k * PERIOD - buffer_delay
        rising.append(edge + (STEP if edge >= anchor - PERIOD / 2 - buffer_delay else 0.0))
    enable_at = anchor - PERIOD / 2
    step_max = 1 / (50 * target)
    save = ["v(ref)", "v(fb)", "v(xtop.ck)", "v(xtop.vctrl)", "v(vdd)", "i(vsupply)"]
    deck = loop_deck(setup, band, n, vlock, rising, enable_at, stop, step_max, save)
    log = spice.run(deck, setup.dir, "loop")
    stats = measure.run_stats(log)

    # lock, phase, spur and power
    waves = measure.read_table(setup.dir / "waves.txt")
    time = waves["time"]
    ref = measure.edges(time, waves["v(ref)"], setup.vdd / 2, "rise")
    fb = measure.edges(time, waves["v(fb)"], setup.vdd / 2, "rise")
    lock = measure.lock_figures(ref, fb)
    ref_times, offsets = measure.pair_offsets(ref, fb)
    after = ref_times >= anchor
    for delay in (1.1e-6, 1.8e-6):
        index = np.searchsorted(ref_times, anchor + delay)
        if index < len(offsets):
            print(f"phase_error_{delay * 1e9:.0f}ns_ps = {offsets[index] * 1e12:.2f}")
    settle = measure.settling_time(ref_times[after], offsets[after], lock["offset_mean_ps"] * 1e-12, 5e-12)
    spur = measure.spur_dbc(time, waves["v(xtop.ck)"], F_REF, 20)
    t_stop = time[-1]
    power = measure.supply_power_mw(time, waves["v(vdd)"], waves["i(vsupply)"], t_stop - 20 * PERIOD, t_stop)

    print(f"locked = {lock['locked']}")
    print(f"static_phase_error_ps = {lock['static_phase_error_ps']:.2f}")
    print(f"offset_mean_ps = {lock['offset_mean_ps']:.2f}")
    print(f"offset_spread_ps = {lock['offset_spread_ps']:.2f}")
    print(f"fb_period_ns = {lock['fb_period_ns']:.6f}")
    print(f"settling_5ps_us = {(settle - anchor) * 1e6:.3f}")
    print(f"spur_dbc = {spur['spur_dbc']:.2f}")
    print(f"carrier_mhz = {spur['carrier_hz'] / 1e6:.3f}")
    print(f"power_mw = {power:.3f}")
    print(f"timepoints = {stats['points']}")
    print(f"points_per_second = {stats['points_per_s']:.1f}")
    print(f"cpu_minutes = {stats['cpu_s'] / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
