# Layout helpers for the drawn leaves

import os
import sys

import klayout.db as pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(PDK, "libs.tech", "klayout")
FIXED_CELLS = os.path.join(PDK, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# layer numbers, drawing and pin purposes
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "nSD": 7, "NWell": 31,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "MIM": 36, "Vmim": 129, "EXTBlock": 111,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, cut space and metal enclosure of each via level
# Cuts are spaced for arrays of more than three rows and columns (V1.b1), whatever the array.
# Enclosures are taken on every side at the larger end-cap value, which keeps the stacks simple.
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42),
}


def _load_pcells():
    """Register the SG13_dev PCell library once."""
    if pya.Library.library_by_name("SG13_dev") is not None:
        return
    os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)
    sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
    sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)


def new_layout(name):
    """Return (layout, top cell) for technology sg13g2."""
    _load_pcells()
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def layer(layout, name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def pcell(layout, top, device, params, x, y, rotation=0, mirror=False):
    """Place one SG13_dev PCell at (x, y) um and return the instance."""
    library = pya.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(device)
    if declaration is None:
        raise ValueError(f"no PCell {device} in SG13_dev")
    cell_index = layout.add_pcell_variant(library, declaration.id(), params)
    trans = pya.DTrans(rotation, mirror, pya.DVector(x, y))
    return top.insert(pya.DCellInstArray(cell_index, trans))


def npn(layout, top, x, y, rotation=0, mirror=False):
    """Place the kit's fixed single-emitter npn13G2 cell at (x, y) um."""
    cell = layout.cell("npn13G2")
    if cell is None:
        source = pya.Layout()
        source.read(FIXED_CELLS)
        cell = layout.create_cell("npn13G2")
        cell.copy_tree(source.cell("npn13G2"))
    trans = pya.DTrans(rotation, mirror, pya.DVector(x, y))
    return top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def rect(layout, top, name, x1, y1, x2, y2, purpose=0):
    """Draw one rectangle in um and return its box."""
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(layout, name, purpose)).insert(box)
    return box


def wire(layout, top, name, points, width):
    """Draw a Manhattan path through points (um) with square ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(layout, top, name, min(xa, xb) - half, min(ya, yb) - half,
             max(xa, xb) + half, max(ya, yb) + half)


def cuts(layout, top, cut, x1, y1, x2, y2):
    """Fill a box with as many cuts of one via level as fit with their enclosure."""
    size, space, enclosure = CUT_RULES[cut]
    inner_w = (x2 - x1) - 2 * enclosure
    inner_h = (y2 - y1) - 2 * enclosure
    columns = max(1, int((inner_w + space) // (size + space) + 1e-9))
    rows = max(1, int((inner_h + space) // (size + space) + 1e-9))
    if inner_w < size - 1e-9 or inner_h < size - 1e-9:
        raise ValueError(f"{cut} does not fit in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    span_w = columns * size + (columns - 1) * space
    span_h = rows * size + (rows - 1) * space
    x0 = x1 + ((x2 - x1) - span_w) / 2
    y0 = y1 + ((y2 - y1) - span_h) / 2
    for column in range(columns):
        for row in range(rows):
            xc = round((x0 + column * (size + space)) * 200) / 200
            yc = round((y0 + row * (size + space)) * 200) / 200
            rect(layout, top, cut, xc, yc, xc + size, yc + size)


def via_stack(layout, top, x1, y1, x2, y2, bottom="Metal1", top_metal="Metal2"):
    """Join every metal from bottom to top_metal over one box (um), with a pad on each."""
    first = METALS.index(bottom)
    last = METALS.index(top_metal)
    for index in range(first, last + 1):
        rect(layout, top, METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        cuts(layout, top, CUTS[index], x1, y1, x2, y2)


def pin(layout, top, metal, x1, y1, x2, y2, net):
    """Draw a labelled pin: metal, a pin shape over it and text on the pin layer."""
    rect(layout, top, metal, x1, y1, x2, y2)
    box = rect(layout, top, metal, x1, y1, x2, y2, purpose=2)
    text = pya.DText(net, pya.DTrans(pya.DVector(box.center().x, box.center().y)))
    text.size = 0.2
    top.shapes(layer(layout, metal, 2)).insert(text)


def shapes(layout, instance, name, purpose=0):
    """Boxes (um) of one layer inside a placed instance, in the parent's frame, merged."""
    region = pya.Region(instance.cell.begin_shapes_rec(layer(layout, name, purpose)))
    region.merge()
    region.transform(instance.cplx_trans)
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def bbox(layout, instance):
    return instance.bbox().to_dtype(layout.dbu)


