#!/usr/bin/env python3
"""Draw a block's GDS to a PNG with KLayout's layout view, for the documents."""
import argparse
import os
import sys

try:
    import pya
except ImportError:
    try:
        import klayout.lay as pya
    except ImportError:
        sys.exit("plot_layout: the klayout module is not installed; run this with $PYTHON_EXE")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds}")

    view = pya.LayoutView()
    view.load_layout(args.gds, True)
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot_layout: {args.gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        sys.exit(f"plot_layout: the top cell of {args.gds} is empty")
    view.max_hier()
    view.zoom_fit()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
