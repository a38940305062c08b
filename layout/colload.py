# ---------------------------------------------------------------------------
# colload.py    column current sink, drawn from kit PCells
# ---------------------------------------------------------------------------

import argparse
import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LIBRARY = "SG13_dev"
LAYER_PROPERTIES = os.path.join(KIT_PYTHON, "..", "tech", "sg13g2.lyp")

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "ThickGateOx": (44, 0),
}


# ---------------------------------------------------------------------------
# Generic helpers
# ---------------------------------------------------------------------------

def layer(layout, name):
    return layout.layer(*LAYERS[name])


def variant(layout, name, **params):
    """One kit PCell with its declared defaults updated by params."""
    declaration = pya.Library.library_by_name(LIBRARY).layout().pcell_declaration(name)
    values = {p.name: p.default for p in declaration.get_parameters()}
    values.update(params)
    return layout.create_cell(name, LIBRARY, values)


def place(parent, cell, x, y, rotation=0):
    transform = pya.DCplxTrans(1.0, rotation, False, x, y)
    parent.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return transform


def boxes(layout, cell, name, transform=pya.DCplxTrans()):
    """Shapes of one layer of a cell, in the coordinates of its parent."""
    found = []
    shapes = cell.begin_shapes_rec(layer(layout, name))
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()).transformed(transform))
        shapes.next()
    return found


def rect(layout, cell, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layout, cell, x, y, bottom="Metal1", top="Metal2", columns=1):
    place(cell, variant(layout, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=1), x, y)


def pin(layout, cell, name, net, x1, y1, x2, y2):
    rect(layout, cell, name, x1, y1, x2, y2)
    cell.shapes(layer(layout, name)).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# ---------------------------------------------------------------------------
# Column sink
# ---------------------------------------------------------------------------

