"""Replica bias layout"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as lay  # noqa: E402

WIDTH = 149.2
HEIGHT = 119.4
RAIL = 3.0

# rows above the vss rail and below the vdd rail
NMOS_Y = 4.2
PMOS_TOP = HEIGHT - 4.0

# left column verticals on Metal2
X_FAST = 8.6
X_FASTB = 9.4
X_IFIX = 10.2
X_VBNF = 11.0

# fixed-share filter meander
RES_X = 13.0
RES_Y = 10.0
RES_PITCH = 2.0
RES_SEGMENTS = 20
RES_LENGTH = 2000.0 / RES_SEGMENTS

# filter array on the left, vbn and vbp plates at the right edge
CF_SIZE = 58.0
CF_GAP = 1.0
CF_ORIGIN = 1.0
CD_SIZE = 25.0
CD_X = 119.8
ISLAND_X = 145.7
ISLAND = 1.7
PIN_X = ISLAND_X + ISLAND

Y_VBN = 8.0
Y_VBNF = 61.0
Y_VBP = 38.0

# replica loads right above the input device, as in the delay cell
LOAD_Y = 14.0
LOAD_TAP_Y = 20.6
VBP_CAP_Y = 28.0
Y_FAST = 29.5
Y_IFIX = 39.5


def mos(layout, cell, kind, x, y, w, l, ng, gate_side):
    """One multi-finger transistor with its gates joined by a contacted poly strap."""
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    instance = lay.device(layout, cell, kind, x, y, model=model, w=f"{w}u", l=f"{l}u", ng=str(ng))
    stripes = lay.unique(lay.shapes_of(instance, layout, "Metal1"))
    gates = lay.unique(lay.shapes_of(instance, layout, "GatPoly"))
    active = max(lay.shapes_of(instance, layout, "Activ"), key=lambda found: found.area())

    # join the gates
    left = min(gate.left for gate in gates)
    right = max(gate.right for gate in gates)
    if right - left < 0.4:
        middle = (left + right) / 2
        left, right = middle - 0.2, middle + 0.2
    if gate_side == "top":
        edge = max(gate.top for gate in gates)
        strap = lay.box(layout, cell, "GatPoly", left, edge, right, edge + 0.38)
    else:
        edge = min(gate.bottom for gate in gates)
        strap = lay.box(layout, cell, "GatPoly", left, edge - 0.38, right, edge)
    centre = strap.center().y

    # contact the strap
    count = max(1, int((right - left - 0.14 + 0.2) // 0.36))
    start = (left + right) / 2 - (count * 0.36 - 0.2) / 2
    for index in range(count):
        lay.box(layout, cell, "Cont", start + index * 0.36, centre - 0.08, start + index * 0.36 + 0.16, centre + 0.08)
    gate = lay.box(layout, cell, "Metal1", left, centre - 0.13, right, centre + 0.13)
    return {"stripes": [stripe for stripe in stripes if stripe.width() < 0.2], "gate": gate, "active": active,
            "left": x, "right": active.right}


def pad(layout, cell, stripe, y):
    """Via1 on one source or drain stripe."""
    middle = stripe.center().x
    return lay.vias(layout, cell, "Via1", middle - 0.145, y - 0.25, middle + 0.145, y + 0.25)


def bus(layout, cell, stripes, y):
    """Metal2 bar joining a set of stripes at one height."""
    for stripe in stripes:
        pad(layout, cell, stripe, y)
    left = min(stripe.center().x for stripe in stripes) - 0.145
    right = max(stripe.center().x for stripe in stripes) + 0.145
    if right - left < 0.6:
        left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
    return lay.box(layout, cell, "Metal2", left, y - 0.25, right, y + 0.25)


def gate_via(layout, cell, device, x):
    """Via1 onto a gate bar, kept inside the bar's height."""
    y = device["gate"].center().y
    return lay.vias(layout, cell, "Via1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)


def up(layout, cell, x, y):
    """Via2 from Metal2 to Metal3."""
    return lay.vias(layout, cell, "Via2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tie(layout, cell, device, edge):
    """Source stripes run to a Metal1 plate towards a rail."""
    active = device["active"]
    sources = device["stripes"][0::2]
    if edge < active.bottom:
        for stripe in sources:
            lay.box(layout, cell, "Metal1", stripe.left, edge, stripe.right, active.bottom)
        lay.box(layout, cell, "Metal1", active.left, edge - 1.9, active.right, edge)
    else:
        for stripe in sources:
            lay.box(layout, cell, "Metal1", stripe.left, active.top, stripe.right, edge)
        lay.box(layout, cell, "Metal1", active.left, edge, active.right, edge + 1.63)


def vertical(layout, cell, x, y1, y2, metal="Metal2"):
    lay.wire(layout, cell, metal, [(x, y1), (x, y2)], 0.3)


def horizontal(layout, cell, y, x1, x2, metal="Metal3"):
    lay.wire(layout, cell, metal, [(x1, y), (x2, y)], 0.4)


def island(layout, cell, x, y):
    """A capacitor top plate brought down from TopMetal1 to Metal3."""
    lay.vias(layout, cell, "TopVia1", x, y, x + ISLAND, y + ISLAND)
    lay.stack(layout, cell, "Metal3", "Metal5", x, y, x + ISLAND, y + ISLAND)
    return pya.DBox(x, y, x + ISLAND, y + ISLAND)


def rail_stack(layout, cell, x1, y1, x2, y2):
    """A bottom plate tied to its Metal3 rail."""
    lay.stack(layout, cell, "Metal3", "Metal5", x1, y1, x2, y2)


def draw_taps(layout, cell):
    # tap the substrate under the vss rail
    lay.device(layout, cell, "ptap1", 1.0, 1.0, w=f"{WIDTH - 2.0:.2f}u", l="1u")
    for x in range(2, int(WIDTH) - 4, 8):
        lay.stack(layout, cell, "Metal1", "Metal3", x, 1.1, x + 2.0, 1.9)

    # tap the substrate beside the replica tails
    for x in (77.8, 108.6):
        lay.device(layout, cell, "ptap1", x, 2.5, w="1u", l="9.5u")
        lay.box(layout, cell, "Metal1", x, 1.5, x + 1.0, 12.5)

    # tap the switches' n-well under the vdd rail
    left, right = 3.0, 7.6
    lay.device(layout, cell, "ntap1", left + 0.3, HEIGHT - 2.0, w=f"{right - left - 0.6:.2f}u", l="1u")
    lay.box(layout, cell, "NWell", left, PMOS_TOP - 6.3, right, HEIGHT - 0.7)
    lay.box(layout, cell, "Metal1", left + 0.2, PMOS_TOP + 0.4, right - 0.2, HEIGHT - 1.1)
    lay.stack(layout, cell, "Metal1", "Metal3", left + 0.5, HEIGHT - 1.9, right - 0.5, HEIGHT - 1.1)

    # tap the loads' n-well above the loads
    left, right = 91.5, 108.7
    lay.device(layout, cell, "ntap1", left + 0.3, LOAD_TAP_Y, w=f"{right - left - 0.6:.2f}u", l="1u")
    lay.box(layout, cell, "NWell", left, LOAD_Y - 0.6, right, LOAD_TAP_Y + 1.3)
    lay.box(layout, cell, "Metal1", 89.9, LOAD_Y + 6.0, right - 0.2, LOAD_TAP_Y + 1.05)


def draw_rails(layout, cell):
    lay.box(layout, cell, "Metal3", 0, 0, WIDTH, RAIL)
    lay.box(layout, cell, "Metal3", 0, HEIGHT - RAIL, WIDTH, HEIGHT)


def draw_switches(layout, cell):
    # place the fixed diode and the NMOS switches
    xn4 = mos(layout, cell, "nmos", 1.5, NMOS_Y, 4.0, 0.5, 1, "top")
    xni = mos(layout, cell, "nmos", 3.8, NMOS_Y, 0.74, 0.13, 1, "top")
    xns = mos(layout, cell, "nmos", 6.0, NMOS_Y, 4.0, 0.13, 1, "top")
    tie(layout, cell, xn4, NMOS_Y - 0.4)
    tie(layout, cell, xni, NMOS_Y - 0.4)

    # tie the ifix diode
    drain = xn4["stripes"][1].center().x
    bus(layout, cell, xn4["stripes"][1:2], NMOS_Y + 2.0)
    y_gate = xn4["gate"].center().y
    gate_via(layout, cell, xn4, drain)
    vertical(layout, cell, drain, NMOS_Y + 2.0, y_gate)
    up(layout, cell, drain, y_gate)
    horizontal(layout, cell, y_gate, drain, X_IFIX)

    # wire the inverter NMOS
    y_fastb = NMOS_Y + 0.37
    bus(layout, cell, xni["stripes"][1:2], y_fastb)
    up(layout, cell, xni["stripes"][1].center().x, y_fastb)
    horizontal(layout, cell, y_fastb, xni["stripes"][1].center().x, X_FASTB)
    y_fast = xni["gate"].center().y
    gate_via(layout, cell, xni, xni["gate"].center().x)
    up(layout, cell, xni["gate"].center().x, y_fast)
    horizontal(layout, cell, y_fast, xni["gate"].center().x, X_FAST)

    # wire the NMOS switch
    y_source, y_drain = NMOS_Y + 2.2, NMOS_Y + 3.2
    for stripe, y, x_net in ((xns["stripes"][0], y_source, X_VBNF), (xns["stripes"][1], y_drain, X_IFIX)):
        bus(layout, cell, [stripe], y)
        up(layout, cell, stripe.center().x, y)
        horizontal(layout, cell, y, stripe.center().x, x_net)
    gate = xns["gate"]
    lay.box(layout, cell, "Metal1", gate.left, gate.bottom, X_FAST + 0.2, gate.top)
    gate_via(layout, cell, xns, X_FAST)

    # place and wire the PMOS pair
    xpi = mos(layout, cell, "pmos", 3.8, PMOS_TOP - 1.12, 1.12, 0.13, 1, "bottom")
    xps = mos(layout, cell, "pmos", 6.0, PMOS_TOP - 4.0, 4.0, 0.13, 1, "bottom")
    tie(layout, cell, xpi, PMOS_TOP + 0.4)

    y_fastb_top = PMOS_TOP - 0.56
    bus(layout, cell, xpi["stripes"][1:2], y_fastb_top)
    up(layout, cell, xpi["stripes"][1].center().x, y_fastb_top)
    horizontal(layout, cell, y_fastb_top, xpi["stripes"][1].center().x, X_FASTB)
    y_fast_top = xpi["gate"].center().y
    gate_via(layout, cell, xpi, xpi["gate"].center().x)
    up(layout, cell, xpi["gate"].center().x, y_fast_top)
    horizontal(layout, cell, y_fast_top, xpi["gate"].center().x, X_FAST)

    y_source_top, y_drain_top = PMOS_TOP - 3.5, PMOS_TOP - 2.6
    for stripe, y, x_net in ((xps["stripes"][0], y_source_top, X_VBNF), (xps["stripes"][1], y_drain_top, X_IFIX)):
        bus(layout, cell, [stripe], y)
        up(layout, cell, stripe.center().x, y)
        horizontal(layout, cell, y, stripe.center().x, x_net)
    gate = xps["gate"]
    lay.box(layout, cell, "Metal1", gate.left, gate.bottom, X_FASTB + 0.2, gate.top)
    gate_via(layout, cell, xps, X_FASTB)

    # run the left column verticals
    taps = {
        X_FAST: [y_fast, y_fast_top, Y_FAST + 0.6],
        X_FASTB: [y_fastb, y_fastb_top],
        X_IFIX: [y_gate, y_drain, y_drain_top, RES_Y - 0.28, Y_IFIX + 0.6],
        X_VBNF: [y_source, y_source_top, Y_VBNF + ISLAND / 2],
    }
    gates = {X_FAST: [xns["gate"].center().y], X_FASTB: [xps["gate"].center().y]}
    for x, heights in taps.items():
        span = heights + gates.get(x, [])
        vertical(layout, cell, x, min(span), max(span))
        for y in heights:
            up(layout, cell, x, y)


def draw_filter(layout, cell):
    # fold the rppd segments in series
    for index in range(RES_SEGMENTS):
        lay.device(layout, cell, "rppd", RES_X + index * RES_PITCH, RES_Y,
                    w="0.5u", l=f"{RES_LENGTH:g}u", b="0")
    for index in range(RES_SEGMENTS - 1):
        left = RES_X + index * RES_PITCH
        if index % 2 == 0:
            lay.box(layout, cell, "Metal1", left + 0.02, RES_Y + RES_LENGTH + 0.13, left + RES_PITCH + 0.48, RES_Y + RES_LENGTH + 0.43)
        else:
            lay.box(layout, cell, "Metal1", left + 0.02, RES_Y - 0.43, left + RES_PITCH + 0.48, RES_Y - 0.13)

    # take the ifix end left
    y_head = RES_Y - 0.28
    lay.box(layout, cell, "Metal1", RES_X - 0.6, RES_Y - 0.43, RES_X + 0.48, RES_Y - 0.13)
    lay.stack(layout, cell, "Metal1", "Metal3", RES_X - 0.7, y_head - 0.2, RES_X - 0.3, y_head + 0.2)
    horizontal(layout, cell, y_head, RES_X - 0.5, X_IFIX)

    # take the vbnf end up to the trunk
    last = RES_X + (RES_SEGMENTS - 1) * RES_PITCH
    x_end = last + 2.0
    lay.box(layout, cell, "Metal1", last + 0.02, RES_Y - 0.43, x_end + 0.2, RES_Y - 0.13)
    lay.vias(layout, cell, "Via1", x_end - 0.2, y_head - 0.13, x_end + 0.2, y_head + 0.13)
    vertical(layout, cell, x_end, y_head, Y_VBNF + ISLAND / 2)
    up(layout, cell, x_end, Y_VBNF + ISLAND / 2)


def draw_replica(layout, cell):
    # place the tails and the vbn diode
    xn5 = mos(layout, cell, "nmos", 80.0, NMOS_Y, 32.0, 0.5, 8, "top")
    xn2 = mos(layout, cell, "nmos", 90.0, NMOS_Y, 32.0, 0.5, 8, "top")
    xn1 = mos(layout, cell, "nmos", 100.0, NMOS_Y, 32.0, 0.5, 8, "top")
    for device in (xn5, xn2, xn1):
        tie(layout, cell, device, NMOS_Y - 0.4)
    y_mid = NMOS_Y + 2.0
    rtail = bus(layout, cell, xn5["stripes"][1::2] + xn2["stripes"][1::2], y_mid)
    bus(layout, cell, xn1["stripes"][1::2], y_mid)

    # join the vbn gates
    lay.box(layout, cell, "Metal1", xn2["gate"].left, xn2["gate"].bottom, xn1["gate"].right, xn2["gate"].top)
    x_diode = xn1["stripes"][7].center().x
    y_gate = xn1["gate"].center().y
    gate_via(layout, cell, xn1, x_diode)
    vertical(layout, cell, x_diode, y_mid, y_gate)
    up(layout, cell, x_diode, y_gate)
    horizontal(layout, cell, Y_VBN + ISLAND / 2, x_diode, ISLAND_X + 0.5)
    lay.box(layout, cell, "Metal3", x_diode - 0.2, y_gate - 0.15, x_diode + 0.2, Y_VBN + ISLAND / 2)

    # take the vbnf gate up to the trunk
    x_fixed = xn5["gate"].left + 0.6
    gate_via(layout, cell, xn5, x_fixed)
    vertical(layout, cell, x_fixed, y_gate, Y_VBNF + ISLAND / 2)
    up(layout, cell, x_fixed, Y_VBNF + ISLAND / 2)

    # place the input device
    xn3 = mos(layout, cell, "nmos", 91.0, 10.0, 16.0, 0.26, 8, "top")
    source = bus(layout, cell, xn3["stripes"][0::2], 10.5)
    drain = bus(layout, cell, xn3["stripes"][1::2], 11.5)
    x_tail = xn3["stripes"][6].center().x
    vertical(layout, cell, x_tail, y_mid, source.center().y)

    # hold its gate at vdd
    x_vdd = 90.3
    gate = xn3["gate"]
    lay.box(layout, cell, "Metal1", x_vdd - 0.2, gate.bottom, gate.right, gate.top)
    gate_via(layout, cell, xn3, x_vdd)
    lay.wire(layout, cell, "Metal2", [(x_vdd, gate.center().y), (x_vdd, HEIGHT - RAIL / 2)], 0.8)
    lay.vias(layout, cell, "Via2", x_vdd - 0.4, HEIGHT - RAIL + 0.2, x_vdd + 0.4, HEIGHT - 0.2)

    # place the loads
    xp1 = mos(layout, cell, "pmos", 92.0, LOAD_Y, 44.8, 0.55, 8, "bottom")
    xp2 = mos(layout, cell, "pmos", 100.5, LOAD_Y, 44.8, 0.55, 8, "bottom")
    for device in (xp1, xp2):
        tie(layout, cell, device, LOAD_Y + 6.0)
    lay.vias(layout, cell, "Via1", x_vdd - 0.4, LOAD_Y + 6.05, x_vdd + 0.4, LOAD_TAP_Y + 1.0)
    y_load = LOAD_Y + 2.8
    bus(layout, cell, xp1["stripes"][1::2] + xp2["stripes"][1::2], y_load)
    lay.box(layout, cell, "Metal1", xp1["gate"].left, xp1["gate"].bottom, xp2["gate"].right, xp1["gate"].top)

    # join vbp from the drain to the loads
    x_vbp = 93.0
    vertical(layout, cell, x_vbp, drain.center().y, Y_VBP + ISLAND / 2)
    gate_via(layout, cell, xp1, x_vbp)
    up(layout, cell, x_vbp, Y_VBP + ISLAND / 2)
    horizontal(layout, cell, Y_VBP + ISLAND / 2, x_vbp, ISLAND_X + 0.5)
    return rtail


def draw_capacitors(layout, cell):
    # place the four filter plates
    for column in range(2):
        for row in range(2):
            x = CF_ORIGIN + column * (CF_SIZE + CF_GAP)
            y = CF_ORIGIN + row * (CF_SIZE + CF_GAP)
            lay.device(layout, cell, "cmim", x, y, w=f"{CF_SIZE:g}u", l=f"{CF_SIZE:g}u")
    far = CF_ORIGIN + 2 * CF_SIZE + CF_GAP

    # Fill the 1 um gaps between the top plates, since TopMetal1 may not leave
    # a slot narrower than 1.64 um.
    lay.box(layout, cell, "TopMetal1", CF_ORIGIN + 0.02, CF_ORIGIN + 0.02, far - 0.02, far - 0.02)
    lay.box(layout, cell, "Metal5", CF_ORIGIN - 0.6, CF_ORIGIN - 0.6, far + 0.6, far + 0.6)
    rail_stack(layout, cell, 60.0, 0.5, 70.0, 2.5)
    x_island = far + 0.9
    lay.box(layout, cell, "TopMetal1", far - 5.0, Y_VBNF, x_island + ISLAND, Y_VBNF + ISLAND)
    island(layout, cell, x_island, Y_VBNF)

    # place the vbn and vbp plates
    vbn_y = CF_ORIGIN
    vbp_y = VBP_CAP_Y
    for y, island_y in ((vbn_y, Y_VBN), (vbp_y, Y_VBP)):
        lay.device(layout, cell, "cmim", CD_X, y, w=f"{CD_SIZE:g}u", l=f"{CD_SIZE:g}u")
        lay.box(layout, cell, "TopMetal1", CD_X + CD_SIZE - 5.0, island_y, ISLAND_X + ISLAND, island_y + ISLAND)
        island(layout, cell, ISLAND_X, island_y)
    rail_stack(layout, cell, 125.0, 0.5, 140.0, 2.5)

    # carry the vbp plate's vdd bottom plate up to the vdd rail on Metal5
    lay.box(layout, cell, "Metal5", 136.0, vbp_y + CD_SIZE, CD_X + CD_SIZE + 0.6, HEIGHT - 0.4)
    rail_stack(layout, cell, 137.0, HEIGHT - 2.5, 144.0, HEIGHT - 0.5)


def draw(layout):
    cell = layout.create_cell("replica_bias")
    draw_rails(layout, cell)
    draw_taps(layout, cell)
    draw_switches(layout, cell)
    draw_filter(layout, cell)
    draw_replica(layout, cell)
    draw_capacitors(layout, cell)

    # draw the vbnf trunk and the pins
    horizontal(layout, cell, Y_VBNF + ISLAND / 2, X_VBNF, WIDTH - 0.2)
    pins = {
        "vbn": lay.box(layout, cell, "Metal3", PIN_X, Y_VBN, WIDTH, Y_VBN + ISLAND),
        "ifix": lay.box(layout, cell, "Metal3", 0, Y_IFIX, 1.2, Y_IFIX + 1.2),
        "vbnf": lay.box(layout, cell, "Metal3", PIN_X, Y_VBNF, WIDTH, Y_VBNF + ISLAND),
        "vbp": lay.box(layout, cell, "Metal3", PIN_X, Y_VBP, WIDTH, Y_VBP + ISLAND),
        "fast": lay.box(layout, cell, "Metal3", 0, Y_FAST, 1.2, Y_FAST + 1.2),
        "vdd": pya.DBox(0, HEIGHT - RAIL, WIDTH, HEIGHT),
        "vss": pya.DBox(0, 0, WIDTH, RAIL),
    }
    horizontal(layout, cell, Y_IFIX + 0.6, 0.6, X_IFIX)
    horizontal(layout, cell, Y_FAST + 0.6, 0.6, X_FAST)
    return cell, pins


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = lay.new_layout()
    cell, pins = draw(layout)
    for name, found in pins.items():
        centre = found.center()
        lay.label(layout, cell, "Metal3", name, centre.x, centre.y)
    folder = os.path.join(root, "build", "replica")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "replica_bias.gds")
    layout.write(path)
    print(f"replica_bias: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um written to {path}")


if __name__ == "__main__":
    main()
