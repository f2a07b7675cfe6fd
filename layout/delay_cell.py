"""Delay cell"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import draw as drawing

NAME = "delay_cell"
PORTS = ("inp", "inn", "outp", "outn", "vbp", "vbn", "vbnf", "vdd", "vss")

# Metal2 bus height, the gap between buses, and the Via1 landing pad
BUS = 0.38
GAP = 0.3
PAD = 0.29
RAIL = 2.0
STRAP = 1.0
PIN = 1.0
DRAIN_CLEAR = 1.5

# outputs sit this far either side of the cell's axis
OFFSET = 2.0
INN_X = 2.0
TAP_X = 0.4


def mos(layout, cell, kind, x, y, w, l, ng, gate_side):
    """One transistor with its Activ's lower-left corner at (x, y) and its gates joined by a contacted poly bar."""
    instance = drawing.device(layout, cell, kind, x, y, w=w, l=l, ng=ng)
    active = max(drawing.shapes_of(instance, layout, "Activ"), key=lambda item: item.area())
    strips = [item for item in drawing.unique(drawing.shapes_of(instance, layout, "Metal1")) if item.height() > active.height() - 0.01]
    fingers = drawing.unique(drawing.shapes_of(instance, layout, "GatPoly"))
    sign = 1 if gate_side == "top" else -1
    edge = active.top if sign > 0 else active.bottom

    # join the fingers outside the Activ
    drawing.box(layout, cell, "GatPoly", fingers[0].left - 0.1, edge + sign * 0.10, fingers[-1].right + 0.1, edge + sign * 0.50)
    for finger in fingers:
        middle = finger.center().x
        drawing.box(layout, cell, "Cont", middle - 0.08, edge + sign * 0.22, middle + 0.08, edge + sign * 0.38)
    bar = drawing.box(layout, cell, "Metal1", fingers[0].center().x - 0.13, edge + sign * 0.20,
                   fingers[-1].center().x + 0.13, edge + sign * 0.40)
    return {"active": active, "strips": strips, "bar": bar, "sign": sign}


