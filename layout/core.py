# ---------------------------------------------------------------------------
# core.py    drawn leaf cells of the column core
# ---------------------------------------------------------------------------

import argparse
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python")]

import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402,F401

LIBRARY          = "SG13_dev"
LAYER_PROPERTIES = os.path.join(KLAYOUT_TECH, "tech/sg13g2.lyp")

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Metal4":      (50, 0),
    "Metal4.text": (50, 25),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary":  (189, 4),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PAD    = 0.4

# Hidden in the pictures, because they cover the devices
HIDDEN = {LAYERS["ThickGateOx"], (51, 0), (63, 0)}


# ---------------------------------------------------------------------------
# Generic helpers
# ---------------------------------------------------------------------------

def layer(layout, name):
    return layout.layer(*LAYERS[name])


def device(layout, name, **params):
    """One variant of a kit PCell, its declared defaults updated by params."""
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        sys.exit(f"core.py: PCell {name} not found in {LIBRARY}")
    return cell


def place(parent, cell, x, y, rotation=0):
    transform = pya.DCplxTrans(1.0, rotation, False, x, y)
    parent.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return transform


def boxes(cell, name, transform=pya.DCplxTrans()):
    """Merged shapes of one layer of a cell, in its parent's um, left to right."""
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layer(layout, name))).merged()
    found = [polygon.bbox().to_dtype(layout.dbu).transformed(transform) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1, pad_to=None):
    """A via stack centred on (x, y), its metals up to pad_to widened to PAD squares."""
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    place(cell, stack, x, y)

    # A single cut's metal is under the minimum metal area, so pad it
    # where no wider wire covers it.
    if pad_to:
        first = METALS.index(bottom) if bottom in METALS else 0
        for name in METALS[first:METALS.index(pad_to) + 1]:
            rect(cell, name, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def label(cell, name, net, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(pya.DText(net, x, y))


def pin(cell, metal, net, x1, y1, x2, y2, wire=True):
    """Pin shape and label of a net, over a wire of its own unless wire is False."""
    if wire:
        rect(cell, metal, x1, y1, x2, y2)
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    label(cell, metal + ".pin", net, (x1 + x2) / 2, (y1 + y2) / 2)


def plot(gds, png, width, height):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    properties = view.begin_layers()
    while not properties.at_end():
        shown = properties.current().dup()
        source = (shown.source_layer, shown.source_datatype)
        if source in HIDDEN or source[1] == 2:
            shown.visible = False
            view.set_layer_properties(properties, shown)
        properties.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


# ---------------------------------------------------------------------------
# Pixel
# ---------------------------------------------------------------------------

def draw_pixel(layout):
    reset    = {"w": "4.5u", "l": "4.5u",  "ng": "1"}
    follower = {"w": "1u",   "l": "0.45u", "ng": "1"}
    select   = {"w": "12u",  "l": "0.45u", "ng": "2"}
    tie      = {"w": "0.78u", "l": "0.78u"}

    pitch      = 15.0
    open_side  = 5.6     # photodiode corner, top right, nothing drawn in it
    row_width  = 0.38
    rail_width = 0.6
    rows       = {"RST": 9.15, "RDR": 8.50, "SEL": 1.97}
    rails      = {"VSS": 0.8, "COL": 1.9, "VDD": 3.0}

    top = layout.create_cell("pixel")
    open_edge = pitch - open_side
    rect(top, "prBoundary", 0, 0, pitch, pitch)

    # Devices
    cells = {name: device(layout, "nmosHV", **size)
             for name, size in (("reset", reset), ("follower", follower), ("select", select))}
    active = {name: max(boxes(cell, "Activ"), key=lambda box: box.area()) for name, cell in cells.items()}

    # The reset device sits left of the open corner with its source column
    # facing it, and the follower's gate right below that column, so SN is
    # the column, one short drop and a stub to the diode's edge.
    reset_at = place(top, cells["reset"], open_edge - 0.32 - active["reset"].right,
                     open_edge + 0.5 - active["reset"].bottom)
    reset_metal = boxes(cells["reset"], "Metal1", reset_at)
    reset_poly = boxes(cells["reset"], "GatPoly", reset_at)[0]
    sense = reset_metal[-1]
    drain = reset_metal[0]

    follower_poly = boxes(cells["follower"], "GatPoly")[0]
    follower_at = place(top, cells["follower"], sense.center().x - follower_poly.center().x,
                        open_edge - 0.55 - active["follower"].top)
    follower_metal = boxes(cells["follower"], "Metal1", follower_at)
    follower_poly = boxes(cells["follower"], "GatPoly", follower_at)[0]
    follower_active = active["follower"].transformed(follower_at)

    select_at = place(top, cells["select"], follower_active.left - 0.4 - active["select"].right,
                      open_edge - 1.1 - active["select"].top)
    select_metal = boxes(cells["select"], "Metal1", select_at)
    select_poly = boxes(cells["select"], "GatPoly", select_at)
    select_active = active["select"].transformed(select_at)

    tap = device(layout, "ptap1", **tie)
    tap_at = place(top, tap, rails["VSS"] - 0.39, 0.3)
    tap_metal = boxes(tap, "Metal1", tap_at)[0]

    # Thick oxide
    # It is drawn out to the cell edges, so that abutted pixels merge it and
    # leave no narrow gap between two oxide edges.
    rect(top, "ThickGateOx", 0, 0, pitch, open_edge)
    rect(top, "ThickGateOx", 0, 0, open_edge, pitch)

    # Row lines and column rails
    for net, y in rows.items():
        pin(top, "Metal2", net, 0, y - row_width / 2, pitch, y + row_width / 2)
    for net, x in rails.items():
        pin(top, "Metal3", net, x - rail_width / 2, 0, x + rail_width / 2, pitch)

    # Sense node
    gate_y = follower_active.top + 0.30
    rect(top, "GatPoly", follower_poly.left, follower_poly.top, follower_poly.right, gate_y + 0.15)
    # The drop from the sense column covers the cut's metal, so it is not
    # padded. A pad would come within M1.b of the short follower's strips.
    via(top, follower_poly.center().x, gate_y, "GatPoly", "Metal1")
    rect(top, "Metal1", sense.left, gate_y, sense.right, sense.bottom)
    stub_y = sense.center().y
    pin(top, "Metal1", "SN", sense.right, stub_y - 0.2, open_edge, stub_y + 0.2)

    # Reset gate and drain
    gate_x = reset_poly.left + 0.5
    rect(top, "GatPoly", gate_x - 0.15, rows["RST"] - 0.15, gate_x + 0.15, reset_poly.bottom)
    via(top, gate_x, rows["RST"], "GatPoly", "Metal2", pad_to="Metal2")
    rect(top, "Metal1", drain.left, rows["RDR"], drain.right, drain.bottom)
    via(top, drain.center().x, rows["RDR"], "Metal1", "Metal2", pad_to="Metal2")

    # Follower source to the select device, drain to VDD
    source, supply = follower_metal[0], follower_metal[-1]
    outer_left, middle, outer_right = select_metal
    rect(top, "Metal1", outer_right.left, max(source.bottom, outer_right.bottom),
         source.right, min(source.top, outer_right.top))
    strap_y = select_active.top + 0.2
    for column in (outer_left, outer_right):
        rect(top, "Metal1", column.left, column.top, column.right, strap_y + 0.3)
    rect(top, "Metal1", outer_left.left, strap_y, outer_right.right, strap_y + 0.3)

    supply_y = follower_active.bottom - 0.6
    rect(top, "Metal1", supply.left, supply_y, supply.right, supply.bottom)
    via(top, supply.center().x, supply_y, "Metal1", "Metal3", pad_to="Metal3")
    rect(top, "Metal3", rails["VDD"], supply_y - 0.2, supply.center().x, supply_y + 0.2)

    # Select gates to SEL, middle column to COL
    gate_x = select_active.left - 0.35
    rect(top, "GatPoly", gate_x - 0.15, rows["SEL"] - 0.15, select_poly[-1].right, select_poly[0].bottom)
    via(top, gate_x, rows["SEL"], "GatPoly", "Metal2", pad_to="Metal2")
    column_y = 0.95
    rect(top, "Metal1", middle.left, column_y - 0.15, middle.right, middle.bottom)
    rect(top, "Metal1", rails["COL"], column_y - 0.15, middle.right, column_y + 0.15)
    via(top, rails["COL"], column_y, "Metal1", "Metal3", pad_to="Metal3")

    # Substrate tie to VSS
    via(top, rails["VSS"], tap_metal.center().y, "Metal1", "Metal3", pad_to="Metal3")

    return top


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
    unit_cell = device(layout, "nmosHV", **unit)
    dummy_cell = device(layout, "nmosHV", **dummy)
    height = max(box.top for box in boxes(unit_cell, "Activ"))
    y_cascode = height + row_gap

    # Devices, mirror row below and cascode row above
    rows = []
    for order, y in [(mirror, 0.0), (cascode, y_cascode)]:
        devices = []
        x = 0.0
        for name in order:
            cell = dummy_cell if name == "dummy" else unit_cell
            transform = place(top, cell, x, y)
            width = max(box.right for box in boxes(cell, "Activ"))
            strips = [box.center().x for box in boxes(cell, "Metal1", transform)]
            fingers = boxes(cell, "GatPoly", transform)
            devices.append({"name": name, "x": x, "right": x + width, "strips": strips, "fingers": fingers})
            x += width + gap
        rows.append(devices)
    mirror_row, cascode_row = rows
    row_left, row_right = mirror_row[0]["x"], mirror_row[-1]["right"]

    # Levels of poly bars and buses
    y_mirror_bar = height + 0.33
    y_tail = height + 1.1
    y_cascode_bar = y_cascode + height + 0.33
    y_col = y_cascode + height + 1.2
    y_gate = y_cascode + height + 2.0
    y_resistor = y_gate + 2.0

    # Resistor along the rows, centred over them
    resistor_cell = device(layout, "rppd", **resistor)
    rotated = pya.DCplxTrans(1.0, 90, False, 0, 0)
    ends = boxes(resistor_cell, "Metal1", rotated)
    shift_x = (row_left + row_right - ends[0].center().x - ends[-1].center().x) / 2
    shift_y = y_resistor - ends[0].center().y
    place(top, resistor_cell, shift_x, shift_y, rotation=90)
    x_ibload = ends[0].center().x + shift_x
    x_gate = ends[-1].center().x + shift_x
    y_ends = ends[0].center().y + shift_y

    # One oxide rectangle covers both rows, because the PCells' own ones sit
    # closer together than TGO.e allows.
    rect(top, "ThickGateOx", row_left - 0.6, -0.6, row_right + 0.6, y_cascode + height + 0.8)

    # Mirror row, sources down to the ring and drains up to the cascodes
    y_ring = -margin - tie
    for transistor in mirror_row:
        for index, x in enumerate(transistor["strips"]):
            if transistor["name"] == "dummy" or index % 2 == 0:
                rect(top, "Metal1", x - strap / 2, y_ring + tie / 2, x + strap / 2, 0.0)
            else:
                rect(top, "Metal1", x - strap / 2, height, x + strap / 2, y_cascode)

    # Mirror gates, poly bar with contacts at the source strips
    for transistor in mirror_row:
        first, last = transistor["fingers"][0], transistor["fingers"][-1]
        if transistor["name"] == "dummy":
            rect(top, "GatPoly", first.left, height + 0.18, last.right, height + 0.48)
            for finger in transistor["fingers"]:
                via(top, finger.center().x, y_mirror_bar, "GatPoly", "Metal1", columns=2)
            rect(top, "Metal1", transistor["strips"][0] - strap / 2, height,
                 transistor["strips"][-1] + strap / 2, height + 0.5)
            continue
        sources = transistor["strips"][0::2]
        rect(top, "GatPoly", sources[0] - 0.32, height + 0.18, sources[-1] + 0.32, height + 0.48)
        for x in sources:
            via(top, x, y_mirror_bar, "GatPoly", "Metal2", columns=2)
    units = [transistor for transistor in mirror_row if transistor["name"] != "dummy"]
    rect(top, "Metal2", units[0]["strips"][0] - 0.35, y_mirror_bar - bus / 2,
         x_gate + riser / 2, y_mirror_bar + bus / 2)

    # Output tail, shared by both output units
    outputs = [transistor for transistor in mirror_row if transistor["name"] in ("xmbo1", "xmbo2")]
    for transistor in outputs:
        for x in transistor["strips"][1::2]:
            via(top, x, y_tail)
    rect(top, "Metal2", outputs[0]["strips"][1] - 0.145, y_tail - bus / 2,
         outputs[-1]["strips"][-2] + 0.145, y_tail + bus / 2)

    # Input tail, on Metal1 under the output tail
    drains = [transistor for transistor in mirror_row if transistor["name"] == "xmbi"][0]["strips"][1::2]
    rect(top, "Metal1", drains[0] - strap / 2, y_tail - strap / 2, drains[-1] + strap / 2, y_tail + strap / 2)

    # Cascode row, dummies down to the mirror dummies and drains up to the buses
    y_drain = {"xmco1": y_col, "xmco2": y_col, "xmci": y_gate}
    for transistor in cascode_row:
        for index, x in enumerate(transistor["strips"]):
            if transistor["name"] == "dummy":
                rect(top, "Metal1", x - strap / 2, height + 0.3, x + strap / 2, y_cascode)
            elif index % 2 == 0:
                rect(top, "Metal1", x - strap / 2, y_cascode + height, x + strap / 2, y_drain[transistor["name"]])
                via(top, x, y_drain[transistor["name"]])

    # Cascode gates, poly bar with contacts at the source strips
    for transistor in cascode_row:
        first, last = transistor["fingers"][0], transistor["fingers"][-1]
        bar_bottom = y_cascode + height
        rect(top, "GatPoly", first.left, bar_bottom + 0.18, last.right, bar_bottom + 0.48)
        if transistor["name"] == "dummy":
            for finger in transistor["fingers"]:
                via(top, finger.center().x, y_cascode_bar, "GatPoly", "Metal1", columns=2)
            rect(top, "Metal1", transistor["strips"][0] - strap / 2, bar_bottom,
                 transistor["strips"][-1] + strap / 2, bar_bottom + 0.5)
            continue
        for x in transistor["strips"][1::2]:
            via(top, x, y_cascode_bar, "GatPoly", "Metal2", columns=2)

    # Cascode gate, COL and diode buses
    cascodes = {transistor["name"]: transistor for transistor in cascode_row}
    rect(top, "Metal2", x_ibload - riser / 2, y_cascode_bar - bus / 2,
         cascodes["xmco2"]["strips"][-2] + 0.35, y_cascode_bar + bus / 2)
    rect(top, "Metal2", cascodes["xmco1"]["strips"][0] - 0.145, y_col - bus / 2,
         cascodes["xmco2"]["strips"][-1] + 0.145, y_col + bus / 2)
    rect(top, "Metal2", cascodes["xmci"]["strips"][0] - 0.145, y_gate - bus / 2,
         x_gate + riser / 2, y_gate + bus / 2)

    # Risers to the resistor ends
    rect(top, "Metal1", x_ibload - riser / 2, y_cascode_bar - 0.15, x_ibload + riser / 2, y_ends)
    via(top, x_ibload, y_cascode_bar)
    rect(top, "Metal1", x_gate - riser / 2, y_mirror_bar - 0.15, x_gate + riser / 2, y_ends)
    via(top, x_gate, y_mirror_bar)
    via(top, x_gate, y_gate)

    # Substrate tie ring
    inner_left = min(row_left, x_ibload) - margin
    inner_right = max(row_right, x_gate) + margin
    inner_top = y_resistor + margin
    ring_width = inner_right - inner_left + 2 * tie
    ring_height = inner_top - (y_ring + tie)
    bar = device(layout, "ptap1", w=f"{ring_width:.3f}u", l=f"{tie}u")
    side = device(layout, "ptap1", w=f"{tie}u", l=f"{ring_height:.3f}u")
    place(top, bar, inner_left - tie, y_ring)
    place(top, bar, inner_left - tie, inner_top)
    place(top, side, inner_left - tie, y_ring + tie)
    place(top, side, inner_right, y_ring + tie)

    # Ports
    pin(top, "Metal2", "COL", cascodes["xmco1"]["strips"][0], y_col - bus / 2,
        cascodes["xmco2"]["strips"][-1], y_col + bus / 2, wire=False)
    pin(top, "Metal1", "IBLOAD", x_ibload - riser / 2, y_cascode_bar + 0.5,
        x_ibload + riser / 2, y_ends - 0.5, wire=False)
    pin(top, "Metal1", "VSS", inner_left, y_ring + 0.2, inner_right, y_ring + tie - 0.2, wire=False)

    return top


# ---------------------------------------------------------------------------
# Double-sampling stage
# ---------------------------------------------------------------------------

def draw_dssample(layout):
    unit   = 9.08                                       # cap_cmim side, um, 0.125 pF
    nmos   = {"w": "1u", "l": "0.45u", "ng": "1"}       # sg13_hv_nmos switch
    pmos   = {"w": "2u", "l": "0.4u", "ng": "1"}        # sg13_hv_pmos switch
    lane   = 2.0                                        # Metal5 gap between plates
    margin = 0.6                                        # Metal5 plate beyond MIM
    joiner = 1.75                                       # X joiner onto each top plate
    stride = 3.0                                        # switch to switch in a chain
    offset = {"colp": 1.5, "yh": 4.54, "yx": 7.58}      # bottom-plate track in a unit

    # Net of each unit's bottom plate, one list per column from the left, bottom up
    # Every net's units are symmetric about the centre, and each net has on
    # average one side on the array's edge per unit, as the whole array has,
    # so the outer units' fringe leaves both gain ratios alone.
    plan = [["yx",   "yh",   "yx",   "colp"],
            ["colp", "yx",   "colp", "colp"],
            ["colp", "colp", "yx",   "colp"],
            ["colp", "yx",   "yh",   "yx"]]

    top = layout.create_cell("dssample")
    pitch = unit + 2 * margin + lane
    centre = 1.5 * pitch + unit / 2
    outer = 3 * pitch + unit + margin

    # Capacitor array
    cap = device(layout, "cmim", w=f"{unit}u", l=f"{unit}u")
    inset = boxes(cap, "TopMetal1")[0].left
    for i in range(4):
        for j in range(4):
            place(top, cap, i * pitch, j * pitch)

    # X, top plates joined at every inner corner, down to Metal4 at the top middle one
    # The joiner overlaps each plate by 1.75 um. With 1 um, the step it leaves
    # in TopMetal1 at each plate corner failed TM1.a (1.64 um width).
    reach = (pitch - unit) / 2 + inset + joiner
    corners = [i * pitch + unit + (pitch - unit) / 2 for i in range(3)]
    for x in corners:
        for y in corners:
            rect(top, "TopMetal1", x - reach, y - reach, x + reach, y + reach)
    via(top, centre, corners[2], "Metal4", "TopMetal1", pad_to="Metal5")

    # Bottom plates down to Metal3 tracks, one track per net and column
    tracks = {}
    for i, column in enumerate(plan):
        for j, net in enumerate(column):
            x, y = i * pitch + offset[net], j * pitch + unit - 0.7
            via(top, x, y, "Metal3", "Metal5", columns=2, rows=2)
            tracks.setdefault((net, x), []).append(y)

    # Switch rows
    # Each switch is an nMOS with its pMOS above it. Source and drain strips
    # are joined between the two, where the wiring reaches them.
    nmos_cell = device(layout, "nmosHV", **nmos)
    pmos_cell = device(layout, "pmosHV", **pmos)
    n_source, n_drain = boxes(nmos_cell, "Metal1")
    p_source, p_drain = boxes(pmos_cell, "Metal1")
    n_gate, = boxes(nmos_cell, "GatPoly")
    p_gate, = boxes(pmos_cell, "GatPoly")
    drain_left = min(n_drain.left, p_drain.left)
    drain_right = max(n_drain.right, p_drain.right)
    drain_centre = (drain_left + drain_right) / 2
    source_centre = n_source.center().x

    y_ptap = outer + 1.0
    y_bus = {"colp": y_ptap + 1.7, "yh": y_ptap + 2.5, "yx": y_ptap + 3.3}
    y_nmos = y_ptap + 5.2
    y_pmos = y_nmos + n_source.top + 2.3
    y_mid = (y_nmos + n_source.top + y_pmos) / 2
    y_pmos_top = y_pmos + p_source.top
    y_ntap = y_pmos_top + 1.5
    y_low_pad, y_high_pad = y_nmos - 0.55, y_pmos_top + 0.55

    def gate_pad(x, gate, edge, step, net):
        centre_x, centre_y = x + gate.center().x, edge + step * 0.55
        rect(top, "GatPoly", x + gate.left, edge, x + gate.right, edge + step * 0.7)
        via(top, centre_x, centre_y, "GatPoly", "Metal1")
        rect(top, "Metal1", centre_x - 0.18, centre_y - 0.18, centre_x + 0.18, centre_y + 0.18)
        label(top, "Metal1.text", net, centre_x, centre_y)
        return centre_x

    # Three chains, each a row of switches whose facing strips share a net:
    # COL-n-colp, X-r-OUT-a-yh-c-vr-k-yx-x-OUT and VCM-v-vr-l-VCML.
    x_r = centre - source_centre
    x_switch = {"n": x_r - 2 * stride, "r": x_r, "a": x_r + stride, "c": x_r + 2 * stride,
                "k": x_r + 3 * stride, "x": x_r + 4 * stride, "v": x_r + 5.5 * stride,
                "l": x_r + 6.5 * stride}
    gates = {"n": ("PHIN", "PHINB"), "r": ("PHIR", "PHIRB"), "a": ("PHIA", "PHIAB"),
             "c": ("PHIC", "PHICB"), "k": ("PHIK", "PHIKB"), "x": ("PHIX", "PHIXB"),
             "v": ("LINB", "LIN"), "l": ("LIN", "LINB")}
    pads = {}
    for key, x in x_switch.items():
        place(top, nmos_cell, x, y_nmos)
        place(top, pmos_cell, x, y_pmos)
        rect(top, "Metal1", x + n_source.left, y_nmos, x + n_source.right, y_pmos_top)
        rect(top, "Metal1", x + drain_left, y_nmos, x + drain_right, y_pmos_top)
        pads[key] = (gate_pad(x, n_gate, y_nmos, -1, gates[key][0]),
                     gate_pad(x, p_gate, y_pmos_top, 1, gates[key][1]))

    first, last = x_switch["n"], x_switch["l"] + pmos_cell.dbbox().right
    rect(top, "ThickGateOx", first - 0.9, y_nmos - 1.1, last + 0.9, y_pmos_top + 0.9)
    rect(top, "NWell", first - 1.0, y_pmos - 0.62, last + 1.0, y_ntap + 1.62)

    def source(key):
        return x_switch[key] + source_centre

    def drain(key):
        return x_switch[key] + drain_centre

    # Chains on Metal1
    for left, right in [("r", "a"), ("a", "c"), ("c", "k"), ("k", "x"), ("v", "l")]:
        rect(top, "Metal1", x_switch[left] + drain_left, y_mid - 0.15,
             x_switch[right] + n_source.right, y_mid + 0.15)
    label(top, "Metal1.text", "COL", source("n"), y_mid)
    label(top, "Metal1.text", "OUT", drain("r"), y_mid)
    label(top, "Metal1.text", "VCM", source("v"), y_mid)
    label(top, "Metal1.text", "VCML", drain("l"), y_mid)

    # OUT to the far end of its chain, vr across to the reference select
    for net, y, ends in [("OUT", y_mid - 0.7, (source("a"), drain("x"))),
                         ("vr", y_mid + 0.7, (source("k"), source("l")))]:
        rect(top, "Metal2", ends[0] - 0.2, y - 0.15, ends[1] + 0.2, y + 0.15)
        for x in ends:
            via(top, x, y, pad_to="Metal2")

    # LIN and LINB, each from an nMOS gate of one select to a pMOS gate of the other
    # The two cross, so LINB drops to its own Metal2 level below the gates.
    x_lin, x_linb = drain("v") + 1.1, drain("l") + 1.1
    y_linb = y_low_pad - 0.7
    rect(top, "Metal2", pads["v"][1] - 0.15, y_high_pad - 0.15, x_lin + 0.15, y_high_pad + 0.15)
    rect(top, "Metal2", x_lin - 0.15, y_low_pad - 0.15, pads["l"][0] + 0.15, y_low_pad + 0.15)
    rect(top, "Metal2", pads["l"][1] - 0.15, y_high_pad - 0.15, x_linb + 0.15, y_high_pad + 0.15)
    rect(top, "Metal2", pads["v"][0] - 0.15, y_linb - 0.15, x_linb + 0.15, y_linb + 0.15)
    rect(top, "Metal2", pads["v"][0] - 0.15, y_linb, pads["v"][0] + 0.15, y_low_pad)
    rect(top, "Metal3", x_lin - 0.15, y_low_pad, x_lin + 0.15, y_high_pad)
    rect(top, "Metal3", x_linb - 0.15, y_linb, x_linb + 0.15, y_high_pad)
    for x, y in [(pads["v"][1], y_high_pad), (pads["l"][0], y_low_pad),
                 (pads["l"][1], y_high_pad), (pads["v"][0], y_low_pad)]:
        via(top, x, y, pad_to="Metal2")
    for x, y in [(x_lin, y_high_pad), (x_lin, y_low_pad), (x_linb, y_high_pad), (x_linb, y_linb)]:
        via(top, x, y, "Metal2", "Metal3", pad_to="Metal3")

    # X up to the reset switch
    rect(top, "Metal4", centre - 0.2, corners[2], centre + 0.2, y_mid)
    via(top, centre, y_mid, "Metal1", "Metal4", pad_to="Metal3")
    label(top, "Metal4.text", "X", centre, outer + 0.5)

    # Bottom-plate tracks up to their Metal2 buses, and risers on to the switches
    risers = {"colp": drain("n"), "yh": round(drain("a") + source("c"), 2) / 2,
              "yx": round(drain("k") + source("x"), 2) / 2}
    for (net, x), levels in tracks.items():
        rect(top, "Metal3", x - 0.25, min(levels), x + 0.25, y_bus[net])
        via(top, x, y_bus[net], "Metal2", "Metal3", pad_to="Metal2")
    for net, x in risers.items():
        reached = [x for (name, x) in tracks if name == net] + [x]
        rect(top, "Metal2", min(reached) - 0.2, y_bus[net] - 0.2, max(reached) + 0.2, y_bus[net] + 0.2)
        rect(top, "Metal3", x - 0.25, y_bus[net], x + 0.25, y_mid)
        via(top, x, y_bus[net], "Metal2", "Metal3", pad_to="Metal2")
        via(top, x, y_mid, "Metal1", "Metal3", pad_to="Metal2")

    # A riser on a bottom-plate track's column would short two nets.
    for net, x in risers.items():
        for name, track in tracks:
            if abs(track - x) < 1.0 and y_bus[name] > y_bus[net]:
                sys.exit(f"core.py: dssample riser {net} meets the {name} track at x = {track:.2f}")

    # Taps and supplies
    tap_left, tap_right = -margin, outer
    place(top, device(layout, "ptap1", w=f"{tap_right - tap_left:.2f}u", l="1u"), tap_left, y_ptap)
    place(top, device(layout, "ntap1", w=f"{last - first + 0.8:.2f}u", l="1u"), first - 0.4, y_ntap)
    label(top, "Metal1.text", "VSS", tap_left + 1.0, y_ptap + 0.5)
    label(top, "Metal1.text", "VDD", first + 1.0, y_ntap + 0.5)

    return top


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# Drawing function and picture size in pixels of each cell
CELLS = {
    "pixel":    (draw_pixel,    600, 600),
    "colload":  (draw_colload,  900, 560),
    "dssample": (draw_dssample, 640, 760),
}


def main():
    parser = argparse.ArgumentParser(description="Draw the core's leaf cells into FOLDER/CELL.gds.")
    parser.add_argument("folder", nargs="?", help="output folder, for example build/gds")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help=f"cells to draw, of {', '.join(CELLS)} (default all)")
    parser.add_argument("--png-dir", metavar="DIR", help="also write DIR/layout_CELL.png")
    arguments = parser.parse_args()

    # A lone cell name is taken for the folder by argparse, so refuse it.
    if not arguments.folder or (arguments.folder in CELLS and not os.path.isdir(arguments.folder)):
        parser.error("the output folder is missing (layout/core.py build/gds [CELL ...])")
    unknown = [name for name in arguments.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)} (the cells are {', '.join(CELLS)})")

    os.makedirs(arguments.folder, exist_ok=True)
    if arguments.png_dir:
        os.makedirs(arguments.png_dir, exist_ok=True)

    for name in arguments.cells or CELLS:
        draw, width, height = CELLS[name]
        layout = pya.Layout()
        layout.dbu = 0.001
        top = draw(layout)
        gds = os.path.join(arguments.folder, f"{name}.gds")
        layout.write(gds)
        box = top.dbbox()
        print(f"wrote {gds}, {box.width():.2f} x {box.height():.2f} um")

        if arguments.png_dir:
            png = os.path.join(arguments.png_dir, f"layout_{name}.png")
            plot(gds, png, width, height)
            print(f"wrote {png}")


if __name__ == "__main__":
    main()
