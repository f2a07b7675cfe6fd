"""Noise by device and block."""

import fnmatch
from pathlib import Path

import numpy as np

from . import measure

# Blocks of the control path as instance path patterns, first match wins.
# Names are as ngspice gives them, lower case, from the top of the noise deck.
BLOCKS = (
    ("band DAC fixed side", ("xring.xdac.xp2", "xring.xdac.xp4?", "xring.xdac.xnb?", "xring.xdac.xpb?",
                             "xring.xdac.xub?")),
    ("band DAC iin side", ("xring.xdac.xp1", "xring.xdac.xp3?", "xring.xdac.xna?", "xring.xdac.xpa?",
                           "xring.xdac.xua?")),
    ("replica and tuning diodes", ("xring.xbias.*", "xring.xtune*")),
    ("fixed-share filter", ("xring.xrf*", "xring.xcf*", "xring.xfix*", "xring.x*.xrf*", "xring.x*.xcf*")),
    ("V-I", ("xvi.*",)),
    ("ib_ring filter and output", ("xbias.xrfr", "xbias.xcfr", "xbias.xm_ib_ring", "xbias.xc_ib_ring",
                                   "xbias.xmr?")),
    ("bias core", ("xbias.*",)),
    ("other", ("*",)),
)

SUM_TOLERANCE = 1e-6


def read_raw(path):
    """Names and values of a one-plot ASCII raw file, one row a point."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise measure.MeasureError(f"{path}: cannot read ({exc.strerror})") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise measure.MeasureError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise measure.MeasureError(f"{path}: flags {header.get('Flags')!r}, not a real ASCII plot")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path}: no counts of variables and points") from None

    # names are tab separated, since a noise name can hold spaces
    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 3 or fields[1].strip() != str(len(names)):
            raise measure.MeasureError(f"{path}: bad variable line {line!r}")
        names.append(fields[2])
    start = number + 1 + count
    if len(names) != count or start >= len(lines) or lines[start].strip() != "Values:":
        raise measure.MeasureError(f"{path}: {len(names)} of {count} variables, then no Values")

    words = " ".join(lines[start + 1:]).split()
    if len(words) != points * (count + 1):
        raise measure.MeasureError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: point numbers out of order or values not finite")
    return names, table[:, 1:]


def device_paths(names):
    """Instance path of the device behind each output noise part, None for a device total.

    A vector counts as a total when another vector is its name with a suffix
    (`_flicker`, `_thermal`, `_body thermal noise`). Only the parts are summed,
    because the totals of the kit's OSDI devices do not always match their parts.
    """
    known = set(names)
    stems = set()
    for name in names:
        tail = name.rfind(".")
        for cut, letter in enumerate(name):
            if letter == "_" and cut > tail and name[:cut] in known:
                stems.add(name[:cut])
    result = []
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            raise ValueError(f"{name} is not an output noise part")
        if name in stems:
            result.append(None)
            continue
        base = name
        tail = name.rfind(".")
        for cut, letter in enumerate(name):
            if letter == "_" and cut > tail and name[:cut] in stems:
                base = name[:cut]
                break
        parts = base[len("onoise_"):].split(".")
        result.append(".".join(parts[1:-1]) if len(parts) > 2 else parts[0])
    return result


def device_spectra(names, table, source="raw file"):
    """Frequencies, total output noise and the output noise of each device, from a parsed raw file."""
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in names:
            raise measure.MeasureError(f"{source}: no {needed} vector")
    freqs = table[:, names.index("frequency")]
    total = table[:, names.index("onoise_spectrum")]
    columns = [column for column, name in enumerate(names) if name.startswith("onoise_")
               and name != "onoise_spectrum"]
    devices = {}
    for column, device in zip(columns, device_paths([names[column] for column in columns])):
        if device is not None:
            devices[device] = devices.get(device, 0.0) + table[:, column]
    if not devices:
        raise measure.MeasureError(f"{source}: no per-device noise (run .noise with a points-per-summary count)")

    # every part must be there, or the split would drop noise
    summed = np.sum(list(devices.values()), axis=0)
    if np.any(np.abs(summed - total) > SUM_TOLERANCE * np.abs(total) + 1e-300):
        worst = float(np.max(np.abs(summed / total - 1)))
        raise measure.MeasureError(f"{source}: device parts differ from the total by up to {worst:.2e}")
    return freqs, total, devices


def block_of(device, blocks=BLOCKS):
    for name, patterns in blocks:
        if any(fnmatch.fnmatchcase(device, pattern) for pattern in patterns):
            return name
    raise ValueError(f"{device} is in no block, so the table needs a catch-all")


def by_block(devices, blocks=BLOCKS):
    """Spectra summed by block, in the table's order, every block present."""
    result = {name: 0.0 for name, _ in blocks}
    for device, density in devices.items():
        name = block_of(device, blocks)
        result[name] = result[name] + np.asarray(density, dtype=float)
    return result


