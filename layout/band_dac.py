"""Band DAC"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import draw as drawing

NAME = "band_dac"
PORTS = ("iin", "ibias", "band2", "band1", "band0", "itune", "ifix", "vdd", "vss")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "band_dac.sp")
POWER = ("vdd", "vss")

# The tuning legs and the iin diode share one finger of 4.56 um by 1 um. The
# finger counts hold every leg within 0.6 % of its schematic width and of its
# gain to the diode, inside the 1 % that LVS allows.
UNIT = 4.56
DIODE_FINGERS = 42
LEG_FINGERS = (32, 37, 43, 50, 58, 68, 79, 99)
ARRAY_ROWS = 7

# pitches and clearances in um
PAD = 0.29
HALF = PAD / 2
STUB = 0.52
TRACK = 0.55
GAP = 0.6
BAND = 0.52
RAIL = 2.4
TAP = 1.0
TRUNK = 0.4
PIN_TRUNK = 1.0
TRUNK_GAP = 0.6
STRAP = 1.2

PINS_LEFT = ("iin", "ibias", "band2", "band1", "band0")
PINS_RIGHT = ("itune", "ifix")


def grid(value):
    return round(value * 100) / 100


class Device:
    def __init__(self, name, kind, drain, gate, source, w, l, ng):
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source = drain, gate, source
        self.w, self.l, self.ng = w, l, ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3

    def stripe_nets(self):
        return [self.source if i % 2 == 0 else self.drain for i in range(self.ng + 1)]

    def bands(self):
        nets = []
        for net in self.stripe_nets():
            if net not in POWER and net not in nets:
                nets.append(net)
        return nets

    def terminals(self):
        found = [("band", net) for net in self.bands()]
        if self.gate not in POWER:
            found.append(("gate", self.gate))
        return found


def micron(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def read_schematic():
    devices = {}
    inside = False
    with open(SCHEMATIC) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if line.startswith(".subckt band_dac"):
                inside = True
            elif line.startswith(".ends"):
                inside = False
            elif inside and line[:1].upper() == "X":
                fields = line.split()
                name, drain, gate, source, _, model = fields[:6]
                values = dict(field.split("=") for field in fields[6:])
                kind = "p" if "pmos" in model else "n"
                devices[name] = Device(name, kind, drain, gate, source, micron(values["w"]),
                                       micron(values["l"]), int(values["ng"]))
    if not devices:
        raise RuntimeError(f"no band_dac devices read from {SCHEMATIC}")
    return devices


def dummy(name, w, l):
    return Device(name, "p", "vdd", "vdd", "vdd", w, l, 1)


# Rows of the digital part: slots of one NMOS under one PMOS
def digital_slots(devices, codes, with_bits):
    slots = []
    if with_bits:
        for bit in (2, 1, 0):
            slots.append((devices[f"XN1{bit}"], devices[f"XP1{bit}"]))
    for code in codes:
        for stage in range(3):
            slots.append((devices[f"XN2{code}{stage}"], devices[f"XP2{code}{stage}"]))
        slots.append((devices[f"XNI{code}"], devices[f"XPI{code}"]))
        slots.append((devices[f"XNA{code}"], devices[f"XPA{code}"]))
        slots.append((devices[f"XNB{code}"], devices[f"XPB{code}"]))
        slots.append((None, devices[f"XUA{code}"]))
        slots.append((None, devices[f"XUB{code}"]))
    return slots


# Fixed line: the ibias diode in the middle of its legs, dummies at both ends
def fixed_slots(devices):
    order = ["XP40", "XP41", "XP42", "XP43", "XP2", "XP44", "XP45", "XP46", "XP47"]
    row = [dummy("fixed_left", 4.0, 0.5)] + [devices[name] for name in order] + [dummy("fixed_right", 4.0, 0.5)]
    return [(None, device) for device in row]


# Tuning array: each leg spread over every row, mirrored about a diode slice in the row's middle
def row_shares(count):
    shares = [count // ARRAY_ROWS] * ARRAY_ROWS
    extra = count % ARRAY_ROWS
    middle = ARRAY_ROWS // 2
    rows = [middle] if extra % 2 else []
    for step in range(1, middle + 1):
        rows += [middle - step, middle + step]
    for row in rows[:extra]:
        shares[row] += 1
    return shares


def array_rows():
    shares = [row_shares(count) for count in LEG_FINGERS]
    diode = row_shares(DIODE_FINGERS)
    rows = []
    for row in range(ARRAY_ROWS):
        left, right = [], []
        for leg in range(len(LEG_FINGERS)):
            count = shares[leg][row]
            first = count // 2 + (count % 2 if (row + leg) % 2 == 0 else 0)
            if first:
                left.append(Device(f"XP3{leg}_{row}_left", "p", "itune", f"gin{leg}", "vdd", first * UNIT, 1.0, first))
            if count - first:
                right.insert(0, Device(f"XP3{leg}_{row}_right", "p", "itune", f"gin{leg}", "vdd",
                                       (count - first) * UNIT, 1.0, count - first))
        middle = Device(f"XP1_{row}", "p", "iin", "iin", "vdd", diode[row] * UNIT, 1.0, diode[row])
        devices = [dummy(f"array{row}_left", UNIT, 1.0)] + left + [middle] + right + [dummy(f"array{row}_right", UNIT, 1.0)]
        rows.append([(None, device) for device in devices])
    return rows


def plan_slots(slots, x0):
    """x of each device and of each of its terminal stubs, NMOS stubs before PMOS stubs"""
    placed = []
    x = x0
    for lower, upper in slots:
        devices = [device for device in (lower, upper) if device is not None]
        count = sum(len(device.terminals()) for device in devices)
        width = max([device.width for device in devices] + [count * STUB])
        outward = 1.0 if any(device.gate in POWER for device in devices) else 0.0
        left = grid(x + (outward if x == x0 else 0.0))
        index = 0
        for device in devices:
            stubs = {}
            for terminal in device.terminals():
                stubs[terminal] = left + STUB / 2 + index * STUB
                index += 1
            placed.append((device, left, stubs))
        x = grid(left + width + GAP + outward)
    return placed, x


class Block:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell(NAME)
        self.channels = []

    def box(self, name, x1, y1, x2, y2):
        return drawing.box(self.layout, self.cell, name, x1, y1, x2, y2)

    def pad(self, via, x, y):
        return drawing.vias(self.layout, self.cell, via, x - HALF, y - HALF, x + HALF, y + HALF)

    # Place one device with its bands, gate and stubs; returns stub ends for the channel
    def device(self, device, x, stubs, kind, anchor, tap_edge, outward):
        pcell = "pmos" if device.kind == "p" else "nmos"
        model = "sg13_lv_pmos" if device.kind == "p" else "sg13_lv_nmos"
        instance = drawing.device(self.layout, self.cell, pcell, x, 0.0, model=model, w=f"{device.w:.4f}u",
                                  l=f"{device.l:.3f}u", ng=str(device.ng))
        active = max(drawing.shapes_of(instance, self.layout, "Activ"), key=lambda b: b.area())
        height = active.height()
        up = 1 if kind == "p" else -1
        bottom = anchor if kind == "p" else anchor - height
        instance.dcplx_trans = pya.DCplxTrans(1.0, 0.0, False, x, bottom)
        top = bottom + height
        edge = bottom if kind == "p" else top

        ends = []
        nets = device.bands()
        stripes = [x + 0.15 + index * device.pitch for index in range(device.ng + 1)]
        for stripe, net in zip(stripes, device.stripe_nets()):
            if net in POWER:
                # take the power stripe straight to the tap strip
                if kind == "p":
                    self.box("Metal1", stripe - 0.08, top - 0.1, stripe + 0.08, tap_edge)
                else:
                    self.box("Metal1", stripe - 0.08, tap_edge, stripe + 0.08, bottom + 0.1)
                continue
            y = edge + up * (0.3 + BAND * nets.index(net))
            self.box("Metal1", stripe - 0.08, min(y - HALF, edge), stripe + 0.08, max(y + HALF, edge))
            self.pad("Via1", stripe, y)

        # join each band on Metal2 and take it to its stub
        for band, net in enumerate(nets):
            y = edge + up * (0.3 + BAND * band)
            xs = [s for s, n in zip(stripes, device.stripe_nets()) if n == net] + [stubs[("band", net)]]
            low, high = min(xs), max(max(xs), min(xs) + 0.24)
            self.box("Metal2", low - HALF, y - HALF, high + HALF, y + HALF)
            self.pad("Via2", stubs[("band", net)], y)
            ends.append((net, stubs[("band", net)], y))

        # gate bar on the channel side with one contact
        fingers = [x + 0.34 + index * device.pitch for index in range(device.ng)]
        bar_left = fingers[0]
        bar_right = fingers[-1] + device.l
        middle = (bar_left + bar_right) / 2
        if bar_right - bar_left < 0.4:
            bar_left, bar_right = middle - 0.2, middle + 0.2
        near, far = edge - up * 0.18, edge - up * 0.58
        self.box("GatPoly", bar_left, near, bar_right, far)
        gate_y = edge - up * 0.38
        self.box("Cont", middle - 0.08, gate_y - 0.08, middle + 0.08, gate_y + 0.08)
        self.box("Metal1", middle - 0.2, gate_y - HALF, middle + 0.2, gate_y + HALF)
        if device.gate in POWER:
            # tie a dummy's gate to the tap strip outside its active area
            side = x - 0.45 if outward < 0 else x + device.width + 0.45
            self.box("Metal1", min(side, middle) - 0.15, gate_y - HALF, max(side, middle) + 0.15, gate_y + HALF)
            self.box("Metal1", side - 0.15, min(gate_y, tap_edge), side + 0.15, max(gate_y, tap_edge))
        else:
            self.pad("Via1", middle, gate_y)
            stub = stubs[("gate", device.gate)]
            low, high = min(middle, stub), max(middle, stub, min(middle, stub) + 0.24)
            self.box("Metal2", low - HALF, gate_y - HALF, high + HALF, gate_y + HALF)
            self.pad("Via2", stub, gate_y)
            ends.append((device.gate, stub, gate_y))
        return ends, top if kind == "p" else bottom

    def row(self, placed, kind, anchor, tap_edge):
        ends = []
        if kind == "p":
            members = [(device, x) for device, x, _ in placed if device.kind == "p"]
            tallest = grid(max(device.w / device.ng for device, _ in members) + 0.005)
            self.box("pSD", members[0][1] - 0.18, anchor - 0.3, members[-1][1] + members[-1][0].width + 0.18,
                     anchor + tallest + 0.3)
        for number, (device, x, stubs) in enumerate(placed):
            outward = -1 if number == 0 else 1
            if (device.kind == "p") != (kind == "p"):
                continue
            ends += self.device(device, x, stubs, kind, anchor, tap_edge, outward)[0]
        return ends

    def tap(self, kind, x1, x2, y):
        pcell = "ntap1" if kind == "n" else "ptap1"
        drawing.device(self.layout, self.cell, pcell, x1, y, w=f"{x2 - x1:.3f}u", l=f"{TAP:.3f}u")
        return y + 0.03, y + TAP - 0.03


def tracks_for(terms, trunks):
    """Left-edge packing of each net's span in one channel"""
    spans = {}
    for net, x, _ in terms:
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        if net in trunks:
            xs.append(trunks[net])
        if len(xs) < 2:
            raise RuntimeError(f"net {net} has one connection in a channel")
    order = sorted(spans, key=lambda net: min(spans[net]))
    ends = []
    assigned = {}
    for net in order:
        low, high = min(spans[net]), max(spans[net])
        for index, end in enumerate(ends):
            if end + HALF * 2 + 0.3 < low:
                ends[index] = high
                assigned[net] = index
                break
        else:
            assigned[net] = len(ends)
            ends.append(high)
    return assigned, spans, len(ends)


