"""Ring frequency split by model convention and wiring"""

import argparse
import resource
import sys
from pathlib import Path

from . import netlist, oscillator
from .bench import BLOCK_FILES, ROOT, Setup, with_schematics
from .ringosc import AROUND

BAND = 4
EXTRACTED = ROOT / "build" / "extracted" / "ring.spice"


class SplitError(RuntimeError):
    pass


def number(text):
    return float(netlist.value_key(text))


def fingers(text):
    """The netlist with each kit MOS written as one instance a finger at pre_layout=0.

    A finger takes w over ng and an even share of the device's junction areas and
    perimeters, so every node keeps its totals. Other lines pass through.
    """
    out = []
    for raw in netlist.statements(text):
        words = netlist.words_of(raw)
        if not (words and netlist.is_mos(words)):
            out += raw
            continue

        device = netlist.Device(words)
        values = dict(device.params)
        count = number(values.get("ng", "1"))
        if count < 1 or count != int(count):
            raise netlist.NetlistError(f"{device.name}: ng={values['ng']} is not a whole count")
        count = int(count)
        shared = {"w", "ad", "as", "pd", "ps"}
        params = [(key, f"{number(value) / count:.6g}" if key in shared else value)
                  for key, value in device.params if key not in ("ng", "pre_layout")]
        params += [("ng", "1"), ("pre_layout", "0")]
        text_params = " ".join(f"{key}={value}" for key, value in params)
        for finger in range(count):
            name = device.name if count == 1 else f"{device.name}_{finger}"
            out.append(" ".join([name] + device.nodes + [device.model, text_params]))
    return "\n".join(out) + "\n"


def split(schematic, fingered, extracted):
    """Convention and wiring parts of the extraction's difference from the schematic.

    Both are in % of the schematic's frequency, so they add up to the whole difference.
    """
    for name, value in (("schematic", schematic), ("finger-by-finger", fingered), ("extracted", extracted)):
        if not value > 0:
            raise SplitError(f"the {name} ring does not oscillate ({value} Hz)")
    convention = 100.0 * (fingered - schematic) / schematic
    wiring = 100.0 * (extracted - fingered) / schematic
    return convention, wiring


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_point(setup, name, ring, volts, merge=True):
    """Frequency and ngspice CPU seconds of band BAND at volts, with the ring from the file ring."""
    ring = Path(ring)
    cells = setup.dir / f"{name}_ring.spice"
    if merge:
        before, after = netlist.merge_file(ring, cells)
        print(f"ring_split: {name}: {before} MOS devices, {after} after merging equal fingers", flush=True)
    else:
        cells.write_text(ring.read_text())
        print(f"ring_split: {name}: the extraction as Magic wrote it, without the merge", flush=True)
    setup.netlist = cells
    added = with_schematics(setup, AROUND)
    setup.netlist = setup.netlist.rename(setup.dir / f"{name}_cells.spice")
    print(f"ring_split: {name}: ring from {ring}, schematics of {', '.join(added)} added", flush=True)

    # one point, timed by the CPU its ngspice runs take
    start = child_cpu()
    freqs, _ = oscillator.sweep(setup, [(BAND, volts)], name)
    seconds = child_cpu() - start
    print(f"ring_split: {name}: {freqs[0] / 1e6:.2f} MHz, {seconds:.1f} s of ngspice CPU", flush=True)
    return freqs[0], seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="Magic's netlist of the ring")
    parser.add_argument("--unmerged", action="store_true",
                        help="run the extraction once more without the finger merge, for its CPU time")
    args = parser.parse_args(argv)
    if not args.extracted.is_file():
        print(f"ring_split: no extracted ring at {args.extracted} (make layout, then signoff extract)",
              flush=True)
        return 1

    setup = Setup("ring_split")
    volts = round(0.5 * setup.vdd, 5)
    print(f"ring_split: corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, band {BAND} at {volts} V, "
          f"in {setup.dir}", flush=True)

    # write the schematic ring as drawn and finger by finger
    schematic = "\n".join((ROOT / "circuits" / name).read_text() for name in BLOCK_FILES["ring"])
    drawn = setup.dir / "ring_schematic.spice"
    drawn.write_text(schematic)
    fingered = setup.dir / "ring_fingers.spice"
    fingered.write_text(fingers(schematic))

    found = {}
    for name, ring in (("schematic", drawn), ("fingers", fingered), ("extracted", args.extracted)):
        found[name] = run_point(setup, name, ring, volts)
    if args.unmerged:
        found["unmerged"] = run_point(setup, "unmerged", args.extracted, volts, merge=False)

    # frequencies and the two parts
    try:
        convention, wiring = split(*(found[name][0] for name in ("schematic", "fingers", "extracted")))
    except SplitError as exc:
        print(f"ring_split: {exc}", flush=True)
        return 1
    for name, (freq, seconds) in found.items():
        print(f"{name}_mhz = {freq / 1e6:.3f}")
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"convention_pct = {convention:.3f}")
    print(f"wiring_pct = {wiring:.3f}")
    print(f"total_pct = {convention + wiring:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
