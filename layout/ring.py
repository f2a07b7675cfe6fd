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

# signal wires on Metal3 and Metal4, their Via3 landings and the slot pitch in a gap
WIRE = 0.5
LAND = 1.0
PITCH = 1.4
MARGIN = 0.8

# supplies
SUPPLY = 2.0
JOINT = 3.0
VSS_BOTTOM = -2.5

# gaps between the delay cells, which hold no verticals
CELL_GAP = 2.0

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


def place(top, cell, pins, x, mirror=False):
    width = cell.dbbox().right
    if mirror:
        transform = pya.DCplxTrans(1.0, 180, True, x + width, 0)
    else:
        transform = pya.DCplxTrans(1.0, 0, False, x, 0)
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


def capacitor(layout, top, x, y):
    """A cap_cmim with its MIM's lower-left corner at (x, y), bottom plate tied down to the vss Metal4."""
    drawing.device(layout, top, "cmim", x, y, **CAPACITOR)
    size = 10.0

    # join the bottom plate to vss below the MIM
    drawing.box(layout, top, "Metal5", x - 0.6, VSS_BOTTOM + 0.5, x + size + 0.6, y)
    drawing.vias(layout, top, "Via4", x - 0.6, VSS_BOTTOM + 0.5, x + size + 0.6, y - 2.0)

    # carry the top plate up on TopMetal1 to an island of Metal5
    middle = x + size / 2
    drawing.box(layout, top, "TopMetal1", middle - 1.0, y + size - 0.5, middle + 1.0, y + size + 4.0)
    island = (middle - 0.7, y + size + 2.2, middle + 0.7, y + size + 3.6)
    drawing.box(layout, top, "TopVia1", middle - 0.21, island[1] + 0.49, middle + 0.21, island[1] + 0.91)
    drawing.vias(layout, top, "Via4", *island)
    return middle, (island[1] + island[3]) / 2


