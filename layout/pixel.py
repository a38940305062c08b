# ---------------------------------------------------------------------------
# pixel.py    3T pixel leaf cell, drawn from kit PCells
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
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "ThickGateOx": (44, 0),
    "prBoundary":  (189, 4),
}

# Stack from poly up: each cut with the layer below and above it
STACK = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
CUT   = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19}
PAD   = {"GatPoly": 0.30, "Metal1": 0.40, "Metal2": 0.40, "Metal3": 0.40}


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
    """Shapes of one layer of a cell, in its parent's coordinates, left to right."""
    found = []
    shapes = cell.begin_shapes_rec(layer(layout, name))
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()).transformed(transform))
        shapes.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))


def rect(layout, cell, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layout, cell, x, y, bottom="Metal1", top="Metal2"):
    """One cut per level from bottom to top, each metal padded to its minimum area."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for name in levels:
        size = CUT.get(name, PAD.get(name))
        rect(layout, cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin(layout, cell, name, net, x1, y1, x2, y2):
    """A wire on a metal, with its pin shape and the net's label on the pin layer."""
    rect(layout, cell, name, x1, y1, x2, y2)
    rect(layout, cell, name + ".pin", x1, y1, x2, y2)
    cell.shapes(layer(layout, name + ".pin")).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# ---------------------------------------------------------------------------
# Pixel
# ---------------------------------------------------------------------------

