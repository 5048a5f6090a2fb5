#!/usr/bin/env python3
"""PNG of a GDS with the kit's layer colours, for the documentation."""

import os
import sys

import klayout.lay as lay


def main(argv):
    gds, png = argv[0], argv[1]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 560)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
