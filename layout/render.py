"""Render the drawn iq_integrator to a PNG for the docs: render.py GDS PNG"""

import os
import sys

import klayout.lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"render.py: no layout at {gds}; run make layout first")

    view = klayout.lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # the cell is about 1.6 times as tall as it is wide
    view.save_image(png, 500, 800)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"render.py: no image written to {png}")


if __name__ == "__main__":
    main()
