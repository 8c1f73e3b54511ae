"""Small PNG of a cell's layout, in the kit's layer colours.

Usage: python3 tools/layout_png.py build/gds/shunt.gds doc/shunt_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 800


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no such file")
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"{properties}: no such file (is PDK_ROOT set?)")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect, with a little room for the zoom margin
    box = view.active_cellview().cell.dbbox()
    height = max(100, round(WIDTH * box.height() / box.width() * 1.05))
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    main()
