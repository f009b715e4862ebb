"""Render a GDS with the kit's layer colours.

`make layout-png` runs this to write doc/output_core.png, which is committed.
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 320


def main():
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
