"""Writes a plot of a GDS layout in the kit's layer colours."""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render_layout.py LAYOUT.gds PLOT.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"render_layout: no layout at {gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"render_layout: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1200, 500)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"render_layout: nothing written to {png}")


if __name__ == "__main__":
    main()
