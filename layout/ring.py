"""Ring oscillator top"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import band_dac
import delay_cell
import draw as drawing
import duty_buffer
import replica_bias

NAME = "ring"
PORTS = ("iin", "ibias", "band2", "band1", "band0", "fast", "ck", "ckb", "vdd", "vss")
TARGET = "build/gds/ring.gds"

# signal wires, their via landings and the slot pitch in a gap
WIRE = 0.5
LAND = 1.0
PITCH = 1.4
MARGIN = 0.8

# supplies
SUPPLY = 2.0
JOINT = 3.0
VSS_BOTTOM = -2.5

# rows of the stack, cell 2's shift left of cell 1 and the buffers' middle
CELL_GAP = 2.0
ROW_GAP = 2.5
STAGE_SHIFT = 18.0
PAIR_OFFSET = 14.0
BUFFER_GAP = 6.0
RC_MARGIN = 2.0
STRAP = 3.0

# duty RC
RESISTOR = {"w": "1u", "l": "19u", "b": "0"}
CAPACITOR = {"w": "10u", "l": "10u"}


def seg(layout, top, metal, start, end, width=WIRE):
    """A straight wire on one metal whose ends reach half a width past both points."""
    (x1, y1), (x2, y2) = start, end
    half = width / 2
    return drawing.box(layout, top, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def path(layout, top, metal, points, width=WIRE):
    for start, end in zip(points, points[1:]):
        seg(layout, top, metal, start, end, width)


def jog(layout, top, x, y):
    """Via3 between a Metal3 vertical and a Metal4 wire."""
    drawing.vias(layout, top, "Via3", x - LAND / 2, y - LAND / 2, x + LAND / 2, y + LAND / 2)


def land(layout, top, pin, block=None):
    """Via3 arrays on a block's Metal3 pin, returning the pin's centre.

    Where a block already has Metal4 over part of the pin, that part keeps the block's own
    vias and the arrays fill the rest, since two arrays that overlap break V3.a and V3.b.
    """
    taken = [item.enlarged(0.4, 0) for item in (block or {}).get("metal4", []) if item.overlaps(pin)]
    edges = sorted([pin.left, pin.right] + [x for item in taken for x in (item.left, item.right)])
    for left, right in zip(edges, edges[1:]):
        piece = pya.DBox(left, pin.bottom, right, pin.top)
        if right - left >= LAND and not any(item.contains(piece.center()) for item in taken):
            drawing.vias(layout, top, "Via3", left, pin.bottom, right, pin.top)
    return pin.center().x, pin.center().y


def vertical(layout, top, x, ys):
    """A Metal3 vertical in a gap with a Via3 at each height it meets."""
    seg(layout, top, "Metal3", (x, min(ys)), (x, max(ys)))
    for y in ys:
        jog(layout, top, x, y)


def place(top, cell, pins, x, y=0.0, mirror=False, flip=False):
    """Place a block with its lower-left corner at (x, y), mirrored left to right or flipped upside down."""
    width, height = cell.dbbox().right, cell.dbbox().top
    if mirror and flip:
        transform = pya.DCplxTrans(1.0, 180, False, x + width, y + height)
    elif mirror:
        transform = pya.DCplxTrans(1.0, 180, True, x + width, y)
    elif flip:
        transform = pya.DCplxTrans(1.0, 0, True, x, y + height)
    else:
        transform = pya.DCplxTrans(1.0, 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    placed = {net: box.transformed(transform) for net, box in pins.items()}
    placed["outline"] = cell.dbbox().transformed(transform)
    metal4 = pya.Region(cell.begin_shapes_rec(drawing.layer(cell.layout(), "Metal4")))
    placed["metal4"] = [polygon.bbox().to_dtype(cell.layout().dbu).transformed(transform) for polygon in metal4.merged().each()]
    return placed


def slots(left, count, joint=False):
    """Centres of the verticals in a gap that starts at x = left, and the gap's width."""
    start = left + MARGIN + (JOINT + MARGIN if joint else 0) + LAND / 2
    centres = [start + index * PITCH for index in range(count)]
    return centres, (centres[-1] + LAND / 2 + MARGIN - left)


