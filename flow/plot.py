# ---------------------------------------------------------------------------
# plot.py    picture of the routed sequencer from its GDS
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

KLAYOUT_TECH     = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
LAYER_PROPERTIES = os.path.join(KLAYOUT_TECH, "tech/sg13g2.lyp")

# Shown layers: the cells' diffusion and poly, every routing metal and the grid
SHOWN = {
    (1, 0), (5, 0),
    (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0),
    (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0),
    (189, 0), (189, 4),
}


def plot(gds, png, size):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    properties = view.begin_layers()
    while not properties.at_end():
        shown = properties.current().dup()
        shown.visible = (shown.source_layer, shown.source_datatype) in SHOWN
        view.set_layer_properties(properties, shown)
        properties.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


def main():
    parser = argparse.ArgumentParser(description="Render a routed block's GDS to a PNG.")
    parser.add_argument("gds", help="final GDS of the flow")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels (default 640)")
    arguments = parser.parse_args()

    if not os.path.isfile(arguments.gds):
        sys.exit(f"plot: {arguments.gds} is missing, run make flow first")
    layout = db.Layout()
    layout.read(arguments.gds)
    if layout.top_cell() is None:
        sys.exit(f"plot: {arguments.gds} holds no single top cell")

    os.makedirs(os.path.dirname(os.path.abspath(arguments.png)), exist_ok=True)
    plot(arguments.gds, arguments.png, arguments.size)
    if not os.path.isfile(arguments.png):
        sys.exit(f"plot: KLayout wrote no {arguments.png}")
    print(f"wrote {arguments.png}, {os.path.getsize(arguments.png) // 1024} kB")


if __name__ == "__main__":
    main()
