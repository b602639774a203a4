# ------------------------------------------------------------------------------
# layout_plot.py   PNG view of a drawn cell from its GDS
# ------------------------------------------------------------------------------
#
# usage: python3 scripts/layout_plot.py GDS PNG

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 720


def main():
    if len(sys.argv) != 3:
        sys.stderr.write("usage: python3 scripts/layout_plot.py GDS PNG\n")
        return 2
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.stderr.write(f"layout_plot: no {gds}; run make layout first\n")
        return 1

    view = lay.LayoutView()
    view.load_layout(gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.stderr.write(f"layout_plot: no image written to {png}\n")
        return 1
    print(f"layout_plot: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
