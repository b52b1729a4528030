"""A small PNG of a drawn cell, with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

from kit import KLAYOUT


def main(gds, png, pixels=400000):
    if not os.path.isfile(gds):
        sys.exit(f"png: no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    aspect = box.height() / max(box.width(), 1e-9)
    width = int((pixels / aspect) ** 0.5)
    height = int(width * aspect)
    view.save_image_with_options(png, width, height, 0, 2, 0, box, False)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: png.py LAYOUT.gds OUT.png [PIXELS]")
    main(sys.argv[1], sys.argv[2], *[int(value) for value in sys.argv[3:]])
