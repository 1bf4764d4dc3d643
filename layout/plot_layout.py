# DIGOTA layout picture
"""Draws doc/layout.png from the built GDS with KLayout's layout view.

    python layout/plot_layout.py build/layout/digota.gds doc/layout.png
"""

import os
import sys

import klayout.lay as lay

# layers shown: diffusion, poly, li, metals; implants and wells stay hidden
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    # take the kit's colours
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    # hide all but the main layers
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(png, 1200, 600)
    print(f"{png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:3])
