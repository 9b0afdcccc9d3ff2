# OTA layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

# Layers shown, with their colours, from the bottom up
SHOWN = [
    ("nwell", 64, 20, 0xD0E8D0),
    ("diffusion", 65, 20, 0x40A040),
    ("tap", 65, 44, 0x2E7D32),
    ("poly", 66, 20, 0xD03030),
    ("local interconnect", 67, 20, 0x7E57C2),
    ("metal 1", 68, 20, 0x3070E0),
    ("metal 2", 69, 20, 0xE0A020),
    ("metal 3", 70, 20, 0x20B0B0),
    ("metal 4", 71, 20, 0x8D6E63),
]

WIDTH = 900
HEIGHT = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()

    # Draw each layer as a light fill with a solid outline
    for name, layer, datatype, colour in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name == "nwell" else 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    # Hide the labels and fit the whole cell
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"render: {gds} drawn into {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/ota_layout.png")
