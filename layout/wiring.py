"""Extracted ring wiring"""

import argparse
import re
import sys
from pathlib import Path

SOURCE = "build/extracted/ring.spice"
RING = ("a", "ab", "b", "bb", "c", "cb")
NETS = RING + ("ck", "ckb", "ckpre", "ckbpre", "vbn", "vbnf", "vbp")
PAIRS = {"a": "ab", "b": "bb", "c": "cb", "ck": "ckb", "ckpre": "ckbpre"}
PAIRS.update({second: first for first, second in list(PAIRS.items())})
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


class WiringError(Exception):
    pass


def value(text):
    """A SPICE number in farads, with or without a scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"not a number: {text}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def capacitors(text):
    """Every capacitor line of a netlist as (first node, second node, farads)."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for number, line in enumerate(joined.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise WiringError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()}")
        found.append((words[1].lower(), words[2].lower(), value(words[3])))
    if not found:
        raise WiringError("the netlist holds no capacitor")
    return found


def wiring(found, nets=NETS):
    """Each net's total capacitance, to its pair and to vdd and vss, in fF."""
    table = {}
    for net in nets:
        row = {"total": 0.0, "pair": 0.0, "vdd": 0.0, "vss": 0.0}
        touched = False
        for first, second, farads in found:
            if net not in (first, second) or first == second:
                continue
            touched = True
            other = second if first == net else first
            row["total"] += farads * 1e15
            if other == PAIRS.get(net):
                row["pair"] += farads * 1e15
            if other in ("vdd", "vss"):
                row[other] += farads * 1e15
        if not touched:
            raise WiringError(f"net {net} has no extracted capacitance")
        table[net] = row
    return table


def spread(table, nets=RING):
    """How far the largest total lies above the smallest, in percent of the smallest."""
    totals = [table[net]["total"] for net in nets]
    return 100.0 * (max(totals) - min(totals)) / min(totals)


def report(table):
    lines = [f"{'node':8s} {'total':>8s} {'pair':>8s} {'vdd':>8s} {'vss':>8s}  (fF)"]
    for net, row in table.items():
        pair = f"{row['pair']:8.2f}" if net in PAIRS else f"{'-':>8s}"
        lines.append(f"{net:8s} {row['total']:8.2f} {pair} {row['vdd']:8.2f} {row['vss']:8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of the ring's nodes in an extracted netlist")
    parser.add_argument("netlist", nargs="?", default=SOURCE)
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    try:
        if not path.is_file():
            raise WiringError(f"{path} is missing; run make layout and signoff extract first")
        print(f"wiring: reading {path}")
        table = wiring(capacitors(path.read_text()))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(report(table))
    print(f"ring nodes {' '.join(RING)}: largest total {spread(table):.1f} % above the smallest")
    return 0


if __name__ == "__main__":
    sys.exit(main())
