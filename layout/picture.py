"""Draws the core layout to a PNG for the README (a generated file, remade by make picture)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=900):
    if not os.path.isfile(gds):
        sys.exit(f"picture: no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"picture: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