def supply_joint(layout, top, x, low, high):
    """A wide Metal3 vdd joint in a gap between two rails' Metal4."""
    drawing.box(layout, top, "Metal3", x, low.bottom, x + JOINT, high.top)
    drawing.vias(layout, top, "Via3", x, low.bottom, x + JOINT, low.top)
    drawing.vias(layout, top, "Via3", x, high.bottom, x + JOINT, high.top)


def resistor(layout, top, x, y):
    """The kit's rppd with its lower contact centred at height y; returns both ends' Metal1 boxes."""
    instance = drawing.device(layout, top, "rppd", x, y + 0.28, **RESISTOR)
    ends = sorted(drawing.shapes_of(instance, layout, "Metal1"), key=lambda item: item.center().y)
    return ends[0], ends[-1]


def capacitor(layout, top, x, y, vss_bottom):
    """A cap_cmim with its MIM's lower-left corner at (x, y), bottom plate tied down to the vss Metal4 below."""
    drawing.device(layout, top, "cmim", x, y, **CAPACITOR)
    size = 10.0

    # join the bottom plate to vss below the MIM
    drawing.box(layout, top, "Metal5", x - 0.6, vss_bottom + 0.5, x + size + 0.6, y)
    drawing.vias(layout, top, "Via4", x - 0.6, vss_bottom + 0.5, x + size + 0.6, y - 2.0)

    # carry the top plate up on TopMetal1 to an island of Metal5
    middle = x + size / 2
    drawing.box(layout, top, "TopMetal1", middle - 1.0, y + size - 0.5, middle + 1.0, y + size + 4.0)
    island = (middle - 0.7, y + size + 2.2, middle + 0.7, y + size + 3.6)
    drawing.box(layout, top, "TopVia1", middle - 0.21, island[1] + 0.49, middle + 0.21, island[1] + 0.91)
    drawing.vias(layout, top, "Via4", *island)
    return middle, (island[1] + island[3]) / 2


def hop(layout, top, x, y):
    """Via4 between a Metal4 wire and a Metal5 vertical."""
    drawing.vias(layout, top, "Via4", x - LAND / 2, y - LAND / 2, x + LAND / 2, y + LAND / 2)


def riser(layout, top, x, ys):
    """A Metal5 vertical with a Via4 at each height it meets; close heights share one array."""
    seg(layout, top, "Metal5", (x, min(ys)), (x, max(ys)))
    groups = []
    for y in sorted(ys):
        if groups and y - groups[-1][-1] < LAND + 0.3:
            groups[-1].append(y)
        else:
            groups.append([y])
    for group in groups:
        drawing.vias(layout, top, "Via4", x - LAND / 2, group[0] - LAND / 2, x + LAND / 2, group[-1] + LAND / 2)


def link(layout, top, start, end, track):
    """Pin to pin: up or down on Metal5 to a Metal4 track, along it, and on Metal5 to the other pin."""
    riser(layout, top, start[0], [start[1], track])
    path(layout, top, "Metal4", [(start[0], track), (end[0], track)])
    riser(layout, top, end[0], [track, end[1]])


def supply_box(layout, top, left, right, bottom, top_edge):
    return drawing.box(layout, top, "Metal4", left, bottom, right, top_edge)


