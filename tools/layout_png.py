"""Draw a GDS cell to a small PNG with the kit's layer colours.

Usage: python3 tools/layout_png.py CELL.gds OUT.png [WIDTH HEIGHT]
"""

import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
LAYER_PROPERTIES = os.path.join(KIT, "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(gds, png, width=900, height=780):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, int(width), int(height))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