def write(layout, top, width=600):
    """Write build/gds/CELL.gds and doc/plots/layout_CELL.png under the project root."""
    name = top.name
    gds = os.path.join(ROOT, "build", "gds", name + ".gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    print(f"wrote {os.path.relpath(gds, ROOT)}")
    png = os.path.join(ROOT, "doc", "plots", f"layout_{name}.png")
    os.makedirs(os.path.dirname(png), exist_ok=True)
    _snapshot(gds, png, width)
    print(f"wrote {os.path.relpath(png, ROOT)}")
    return gds


def _snapshot(gds, png, width):
    """Render the GDS with the kit's layer colours through a LayoutView."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    # hide the device names and the MIM via field, which bury the wiring at this size
    for layer_view in view.each_layer():
        if layer_view.source_layer in (63, 129):
            layer_view.visible = False
    view.zoom_fit()
    box = view.box()
    height = max(100, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


def cut_row(layout, top, cut, x1, x2, y_center):
    """Place a row of cuts centred on y_center between x1 and x2 (um), for narrow bars."""
    size, space, _ = CUT_RULES[cut]
    count = max(1, int(((x2 - x1) + space) // (size + space) + 1e-9))
    span = count * size + (count - 1) * space
    x0 = x1 + ((x2 - x1) - span) / 2
    for index in range(count):
        xc = round((x0 + index * (size + space)) * 200) / 200
        yc = round((y_center - size / 2) * 200) / 200
        rect(layout, top, cut, xc, yc, xc + size, yc + size)


def mos(layout, top, device, w, l, ng, x, y, diode=False):
    """Place a MOS PCell with its wiring; return the gate, bottom and top terminal boxes (um).

    Gate fingers are joined by a poly bar above the device with a Metal1 bar over it, which
    runs past the left end for a tap (key "gate_tap"). Even diffusion strips are joined on
    Metal2 below the device ("bottom"), odd strips on Metal2 above the gate bar ("top").
    With diode set, the odd strips are tied to the gate bar.
    """
    instance = pcell(layout, top, device, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
    strips = sorted(shapes(layout, instance, "Metal1"), key=lambda box: box.left)
    fingers = sorted(shapes(layout, instance, "GatPoly"), key=lambda box: box.left)
    bottom, height = strips[0].bottom, strips[0].top
    left, right = strips[0].left - 0.065, strips[-1].right + 0.065

    # join the gates on poly, contact them under a Metal1 bar
    bar_low, bar_high = height + 0.20, height + 0.52
    for finger in fingers:
        rect(layout, top, "GatPoly", finger.left, height, finger.right, bar_high)
        xc = finger.center().x
        rect(layout, top, "Cont", xc - 0.08, height + 0.28, xc + 0.08, height + 0.44)
    rect(layout, top, "GatPoly", fingers[0].left, bar_low, fingers[-1].right, bar_high)
    gate = rect(layout, top, "Metal1", fingers[0].left - 1.2, bar_low, strips[-1].right + 0.1, bar_high)
    gate_tap = pya.DBox(gate.left, bar_low, gate.left + 0.6, bar_high)
    via_stack(layout, top, gate_tap.left, gate_tap.bottom, gate_tap.right, gate_tap.top, "Metal1", "Metal2")

    # widen each strip for Via1 and take it up or down on Metal2
    for index, strip in enumerate(strips):
        xc = strip.center().x
        rect(layout, top, "Metal1", xc - 0.145, bottom, xc + 0.145, height)
        cuts(layout, top, "Via1", xc - 0.145, bottom, xc + 0.145, height)
        if index % 2 == 0:
            rect(layout, top, "Metal2", xc - 0.145, bottom - 0.9, xc + 0.145, height)
        else:
            rect(layout, top, "Metal2", xc - 0.145, bottom, xc + 0.145, height + 1.3)
            if diode:
                cuts(layout, top, "Via1", xc - 0.145, bar_low, xc + 0.145, bar_high)
    low = rect(layout, top, "Metal2", left, bottom - 0.9, right, bottom - 0.5)
    high = rect(layout, top, "Metal2", left, height + 0.9, right, height + 1.3)
    return {"instance": instance, "gate": gate, "gate_tap": gate_tap, "bottom": low, "top": high}


# thick gate oxide, drawn over whole rows of hv devices
LAYERS["ThickGateOx"] = 44