def draw_pixel(layout):
    reset    = {"w": "4.5u", "l": "4.5u", "ng": "1"}
    follower = {"w": "4u",   "l": "0.6u", "ng": "1"}
    select   = {"w": "12u",  "l": "0.45u", "ng": "2"}

    pitch      = 15.0
    open_side  = 5.6     # photodiode corner, top right, nothing drawn in it
    row_width  = 0.38
    rail_width = 0.6
    rows       = {"RST": 9.15, "RDR": 8.50, "SEL": 1.97}
    rails      = {"VSS": 0.8, "COL": 1.9, "VDD": 3.0}

    top = layout.create_cell("pixel")
    open_edge = pitch - open_side
    rect(layout, top, "prBoundary", 0, 0, pitch, pitch)

    # Devices
    cells = {name: variant(layout, "nmosHV", **size)
             for name, size in (("reset", reset), ("follower", follower), ("select", select))}
    active = {name: max(boxes(layout, cell, "Activ"), key=lambda box: box.area()) for name, cell in cells.items()}

    # The reset device sits left of the open corner with its source column
    # facing it, and the follower's gate right below that column, so SN is
    # the column, one short drop and a stub to the diode's edge.
    reset_at = place(top, cells["reset"], open_edge - 0.32 - active["reset"].right,
                     open_edge + 0.5 - active["reset"].bottom)
    reset_metal = boxes(layout, cells["reset"], "Metal1", reset_at)
    reset_poly = boxes(layout, cells["reset"], "GatPoly", reset_at)[0]
    sense = reset_metal[-1]
    drain = reset_metal[0]

    follower_poly = boxes(layout, cells["follower"], "GatPoly")[0]
    follower_at = place(top, cells["follower"], sense.center().x - follower_poly.center().x,
                        open_edge - 0.55 - active["follower"].top)
    follower_metal = boxes(layout, cells["follower"], "Metal1", follower_at)
    follower_poly = boxes(layout, cells["follower"], "GatPoly", follower_at)[0]
    follower_active = active["follower"].transformed(follower_at)

    select_at = place(top, cells["select"], follower_active.left - 0.4 - active["select"].right,
                      open_edge - 1.1 - active["select"].top)
    select_metal = boxes(layout, cells["select"], "Metal1", select_at)
    select_poly = boxes(layout, cells["select"], "GatPoly", select_at)
    select_active = active["select"].transformed(select_at)

    tap = variant(layout, "ptap1", w="0.78u", l="0.78u")
    tap_at = place(top, tap, rails["VSS"] - 0.39, 0.3)
    tap_metal = boxes(layout, tap, "Metal1", tap_at)[0]

    # Thick oxide
    # It is drawn out to the cell edges, so that abutted pixels merge it and
    # leave no narrow gap between two oxide edges.
    rect(layout, top, "ThickGateOx", 0, 0, pitch, open_edge)
    rect(layout, top, "ThickGateOx", 0, 0, open_edge, pitch)

    # Row lines and column rails
    for net, y in rows.items():
        pin(layout, top, "Metal2", net, 0, y - row_width / 2, pitch, y + row_width / 2)
    for net, x in rails.items():
        pin(layout, top, "Metal3", net, x - rail_width / 2, 0, x + rail_width / 2, pitch)

    # Sense node
    gate_y = follower_active.top + 0.30
    rect(layout, top, "GatPoly", follower_poly.left, follower_poly.top, follower_poly.right, gate_y + 0.15)
    via(layout, top, follower_poly.center().x, gate_y, "GatPoly", "Metal1")
    rect(layout, top, "Metal1", sense.left, gate_y, sense.right, sense.bottom)
    stub_y = sense.center().y
    pin(layout, top, "Metal1", "SN", sense.right, stub_y - 0.2, open_edge, stub_y + 0.2)

    # Reset gate and drain
    gate_x = reset_poly.left + 0.5
    rect(layout, top, "GatPoly", gate_x - 0.15, rows["RST"] - 0.15, gate_x + 0.15, reset_poly.bottom)
    via(layout, top, gate_x, rows["RST"], "GatPoly", "Metal2")
    rect(layout, top, "Metal1", drain.left, rows["RDR"], drain.right, drain.bottom)
    via(layout, top, drain.center().x, rows["RDR"], "Metal1", "Metal2")

    # Follower source to the select device, drain to VDD
    source, supply = follower_metal[0], follower_metal[-1]
    outer_left, middle, outer_right = select_metal
    rect(layout, top, "Metal1", outer_right.left, max(source.bottom, outer_right.bottom),
         source.right, min(source.top, outer_right.top))
    strap_y = select_active.top + 0.2
    for column in (outer_left, outer_right):
        rect(layout, top, "Metal1", column.left, column.top, column.right, strap_y + 0.3)
    rect(layout, top, "Metal1", outer_left.left, strap_y, outer_right.right, strap_y + 0.3)

    supply_y = follower_active.bottom - 0.6
    rect(layout, top, "Metal1", supply.left, supply_y, supply.right, supply.bottom)
    via(layout, top, supply.center().x, supply_y, "Metal1", "Metal3")
    rect(layout, top, "Metal3", rails["VDD"], supply_y - 0.2, supply.center().x, supply_y + 0.2)

    # Select gates to SEL, middle column to COL
    gate_x = select_active.left - 0.35
    rect(layout, top, "GatPoly", gate_x - 0.15, rows["SEL"] - 0.15, select_poly[-1].right, select_poly[0].bottom)
    via(layout, top, gate_x, rows["SEL"], "GatPoly", "Metal2")
    column_y = 0.95
    rect(layout, top, "Metal1", middle.left, column_y - 0.15, middle.right, middle.bottom)
    rect(layout, top, "Metal1", rails["COL"], column_y - 0.15, middle.right, column_y + 0.15)
    via(layout, top, rails["COL"], column_y, "Metal1", "Metal3")

    # Substrate tie to VSS
    via(layout, top, rails["VSS"], tap_metal.center().y, "Metal1", "Metal3")

    return top


# ---------------------------------------------------------------------------
# Picture for the documents
# ---------------------------------------------------------------------------

def plot_pixel(gds, png, width=600):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    hidden = {LAYERS["ThickGateOx"], (51, 0), (63, 0)}

    # Oxide, heat and pin layers cover the devices in the picture
    properties = view.begin_layers()
    while not properties.at_end():
        shown = properties.current().dup()
        source = (shown.source_layer, shown.source_datatype)
        if source in hidden or source[1] == 2:
            shown.visible = False
            view.set_layer_properties(properties, shown)
        properties.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, width)


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the pixel into OUT/pixel.gds.")
    parser.add_argument("out", nargs="?", help="output folder, for example build/gds")
    parser.add_argument("--png", metavar="FILE", help="also draw a picture of the cell")
    args = parser.parse_args()
    if not args.out:
        parser.error("give the output folder, for example build/gds")

    layout = pya.Layout()
    layout.dbu = 0.001
    top = draw_pixel(layout)
    os.makedirs(args.out, exist_ok=True)
    gds = os.path.join(args.out, "pixel.gds")
    top.write(gds)
    if args.png:
        plot_pixel(gds, args.png)


if __name__ == "__main__":
    main()
