"""Phase-noise plot by source."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
DEFAULT = HERE.parent.parent / "build" / "work" / "jitter" / "tt" / "phase_noise.txt"


def read(path):
    """Carrier, column names and table of a phase_noise.txt from the jitter bench."""
    carrier, names = None, None
    for line in Path(path).read_text().splitlines():
        if not line.startswith("#"):
            break
        words = line[1:].split()
        if words[:1] == ["carrier_hz"]:
            carrier = float(words[1])
        elif words[:1] == ["frequency_hz"]:
            names = words
    if carrier is None or names is None:
        raise ValueError(f"{path}: no carrier_hz or column line in the header")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape} does not match the {len(names)} named columns")
    return carrier, names, table


def main(argv):
    source = Path(argv[0]) if argv else DEFAULT
    target = Path(argv[1]) if len(argv) > 1 else HERE / "phase_noise.png"
    print(f"phase_noise: reading {source}", flush=True)
    carrier, names, table = read(source)

    # convert timing noise to L(f) at the ring frequency
    freqs = table[:, 0]
    scale = (2 * np.pi * carrier) ** 2 / 2
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=120)
    for column, name in enumerate(names[1:], 1):
        level = 10 * np.log10(np.maximum(table[:, column] * scale, 1e-30))
        axes.semilogx(freqs, level, label=name, linewidth=2.2 if name == "total" else 1.2,
                      color="black" if name == "total" else None)

    # mark the integration band
    for edge in (10e3, 25e6):
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(freqs[0], freqs[-1])
    axes.set_ylim(-180, -60)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {carrier / 1e6:.0f} MHz by source (estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    print(f"phase_noise: wrote {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
