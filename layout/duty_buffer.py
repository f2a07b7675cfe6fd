"""Duty buffer layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as drawing  # noqa: E402

PORTS = ("inp", "inn", "vbn", "own", "mate", "out", "trim", "trimb", "vdd", "vss")

# finger geometry of the kit's MOS PCells
DIFFUSION = 0.3
GATE_GAP = 0.04
STRIP_HALF = 0.08
PAD_HALF = 0.145

# vertical plan of one row, from the bottom of its Activ
TAP_HEIGHT = 1.0
TAP_TOP = -0.7
BUS = (-0.5, -0.18)
RAIL_REACH = -0.8
TRACK_FIRST = 0.24
TRACK_PITCH = 0.46
HEAD = (0.15, 0.45)
HEAD_CONTACT = (0.22, 0.38)
GATE_TRACK_RISE = 0.75
ROW_GAP = 0.4

# outline and the columns of taps at both ends
WIDTH = 30.0
COLUMN = (0.3, 1.3)
RAIL = 2.0
PIN = 1.0
DUMMY_GAP = 0.3
PIECE_GAP = 0.7


def pitch(length):
    return length + DIFFUSION + 2 * GATE_GAP


def piece_width(piece):
    return piece["ng"] * pitch(piece["l"]) + DIFFUSION


def strip_x(piece, index):
    return piece["x"] + index * pitch(piece["l"]) + DIFFUSION / 2


def finger_x(piece, index):
    left = piece["x"] + DIFFUSION + GATE_GAP + index * pitch(piece["l"])
    return left, left + piece["l"]


def common_centroid(first, second, units):
    """Drain order A B B A repeated, one entry per drain strip."""
    order = []
    for unit in range(units):
        order.append(first if unit % 4 in (0, 3) else second)
    return order


def mos(kind, length, finger, drains, gates, source):
    """A piece whose drains and gates are given per drain strip, two fingers each."""
    strips = []
    for drain in drains:
        strips += [source, drain]
    strips.append(source)
    fingers = []
    for gate in gates:
        fingers += [gate, gate]
    return {"kind": kind, "l": length, "wf": finger, "ng": 2 * len(drains), "strips": strips, "gates": fingers}


def dummy(kind, length, finger, bulk, side):
    return {"kind": kind, "l": length, "wf": finger, "ng": 1, "strips": [bulk, bulk], "gates": [bulk], "outer": side}


def matched(piece, bulk):
    """A matched group with one shorted dummy finger at each end."""
    return [dummy(piece["kind"], piece["l"], piece["wf"], bulk, "left"), piece,
            dummy(piece["kind"], piece["l"], piece["wf"], bulk, "right")]


def rows():
    # tails, N3 then N11 in one diffusion
    tails = mos("nmos", 0.5, 4.0, ["tail"] * 8 + ["ttail"] * 4, ["vbn"] * 12, "vss")

    # trim pair, N10 on left and N9 on right
    trim_drains = common_centroid("left", "right", 8)
    trim_gates = ["trimb" if drain == "left" else "trim" for drain in trim_drains]
    trim = mos("nmos", 1.0, 4.0, trim_drains, trim_gates, "ttail")

    # input pair, N1 on left and N2 on right
    pair_drains = common_centroid("left", "right", 4)
    pair_gates = ["inp" if drain == "left" else "inn" for drain in pair_drains]
    pair = mos("nmos", 0.13, 1.0, pair_drains, pair_gates, "tail")

    # NMOS mirror, N4 diode and N5 copy
    mirror = mos("nmos", 0.78, 1.0, common_centroid("mirror", "mid", 8), ["mirror"] * 8, "vss")

    # PMOS mirrors, P1 P2 P3 P4 in a common centroid
    quad = ["left", "right", "mid", "mirror"]
    pmos_drains = quad + quad[::-1] + quad + quad[::-1]
    pmos_gate = {"left": "left", "right": "right", "mid": "left", "mirror": "right"}
    pmirror = mos("pmos", 0.26, 2.0, pmos_drains, [pmos_gate[drain] for drain in pmos_drains], "vdd")

    return [
        {"name": "tails", "bulk": "vss", "bus": None, "activ": ["tail", "ttail"], "gate": ["vbn"],
         "pieces": [tails], "align": "center"},
        {"name": "trim", "bulk": "vss", "bus": "ttail", "activ": ["left", "right"], "gate": ["trimb", "trim"],
         "pieces": matched(trim, "vss"), "align": "center"},
        {"name": "pair", "bulk": "vss", "bus": "tail", "activ": ["left", "right"], "gate": ["inp", "inn"],
         "pieces": matched(pair, "vss"), "align": "center"},
        {"name": "nmirror", "bulk": "vss", "bus": None, "activ": ["mirror", "mid"], "gate": ["mirror"],
         "pieces": matched(mirror, "vss"), "align": "center"},
        {"name": "ninv", "bulk": "vss", "bus": None, "activ": ["own", "out"], "gate": ["mid", "mate", "own"],
         "pieces": [mos("nmos", 0.13, 1.0, ["own"] * 2, ["mid"] * 2, "vss"),
                    mos("nmos", 0.13, 0.74, ["own"] * 2, ["mate"] * 2, "vss"),
                    mos("nmos", 0.13, 1.35, ["out"] * 2, ["own"] * 2, "vss")], "align": "right"},
        {"name": "pinv", "bulk": "vdd", "bus": None, "activ": ["own", "out"], "gate": ["mid", "mate", "own"],
         "pieces": [mos("pmos", 0.13, 1.5, ["own"] * 2, ["mid"] * 2, "vdd"),
                    mos("pmos", 0.13, 1.12, ["own"] * 2, ["mate"] * 2, "vdd"),
                    mos("pmos", 0.13, 1.5, ["out"] * 2, ["own"] * 2, "vdd")], "align": "right"},
        {"name": "pmirror", "bulk": "vdd", "bus": None, "activ": ["left", "right", "mid", "mirror"],
         "gate": ["left", "right"], "pieces": matched(pmirror, "vdd"), "align": "center"},
    ]


# Metal3 columns of the nets that join rows
CENTRE = WIDTH / 2
VERTICALS = {"tail": CENTRE, "ttail": CENTRE + 4.6, "left": CENTRE - 3.0, "right": CENTRE + 3.0,
             "mid": CENTRE - 1.6, "mirror": CENTRE + 1.6,
             "mate": WIDTH - 4.6, "own": WIDTH - 3.3, "out": WIDTH - 2.0}
RIGHT_LIMIT = WIDTH - 5.3

# pins reached from a gate track at the left edge, staggered so that neighbours keep their space
LEFT_PINS = {"vbn": 1.8, "trimb": 1.8, "trim": 3.2, "inp": 1.8, "inn": 3.2}


def via_pad(layout, cell, via, x, y):
    """One via between a vertical wire below and a horizontal track above, or the reverse for Via2."""
    half = drawing.VIA_SIZE[via] / 2
    drawing.box(layout, cell, via, x - half, y - half, x + half, y + half)

    # keep the pads as narrow as the track so that pads on neighbouring tracks keep their space
    along = (PAD_HALF, 0.1)
    across = (0.105, PAD_HALF)
    below, above = (across, along) if via == "Via1" else (along, across)
    lower = drawing.METALS[drawing.VIAS.index(via)]
    upper = drawing.METALS[drawing.VIAS.index(via) + 1]
    drawing.box(layout, cell, lower, x - below[0], y - below[1], x + below[0], y + below[1])
    drawing.box(layout, cell, upper, x - above[0], y - above[1], x + above[0], y + above[1])


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def via_column(layout, cell, x1, x2, y1, y2):
    """Via1 and Via2 in one column on the 5 nm grid, with Metal1 to Metal3 over the box."""
    size = drawing.VIA_SIZE["Via1"]
    step = size + drawing.VIA_SPACE["Via1"]
    x = snap((x1 + x2 - size) / 2)
    y = snap(y1 + 0.1)
    while y + size <= y2 - 0.1:
        for via in ("Via1", "Via2"):
            drawing.box(layout, cell, via, x, y, x + size, y + size)
        y = snap(y + step)
    for metal in ("Metal1", "Metal2", "Metal3"):
        drawing.box(layout, cell, metal, x1, y1, x2, y2)


def place_row(layout, cell, row, y0):
    """Devices, strips, heads and tracks of one row whose Activ starts at y0."""
    def box(name, x1, y1, x2, y2):
        return drawing.box(layout, cell, name, x1, y0 + y1, x2, y0 + y2)

    pieces = row["pieces"]

    # place pieces left to right
    total = sum(piece_width(piece) for piece in pieces)
    gaps = [DUMMY_GAP if "outer" in pieces[i] or "outer" in pieces[i + 1] else PIECE_GAP
            for i in range(len(pieces) - 1)]
    total += sum(gaps)
    x = RIGHT_LIMIT - total if row["align"] == "right" else CENTRE - total / 2
    for index, piece in enumerate(pieces):
        piece["x"] = round(x, 3)
        width = round(piece["wf"] * piece["ng"], 4)
        drawing.device(layout, cell, piece["kind"], piece["x"], y0, w=f"{width:g}u", l=f"{piece['l']:g}u",
                       ng=str(piece["ng"]))
        x += piece_width(piece) + (gaps[index] if index < len(gaps) else 0)

    activ = {net: TRACK_FIRST + TRACK_PITCH * k for k, net in enumerate(row["activ"])}
    top_finger = max(piece["wf"] for piece in pieces)
    gate = {net: top_finger + GATE_TRACK_RISE + TRACK_PITCH * k for k, net in enumerate(row["gate"])}
    reach = {net: [] for net in list(activ) + list(gate)}
    bus = []

    for piece in pieces:
        finger = piece["wf"]

        # tie sources to the tap or bus and drains to their tracks
        for index, net in enumerate(piece["strips"]):
            sx = strip_x(piece, index)
            if net == row["bulk"]:
                box("Metal1", sx - STRIP_HALF, RAIL_REACH, sx + STRIP_HALF, 0)
            elif net == row["bus"]:
                box("Metal1", sx - STRIP_HALF, BUS[0], sx + STRIP_HALF, 0)
                bus.append(sx)
            elif net in activ:
                via_pad(layout, cell, "Via1", sx, y0 + activ[net])
                reach[net].append(sx)
            else:
                raise ValueError(f"row {row['name']}: strip net {net} has no track")

        # join each finger pair in one head with one contact
        index = 0
        while index < piece["ng"]:
            span = 2 if index + 1 < piece["ng"] and piece["gates"][index + 1] == piece["gates"][index] else 1
            left = finger_x(piece, index)[0]
            right = finger_x(piece, index + span - 1)[1]
            centre = (left + right) / 2
            half = max((right - left) / 2, 0.15)
            box("GatPoly", centre - half, finger + HEAD[0], centre + half, finger + HEAD[1])
            box("Cont", centre - 0.08, finger + HEAD_CONTACT[0], centre + 0.08, finger + HEAD_CONTACT[1])
            box("Metal1", centre - 0.13, finger + HEAD_CONTACT[0], centre + 0.13, finger + HEAD_CONTACT[1])
            net = piece["gates"][index]
            if net == row["bulk"]:
                # tie a dummy's gate to its outer strip, away from the matched fingers
                sx = strip_x(piece, 0 if piece["outer"] == "left" else piece["ng"])
                box("Metal1", sx - STRIP_HALF, finger - 0.1, sx + STRIP_HALF, finger + HEAD_CONTACT[1])
                box("Metal1", min(sx - STRIP_HALF, centre), finger + HEAD_CONTACT[0],
                    max(sx + STRIP_HALF, centre), finger + HEAD_CONTACT[1])
            elif net in gate:
                box("Metal1", centre - STRIP_HALF, finger + HEAD_CONTACT[0], centre + STRIP_HALF, gate[net])
                via_pad(layout, cell, "Via1", centre, y0 + gate[net])
                reach[net].append(centre)
            else:
                raise ValueError(f"row {row['name']}: gate net {net} has no track")
            index += span

    top = max(gate.values()) + PAD_HALF if gate else top_finger + HEAD[1]
    return {"y": y0, "activ": activ, "gate": gate, "reach": reach, "bus": bus, "top": y0 + top,
            "x": (pieces[0]["x"], pieces[-1]["x"] + piece_width(pieces[-1]))}


def draw(layout):
    cell = layout.create_cell("duty_buffer")
    plan = rows()
    placed = []
    strips = []

    # stack rows from the vss rail up, with a tap strip under each
    y = 0.5
    for number, row in enumerate(plan):
        kind = "ptap1" if row["bulk"] == "vss" else "ntap1"
        strips.append((y, kind))
        placed.append(place_row(layout, cell, row, y + TAP_HEIGHT - TAP_TOP))
        y = placed[-1]["top"] + ROW_GAP
        if row["bulk"] == "vss" and plan[number + 1]["bulk"] == "vdd":
            # close the NMOS side with a substrate strip, then keep the nBuLay of the well taps clear
            strips.append((y, "ptap1"))
            y += TAP_HEIGHT + 1.0
            well_bottom = y - 0.3
    y = placed[-1]["top"] + 1.0
    strips.append((y, "ntap1"))
    height = round(y + TAP_HEIGHT + 0.3, 3)

    # draw tap strips across the width and columns at both ends
    for index, (bottom, kind) in enumerate(strips):
        drawing.device(layout, cell, kind, COLUMN[0], bottom, w=f"{WIDTH - 2 * COLUMN[0]:.2f}u", l=f"{TAP_HEIGHT:g}u")
        if index + 1 < len(strips) and strips[index + 1][1] == kind:
            above = strips[index + 1][0]
            length = round(above - bottom - TAP_HEIGHT - 0.6, 2)
            for left in (COLUMN[0], WIDTH - COLUMN[1]):
                drawing.device(layout, cell, kind, left, bottom + TAP_HEIGHT + 0.3, w="1u", l=f"{length:.2f}u")
                drawing.box(layout, cell, "Metal1", left + 0.16, bottom + TAP_HEIGHT - 0.2, left + 0.84, above + 0.2)
                if kind == "ptap1":
                    # join the implants, which may not stand closer than 0.31 apart
                    drawing.box(layout, cell, "pSD", left - 0.03, bottom + TAP_HEIGHT, left + 1.03, above)

    # cover the PMOS rows with one well
    drawing.box(layout, cell, "NWell", 0.05, well_bottom, WIDTH - 0.05, height - 0.05)

    # tie the supply rails to the first and last strip
    vss = drawing.box(layout, cell, "Metal3", 0, 0, WIDTH, RAIL)
    vdd = drawing.box(layout, cell, "Metal3", 0, height - RAIL, WIDTH, height)
    for bottom, kind in (strips[0], strips[-1]):
        drawing.stack(layout, cell, "Metal1", "Metal3", COLUMN[0] + 0.2, bottom + 0.08,
                      WIDTH - COLUMN[0] - 0.2, bottom + TAP_HEIGHT - 0.08)

    # strap both tap columns up to Metal3, the NMOS part to vss and the PMOS part to vdd
    last_ptap = [y for y, kind in strips if kind == "ptap1"][-1]
    parts = ((0, strips[0][0] + TAP_HEIGHT, last_ptap + TAP_HEIGHT - 0.08),
             (height, well_bottom + 0.38, strips[-1][0]))
    for rail_end, bottom, top in parts:
        for left in (COLUMN[0], WIDTH - COLUMN[1]):
            via_column(layout, cell, left + 0.16, left + 0.84, bottom, top)
            drawing.box(layout, cell, "Metal3", left + 0.16, min(rail_end, bottom), left + 0.84, max(rail_end, top))

            # close the notch against the strip's own stack on Metal2
            end = bottom if rail_end < bottom else top
            drawing.box(layout, cell, "Metal2", left + 0.16, end - 0.2, left + 0.84, end + 0.2)

    # draw tracks, Metal3 columns and left-edge pins
    spans = {}
    pins = {"vss": vss, "vdd": vdd}
    for row, where in zip(plan, placed):
        for tracks in (where["activ"], where["gate"]):
            for net, offset in tracks.items():
                ty = where["y"] + offset
                xs = list(where["reach"][net])
                if net in VERTICALS:
                    xs.append(VERTICALS[net])
                    via_pad(layout, cell, "Via2", VERTICALS[net], ty)
                    spans.setdefault(net, []).append(ty)
                if net in LEFT_PINS:
                    left = LEFT_PINS[net]
                    # run both tracks of a pair to the edge, so their wire loads match
                    xs.append(min(LEFT_PINS.values()))
                    for x in (left + 0.25, left + 0.66):
                        via_pad(layout, cell, "Via2", x, ty)
                    pins[net] = drawing.box(layout, cell, "Metal3", left, ty - PIN / 2, left + PIN, ty + PIN / 2)
                drawing.box(layout, cell, "Metal2", min(xs) - PAD_HALF, ty - 0.1, max(xs) + PAD_HALF, ty + 0.1)
        if row["bus"]:
            net = row["bus"]
            xv = VERTICALS[net]
            y1, y2 = where["y"] + BUS[0], where["y"] + BUS[1]
            if not min(where["bus"]) <= xv <= max(where["bus"]):
                raise ValueError(f"the {net} column misses the {row['name']} bus")
            drawing.box(layout, cell, "Metal1", min(where["bus"]) - STRIP_HALF, y1, max(where["bus"]) + STRIP_HALF, y2)
            drawing.stack(layout, cell, "Metal1", "Metal3", xv - 0.25, y1, xv + 0.25, y2)
            spans.setdefault(net, []).append((y1 + y2) / 2)
    for net, ys in spans.items():
        xv = VERTICALS[net]
        drawing.box(layout, cell, "Metal3", xv - 0.15, min(ys) - PAD_HALF, xv + 0.15, max(ys) + PAD_HALF)

    # put the right-edge pins on their columns, between the two inverter rows
    middle = (placed[4]["top"] + placed[5]["y"]) / 2
    for net, offset in (("mate", -0.6), ("own", 0.6), ("out", -0.6)):
        xv = VERTICALS[net]
        pins[net] = drawing.box(layout, cell, "Metal3", xv - PIN / 2, middle + offset - PIN / 2,
                                xv + PIN / 2, middle + offset + PIN / 2)

    missing = [port for port in PORTS if port not in pins]
    if missing:
        raise ValueError(f"ports without a pin: {', '.join(missing)}")
    return cell, {port: pins[port] for port in PORTS}


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    target = os.path.join(root, "build", "duty", "duty_buffer.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    block_layout = drawing.new_layout()
    block, ports = draw(block_layout)

    # label the ports in the schematic's order
    for port, pin in ports.items():
        centre = pin.center()
        drawing.label(block_layout, block, "Metal3", port, centre.x, centre.y)
        print(f"  pin {port:6s} {pin.left:6.2f} {pin.bottom:6.2f} {pin.right:6.2f} {pin.top:6.2f}")
    block_layout.write(target)
    size = block.dbbox()
    print(f"duty_buffer: {size.width():.2f} x {size.height():.2f} um, written to {target}")
