"""Netlist check: the control logic's analog outputs and clock crossings on its synthesised cells."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .bench import ROOT

RTL = ROOT / "rtl" / "hopquad_ctrl.sv"
TOP = "hopquad_ctrl"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" \
    / "sg13g2_stdcell_typ_1p20V_25C.lib"

# outputs that reach the analog blocks, and the two clocks
ANALOG_OUTPUTS = ("band", "fast", "nsel", "cp_en", "preset", "div_rstb", "mon_code", "mon_swap", "mon_clk")
CLOCKS = ("clk_ref", "fb")
RESET = "rst_n"

# inputs from the analog blocks with no clock of their own
ASYNC_INPUTS = ("win_hi", "win_lo", "mon_cmp")

# A word that crosses is stepped from reset at most this many times
WORD_STEPS = 1 << 14

SUMMARY = re.compile(r"^ +[0-9]+ +[0-9.E+]+ +cells|Chip area|problems")


class NetlistError(Exception):
    """A netlist or Liberty file that cannot be read, or a cell the check cannot place."""


# Liberty

@dataclass
class Cell:
    inputs: tuple
    outputs: dict  # output pin -> boolean function, None for a flip-flop's output
    clock: str = None
    data: str = None
    clear: str = None  # pin whose low level clears the flop
    unreadable: str = None


def parse_liberty(text):
    """The direction and function of every pin, and the flip-flop pins, of each cell."""
    cells = {}
    for found in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        name = found.group(1)
        body = _group(text, found.end() - 1)
        inputs, outputs = [], {}
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            pin_body = _group(body, pin.end() - 1)
            direction = re.search(r"direction\s*:\s*\"?(\w+)\"?\s*;", pin_body)
            if not direction:
                raise NetlistError(f"Liberty cell {name} pin {pin.group(1)} has no direction")
            function = re.search(r"\n\s*function\s*:\s*\"([^\"]*)\"\s*;", pin_body)
            if direction.group(1) == "input":
                inputs.append(pin.group(1))
            elif direction.group(1) == "output":
                outputs[pin.group(1)] = function.group(1) if function else None
        cell = Cell(tuple(inputs), outputs)
        flop = re.search(r"\bff\s*\(\s*\"?(\w+)\"?\s*,\s*\"?(\w+)\"?\s*\)\s*\{", body)
        if flop:
            flop_body = _group(body, flop.end() - 1)
            clock = re.search(r"clocked_on\s*:\s*\"(\w+)\"", flop_body)
            data = re.search(r"next_state\s*:\s*\"(\w+)\"", flop_body)
            clear = re.search(r"clear\s*:\s*\"!\s*(\w+)\"", flop_body)
            if not clock or not data:
                cell.unreadable = "a flip-flop whose clock or next state is not one pin"
                cells[name] = cell
                continue
            cell.clock, cell.data = clock.group(1), data.group(1)
            cell.clear = clear.group(1) if clear else None
            for pin, function in outputs.items():
                if function not in (flop.group(1), flop.group(2)):
                    raise NetlistError(f"Liberty flip-flop {name} output {pin} is not its state")
                cell.outputs[pin] = None if function == flop.group(1) else "!"
        cells[name] = cell
    if not cells:
        raise NetlistError("no cells in the Liberty file")
    return cells


def _group(text, brace):
    """The text of the braced group that opens at index brace."""
    depth = 0
    for index in range(brace, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1:index]
    raise NetlistError("unbalanced braces in the Liberty file")


def evaluate(function, values):
    """Value of a Liberty boolean function (!, *, ^, +, parentheses, 0, 1) for pin values."""
    tokens = re.findall(r"\w+|[!*^+()]", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            raise NetlistError(f"function {function} ends early")
        position += 1
        return tokens[position - 1]

    def factor():
        token = take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = expression()
            if take() != ")":
                raise NetlistError(f"unbalanced function {function}")
            return value
        if token in ("0", "1"):
            return int(token)
        if token not in values:
            raise NetlistError(f"function {function} names an unknown pin {token}")
        return values[token]

    def term():
        value = factor()
        while peek() in ("*", "^") or (peek() is not None and peek() not in ("+", ")")):
            operator = take() if peek() in ("*", "^") else "*"
            right = factor()
            value = value & right if operator == "*" else value ^ right
        return value

    def expression():
        value = term()
        while peek() == "+":
            take()
            value = value | term()
        return value

    result = expression()
    if position != len(tokens):
        raise NetlistError(f"garbled function {function}")
    return result


# Netlist

@dataclass
class Instance:
    name: str
    type: str
    pins: dict  # pin -> net bit


@dataclass
class Netlist:
    ports: dict  # port -> (direction, [bits])
    instances: list
    names: dict  # net bit -> a readable name
    driver: dict = field(default_factory=dict)  # net bit -> (instance, pin), or (None, port)
    loads: dict = field(default_factory=dict)  # net bit -> [(instance, pin)], or (None, port)


def read_netlist(data, cells, top=TOP):
    """The top module of a Yosys JSON netlist, with each net's driver and loads."""
    try:
        module = data["modules"][top]
        raw_ports, raw_cells, raw_names = module["ports"], module["cells"], module["netnames"]
    except (KeyError, TypeError) as problem:
        raise NetlistError(f"netlist has no module {top} with ports, cells and net names ({problem})")
    ports = {name: (port["direction"], port["bits"]) for name, port in raw_ports.items()}
    names = {}
    for name, net in raw_names.items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and (bit not in names or not net.get("hide_name")):
                names[bit] = name if len(net["bits"]) == 1 else f"{name}[{index}]"
    instances = []
    for name, raw in raw_cells.items():
        if raw["type"] not in cells:
            raise NetlistError(f"cell {name} is of type {raw['type']}, which the Liberty file lacks")
        if cells[raw["type"]].unreadable:
            raise NetlistError(f"cell {name} is of type {raw['type']}, {cells[raw['type']].unreadable}")
        pins = {}
        for pin, bits in raw["connections"].items():
            if len(bits) != 1:
                raise NetlistError(f"cell {name} pin {pin} has {len(bits)} bits")
            pins[pin] = bits[0]
        instances.append(Instance(name, raw["type"], pins))
    netlist = Netlist(ports, instances, names)

    # drivers and loads
    for name, (direction, bits) in ports.items():
        for bit in bits:
            if direction == "input":
                netlist.driver[bit] = (None, name)
            else:
                netlist.loads.setdefault(bit, []).append((None, name))
    for instance in instances:
        cell = cells[instance.type]
        for pin, bit in instance.pins.items():
            if pin in cell.outputs:
                if bit in netlist.driver:
                    raise NetlistError(f"net {netlist.names.get(bit, bit)} has two drivers")
                netlist.driver[bit] = (instance, pin)
            elif pin in cell.inputs:
                netlist.loads.setdefault(bit, []).append((instance, pin))
            else:
                raise NetlistError(f"cell {instance.name} pin {pin} is not in Liberty cell {instance.type}")
    return netlist