def split_on_grid(freqs, total, parts, grid):
    """Parts resampled on a grid as shares of the total, so they add up to it exactly there.

    The total is resampled log-log, as the budget does, and each part keeps its
    share of it, interpolated linearly between the analysis points.
    """
    freqs = np.asarray(freqs, dtype=float)
    total = np.asarray(total, dtype=float)
    if np.any(total <= 0):
        raise measure.MeasureError("total noise density is zero or negative")
    log_grid = np.log(grid)
    resampled = np.exp(np.interp(log_grid, np.log(freqs), np.log(total)))
    result = {}
    for name, density in parts.items():
        share = np.broadcast_to(np.asarray(density, dtype=float), freqs.shape) / total
        result[name] = resampled * np.interp(log_grid, np.log(freqs), share)
    return resampled, result


# Source classes and the resistors by name

CLASSES = ("MOS", "rppd resistors", "MIM series and plain resistors")

# Resistors as instance path patterns, first match wins. A resistor outside them is
# listed by its own path.
RESISTORS = (
    ("V-I tap string", ("xvi.xrt?",)),
    ("V-I bias filter", ("xvi.xrf",)),
    ("vbnf filter", ("xring.xbias.xrf",)),
    ("ib_ring filter", ("xbias.xrfr",)),
    ("V-I tail cascode bias", ("xvi.xrk",)),
    ("V-I step widths", ("xvi.xrd?",)),
)


def part_class(name):
    """Source class of one output noise part, from the element that ngspice names in it."""
    if not name.startswith("onoise_") or name == "onoise_spectrum":
        raise ValueError(f"{name} is not an output noise part")
    body = name[len("onoise_"):]
    kind, dot, rest = body.partition(".")
    if not dot:
        if body[:1] == "r":
            return CLASSES[2]
        raise ValueError(f"{name}: no class for element {body!r}")
    leaf = rest.split(".")[-1]
    if kind == "n" and "mos" in leaf:
        return CLASSES[0]
    if kind == "n" and leaf.startswith("nr"):
        return CLASSES[1]
    if kind == "r":
        return CLASSES[2]
    raise ValueError(f"{name}: no class for element kind {kind!r} with {leaf!r}")


def device_classes(names):
    """Source class of each device that device_paths names, from its parts."""
    columns = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    result = {}
    for name, device in zip(columns, device_paths(columns)):
        if device is None:
            continue
        kind = part_class(name)
        if result.setdefault(device, kind) != kind:
            raise ValueError(f"{device} has parts of two classes, {result[device]} and {kind}")
    return result


def by_class(devices, classes):
    """Spectra summed by source class, every class present."""
    result = {name: 0.0 for name in CLASSES}
    for device, density in devices.items():
        if device not in classes:
            raise ValueError(f"{device} has no source class")
        result[classes[device]] = result[classes[device]] + np.asarray(density, dtype=float)
    return result


def resistor_of(device, groups=RESISTORS):
    for name, patterns in groups:
        if any(fnmatch.fnmatchcase(device, pattern) for pattern in patterns):
            return name
    return device


def by_resistor(devices, classes, groups=RESISTORS):
    """Spectra of the resistors summed by named group, the rest by path, every group present."""
    result = {name: 0.0 for name, _ in groups}
    for device, density in devices.items():
        if classes.get(device) in CLASSES[1:]:
            name = resistor_of(device, groups)
            result[name] = result.get(name, 0.0) + np.asarray(density, dtype=float)
    return result
