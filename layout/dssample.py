# ---------------------------------------------------------------------------
# dssample.py    layout of the double-sampling stage
# ---------------------------------------------------------------------------

import argparse
import os
import sys

# ---------------------------------------------------------------------------
# Kit and helpers
# ---------------------------------------------------------------------------

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python")]

import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402,F401  registers SG13_dev

LIBRARY = "SG13_dev"
LAYERS = {
    "GatPoly":     (5, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LABEL = 25
_cells = {}


def pcell(layout, name, params):
    """One variant of a kit PCell, drawn once for each set of parameters."""
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in _cells:
        cell = layout.create_cell(name, LIBRARY, params)
        if cell is None:
            sys.exit(f"dssample.py: PCell {name} not found in {LIBRARY}")
        _cells[key] = cell
    return _cells[key]


def place(top, name, params, x, y):
    cell = pcell(top.layout(), name, params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes(cell, layer):
    """Boxes of one layer of a PCell variant, in um, left to right."""
    index = cell.layout().layer(*LAYERS[layer])
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((box.to_dtype(cell.layout().dbu) for box in (polygon.bbox() for polygon in region.each())),
                  key=lambda box: (box.left, box.bottom))


def rect(top, layer, x1, y1, x2, y2):
    index = top.layout().layer(*LAYERS[layer])
    top.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(top, bottom, upper, x, y, columns=1, rows=1):
    """A via stack from bottom to upper centred on (x, y)."""
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": 1, "vt1_rows": 1}
    place(top, "via_stack", params, x, y)

    # A single via's pads are under the minimum metal area, so widen them.
    if columns == rows == 1 and bottom in METALS:
        for name in METALS[METALS.index(bottom):METALS.index(upper)]:
            rect(top, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pin(top, layer, text, x, y):
    number, _ = LAYERS[layer]
    top.shapes(top.layout().layer(number, LABEL)).insert(pya.DText(text, x, y))


# ---------------------------------------------------------------------------
# Double-sampling stage
# ---------------------------------------------------------------------------

def draw_dssample(layout):
    # sizes
    unit = 12.9                                         # cap_cmim side, um
    nmos = {"w": "1u", "l": "0.45u", "ng": "1"}         # sg13_hv_nmos switch
    pmos = {"w": "2u", "l": "0.4u", "ng": "1"}          # sg13_hv_pmos switch
    lane = 2.0                                          # Metal5 gap between plates
    margin = 0.6                                        # Metal5 plate beyond MIM

    top = layout.create_cell("dssample")
    pitch = unit + 2 * margin + lane
    centre = 1.5 * pitch + unit / 2
    plate = unit + margin

    # Capacitor array
    # C1 and C2 sit on the diagonals of a 2x2 core, inside a ring of twelve
    # dummy units whose plates both go to VSS.
    cap = {"w": f"{unit}u", "l": f"{unit}u"}
    for i in range(4):
        for j in range(4):
            place(top, "cmim", cap, i * pitch, j * pitch)

    # Dummy ring plates on VSS
    outer, inner = 3 * pitch + plate, pitch - margin - lane
    hole = 2 * pitch + plate + lane
    rect(top, "Metal5", -margin, -margin, outer, inner)
    rect(top, "Metal5", -margin, hole, outer, outer)
    rect(top, "Metal5", -margin, inner, inner, hole)
    rect(top, "Metal5", hole, inner, outer, hole)
    gap = pitch - unit
    bridges = [(i * pitch + unit + gap / 2, j * pitch + unit / 2, True) for i in range(3) for j in (0, 3)]
    bridges += [(i * pitch + unit / 2, j * pitch + unit + gap / 2, False) for i in (0, 3) for j in range(3)]
    for x, y, across in bridges:
        half = (gap / 2 + 1.15, 1.0) if across else (1.0, gap / 2 + 1.15)
        rect(top, "TopMetal1", x - half[0], y - half[1], x + half[0], y + half[1])
        via(top, "Metal5", "TopMetal1", x, y)

    # X: top plates joined at the centre, down to Metal4
    # The joiner overlaps each plate by 1.75 um. With 1 um, the step it leaves
    # in TopMetal1 at each plate corner failed TM1.a (1.64 um width).
    rect(top, "TopMetal1", centre - 3.5, centre - 3.5, centre + 3.5, centre + 3.5)
    via(top, "Metal4", "TopMetal1", centre, centre)

    # Bottom plates down to Metal3, mirrored about the centre
    x_colp_top, x_y_bottom = pitch + 2.9, pitch + 9.9
    x_colp_bottom, x_y_top = 2 * centre - x_y_bottom, 2 * centre - x_colp_top
    row_top, row_bottom = 2 * pitch + unit - 0.7, pitch + unit - 0.7
    for x, y in [(x_colp_top, row_top), (x_y_top, row_top), (x_y_bottom, row_bottom), (x_colp_bottom, row_bottom)]:
        via(top, "Metal3", "Metal5", x, y, 2, 2)

    # Switch rows
    # Each switch is an nMOS with its pMOS above it. Source and drain strips
    # are joined between the two, where the wiring reaches them.
    nmos_cell = pcell(layout, "nmosHV", nmos)
    pmos_cell = pcell(layout, "pmosHV", pmos)
    n_source, n_drain = shapes(nmos_cell, "Metal1")
    p_source, p_drain = shapes(pmos_cell, "Metal1")
    n_gate, = shapes(nmos_cell, "GatPoly")
    p_gate, = shapes(pmos_cell, "GatPoly")
    drain_left = min(n_drain.left, p_drain.left)
    drain_right = max(n_drain.right, p_drain.right)
    drain_centre = (drain_left + drain_right) / 2
    source_centre = n_source.center().x

    y_ptap = outer + 1.0
    y_colp, y_y = y_ptap + 1.7, y_ptap + 2.5
    y_nmos = y_ptap + 4.4
    y_pmos = y_nmos + n_source.top + 1.3
    y_mid = (y_nmos + n_source.top + y_pmos) / 2
    y_pmos_top = y_pmos + p_source.top
    y_ntap = y_pmos_top + 1.5

    def gate_pad(x, gate, edge, step, name):
        centre_x, centre_y = x + gate.center().x, edge + step * 0.55
        rect(top, "GatPoly", x + gate.left, edge, x + gate.right, edge + step * 0.7)
        via(top, "GatPoly", "Metal1", centre_x, centre_y)
        rect(top, "Metal1", centre_x - 0.18, centre_y - 0.18, centre_x + 0.18, centre_y + 0.18)
        pin(top, "Metal1", name, centre_x, centre_y)

    x_switch = {"n": x_colp_top - drain_centre, "r": centre - source_centre}
    x_switch["c"] = x_y_top - source_centre
    x_switch["a"] = x_switch["c"] - 3.0
    gates = {"n": "PHIN", "r": "PHIR", "a": "PHIA", "c": "PHIC"}
    for key, x in x_switch.items():
        place(top, "nmosHV", nmos, x, y_nmos)
        place(top, "pmosHV", pmos, x, y_pmos)
        rect(top, "Metal1", x + n_source.left, y_nmos, x + n_source.right, y_pmos_top)
        rect(top, "Metal1", x + drain_left, y_nmos, x + drain_right, y_pmos_top)
        gate_pad(x, n_gate, y_nmos, -1, gates[key])
        gate_pad(x, p_gate, y_pmos_top, 1, gates[key] + "B")

    first, last = x_switch["n"], x_switch["c"] + pmos_cell.dbbox().right
    rect(top, "ThickGateOx", first - 0.9, y_nmos - 1.1, last + 0.9, y_pmos_top + 0.9)
    rect(top, "NWell", first - 1.0, y_pmos - 0.62, last + 1.0, y_ntap + 1.62)

    # Switch terminals
    rect(top, "Metal1", x_switch["r"] + drain_left, y_mid - 0.15, x_switch["a"] + n_source.right, y_mid + 0.15)
    rect(top, "Metal1", x_switch["a"] + drain_left, y_mid - 0.15, x_switch["c"] + n_source.right, y_mid + 0.15)
    pin(top, "Metal1", "COL", x_switch["n"] + source_centre, y_mid)
    pin(top, "Metal1", "OUT", (x_switch["r"] + x_switch["a"]) / 2, y_mid)
    pin(top, "Metal1", "VCM", x_switch["c"] + drain_centre, y_mid)

    # X up to the reset switch
    rect(top, "Metal4", centre - 0.2, centre, centre + 0.2, y_mid)
    via(top, "Metal1", "Metal4", centre, y_mid)
    pin(top, "Metal4", "X", centre, outer + 0.5)

    # colp and y tracks, joined on Metal2
    rect(top, "Metal3", x_colp_top - 0.25, row_top, x_colp_top + 0.25, y_mid)
    rect(top, "Metal3", x_colp_bottom - 0.25, row_bottom, x_colp_bottom + 0.25, y_colp)
    rect(top, "Metal3", x_y_bottom - 0.25, row_bottom, x_y_bottom + 0.25, y_y)
    rect(top, "Metal3", x_y_top - 0.25, row_top, x_y_top + 0.25, y_mid)
    rect(top, "Metal2", x_colp_top - 0.2, y_colp - 0.2, x_colp_bottom + 0.2, y_colp + 0.2)
    rect(top, "Metal2", x_y_bottom - 0.2, y_y - 0.2, x_y_top + 0.2, y_y + 0.2)
    for x, y in [(x_colp_top, y_colp), (x_colp_bottom, y_colp), (x_y_bottom, y_y), (x_y_top, y_y)]:
        via(top, "Metal2", "Metal3", x, y)
    via(top, "Metal1", "Metal3", x_colp_top, y_mid)
    via(top, "Metal1", "Metal3", x_y_top, y_mid)

    # Taps and supplies
    tap_left, tap_right = 2.5, last + 1.5
    place(top, "ptap1", {"w": f"{tap_right - tap_left:.2f}u", "l": "1u"}, tap_left, y_ptap)
    place(top, "ntap1", {"w": f"{last - first + 0.8:.2f}u", "l": "1u"}, first - 0.4, y_ntap)
    via(top, "Metal1", "Metal5", 4.0, outer - 0.6)
    rect(top, "Metal1", 3.7, outer - 0.9, 4.3, y_ptap + 0.5)
    pin(top, "Metal1", "VSS", tap_left + 1.0, y_ptap + 0.5)
    pin(top, "Metal1", "VDD", first + 1.0, y_ntap + 0.5)
    return top


# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------

def plot_dssample(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(png, 640, 760)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the dssample cell with the kit's PCells.")
    parser.add_argument("out", help="output folder, for example build/gds")
    parser.add_argument("--png", help="also draw a picture of the cell to this file")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.out):
        sys.exit(f"dssample.py: output folder {args.out} does not exist")

    layout = pya.Layout()
    layout.dbu = 0.001
    top = draw_dssample(layout)
    gds = os.path.join(args.out, "dssample.gds")
    layout.write(gds)
    box = top.dbbox()
    print(f"dssample: {box.width():.2f} x {box.height():.2f} um, {gds}")
    if args.png:
        plot_dssample(gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
