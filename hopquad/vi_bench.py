"""V-I block bench: output current and ring gain against vctrl."""

import sys

import numpy as np

from . import measure, oscillator, spice
from .bench import Setup

TEMPS = (-40.0, 125.0)
DC_STEP = 0.01
GAIN_BAND = 3
GAIN_POINTS = 9

DC_DECK = """\
* V-I output current
{includes}
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xvi vctrl ib_vi iout vdd 0 vi
Vsense iout iin 0
xring iin ib_ring band2 band1 band0 0 ck ckb vdd 0 ring
Rcp_bias ib_cp vdd 10k
Rcmp_bias ib_cmp vdd 10k
Rmon_bias ib_mon vdd 10k
Vsupply vdd 0 {vdd}
Vcontrol vctrl 0 0.5
Vband2 band2 0 0
Vband1 band1 0 {vdd}
Vband0 band0 0 {vdd}
.options klu
.control
set wr_singlescale
set wr_vecnames
dc vcontrol {start} {stop} {step}
wrdata {name}.txt i(vsense)
quit
.endc
.end
"""


def control_range(vdd):
    return 0.25, round(vdd - 0.25, 5)


def current_curve(setup, header, name):
    """vctrl and the V-I output current (A) over the control range."""
    start, stop = control_range(setup.vdd)
    text = DC_DECK.format(includes=setup.includes(header), vdd=setup.vdd, start=start,
                          stop=stop + DC_STEP / 2, step=DC_STEP, name=name)
    spice.run(text, setup.dir, name)
    table = measure.read_table(setup.dir / f"{name}.txt")
    volts, amps = table[next(iter(table))], table["i(vsense)"]
    if volts[0] > start + 1e-6 or volts[-1] < stop - 1e-6:
        raise measure.MeasureError(f"{name}: the sweep ends at {volts[0]:.3f} and {volts[-1]:.3f} V")
    return volts, amps


def slopes(volts, values):
    """Centred slope of values against volts at each inner point."""
    volts, values = np.asarray(volts, float), np.asarray(values, float)
    if len(volts) < 3 or len(volts) != len(values) or np.any(np.diff(volts) <= 0):
        raise ValueError("need three or more rising points with one value each")
    return (values[2:] - values[:-2]) / (volts[2:] - volts[:-2])


def main():
    setup = Setup("vi")
    start, stop = control_range(setup.vdd)
    print(f"vi: corner {setup.corner}, {setup.vdd} V, in {setup.dir}", flush=True)
    gain_volts = [round(v, 5) for v in np.linspace(start, stop, GAIN_POINTS)]
    for temp in TEMPS:
        header = setup.header_at(temp)
        tag = f"{temp:g}"

        # sweep the V-I output current
        print(f"vi: DC sweep at {tag} C", flush=True)
        volts, amps = current_curve(setup, header, f"current{tag}")
        if np.any(amps >= 0):
            print(f"vi: output current does not flow out of the ring at {tag} C", flush=True)
            return 1
        amps = -amps
        gm = slopes(volts, amps)
        for v in np.arange(start, stop + 1e-6, 0.05):
            index = int(np.argmin(np.abs(volts - v)))
            inner = min(max(index - 1, 0), len(gm) - 1)
            print(f"vi: {tag} C vctrl {volts[index]:.3f} V  iout {amps[index] * 1e6:6.2f} uA"
                  f"  gm {gm[inner] * 1e6:6.1f} uA/V", flush=True)
        print(f"iout_min_ua_{tag.replace('-', 'm')} = {amps.min() * 1e6:.2f}")
        print(f"iout_max_ua_{tag.replace('-', 'm')} = {amps.max() * 1e6:.2f}")

        # ring gain at one band over the range
        print(f"vi: ring band {GAIN_BAND} over {GAIN_POINTS} points at {tag} C", flush=True)
        points = [(GAIN_BAND, v) for v in gain_volts]
        freqs, _ = oscillator.sweep(setup, points, f"gain{tag}", header)
        if min(freqs) <= 0:
            print(f"vi: band {GAIN_BAND} stops at {tag} C", flush=True)
            return 1
        kf = slopes(gain_volts, np.log(freqs))
        for v, f in zip(gain_volts, freqs):
            print(f"vi: {tag} C vctrl {v:.3f} V  {f / 1e6:7.1f} MHz", flush=True)
        for v, k in zip(gain_volts[1:-1], kf):
            print(f"vi: {tag} C vctrl {v:.3f} V  K/f {k:.3f} /V", flush=True)
        print(f"kf_min_{tag.replace('-', 'm')} = {kf.min():.4f}")
        print(f"kf_max_{tag.replace('-', 'm')} = {kf.max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
