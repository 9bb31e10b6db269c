"""Picture of a GDS layout, every level of hierarchy shown, for the documents."""
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    view = lay.LayoutView()
    view.load_layout(argv[1])
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 700, 560)


if __name__ == "__main__":
    main(sys.argv)