def draw_ring(layout):
    top = layout.create_cell(NAME)

    # blocks, each drawn once
    dac_cell, dac_pins = band_dac.draw(layout)
    bias_cell, bias_pins = replica_bias.draw(layout)
    stage_cell, stage_pins = delay_cell.draw(layout)
    buffer_cell, buffer_pins = duty_buffer.draw(layout)
    stage_width = stage_cell.dbbox().width()
    buffer_width = buffer_cell.dbbox().width()

    # gaps and their verticals, left to right
    x = dac_cell.dbbox().width()
    gap1, width1 = slots(x, 2, joint=True)
    x_bias = x + width1
    x = x_bias + bias_cell.dbbox().width()
    gap2, width2 = slots(x, 6, joint=True)
    joint2 = x + MARGIN
    x_cells = [x + width2 + index * (stage_width + CELL_GAP) for index in range(3)]
    x = x_cells[2] + stage_width
    gap3, width3 = slots(x, 6, joint=True)
    joint3 = x + MARGIN
    x_buffer = x + width3
    x = x_buffer + buffer_width
    gap4, width4 = slots(x, 4)
    x_bufferb = x + width4
    x = x_bufferb + buffer_width
    gap5, width5 = slots(x, 6)
    x_rc = x + width5

    dac = place(top, dac_cell, dac_pins, 0)
    bias = place(top, bias_cell, bias_pins, x_bias)
    cells = [place(top, stage_cell, stage_pins, position) for position in x_cells]
    buffer = place(top, buffer_cell, buffer_pins, x_buffer)
    bufferb = place(top, buffer_cell, buffer_pins, x_bufferb, mirror=True)
    blocks = [dac, bias] + cells + [buffer, bufferb]

    # vss on Metal4 along every block's bottom rail
    right_end = x_rc + 32.0
    vss = drawing.box(layout, top, "Metal4", 0, VSS_BOTTOM, right_end, SUPPLY)
    for block in blocks:
        land(layout, top, block["vss"], block)

    # vdd on Metal4 over each rail, joined by Metal3 in the gaps where heights step
    rails = []
    for block in blocks:
        land(layout, top, block["vdd"], block)
        rail = block["vdd"]
        rails.append(pya.DBox(block["outline"].left, rail.bottom, block["outline"].right, rail.top + SUPPLY))
    dac_rail, bias_rail, cell_rail, buffer_rail = rails[0], rails[1], rails[2], rails[5]
    dac_rail = pya.DBox(dac["vdd"].left, dac_rail.bottom, gap1[0] - LAND / 2 - MARGIN, dac_rail.top)
    bias_rail = pya.DBox(dac_rail.right - JOINT, bias_rail.bottom, bias_rail.right + MARGIN + JOINT, bias_rail.top)
    cell_rail = pya.DBox(joint2, cell_rail.bottom, joint3 + JOINT, cell_rail.top)
    buffer_rail = pya.DBox(joint3, buffer_rail.bottom, bufferb["outline"].right, buffer_rail.top)
    for rail in (dac_rail, bias_rail, cell_rail, buffer_rail):
        drawing.box(layout, top, "Metal4", rail.left, rail.bottom, rail.right, rail.top)
    low, high = sorted((dac_rail, bias_rail), key=lambda item: item.top)
    supply_joint(layout, top, dac_rail.right - JOINT, low, high)
    supply_joint(layout, top, joint2, cell_rail, bias_rail)
    supply_joint(layout, top, joint3, cell_rail, buffer_rail)

    # channel above the cells and buffers
    channel = max(cell_rail.top, buffer_rail.top) + 0.5 + WIRE
    y_a, y_ab = channel, channel + 1.2
    y_avg, y_bavg = channel + 4.2, channel + 4.2 + PITCH
    y_ck, y_ckb = y_bavg + 3.0, y_bavg + 3.0 + PITCH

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

    # stage wires, equal for both phases
    for this, following in zip(cells, cells[1:]):
        for output, input_ in (("outp", "inp"), ("outn", "inn")):
            start = land(layout, top, this[output])
            end = land(layout, top, following[input_])
            path(layout, top, "Metal4", [start, end])

    # bias lines through the cells from the replica
    # one slot kept empty between vbp and the ab return
    x_vbn, x_vbnf, x_vbp, x_ab_left, x_a_left = gap2[:3] + gap2[4:]
    for net, x_gap in (("vbn", x_vbn), ("vbnf", x_vbnf), ("vbp", x_vbp)):
        ends = [land(layout, top, cell[net]) for cell in cells]
        source = land(layout, top, bias[net])
        path(layout, top, "Metal4", [source, (x_gap, source[1])])
        vertical(layout, top, x_gap, [source[1], ends[0][1]])
        stop = ends[-1][0] if net != "vbnf" else gap5[0]
        path(layout, top, "Metal4", [(x_gap, ends[0][1]), (stop, ends[0][1])])

    # buffer pins with their escapes on Metal4
    def escapes(block):
        """Where each of a buffer's edge pins leaves it, at a height free of the other pins."""
        outer = {net: land(layout, top, block[net]) for net in ("inp", "inn", "vbn", "trim", "trimb")}
        rise = max(block["inp"].top, block["inn"].top) + 1.25
        drop = min(block["trim"].bottom, block["trimb"].bottom) - 0.8
        path(layout, top, "Metal4", [outer["inn"], (outer["inn"][0], rise)])
        path(layout, top, "Metal4", [outer["trimb"], (outer["trimb"][0], drop)])
        path(layout, top, "Metal4", [outer["trim"], (outer["trim"][0], drop - PITCH)])
        return {"inp": outer["inp"], "inn": (outer["inn"][0], rise), "vbn": outer["vbn"],
                "trimb": (outer["trimb"][0], drop), "trim": (outer["trim"][0], drop - PITCH)}

    left = escapes(buffer)
    right = escapes(bufferb)

    # vbnf down to both buffers' tails
    for escape, x_gap in ((left["vbn"], gap3[0]), (right["vbn"], gap5[0])):
        y_line = cells[0]["vbnf"].center().y
        path(layout, top, "Metal4", [escape, (x_gap, escape[1])])
        vertical(layout, top, x_gap, [escape[1], y_line])

    # last stage crossed back to the first, both return wires of one length
    x_a_right, x_ab_right = gap3[1], gap3[2]
    a_out = land(layout, top, cells[2]["outn"])
    ab_out = land(layout, top, cells[2]["outp"])
    a_in = land(layout, top, cells[0]["inp"])
    ab_in = land(layout, top, cells[0]["inn"])
    x_a_far, x_ab_far = gap5[1], gap5[2]
    path(layout, top, "Metal4", [a_out, (x_a_right, a_out[1])])
    path(layout, top, "Metal4", [ab_out, (x_ab_right, ab_out[1])])
    vertical(layout, top, x_a_right, [a_out[1], left["inp"][1], y_a])
    vertical(layout, top, x_ab_right, [ab_out[1], left["inn"][1], y_ab])
    # Return just above the cells' vdd, and reach the far buffer through the channel, which
    # clears the taller buffers. Equal length needs the ab return 1.2 um above the a return.
    y_return = cell_rail.top + 2.0 + LAND / 2
    vertical(layout, top, x_a_right, [y_return])
    vertical(layout, top, x_ab_right, [y_return + 1.2])
    path(layout, top, "Metal4", [(x_a_left, y_return), (x_a_right, y_return)])
    path(layout, top, "Metal4", [(x_ab_left, y_return + 1.2), (x_ab_right, y_return + 1.2)])
    path(layout, top, "Metal4", [(x_a_right, y_a), (x_a_far, y_a)])
    path(layout, top, "Metal4", [(x_ab_right, y_ab), (x_ab_far, y_ab)])
    vertical(layout, top, x_a_left, [a_in[1], y_return])
    vertical(layout, top, x_ab_left, [ab_in[1], y_return + 1.2])
    path(layout, top, "Metal4", [(x_a_left, a_in[1]), a_in])
    path(layout, top, "Metal4", [(x_ab_left, ab_in[1]), ab_in])

    # a and ab into both buffers
    path(layout, top, "Metal4", [left["inp"], (x_a_right, left["inp"][1])])
    path(layout, top, "Metal4", [left["inn"], (x_ab_right, left["inn"][1])])
    path(layout, top, "Metal4", [right["inn"], (x_a_far, right["inn"][1])])
    path(layout, top, "Metal4", [right["inp"], (x_ab_far, right["inp"][1])])
    vertical(layout, top, x_a_far, [right["inn"][1], y_a])
    vertical(layout, top, x_ab_far, [right["inp"][1], y_ab])

    # cross-coupled outputs between the buffers
    x_ck, x_ckpre, x_ckbpre, x_ckb = gap4
    own = land(layout, top, buffer["own"])
    mate = land(layout, top, buffer["mate"])
    own_b = land(layout, top, bufferb["own"])
    mate_b = land(layout, top, bufferb["mate"])
    low = min(buffer["mate"].bottom, buffer["out"].bottom) - 1.2
    path(layout, top, "Metal4", [own, (x_ckpre, own[1])])
    path(layout, top, "Metal4", [mate_b, (mate_b[0], low - PITCH), (x_ckpre, low - PITCH)])
    vertical(layout, top, x_ckpre, [own[1], low - PITCH])
    path(layout, top, "Metal4", [own_b, (x_ckbpre, own_b[1])])
    path(layout, top, "Metal4", [mate, (mate[0], low), (x_ckbpre, low)])
    vertical(layout, top, x_ckbpre, [own_b[1], low])

    # clock outputs up into the channel
    out = land(layout, top, buffer["out"])
    out_b = land(layout, top, bufferb["out"])
    path(layout, top, "Metal4", [out, (x_ck, out[1])])
    path(layout, top, "Metal4", [out_b, (x_ckb, out_b[1])])
    vertical(layout, top, x_ck, [out[1], y_ck])
    vertical(layout, top, x_ckb, [out_b[1], y_ckb])
    drawing.label(layout, top, "Metal4", "ck", *out)
    drawing.label(layout, top, "Metal4", "ckb", *out_b)

    # duty RC, mirrored: XCA XRA | XRB XCB
    # one slot kept empty between ab and the averages in both gaps
    x_avg_left, x_bavg_left = gap3[5], gap3[4]
    x_avg_right, x_bavg_right = gap5[4], gap5[5]
    y_link = max(right["inn"][1], left["inn"][1]) + 3.0
    x_ca, x_ra = x_rc + 0.6, x_rc + 13.0
    x_rb, x_cb = x_ra + 4.0, x_ra + 6.4
    resistor_a = resistor(layout, top, x_ra, y_link)
    resistor_b = resistor(layout, top, x_rb, y_link + PITCH)
    plate_a = capacitor(layout, top, x_ca, 6.0)
    plate_b = capacitor(layout, top, x_cb, 6.0)
    for (low_end, high_end), x_r, y_end, y_clock, x_clock in (
            (resistor_a, x_ra, y_link, y_ck, x_ck), (resistor_b, x_rb, y_link + PITCH, y_ckb, x_ckb)):
        drawing.stack(layout, top, "Metal1", "Metal4", low_end.left, low_end.bottom, low_end.right, low_end.top)
        drawing.stack(layout, top, "Metal1", "Metal3", high_end.left, high_end.bottom, high_end.right, high_end.top)
        middle = high_end.center().x
        vertical(layout, top, middle, [high_end.center().y, y_clock])
        path(layout, top, "Metal4", [(x_clock, y_clock), (middle, y_clock)])

    # ckavg: XRA, XCA, the left buffer's trim and the right one's trimb
    path(layout, top, "Metal4", [left["trim"], (x_avg_left, left["trim"][1])])
    vertical(layout, top, x_avg_left, [left["trim"][1], y_avg])
    path(layout, top, "Metal4", [(x_avg_left, y_avg), (x_avg_right, y_avg)])
    path(layout, top, "Metal4", [right["trimb"], (x_avg_right, right["trimb"][1])])
    vertical(layout, top, x_avg_right, [right["trimb"][1], y_link, y_avg])
    path(layout, top, "Metal4", [(x_avg_right, y_link), (resistor_a[0].center().x, y_link)])
    path(layout, top, "Metal4", [plate_a, (plate_a[0], y_link)])

    # ckbavg: XRB, XCB, the left buffer's trimb and the right one's trim
    y_blink = y_link + PITCH
    path(layout, top, "Metal4", [left["trimb"], (x_bavg_left, left["trimb"][1])])
    vertical(layout, top, x_bavg_left, [left["trimb"][1], y_bavg])
    path(layout, top, "Metal4", [(x_bavg_left, y_bavg), (x_bavg_right, y_bavg)])
    path(layout, top, "Metal4", [right["trim"], (x_bavg_right, right["trim"][1])])
    vertical(layout, top, x_bavg_right, [right["trim"][1], y_blink, y_bavg])
    path(layout, top, "Metal4", [(x_bavg_right, y_blink), (plate_b[0], y_blink)])
    path(layout, top, "Metal4", [plate_b, (plate_b[0], y_blink)])

    # supply ports
    drawing.label(layout, top, "Metal4", "vdd", cell_rail.center().x, cell_rail.center().y)
    drawing.label(layout, top, "Metal4", "vss", (vss.left + vss.right) / 2, vss.center().y)
    return top


if __name__ == "__main__":
    layout = drawing.new_layout()
    top = draw_ring(layout)
    os.makedirs(os.path.dirname(TARGET), exist_ok=True)
    layout.write(TARGET)
    size = top.dbbox()
    print(f"ring: {size.width():.2f} x {size.height():.2f} um, written to {TARGET}")
