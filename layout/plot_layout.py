# ---------------------------------------------------------------------------
# plot_layout.py    PNG picture of a drawn cell
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE layout/plot_layout.py build/gds/winlux_core.gds doc/plots/layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 900
HEIGHT = 700
HIDDEN = {(235, 4), (81, 4), (64, 16), (64, 20)}


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds} is missing, run make gds first")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"plot_layout: {layers} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()

    # Labels and markers only clutter a picture of the devices
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        properties.next()

    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: $PYTHON_EXE layout/plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