def is_flop(instance, cells):
    return instance is not None and cells[instance.type].clock is not None


def is_follower(instance, cells):
    """A buffer or inverter, which passes a clean edge on."""
    if instance is None or is_flop(instance, cells):
        return False
    cell = cells[instance.type]
    return len(cell.inputs) == 1 and len(cell.outputs) == 1


def source_of(netlist, cells, bit):
    """The flop output, port or constant behind followers, with the count of inversions."""
    inversions = 0
    while True:
        if not isinstance(bit, int):
            return ("constant", bit), inversions
        instance, pin = netlist.driver.get(bit, (None, None))
        if instance is None:
            return ("port", pin) if pin else ("undriven", bit), inversions
        if is_flop(instance, cells):
            return ("flop", instance), inversions
        if not is_follower(instance, cells):
            return ("logic", instance), inversions
        cell = cells[instance.type]
        (output, function), = cell.outputs.items()
        inversions += evaluate(function, {cell.inputs[0]: 0})
        bit = instance.pins[cell.inputs[0]]


def cone(netlist, cells, bit):
    """Flop outputs, ports and constants in the combinational fan-in of a net."""
    sources, seen, stack = set(), set(), [bit]
    while stack:
        bit = stack.pop()
        if bit in seen:
            continue
        seen.add(bit)
        if not isinstance(bit, int):
            sources.add(("constant", bit))
            continue
        instance, pin = netlist.driver.get(bit, (None, None))
        if instance is None:
            sources.add(("port", pin) if pin else ("undriven", bit))
        elif is_flop(instance, cells):
            sources.add(("flop", instance.name))
        else:
            stack += [instance.pins[name] for name in cells[instance.type].inputs]
    return sources


