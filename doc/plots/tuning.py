"""Tuning curves of the eight bands from osc bench logs."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = Path(__file__).resolve().parent
HEADER = re.compile(r"^osc: corner (\w+), ([\d.]+) V, (-?[\d.]+) C")
BAND = re.compile(r"^band (\d): ((?:\s+[\d.]+)+) MHz$")
SHARES = (0.38, 0.50, 0.62)


def read(path):
    """Corner, supply, temperature and band curves of one osc log."""
    corner, curves = None, {}
    for line in Path(path).read_text().splitlines():
        found = HEADER.match(line)
        if found:
            corner = (found.group(1), float(found.group(2)), float(found.group(3)))
        found = BAND.match(line)
        if found:
            curves[int(found.group(1))] = [float(word) for word in found.group(2).split()]
    if corner is None or sorted(curves) != list(range(8)):
        raise ValueError(f"{path}: no osc header or not eight band lines")
    vdd = corner[1]
    volts = [0.25] + [share * vdd for share in SHARES] + [vdd - 0.25]
    if any(len(freqs) != len(volts) for freqs in curves.values()):
        raise ValueError(f"{path}: a band line does not have {len(volts)} points")
    return corner, volts, curves


def main(argv):
    if not argv:
        print("usage: tuning.py OSC_LOG... (the printed output of python3 -m hopquad.osc)")
        return 2
    target = HERE / "tuning.png"
    runs = []
    for path in argv:
        print(f"tuning: reading {path}", flush=True)
        runs.append(read(path))

    # draw one panel for each corner and temperature
    rows = 2 if len(runs) > 3 else 1
    columns = -(-len(runs) // rows)
    figure, axes = plt.subplots(rows, columns, figsize=(4 * columns, 4 * rows), sharey=True, squeeze=False)
    panels = axes.flatten()
    for axis, ((corner, vdd, temp), volts, curves) in zip(panels, runs):
        for band, freqs in curves.items():
            axis.plot(volts, freqs, marker="o", markersize=3, label=f"band {band}")
        axis.axhspan(800, 1000, color="0.9", zorder=0)
        axis.axvspan(SHARES[0] * vdd, SHARES[-1] * vdd, color="0.8", alpha=0.4, zorder=0)
        axis.set_title(f"{corner}, {vdd} V, {temp:g} °C")
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    for row in axes:
        row[0].set_ylabel("frequency (MHz)")
    panels[0].legend(fontsize=7)
    figure.suptitle("Ring tuning curves, schematic with estimated wire loads (osc bench)")
    figure.tight_layout()
    figure.savefig(target, dpi=72)
    print(f"tuning: wrote {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
