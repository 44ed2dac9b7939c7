#!/usr/bin/env python3
"""Picture of the drawn pump core for the documents. Runs under the Python that has the klayout module."""
import argparse

import klayout.lay as lay

# drawn from the bottom up
LAYERS = [
    ((64, 18), 0x8080ff, 3), ((64, 20), 0x4060ff, 5), ((65, 20), 0x00c000, 0), ((65, 44), 0x60a060, 0),
    ((66, 20), 0xe00000, 0), ((67, 20), 0xc080ff, 5), ((68, 20), 0x3050ff, 9), ((69, 20), 0xe0a000, 9),
    ((70, 20), 0x40c0c0, 9), ((89, 44), 0xb06030, 5), ((71, 20), 0x909090, 10),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1800)
    parser.add_argument("--height", type=int, default=360)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.clear_layers()
    for (number, kind), colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{kind}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