# Checks

def check_outputs(netlist, cells, outputs=ANALOG_OUTPUTS):
    """Problems with outputs to the analog blocks that are not a flop's output behind followers."""
    problems = []
    for port in outputs:
        if port not in netlist.ports or netlist.ports[port][0] != "output":
            problems.append(f"no output port {port}")
            continue
        bits = netlist.ports[port][1]
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}[{index}]"
            (kind, what), _ = source_of(netlist, cells, bit)
            if kind != "flop":
                name = what.type if kind == "logic" else what
                problems.append(f"{label} is driven by {kind} {name}, not by a flip-flop")
            else:
                print(f"netcheck: {label} from flip-flop {netlist.names.get(bit, bit)}", flush=True)
    return problems


@dataclass
class Flop:
    instance: Instance
    name: str
    domain: str
    edge: int  # 0 for the rising edge of the domain's clock, 1 for the falling edge
    data: int
    clear: object
    output: int


def flops_of(netlist, cells):
    """Every flip-flop with its clock domain, edge and pins; a clock that is not a clock port fails."""
    flops, problems = {}, []
    for instance in netlist.instances:
        cell = cells[instance.type]
        if cell.clock is None:
            continue
        (kind, what), inversions = source_of(netlist, cells, instance.pins[cell.clock])
        outputs = [pin for pin, function in cell.outputs.items() if function is None]
        if not outputs:
            raise NetlistError(f"flip-flop type {instance.type} has no true output")
        output = instance.pins.get(outputs[0])
        name = netlist.names.get(output, instance.name)
        if kind != "port" or what not in CLOCKS:
            problems.append(f"flip-flop {name} is clocked by {kind} {what}, not by a clock port")
            continue
        clear = instance.pins.get(cell.clear) if cell.clear else None
        flops[instance.name] = Flop(instance, name, what, inversions % 2, instance.pins[cell.data], clear, output)
    return flops, problems


def source_domain(source, flops):
    kind, what = source
    if kind == "flop":
        return flops[what].domain if what in flops else None
    if kind == "port" and what in ASYNC_INPUTS:
        return what
    return "constant" if kind == "constant" else ("port", what)


def check_crossings(netlist, cells, flops):
    """Problems with synchronisers: each crossing is one direct net into a chain of flops of the
    capturing clock that holds two stages on the same edge before any logic."""
    problems, captures = [], []
    for flop in flops.values():
        sources = cone(netlist, cells, flop.data)
        foreign = [source for source in sources
                   if source_domain(source, flops) not in (flop.domain, "constant")
                   and not (source[0] == "port" and source[1] not in ASYNC_INPUTS)]
        if not foreign:
            continue
        (kind, what), _ = source_of(netlist, cells, flop.data)
        direct = what.name if kind == "flop" else what
        if len(sources) != 1 or kind not in ("flop", "port"):
            names = sorted(flops[name].name if kind == "flop" else name for kind, name in foreign)
            problems.append(f"{flop.name} ({flop.domain}) samples {', '.join(names)} through logic")
            continue
        captures.append((flop, direct))

        # follow the chain while each stage feeds one flop of its own clock alone
        chain = [flop]
        while True:
            loads = netlist.loads.get(chain[-1].output, [])
            followers = [flops.get(instance.name) if instance is not None else None for instance, _ in loads]
            if len(loads) != 1 or followers[0] is None or followers[0].domain != flop.domain \
                    or loads[0][1] != cells[loads[0][0].type].data or followers[0] in chain:
                break
            chain.append(followers[0])
        stages = " -> ".join(f"{stage.name} ({'fall' if stage.edge else 'rise'})" for stage in chain)
        resolved = any(chain[i].edge == chain[i - 1].edge for i in range(1, len(chain)))
        if resolved:
            print(f"netcheck: {direct if kind == 'port' else flops[direct].name} -> {stages}", flush=True)
        else:
            problems.append(f"{flop.name} ({flop.domain}) has no second stage on its edge before logic: {stages}")
    return problems, captures


