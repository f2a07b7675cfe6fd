"""Shared set-up of the command benches."""

import os
from pathlib import Path

from . import netlist, spice

ROOT = Path(__file__).resolve().parent.parent

# leaf blocks and the files that hold them
BLOCK_FILES = {
    "refbuf": ["refbuf.sp"],
    "pfd": ["pfd.sp"],
    "cp": ["cp.sp"],
    "lpf": ["lpf.sp"],
    "vi": ["vi.sp"],
    "bias": ["bias.sp"],
    "wincomp": ["wincomp.sp"],
    "ring": ["ring.sp", "band_dac.sp", "delay_cell.sp", "replica_bias.sp", "duty_buffer.sp"],
    "div2": ["div2.sp"],
    "iq_driver": ["iq_driver.sp"],
    "divn": ["divn.sp"],
    "monitor": ["monitor.sp"],
}

# feedback divide ratio of the hardest target at each corner
TARGET_N = {"tt": 18, "ss": 20, "ff": 16}
NSEL = {16: (0, 0), 18: (0, 1), 20: (1, 0)}


def target_n(setup):
    """N of the corner, or of the table's corner with its process; a mixed process takes tt's."""
    if setup.corner in TARGET_N:
        return TARGET_N[setup.corner]
    return TARGET_N.get(setup.process, TARGET_N["tt"])


class Setup:
    """Corner, run folder, header and cell netlist of one bench run."""

    def __init__(self, bench):
        found = spice.resolve_corner()
        self.corner, self.process = found.name, found.process
        self.vdd, self.temp, self.corner_temp = found.vdd, found.temp, found.corner_temp

        # Resolve the run folder once, because ngspice runs inside it and a relative
        # SIGNOFF_DIR (as make passes it) would then miss the header written here.
        if os.environ.get("SIGNOFF_DIR"):
            self.dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        else:
            self.dir = ROOT / "build" / "work" / bench / f"{self.corner}_{self.temp:g}"
        self.dir.mkdir(parents=True, exist_ok=True)
        spice.prepare(self.dir)

        # take the tool's files where it runs us, else write our own
        if "SIGNOFF_HEADER" in os.environ:
            if not os.environ.get("SIGNOFF_NETLIST"):
                raise FileNotFoundError("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not")
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            for path in (self.header, self.netlist):
                if not path.is_file():
                    raise FileNotFoundError(f"missing {path}")
        else:
            self.header = self.dir / "header.spice"
            self.header.write_text(spice.header(found))
            self.netlist = self.dir / "cells.spice"
            parts = []
            for files in BLOCK_FILES.values():
                for name in files:
                    parts.append((ROOT / "circuits" / name).read_text())
            self.netlist.write_text("\n".join(parts))

        # Merge equal MOS fingers into one instance with m, because Magic writes one
        # instance a finger and the extracted ring then runs about four times slower.
        merged = self.dir / "cells_merged.spice"
        before, after = netlist.merge_file(self.netlist, merged)
        print(f"{bench}: {before} MOS devices in {self.netlist.name}, {after} after merging equal fingers",
              flush=True)
        if after < before:
            self.netlist = merged
        else:
            merged.unlink()

    def header_at(self, temp):
        """The header with another die temperature, for drift runs."""
        lines = []
        for line in self.header.read_text().splitlines():
            if line.strip().lower().startswith(".temp"):
                line = f".temp {temp}"
            lines.append(line)
        path = self.dir / f"header_{temp:g}.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def includes(self, header=None, top=False):
        lines = [f".include {header or self.header}", f".include {self.netlist}"]
        if top:
            lines.append(f".include {ROOT / 'circuits' / 'hopquad.sp'}")
        lines.append(f".include {spice.STDCELL}")
        return "\n".join(lines)


def subcircuits(netlist):
    """Names of the subcircuits a netlist defines, in lower case."""
    names = set()
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == ".subckt":
            names.add(words[1])
    return names


def with_schematics(setup, blocks):
    """Add the schematic of each block the run's netlist lacks, from circuits/.

    A configuration that judges one cell hands a netlist of that cell alone, so
    the blocks around it come from their schematics. Returns the blocks added.
    """
    present = subcircuits(setup.netlist)
    added = [block for block in blocks if block not in present]
    parts = [setup.netlist.read_text()]
    for block in added:
        parts += [(ROOT / "circuits" / name).read_text() for name in BLOCK_FILES[block]]
    combined = setup.dir / "cells_with_schematics.spice"
    combined.write_text("\n".join(parts))
    setup.netlist = combined
    missing = [block for block in blocks if block not in subcircuits(combined)]
    if missing:
        raise RuntimeError(f"no subcircuit {', '.join(missing)} in {combined}")
    return added