def pad(layout, cell, x, y):
    """A Via1 with its Metal1 and Metal2 landing at (x, y)."""
    drawing.vias(layout, cell, "Via1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def riser(layout, cell, device, x, y):
    """The gate bar's Metal1 carried to a bus at height y."""
    bar = device["bar"]
    low, high = sorted((bar.center().y, y))
    drawing.box(layout, cell, "Metal1", x - 0.1, low, x + 0.1, high)
    pad(layout, cell, x, y)


def drains(layout, cell, device, buses, nets):
    """Each source or drain strip down or up to its net's bus; a bus given as a rail edge is met in Metal1."""
    active = device["active"]
    inward = -device["sign"]
    edge = active.bottom if inward < 0 else active.top
    for index, strip in enumerate(device["strips"]):
        net = nets[index % 2]
        kind, y = buses[net]
        middle = strip.center().x
        if kind == "rail":
            drawing.box(layout, cell, "Metal1", strip.left, edge, strip.right, y)
        else:
            drawing.box(layout, cell, "Metal1", strip.left, edge, strip.right, y - inward * PAD / 2)
            pad(layout, cell, middle, y)


def bus(layout, cell, x1, x2, y):
    return drawing.box(layout, cell, "Metal2", x1, y - BUS / 2, x2, y + BUS / 2)


def via2(layout, cell, strap, bar):
    """Via2 array where a Metal3 strap crosses a Metal2 bus."""
    drawing.vias(layout, cell, "Via2", strap.left, bar.bottom, strap.right, bar.top)


def draw_cell(layout, name=NAME):
    cell = layout.create_cell(name)
    pitch = BUS + GAP
    load = {"w": "44.8u", "l": "0.55u", "ng": "8", "width": 7.74}
    tail = {"w": "32u", "l": "0.5u", "ng": "8", "width": 7.34}
    pair_width, dummy_width = 1.58, 0.94
    load_gap, tail_gap, pair_gap = 1.0, 1.0, 0.6
    width = round(4 * load["width"] + 3 * load_gap + 6.0)
    axis = width / 2

    # heights, bottom up
    vss_top = RAIL
    tail_bus = vss_top + GAP + BUS / 2
    tail_y = tail_bus + BUS / 2 + GAP
    tail_top = tail_y + 4.0
    vbn_y = tail_top + 0.40 + GAP + BUS / 2
    vbnf_y = vbn_y + 1.4
    # The tail bus sits between the output buses so that both couple to it alike, and the
    # outp bus keeps 1 um more from vbnf.
    pair_outp = vbnf_y + pitch + 1.0
    pair_tail = pair_outp + pitch
    pair_outn = pair_tail + pitch
    pair_y = pair_outn + BUS / 2 + GAP
    pair_top = pair_y + 2.0
    inp_y = pair_top + 0.40 + GAP + BUS / 2
    inn_y = inp_y + 1.4
    vbp_y = inn_y + 1.4
    gate_out_y = vbp_y + pitch
    load_y = gate_out_y + BUS / 2 + GAP + 0.40
    load_top = load_y + 5.6
    load_drain = load_top + GAP + BUS / 2
    # Keep the drain buses 1.5 um below the vdd rail, since at the 0.3 um gap their
    # side coupling to the rail's Metal2 was the largest share of each output's wiring.
    vdd_bottom = load_drain + BUS / 2 + DRAIN_CLEAR
    height = vdd_bottom + RAIL

    # supply rails with their taps
    vss = drawing.box(layout, cell, "Metal3", 0, 0, width, RAIL)
    drawing.stack(layout, cell, "Metal1", "Metal3", 0, 0, width, RAIL)
    drawing.device(layout, cell, "ptap1", 2.0, RAIL / 2 - 0.5, w=f"{width - 4.0:.2f}u", l="1u")
    vdd = drawing.box(layout, cell, "Metal3", 0, vdd_bottom, width, height)
    drawing.stack(layout, cell, "Metal1", "Metal3", 0, vdd_bottom, width, height)
    drawing.device(layout, cell, "ntap1", TAP_X, vdd_bottom + RAIL / 2 - 0.5, w=f"{width - 2 * TAP_X:.2f}u", l="1u")
    well_bottom = gate_out_y - BUS / 2
    drawing.box(layout, cell, "NWell", 0, well_bottom, width, height)

    # tap columns at both sides of each group
    for x in (TAP_X, width - TAP_X - 1.0):
        drawing.device(layout, cell, "ptap1", x, RAIL / 2 - 0.5, w="1u", l=f"{well_bottom - 0.5 - RAIL / 2:.2f}u")
        drawing.box(layout, cell, "Metal1", x, 0, x + 1.0, well_bottom - 0.5)
        # Stop the column 2.1 um below the rail's tap, since each ntap1 draws its own nBuLay
        # and a shorter gap between the two is an NBL.b notch.
        drawing.device(layout, cell, "ntap1", x, well_bottom + 0.5, w="1u", l=f"{vdd_bottom - 1.6 - well_bottom - 0.5:.2f}u")
        drawing.box(layout, cell, "Metal1", x, well_bottom + 0.5, x + 1.0, height)

    # tails N3 and N4 side by side
    left = axis - tail_gap / 2 - tail["width"]
    right = axis + tail_gap / 2
    rails = {"vss": ("rail", vss_top), "tail": ("bus", tail_bus)}
    n3 = mos(layout, cell, "nmos", left, tail_y, tail["w"], tail["l"], tail["ng"], "top")
    n4 = mos(layout, cell, "nmos", right, tail_y, tail["w"], tail["l"], tail["ng"], "top")
    for device in (n3, n4):
        drains(layout, cell, device, rails, ("vss", "tail"))
    bus(layout, cell, left, right + tail["width"], tail_bus)
    riser(layout, cell, n3, n3["active"].center().x, vbn_y)
    riser(layout, cell, n4, n4["active"].center().x, vbnf_y)
    vbn_bus = bus(layout, cell, INN_X - PIN / 2, right + tail["width"], vbn_y)
    vbnf_bus = bus(layout, cell, INN_X - PIN / 2, right + tail["width"], vbnf_y)

    # input pair A B B A A B B A, a dummy at each end
    order = "ABBAABBA"
    span = 2 * dummy_width + len(order) * pair_width + (len(order) + 1) * pair_gap
    x = axis - span / 2
    pair_buses = {"tail": ("bus", pair_tail), "outn": ("bus", pair_outn), "outp": ("bus", pair_outp)}
    dummies = []
    for index in range(len(order) + 2):
        if index in (0, len(order) + 1):
            device = mos(layout, cell, "nmos", x, pair_y, "2u", "0.26u", "1", "top")
            drains(layout, cell, device, pair_buses, ("tail", "tail"))
            dummies.append(device)
            x += dummy_width + pair_gap
            continue
        device = mos(layout, cell, "nmos", x, pair_y, "4u", "0.26u", "2", "top")
        is_n1 = order[index - 1] == "A"
        drains(layout, cell, device, pair_buses, ("tail", "outn" if is_n1 else "outp"))
        riser(layout, cell, device, device["active"].center().x, inp_y if is_n1 else inn_y)
        x += pair_width + pair_gap
    pair_left = axis - span / 2
    pair_right = axis + span / 2

    # tie each dummy's gate to the tail on its outer side
    for device, side in zip(dummies, (-1, 1)):
        active = device["active"]
        post = (active.left - 0.45) if side < 0 else (active.right + 0.45)
        bar = device["bar"]
        drawing.box(layout, cell, "Metal1", min(post, bar.left), bar.bottom, max(post, bar.right), bar.top)
        drawing.box(layout, cell, "Metal1", post - 0.1, pair_tail, post + 0.1, bar.top)
        pad(layout, cell, post, pair_tail)
    bus(layout, cell, pair_left - 0.6, pair_right + 0.6, pair_tail)
    bus(layout, cell, pair_left, pair_right, pair_outn)
    bus(layout, cell, pair_left, pair_right, pair_outp)
    inp_bus = bus(layout, cell, INN_X - PIN / 2, pair_right, inp_y)
    inn_bus = bus(layout, cell, INN_X - PIN / 2, pair_right, inn_y)

    # loads P2 P1 | P3 P4, mirrored about the axis
    starts = [axis - load_gap / 2 - 2 * load["width"] - load_gap, axis - load_gap / 2 - load["width"],
              axis + load_gap / 2, axis + load_gap / 2 + load["width"] + load_gap]
    loads = [mos(layout, cell, "pmos", start, load_y, load["w"], load["l"], load["ng"], "bottom") for start in starts]
    drains(layout, cell, loads[0], {"vdd": ("rail", vdd_bottom), "outn": ("bus", load_drain)}, ("vdd", "outn"))
    drains(layout, cell, loads[1], {"vdd": ("rail", vdd_bottom), "outn": ("bus", load_drain)}, ("vdd", "outn"))
    drains(layout, cell, loads[2], {"vdd": ("rail", vdd_bottom), "outp": ("bus", load_drain)}, ("vdd", "outp"))
    drains(layout, cell, loads[3], {"vdd": ("rail", vdd_bottom), "outp": ("bus", load_drain)}, ("vdd", "outp"))
    for device, y in zip(loads, (vbp_y, gate_out_y, gate_out_y, vbp_y)):
        riser(layout, cell, device, device["active"].center().x, y)
    vbp_bus = bus(layout, cell, INN_X - PIN / 2, starts[3] + load["width"], vbp_y)
    out_left = axis - load_gap / 2 - 0.15
    out_right = axis + load_gap / 2 + 0.15
    drain_n = bus(layout, cell, starts[0], out_left, load_drain)
    drain_p = bus(layout, cell, out_right, starts[3] + load["width"], load_drain)
    gate_n = bus(layout, cell, starts[1], out_left, gate_out_y)
    gate_p = bus(layout, cell, out_right, starts[2] + load["width"], gate_out_y)

    # tail strap on the axis
    strap = drawing.box(layout, cell, "Metal3", axis - STRAP / 2, tail_bus - BUS / 2, axis + STRAP / 2, pair_tail + BUS / 2)
    via2(layout, cell, strap, pya.DBox(0, tail_bus - BUS / 2, width, tail_bus + BUS / 2))
    via2(layout, cell, strap, pya.DBox(0, pair_tail - BUS / 2, width, pair_tail + BUS / 2))

    # output straps, equal in length, either side of the axis
    straps = {}
    for net, middle, pair_bus, drain_bus, gate_bus in (
            ("outn", axis - OFFSET, pair_outn, drain_n, gate_n), ("outp", axis + OFFSET, pair_outp, drain_p, gate_p)):
        strap = drawing.box(layout, cell, "Metal3", middle - STRAP / 2, pair_outp - BUS / 2, middle + STRAP / 2, load_drain + BUS / 2)
        via2(layout, cell, strap, pya.DBox(0, pair_bus - BUS / 2, width, pair_bus + BUS / 2))
        via2(layout, cell, strap, gate_bus)
        via2(layout, cell, strap, drain_bus)
        straps[net] = strap

    # pins: inputs and bias on the left, outputs on the straps at the inputs' heights
    pins = {"vss": vss, "vdd": vdd}
    for net, x, y in (("inn", INN_X, inn_y), ("inp", INN_X + 2 * OFFSET, inp_y), ("vbn", INN_X, vbn_y),
                      ("vbnf", INN_X, vbnf_y)):
        box = drawing.box(layout, cell, "Metal3", x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)
        drawing.vias(layout, cell, "Via2", x - PIN / 2, y - BUS / 2, x + PIN / 2, y + BUS / 2)
        pins[net] = box

    # raise the vbp pin over the loads, away from the input tracks
    raised = (load_y + load_top) / 2
    drawing.box(layout, cell, "Metal3", INN_X - PIN / 2, vbp_y - PIN / 2, INN_X + PIN / 2, raised + PIN / 2)
    drawing.vias(layout, cell, "Via2", INN_X - PIN / 2, vbp_y - BUS / 2, INN_X + PIN / 2, vbp_y + BUS / 2)
    pins["vbp"] = pya.DBox(INN_X - PIN / 2, raised - PIN / 2, INN_X + PIN / 2, raised + PIN / 2)
    pins["outn"] = pya.DBox(straps["outn"].left, inn_y - PIN / 2, straps["outn"].right, inn_y + PIN / 2)
    pins["outp"] = pya.DBox(straps["outp"].left, inp_y - PIN / 2, straps["outp"].right, inp_y + PIN / 2)
    return cell, pins


def draw(layout):
    return draw_cell(layout)


def save_alone(block, path):
    layout = drawing.new_layout()
    cell, pins = block(layout)
    for name, box in pins.items():
        drawing.label(layout, cell, "Metal3", name, box.center().x, box.center().y)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}: {cell.name} {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    save_alone(draw, "build/ring/delay_cell.gds")