def check_resets(netlist, cells, flops):
    """Problems with resets: every clear comes from a two-stage synchroniser of the flop's own clock."""
    problems = []
    synchronisers = {}
    for flop in flops.values():
        if flop.clear is None:
            continue
        (kind, what), inversions = source_of(netlist, cells, flop.clear)
        if kind == "port" and what == RESET and inversions == 0:
            continue
        if kind != "flop" or inversions != 0:
            problems.append(f"{flop.name} is cleared by {kind} {getattr(what, 'name', what)}")
            continue
        synchronisers.setdefault(what.name, []).append(flop)

    for name, cleared in synchronisers.items():
        last = flops.get(name)
        if last is None:
            problems.append(f"a clear comes from {name}, which is not a clocked flip-flop")
            continue
        (kind, first), _ = source_of(netlist, cells, last.data)
        stages_ok = kind == "flop" and first.name in flops and _is_first_reset_stage(netlist, cells, flops[first.name], last)
        if not stages_ok or not _cleared_by_reset(netlist, cells, last):
            problems.append(f"reset synchroniser {last.name} ({last.domain}) is not two stages from {RESET}")
        other = sorted({flop.domain for flop in cleared if flop.domain != last.domain})
        if other:
            problems.append(f"reset synchroniser {last.name} ({last.domain}) clears flops of {', '.join(other)}")
        if stages_ok and not other:
            print(f"netcheck: reset of {len(cleared)} {last.domain} flip-flops through {flops[first.name].name} "
                  f"and {last.name}", flush=True)

    # flops cleared straight from the reset port must be first or last synchroniser stages
    stages = set()
    for name in synchronisers:
        if name in flops:
            stages.add(name)
            (kind, first), _ = source_of(netlist, cells, flops[name].data)
            if kind == "flop":
                stages.add(first.name)
    for flop in flops.values():
        if flop.clear is not None and flop.instance.name not in stages and _cleared_by_reset(netlist, cells, flop):
            problems.append(f"{flop.name} ({flop.domain}) is cleared by {RESET} without a synchroniser")
    return problems


def _cleared_by_reset(netlist, cells, flop):
    if flop.clear is None:
        return False
    (kind, what), inversions = source_of(netlist, cells, flop.clear)
    return kind == "port" and what == RESET and inversions == 0


def _is_first_reset_stage(netlist, cells, first, last):
    (kind, what), inversions = source_of(netlist, cells, first.data)
    return (first.domain == last.domain and first.edge == last.edge and kind == "constant"
            and (what == "1") != bool(inversions % 2) and _cleared_by_reset(netlist, cells, first))


def check_words(netlist, cells, flops, captures):
    """Problems with words that cross: from reset, each step of the source domain changes at most
    one bit of a word of two or more bits."""
    problems = []
    sources = [(capture, flops[direct]) for capture, direct in captures if direct in flops]

    # flops behind each source, in its own domain
    def behind(flop):
        found, stack = set(), [flop.data]
        while stack:
            for kind, what in cone(netlist, cells, stack.pop()):
                if kind == "flop" and what in flops and flops[what].domain == flop.domain and what not in found:
                    found.add(what)
                    stack.append(flops[what].data)
        return found

    # group the sources of one capture domain and edge into words that share state
    groups = []
    for capture, source in sources:
        state = behind(source) | {source.instance.name}
        key = (capture.domain, capture.edge, source.domain)
        merged = [group for group in groups if group[0] == key and group[2] & state]
        for group in merged:
            groups.remove(group)
            state |= group[2]
        bits = [source] + [bit for group in merged for bit in group[1]]
        groups.append((key, bits, state))

    for key, bits, state in groups:
        if len(bits) < 2:
            continue
        label = f"{len(bits)}-bit word {bits[0].name} ... ({key[2]} to {key[0]})"
        try:
            changes = step_word(netlist, cells, flops, state, [bit.instance.name for bit in bits])
        except NetlistError as problem:
            problems.append(f"{label}: {problem}")
            continue
        if changes > 1:
            problems.append(f"{label} changes {changes} bits in one step")
        else:
            print(f"netcheck: {label} changes at most one bit a step", flush=True)
    return problems


