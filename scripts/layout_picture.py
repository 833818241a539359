#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS top cell to PNG with the kit's layer colours.")
    parser.add_argument("gds", nargs="?", default="build/gds/lna.gds")
    parser.add_argument("png", nargs="?", default="doc/lna_layout.png")
    parser.add_argument("--size", type=int, default=1200, help="pixels a side")
    options = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    view.max_hier()
    colours = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(str(colours))
    view.zoom_fit()
    view.save_image(options.png, options.size, options.size)
    print(options.png)


if __name__ == "__main__":
    main()
