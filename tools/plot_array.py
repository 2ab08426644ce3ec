#!/usr/bin/env python3
"""Picture of the drawn sar_array for the documents: capm, met2 to met4 and the devices, in the kit's colours."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

SHOWN = {(89, 44), (71, 20), (70, 20), (69, 20), (68, 20), (66, 20), (65, 20), (64, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900, help="width and height in pixels")
    args = parser.parse_args(argv)
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
