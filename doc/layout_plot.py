# ---------------------------------------------------------------------------
#  layout_plot.py   small PNG of a drawn cell
# ---------------------------------------------------------------------------
"""Draws a GDS file with the kit's layer colours into a PNG for the datasheet.

    python3 doc/layout_plot.py build/layout/vt_pair.gds doc/plots/layout_vt_pair.png
"""

import argparse
import os
import sys

import klayout.lay as lay

WIDTH = 800


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(args.gds):
        print(f"layout_plot: {args.gds}: no such file", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(args.png, WIDTH, height, 0, 1, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