def draw_colload(layout):
    unit     = {"w": "40u", "l": "2u", "ng": "4"}
    dummy    = {"w": "20u", "l": "2u", "ng": "2"}
    resistor = {"w": "0.5u", "l": "60u"}
    mirror   = ["dummy", "xmbo1", "xmbi", "xmbo2", "dummy"]
    cascode  = ["dummy", "xmco1", "xmci", "xmco2", "dummy"]
    gap      = 1.0      # active to active within a row
    row_gap  = 2.0      # mirror active to cascode active
    strap    = 0.16     # strip extensions, as wide as the PCell's
    bus      = 0.3      # Metal2 buses
    riser    = 0.3      # Metal1 up to the resistor ends
    margin   = 1.5      # devices to the inner edge of the tie ring
    tie      = 0.78     # tie ring width

    top = layout.create_cell("colload")
    unit_cell = variant(layout, "nmosHV", **unit)
    dummy_cell = variant(layout, "nmosHV", **dummy)
    height = max(box.top for box in boxes(layout, unit_cell, "Activ"))
    y_cascode = height + row_gap

    # devices, mirror row below and cascode row above
    rows = []
    for order, y in [(mirror, 0.0), (cascode, y_cascode)]:
        devices = []
        x = 0.0
        for name in order:
            cell = dummy_cell if name == "dummy" else unit_cell
            transform = place(top, cell, x, y)
            width = max(box.right for box in boxes(layout, cell, "Activ"))
            strips = sorted(box.center().x for box in boxes(layout, cell, "Metal1", transform))
            fingers = sorted(boxes(layout, cell, "GatPoly", transform), key=lambda box: box.left)
            devices.append({"name": name, "x": x, "right": x + width, "strips": strips, "fingers": fingers})
            x += width + gap
        rows.append(devices)
    mirror_row, cascode_row = rows
    row_left, row_right = mirror_row[0]["x"], mirror_row[-1]["right"]

    # levels of poly bars and buses
    y_mirror_bar = height + 0.33
    y_tail = height + 1.1
    y_cascode_bar = y_cascode + height + 0.33
    y_col = y_cascode + height + 1.2
    y_gate = y_cascode + height + 2.0
    y_resistor = y_gate + 2.0

    # resistor along the rows, centred over them
    resistor_cell = variant(layout, "rppd", **resistor)
    rotated = pya.DCplxTrans(1.0, 90, False, 0, 0)
    ends = sorted(boxes(layout, resistor_cell, "Metal1", rotated), key=lambda box: box.left)
    shift_x = (row_left + row_right - ends[0].center().x - ends[-1].center().x) / 2
    shift_y = y_resistor - ends[0].center().y
    place(top, resistor_cell, shift_x, shift_y, rotation=90)
    x_ibload = ends[0].center().x + shift_x
    x_gate = ends[-1].center().x + shift_x
    y_ends = ends[0].center().y + shift_y

    # One oxide rectangle covers both rows, because the PCells' own ones sit
    # closer together than TGO.e allows.
    rect(layout, top, "ThickGateOx", row_left - 0.6, -0.6, row_right + 0.6, y_cascode + height + 0.8)

    # mirror row: sources down to the ring, drains up to the cascodes
    y_ring = -margin - tie
    for device in mirror_row:
        for index, x in enumerate(device["strips"]):
            if device["name"] == "dummy" or index % 2 == 0:
                rect(layout, top, "Metal1", x - strap / 2, y_ring + tie / 2, x + strap / 2, 0.0)
            else:
                rect(layout, top, "Metal1", x - strap / 2, height, x + strap / 2, y_cascode)

    # mirror gates: poly bar, contacts at the source strips
    for device in mirror_row:
        first, last = device["fingers"][0], device["fingers"][-1]
        if device["name"] == "dummy":
            rect(layout, top, "GatPoly", first.left, height + 0.18, last.right, height + 0.48)
            for finger in device["fingers"]:
                via(layout, top, finger.center().x, y_mirror_bar, bottom="GatPoly", top="Metal1", columns=2)
            rect(layout, top, "Metal1", device["strips"][0] - strap / 2, height,
                 device["strips"][-1] + strap / 2, height + 0.5)
            continue
        sources = device["strips"][0::2]
        rect(layout, top, "GatPoly", sources[0] - 0.32, height + 0.18, sources[-1] + 0.32, height + 0.48)
        for x in sources:
            via(layout, top, x, y_mirror_bar, bottom="GatPoly", top="Metal2", columns=2)
    units = [device for device in mirror_row if device["name"] != "dummy"]
    rect(layout, top, "Metal2", units[0]["strips"][0] - 0.35, y_mirror_bar - bus / 2,
         x_gate + riser / 2, y_mirror_bar + bus / 2)

    # output tail, shared by both output units
    outputs = [device for device in mirror_row if device["name"] in ("xmbo1", "xmbo2")]
    for device in outputs:
        for x in device["strips"][1::2]:
            via(layout, top, x, y_tail)
    rect(layout, top, "Metal2", outputs[0]["strips"][1] - 0.145, y_tail - bus / 2,
         outputs[-1]["strips"][-2] + 0.145, y_tail + bus / 2)

    # input tail, on Metal1 under the output tail
    drains = [device for device in mirror_row if device["name"] == "xmbi"][0]["strips"][1::2]
    rect(layout, top, "Metal1", drains[0] - strap / 2, y_tail - strap / 2, drains[-1] + strap / 2, y_tail + strap / 2)

    # cascode row: dummies down to the mirror dummies, drains up to the buses
    y_drain = {"xmco1": y_col, "xmco2": y_col, "xmci": y_gate}
    for device in cascode_row:
        for index, x in enumerate(device["strips"]):
            if device["name"] == "dummy":
                rect(layout, top, "Metal1", x - strap / 2, height + 0.3, x + strap / 2, y_cascode)
            elif index % 2 == 0:
                rect(layout, top, "Metal1", x - strap / 2, y_cascode + height, x + strap / 2, y_drain[device["name"]])
                via(layout, top, x, y_drain[device["name"]])

    # cascode gates: poly bar, contacts at the source strips
    for device in cascode_row:
        first, last = device["fingers"][0], device["fingers"][-1]
        bar_bottom = y_cascode + height
        rect(layout, top, "GatPoly", first.left, bar_bottom + 0.18, last.right, bar_bottom + 0.48)
        if device["name"] == "dummy":
            for finger in device["fingers"]:
                via(layout, top, finger.center().x, y_cascode_bar, bottom="GatPoly", top="Metal1", columns=2)
            rect(layout, top, "Metal1", device["strips"][0] - strap / 2, bar_bottom,
                 device["strips"][-1] + strap / 2, bar_bottom + 0.5)
            continue
        for x in device["strips"][1::2]:
            via(layout, top, x, y_cascode_bar, bottom="GatPoly", top="Metal2", columns=2)

    # cascode gate, COL and diode buses
    cascodes = {device["name"]: device for device in cascode_row}
    rect(layout, top, "Metal2", x_ibload - riser / 2, y_cascode_bar - bus / 2,
         cascodes["xmco2"]["strips"][-2] + 0.35, y_cascode_bar + bus / 2)
    rect(layout, top, "Metal2", cascodes["xmco1"]["strips"][0] - 0.145, y_col - bus / 2,
         cascodes["xmco2"]["strips"][-1] + 0.145, y_col + bus / 2)
    rect(layout, top, "Metal2", cascodes["xmci"]["strips"][0] - 0.145, y_gate - bus / 2,
         x_gate + riser / 2, y_gate + bus / 2)

    # risers to the resistor ends
    rect(layout, top, "Metal1", x_ibload - riser / 2, y_cascode_bar - 0.15, x_ibload + riser / 2, y_ends)
    via(layout, top, x_ibload, y_cascode_bar)
    rect(layout, top, "Metal1", x_gate - riser / 2, y_mirror_bar - 0.15, x_gate + riser / 2, y_ends)
    via(layout, top, x_gate, y_mirror_bar)
    via(layout, top, x_gate, y_gate)

    # substrate tie ring
    inner_left = min(row_left, x_ibload) - margin
    inner_right = max(row_right, x_gate) + margin
    inner_top = y_resistor + margin
    ring_width = inner_right - inner_left + 2 * tie
    ring_height = inner_top - (y_ring + tie)
    bar = variant(layout, "ptap1", w=f"{ring_width:.3f}u", l=f"{tie}u")
    side = variant(layout, "ptap1", w=f"{tie}u", l=f"{ring_height:.3f}u")
    place(top, bar, inner_left - tie, y_ring)
    place(top, bar, inner_left - tie, inner_top)
    place(top, side, inner_left - tie, y_ring + tie)
    place(top, side, inner_right, y_ring + tie)

    # ports
    pin(layout, top, "Metal2.pin", "COL", cascodes["xmco1"]["strips"][0], y_col - bus / 2,
        cascodes["xmco2"]["strips"][-1], y_col + bus / 2)
    pin(layout, top, "Metal1.pin", "IBLOAD", x_ibload - riser / 2, y_cascode_bar + 0.5,
        x_ibload + riser / 2, y_ends - 0.5)
    pin(layout, top, "Metal1.pin", "VSS", inner_left, y_ring + 0.2, inner_right, y_ring + tie - 0.2)
    return top


# ---------------------------------------------------------------------------
# Picture for the documents
# ---------------------------------------------------------------------------

def plot_colload(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 560)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the column sink and write colload.gds.")
    parser.add_argument("folder", nargs="?", help="output folder, for example build/gds")
    parser.add_argument("--png", metavar="FILE", help="also write a picture of the cell")
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("the output folder is missing (layout/colload.py build/gds)")

    os.makedirs(arguments.folder, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    top = draw_colload(layout)
    gds = os.path.join(arguments.folder, "colload.gds")
    layout.write(gds)
    box = top.dbbox()
    print(f"wrote {gds}, {box.width():.2f} x {box.height():.2f} um")

    if arguments.png:
        plot_colload(gds, arguments.png)
        print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