def step_word(netlist, cells, flops, state, word):
    """Largest count of word bits that change in one step, stepping the state flops from reset."""
    order = sorted(state)
    values = {name: 0 for name in order}
    seen = set()
    worst = 0
    for _ in range(WORD_STEPS):
        key = tuple(values[name] for name in order)
        if key in seen:
            return worst
        seen.add(key)
        nets = {flops[name].output: values[name] for name in order}
        for name in order:
            for pin, function in cells[flops[name].instance.type].outputs.items():
                if function == "!":
                    nets[flops[name].instance.pins[pin]] = 1 - values[name]
        following = {name: _net_value(netlist, cells, flops[name].data, nets) for name in order}
        worst = max(worst, sum(following[name] != values[name] for name in word))
        values = following
    raise NetlistError(f"did not repeat within {WORD_STEPS} steps")


def _net_value(netlist, cells, bit, nets):
    if not isinstance(bit, int):
        if bit in ("0", "1"):
            return int(bit)
        raise NetlistError(f"net of unknown value {bit}")
    if bit in nets:
        return nets[bit]
    instance, pin = netlist.driver.get(bit, (None, None))
    if instance is None or is_flop(instance, cells):
        name = pin if instance is None else netlist.names.get(bit, bit)
        raise NetlistError(f"its next value depends on {name}, outside its own state")
    cell = cells[instance.type]
    inputs = {name: _net_value(netlist, cells, instance.pins[name], nets) for name in cell.inputs}
    nets[bit] = evaluate(cell.outputs[pin], inputs)
    return nets[bit]


def check_netlist(data, cells):
    """Every problem of the netlist, printing each port and crossing that passes."""
    netlist = read_netlist(data, cells)
    problems = check_outputs(netlist, cells)
    flops, clock_problems = flops_of(netlist, cells)
    problems += clock_problems
    crossing_problems, captures = check_crossings(netlist, cells, flops)
    problems += crossing_problems
    problems += check_resets(netlist, cells, flops)
    problems += check_words(netlist, cells, flops, captures)
    return problems


# Synthesis

def synthesise(rtl, outdir, liberty=LIBERTY):
    """Map the RTL onto the kit's cells with Yosys; returns the JSON netlist's path."""
    if shutil.which("yosys") is None:
        raise NetlistError("yosys is not on PATH")
    for path in (rtl, liberty):
        if not Path(path).is_file():
            raise NetlistError(f"missing {path}")
    outdir.mkdir(parents=True, exist_ok=True)
    netlist = outdir / "netlist.json"
    script = (f"read_liberty -lib {liberty}; read_slang {rtl}; synth -top {TOP} -flatten; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; check -assert; "
              f"stat -liberty {liberty}; write_json {netlist}")
    done = subprocess.run(["yosys", "-q", "-l", str(outdir / "synth.log"), "-p", script],
                          capture_output=True, text=True)
    if done.returncode != 0 or not netlist.is_file():
        raise NetlistError(f"yosys failed, see {outdir / 'synth.log'}")
    return netlist


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--rtl", type=Path, default=RTL)
    options.add_argument("--liberty", type=Path, default=LIBERTY)
    options.add_argument("--out", type=Path, default=ROOT / "build" / "logic")
    options.add_argument("--synth-only", action="store_true", help="map the RTL and print its size only")
    args = options.parse_args(argv)

    try:
        print(f"netcheck: mapping {args.rtl} onto {args.liberty.name}", flush=True)
        path = synthesise(args.rtl, args.out, args.liberty)
        summary = [line.rstrip() for line in (args.out / "synth.log").read_text().splitlines()
                   if SUMMARY.search(line)]
        for line in summary[-3:]:
            print(line, flush=True)
        if args.synth_only:
            return 0
        cells = parse_liberty(args.liberty.read_text())
        problems = check_netlist(json.loads(path.read_text()), cells)
    except (NetlistError, OSError, ValueError) as problem:
        print(f"netcheck: {problem}", flush=True)
        print("netcheck: fail")
        return 1
    for problem in problems:
        print(f"netcheck: {problem}", flush=True)
    print(f"netcheck: {'fail' if problems else 'pass'}, {len(problems)} problems", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