def draw(layout):
    devices = read_schematic()
    block = Block(layout)

    # group the rows
    pairs = [digital_slots(devices, (0, 1, 2, 3), True), digital_slots(devices, (4, 5, 6, 7), False)]
    singles = [fixed_slots(devices)] + array_rows()
    groups = [("pair", slots) for slots in pairs] + [("single", slots) for slots in singles]
    used = set()
    for _, slots in groups:
        for lower, upper in slots:
            used.update(device.name for device in (lower, upper) if device is not None)
    drawn_apart = {"XP1"} | {f"XP3{leg}" for leg in range(len(LEG_FINGERS))}
    missing = [name for name in devices if name not in used and name not in drawn_apart]
    if missing or not drawn_apart <= set(devices):
        raise RuntimeError(f"devices left unplaced: {missing}")

    # find the nets that cross channels and give each a trunk at a side
    channel_nets = []
    for _, slots in groups:
        nets = set()
        for lower, upper in slots:
            for device in (lower, upper):
                if device is not None:
                    nets.update(net for _, net in device.terminals())
        channel_nets.append(nets)
    crossing = set()
    for net in set().union(*channel_nets):
        if sum(net in nets for nets in channel_nets) > 1:
            crossing.add(net)
    left_nets = [net for net in PINS_LEFT] + sorted(net for net in crossing if net not in PINS_LEFT + PINS_RIGHT
                                                    and not net.startswith("gbias"))
    right_nets = [net for net in PINS_RIGHT] + sorted(net for net in crossing if net.startswith("gbias"))

    trunks, widths = {}, {}
    x = STRAP + 0.6
    for net in left_nets:
        width = PIN_TRUNK if net in PINS_LEFT else TRUNK
        trunks[net], widths[net] = grid(x + width / 2), width
        x += width + TRUNK_GAP
    core_left = grid(x + 0.6)
    placements = [plan_slots(slots, core_left) for _, slots in groups]
    core_right = max(end for _, end in placements)
    x = core_right + 0.6
    for net in reversed(right_nets):
        width = PIN_TRUNK if net in PINS_RIGHT else TRUNK
        trunks[net], widths[net] = grid(x + width / 2), width
        x += width + TRUNK_GAP
    right = grid(x + STRAP + 0.6)

    # bottom rail on its substrate tap
    taps = {"p": [], "n": []}
    y1, y2 = block.tap("p", 0.3, right - 0.3, 0.7)
    taps["p"].append((y1, y2))
    spans_y = {}
    y = y2

    for (kind, slots), (placed, _) in zip(groups, placements):
        height_n = max([device.w / device.ng for device, _, _ in placed if device.kind == "n"] + [0])
        height_p = max(device.w / device.ng for device, _, _ in placed if device.kind == "p")
        if kind == "pair":
            if taps["p"][-1][1] != y:
                y1, y2 = block.tap("p", 0.3, right - 0.3, grid(y + 1.5))
                taps["p"].append((y1, y2))
                y = y2
            tap_low = taps["p"][-1][1]
            anchor_n = grid(tap_low + 0.9 + height_n)
            terms = block.row(placed, "n", anchor_n, tap_low - 0.1)
            first = anchor_n + 0.38 + HALF + 0.26 + HALF
        else:
            terms = []
            first = grid(y + 1.0)
        # channel, as far as the upper row's x plan allows
        upper_terms = []
        for device, xd, stubs in placed:
            if device.kind == "p":
                upper_terms += [(net, stubs[(what, net)], None) for what, net in device.terminals()]
        assigned, spans, count = tracks_for(terms + upper_terms, {net: trunks[net] for net in trunks})
        track_y = {net: first + TRACK * index for net, index in assigned.items()}
        gate_band = first + TRACK * (count - 1) + HALF + 0.26 + HALF
        anchor_p = grid(gate_band + 0.38)
        ntap_bottom = grid(anchor_p + height_p + 0.8)
        terms += block.row(placed, "p", anchor_p, ntap_bottom + 0.1)
        y1, y2 = block.tap("n", 0.3, right - 0.3, ntap_bottom)
        taps["n"].append((y1, y2))
        block.box("NWell", 0.0, anchor_p - 0.6, right, ntap_bottom + TAP + 0.3)
        y = y2

        # stubs and tracks
        for net, xs, ys in terms:
            ty = track_y[net]
            block.box("Metal3", xs - HALF, min(ys, ty) - HALF, xs + HALF, max(ys, ty) + HALF)
            block.pad("Via2", xs, ty)
        for net, index in assigned.items():
            low, high = min(spans[net]), max(spans[net])
            block.box("Metal2", low - HALF, track_y[net] - HALF, high + HALF, track_y[net] + HALF)
            if net in trunks:
                block.pad("Via2", trunks[net], track_y[net])
                spans_y.setdefault(net, []).append(track_y[net])

    # top rail over the last well tap
    top = grid(y + 0.7)
    block.box("Metal3", 0.0, top - RAIL, right, top)
    block.box("Metal3", 0.0, 0.0, right, RAIL)
    for y1, y2 in taps["n"][-1:]:
        drawing.stack(layout, block.cell, "Metal1", "Metal3", 0.6, y1, right - 0.6, y2)
    drawing.stack(layout, block.cell, "Metal1", "Metal3", 0.6, taps["p"][0][0], right - 0.6, taps["p"][0][1])

    # supply straps at the sides for the inner taps
    block.box("Metal3", 0.3, 0.0, 0.3 + STRAP, taps["p"][-1][1])
    for y1, y2 in taps["p"][1:]:
        drawing.stack(layout, block.cell, "Metal1", "Metal3", 0.3, y1, 0.3 + STRAP, y2)
    block.box("Metal3", right - 0.3 - STRAP, taps["n"][0][0], right - 0.3, top)
    for y1, y2 in taps["n"][:-1]:
        drawing.stack(layout, block.cell, "Metal1", "Metal3", right - 0.3 - STRAP, y1, right - 0.3, y2)

    # trunks and pins
    pins = {}
    for net, x in trunks.items():
        ys = spans_y[net]
        low, high = min(ys), max(ys)
        if net in PINS_LEFT + PINS_RIGHT and high - low < 1.0:
            middle = (low + high) / 2
            low, high = middle - 0.5, middle + 0.5
        half = widths[net] / 2
        block.box("Metal3", x - half, low - HALF, x + half, high + HALF)
        if net in PINS_LEFT + PINS_RIGHT:
            middle = (low + high) / 2
            pins[net] = pya.DBox(x - half, middle - 0.5, x + half, middle + 0.5)
    pins["vdd"] = pya.DBox(right / 2 - 1.0, top - RAIL, right / 2 + 1.0, top)
    pins["vss"] = pya.DBox(right / 2 - 1.0, 0.0, right / 2 + 1.0, RAIL)
    return block.cell, {name: pins[name] for name in PORTS}


def save_alone(block, path):
    layout = drawing.new_layout()
    cell, pins = block(layout)
    for name in PORTS:
        box = pins[name]
        drawing.label(layout, cell, "Metal3", name, box.center().x, box.center().y)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}: {cell.name} {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    save_alone(draw, os.path.join(ROOT, "build", "dac", "band_dac.gds"))
