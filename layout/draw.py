"""Drawing helpers for the ring's layout."""

import pya

DBU = 0.001
LIBRARY = "SG13_dev"

# layer and datatype of each drawn, pin and text layer
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Substrate": (40, 0), "RES": (24, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = 2
TEXT = 25

# metals from the bottom, with the via above each
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# via size, spacing in an array, and the metal overhang kept on every side
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
VIA_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42}
VIA_OVERHANG = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.42}
WIDTH_MIN = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}


def new_layout():
    layout = pya.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose if purpose else datatype)


def box(layout, cell, name, x1, y1, x2, y2):
    """A rectangle in um on a drawn layer."""
    cell.shapes(layer(layout, name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def wire(layout, cell, name, points, width):
    """A path in um with square ends that reach half a width past its end points."""
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(layout, name)).insert(path)


def vias(layout, cell, via, x1, y1, x2, y2):
    """The largest array of one via layer that fits in the box with its overhang, and the metals around it."""
    size, space, overhang = VIA_SIZE[via], VIA_SPACE[via], VIA_OVERHANG[via]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = max(1, int((x2 - x1 - 2 * overhang + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * overhang + space) // (size + space)))
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = round(((x1 + x2) - width) / 2, 3)
    bottom = round(((y1 + y2) - height) / 2, 3)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            box(layout, cell, via, x, y, x + size, y + size)
    below = METALS[VIAS.index(via)]
    above = METALS[VIAS.index(via) + 1]
    outer = (min(x1, left - overhang), min(y1, bottom - overhang),
             max(x2, left + width + overhang), max(y2, bottom + height + overhang))
    box(layout, cell, below, *outer)
    box(layout, cell, above, *outer)
    return pya.DBox(*outer)


def stack(layout, cell, lower, upper, x1, y1, x2, y2):
    """Vias from one metal up to another over the same box."""
    first, last = METALS.index(lower), METALS.index(upper)
    if first >= last:
        raise ValueError(f"{lower} is not below {upper}")
    for via in VIAS[first:last]:
        vias(layout, cell, via, x1, y1, x2, y2)
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def device(layout, cell, pcell, x, y, rotation=0, mirror=False, **parameters):
    """One of the kit's PCells at (x, y) um, its parameters given as the kit's strings."""
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise RuntimeError(f"KLayout has no library {LIBRARY}; set KLAYOUT_PATH to the kit's klayout folder")
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {pcell}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = sorted(set(parameters) - known)
    if unknown:
        raise ValueError(f"{pcell} has no parameter {', '.join(unknown)}")
    variant = layout.add_pcell_variant(library, declaration.id(), parameters)
    transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return cell.insert(pya.DCellInstArray(variant, transform))


def shapes_of(instance, layout, name):
    """Boxes in the parent's um of one drawn layer inside a placed PCell."""
    found = []
    index = layer(layout, name)
    cell = layout.cell(instance.cell_index)
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            found.append(shape.dbbox().transformed(iterator.dtrans()).transformed(instance.dcplx_trans))
        iterator.next()
    return found


def unique(boxes):
    """Boxes with duplicates dropped, in order of their corners."""
    seen = {}
    for item in boxes:
        seen[(round(item.left, 3), round(item.bottom, 3), round(item.right, 3), round(item.top, 3))] = item
    return [seen[key] for key in sorted(seen)]


def label(layout, cell, metal, name, x, y, size=0.5):
    """A port: pin shape and text on a metal, at a point inside that metal's drawn shape."""
    half = WIDTH_MIN[metal] / 2
    cell.shapes(layer(layout, metal, PIN)).insert(pya.DBox(x - half, y - half, x + half, y + half))
    text = pya.DText(name, pya.DTrans(x, y))
    text.size = size
    cell.shapes(layer(layout, metal, TEXT)).insert(text)