def draw_ring(layout):
    top = layout.create_cell(NAME)

    # blocks, each drawn once
    dac_cell, dac_pins = band_dac.draw(layout)
    bias_cell, bias_pins = replica_bias.draw(layout)
    stage_cell, stage_pins = delay_cell.draw(layout)
    buffer_cell, buffer_pins = duty_buffer.draw(layout)
    stage_width = stage_cell.dbbox().width()
    stage_height = stage_cell.dbbox().height()
    buffer_width = buffer_cell.dbbox().width()

    # band DAC and replica bias in a row from the left
    x = dac_cell.dbbox().width()
    gap1, width1 = slots(x, 2, joint=True)
    x_bias = x + width1
    x = x_bias + bias_cell.dbbox().width()
    joint2 = x + MARGIN
    x_feed = [joint2 + JOINT + MARGIN + LAND / 2 + index * PITCH for index in range(3)]

    # stack: cell 2 at the bottom, cells 3 and 1 flipped above it, the duty buffers on top
    # Cell 3 is mirrored, so that its outputs face cell 1's inputs and the last stage
    # crosses inside the cells; the crossing of the ring is in the b wires instead.
    reach = PAIR_OFFSET + BUFFER_GAP / 2 + buffer_width + RC_MARGIN + 14.0 + MARGIN
    x_one = x_feed[-1] + LAND / 2 + MARGIN + reach
    x_three = x_one - CELL_GAP - stage_width
    x_two = x_one - STAGE_SHIFT
    y_two = 0.0
    y_row = stage_height + ROW_GAP
    y_buffers = y_row + stage_height + ROW_GAP
    middle = x_one - PAIR_OFFSET
    x_bufferb = middle - BUFFER_GAP / 2 - buffer_width
    x_buffer = middle + BUFFER_GAP / 2

    dac = place(top, dac_cell, dac_pins, 0)
    bias = place(top, bias_cell, bias_pins, x_bias)
    cell2 = place(top, stage_cell, stage_pins, x_two, y_two, mirror=True)
    cell3 = place(top, stage_cell, stage_pins, x_three, y_row, mirror=True, flip=True)
    cell1 = place(top, stage_cell, stage_pins, x_one, y_row, flip=True)
    buffer = place(top, buffer_cell, buffer_pins, x_buffer, y_buffers)
    bufferb = place(top, buffer_cell, buffer_pins, x_bufferb, y_buffers, mirror=True)
    cells = [cell1, cell2, cell3]

    # duty RC outside the buffers, XRA and XCA right, XRB and XCB left
    x_ra = buffer["outline"].right + RC_MARGIN
    x_ca = x_ra + 3.0
    x_rb = bufferb["outline"].left - RC_MARGIN - 1.0
    x_cb = x_rb - 3.0 - 10.0
    stack_left = x_cb - MARGIN
    stack_right = max(cell1["outline"].right, x_ca + 10.6) + MARGIN
    x_vss_strap, x_vdd_strap = stack_right + 0.5, stack_right + 0.5 + STRAP + MARGIN
    right_end = x_vdd_strap + STRAP

    # vss on Metal4 along the bottom rails, and between cells 3 and 1 and the buffers
    vss = supply_box(layout, top, 0, right_end, VSS_BOTTOM, SUPPLY)
    for block in (dac, bias, cell2):
        land(layout, top, block["vss"], block)
    vss_upper = supply_box(layout, top, stack_left, right_end, cell1["vss"].bottom, buffer["vss"].top)
    for block in (cell3, cell1, buffer, bufferb):
        land(layout, top, block["vss"], block)

    # vdd on Metal4 between cell 2 and cells 3 and 1, and over the buffers' rails
    vdd_lower = supply_box(layout, top, cell3["outline"].left, right_end, cell2["vdd"].bottom, cell1["vdd"].top)
    vdd_upper = supply_box(layout, top, joint2, right_end, buffer["vdd"].bottom, buffer["vdd"].top + SUPPLY)
    for block in (cell2, cell3, cell1, buffer, bufferb):
        land(layout, top, block["vdd"], block)

    # straps on Metal5 at the right end join the stack's supplies
    drawing.box(layout, top, "Metal5", x_vss_strap, VSS_BOTTOM, x_vss_strap + STRAP, vss_upper.top)
    drawing.box(layout, top, "Metal5", x_vdd_strap, vdd_lower.bottom, x_vdd_strap + STRAP, vdd_upper.top)
    for box in (vss, vss_upper):
        drawing.vias(layout, top, "Via4", x_vss_strap, box.bottom, x_vss_strap + STRAP, box.top)
    for box in (vdd_lower, vdd_upper):
        drawing.vias(layout, top, "Via4", x_vdd_strap, box.bottom, x_vdd_strap + STRAP, box.top)

    # vdd rails of the DAC and the replica, joined by Metal3 where heights step
    for block in (dac, bias):
        land(layout, top, block["vdd"], block)
    dac_rail = pya.DBox(dac["vdd"].left, dac["vdd"].bottom, gap1[0] - LAND / 2 - MARGIN, dac["vdd"].top + SUPPLY)
    bias_rail = pya.DBox(dac_rail.right - JOINT, bias["vdd"].bottom, joint2 + JOINT, bias["vdd"].top + SUPPLY)
    for rail in (dac_rail, bias_rail):
        drawing.box(layout, top, "Metal4", rail.left, rail.bottom, rail.right, rail.top)
    low, high = sorted((dac_rail, bias_rail), key=lambda item: item.top)
    supply_joint(layout, top, dac_rail.right - JOINT, low, high)
    low, high = sorted((vdd_upper, bias_rail), key=lambda item: item.top)
    supply_joint(layout, top, joint2, low, high)

    # band DAC ports and the replica's fast line
    for net in ("iin", "ibias", "band2", "band1", "band0"):
        x_pin, y_pin = land(layout, top, dac[net])
        drawing.label(layout, top, "Metal4", net, x_pin, y_pin)
    x_pin, y_pin = land(layout, top, bias["fast"])
    drawing.label(layout, top, "Metal4", "fast", x_pin, y_pin)

    # vbn: DAC tuning output along the replica's row to its diode
    x_itune, x_ifix = gap1
    start = land(layout, top, dac["itune"])
    end = land(layout, top, bias["vbn"])
    path(layout, top, "Metal4", [start, (x_itune, start[1])])
    vertical(layout, top, x_itune, [start[1], end[1]])
    path(layout, top, "Metal4", [(x_itune, end[1]), end])

    # ifix: DAC fixed output to the replica's fixed diode
    start = land(layout, top, dac["ifix"])
    end = land(layout, top, bias["ifix"])
    path(layout, top, "Metal4", [start, (x_ifix, start[1])])
    vertical(layout, top, x_ifix, [start[1], end[1]])
    path(layout, top, "Metal4", [(x_ifix, end[1]), end])

    # cell pins
    pin = {}
    for index, cell in zip((1, 2, 3), cells):
        for net in ("inp", "inn", "outp", "outn", "vbn", "vbnf", "vbp"):
            pin[net, index] = land(layout, top, cell[net])

    # bias lines from the replica up the feeds, then across to each cell's pins
    for net, x_line in (("vbn", x_feed[0]), ("vbp", x_feed[1]), ("vbnf", x_feed[2])):
        source = land(layout, top, bias[net])
        path(layout, top, "Metal4", [source, (x_line, source[1])])
        heights = [source[1]] + [pin[net, index][1] for index in (2, 3)]
        riser(layout, top, x_line, heights)
        path(layout, top, "Metal4", [(x_line, pin[net, 2][1]), pin[net, 2]])
        path(layout, top, "Metal4", [(x_line, pin[net, 3][1]), pin[net, 1]])

    # b: cell 1 down to cell 2, crossed between the rows
    y_bb = cell1["vdd"].top + 0.5 + LAND / 2 + 3.0
    y_b = y_bb + 2 * PITCH
    link(layout, top, pin["outp", 1], pin["inp", 2], y_b)
    link(layout, top, pin["outn", 1], pin["inn", 2], y_bb)

    # c: cell 2 up to cell 3, tracks below cell 2's pins
    y_c = min(pin["outp", 2][1], pin["outn", 2][1]) - LAND - 0.5
    y_cb = y_c - 2 * PITCH
    link(layout, top, pin["outp", 2], pin["inp", 3], y_c)
    link(layout, top, pin["outn", 2], pin["inn", 3], y_cb)

    # a and ab: cell 3 to cell 1 above the pins
    y_ab = max(pin["inp", 1][1], pin["inn", 1][1]) + LAND + 0.5
    y_a = y_ab + 2 * PITCH
    link(layout, top, pin["outn", 3], pin["inp", 1], y_a)
    link(layout, top, pin["outp", 3], pin["inn", 1], y_ab)

    # buffer pins landed, inputs escaping on Metal4 to heights free of each other
    ends = {}
    for name, block in (("left", bufferb), ("right", buffer)):
        for net in ("inp", "inn", "vbn", "trim", "trimb", "own", "mate", "out"):
            ends[name, net] = land(layout, top, block[net])
    rise = max(buffer["inp"].top, buffer["inn"].top) + 1.25
    x_trunk_ab, x_trunk_a = middle - 2 * PITCH, middle + 2 * PITCH

    # a and ab up the middle to both buffers' inputs
    left_inn, right_inn = ends["left", "inn"], ends["right", "inn"]
    path(layout, top, "Metal4", [left_inn, (left_inn[0], rise), (x_trunk_a, rise)])
    path(layout, top, "Metal4", [right_inn, (right_inn[0], rise + 2 * PITCH), (x_trunk_ab, rise + 2 * PITCH)])
    path(layout, top, "Metal4", [ends["right", "inp"], (x_trunk_a, ends["right", "inp"][1])])
    path(layout, top, "Metal4", [ends["left", "inp"], (x_trunk_ab, ends["left", "inp"][1])])
    riser(layout, top, x_trunk_a, [y_a, ends["right", "inp"][1], rise])
    riser(layout, top, x_trunk_ab, [y_ab, ends["left", "inp"][1], rise + 2 * PITCH])

    # vbnf from cell 1's line up to both buffers' tails
    x_tail = x_trunk_a + 2.2
    y_tail = ends["right", "vbn"][1]
    riser(layout, top, x_tail, [pin["vbnf", 1][1], y_tail])
    path(layout, top, "Metal4", [ends["left", "vbn"], ends["right", "vbn"]])

    # averages: ckavg on the upper track to the right RC, ckbavg on the lower one to the left
    drop = min(buffer["trim"].bottom, buffer["trimb"].bottom) - 1.2
    y_avg, y_bavg = drop, drop - 2 * PITCH
    path(layout, top, "Metal4", [ends["left", "trimb"], (ends["left", "trimb"][0], y_avg)])
    path(layout, top, "Metal4", [ends["right", "trim"], (ends["right", "trim"][0], y_avg)])
    path(layout, top, "Metal4", [ends["left", "trim"], (ends["left", "trim"][0], y_bavg)])
    x_jog = ends["right", "trimb"][0]
    hop(layout, top, *ends["right", "trimb"])
    riser(layout, top, x_jog, [y_bavg, ends["right", "trimb"][1]])

    # cross-coupled outputs over the buffers, on tracks far apart
    y_ckpre = max(buffer["own"].top, buffer["mate"].top) + 2.0
    y_ckbpre = buffer["vdd"].bottom - 1.2
    path(layout, top, "Metal4", [ends["right", "own"], (ends["right", "own"][0], y_ckpre),
                                 (ends["left", "mate"][0], y_ckpre), ends["left", "mate"]])
    link(layout, top, ends["left", "own"], ends["right", "mate"], y_ckbpre)

    # clock outputs through the RC to the averages
    for out, x_r, x_c, y_end, x_avg_from in ((ends["right", "out"], x_ra, x_ca, y_avg, ends["left", "trimb"][0]),
                                            (ends["left", "out"], x_rb, x_cb, y_bavg, ends["right", "trimb"][0])):
        low_end, high_end = resistor(layout, top, x_r, y_end)
        drawing.stack(layout, top, "Metal1", "Metal4", low_end.left, low_end.bottom, low_end.right, low_end.top)
        drawing.stack(layout, top, "Metal1", "Metal4", high_end.left, high_end.bottom, high_end.right, high_end.top)
        x_high = high_end.center().x
        path(layout, top, "Metal4", [out, (x_high, out[1]), (x_high, high_end.center().y)])
        plate = capacitor(layout, top, x_c, buffer["vss"].top + 4.0, vss_upper.bottom)
        path(layout, top, "Metal4", [plate, (plate[0], y_end), (x_avg_from, y_end)])
    drawing.label(layout, top, "Metal4", "ck", *ends["right", "out"])
    drawing.label(layout, top, "Metal4", "ckb", *ends["left", "out"])

    # supply ports
    drawing.label(layout, top, "Metal4", "vdd", vdd_lower.center().x, vdd_lower.center().y)
    drawing.label(layout, top, "Metal4", "vss", (vss.left + vss.right) / 2, vss.center().y)
    return top


if __name__ == "__main__":
    layout = drawing.new_layout()
    top = draw_ring(layout)
    os.makedirs(os.path.dirname(TARGET), exist_ok=True)
    layout.write(TARGET)
    size = top.dbbox()
    print(f"ring: {size.width():.2f} x {size.height():.2f} um, written to {TARGET}")
