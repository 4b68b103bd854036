# doc/core_layout.png is generated here from build/layout/core.gds; do not edit it
import os
import sys

import klayout.lay as lay

GDS = "build/layout/core.gds"
PNG = "doc/core_layout.png"
COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# drawing layers only: fills, pins and text layers would hide the devices
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"plot: {GDS} is missing; run layout/core.py first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(COLOURS)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.save_image(PNG, 900, 780)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
