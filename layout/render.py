#!/usr/bin/env python3
"""PNG of a drawn cell with the kit's layer colours: render.py GDS PNG [WIDTH HEIGHT]."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    if len(argv) not in (3, 5):
        print(__doc__, file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (900, 900)
    if not os.path.isfile(source):
        print(f"render: no layout {source}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
