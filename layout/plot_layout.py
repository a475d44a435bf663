# Picture of the array layout: writes doc/cdac1_array_layout.png from the GDS

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "cdac1_array.gds")
PNG = os.path.join(ROOT, "doc", "cdac1_array_layout.png")
WIDTH = 1000

# Layers drawn, bottom to top, with fill colour and dither pattern
STYLE = [
    ((64, 20), 0xb8c8b0, 12, "nwell"),
    ((65, 20), 0x20a020, 0, "diff"),
    ((65, 44), 0x708070, 0, "tap"),
    ((66, 20), 0xd02020, 0, "poly"),
    ((67, 20), 0xa080c0, 5, "li1"),
    ((68, 20), 0x4060e0, 5, "met1"),
    ((69, 20), 0xd0a000, 5, "met2"),
    ((70, 20), 0x40b0b0, 9, "met3"),
    ((89, 44), 0x806040, 9, "capm"),
    ((71, 20), 0xe040e0, 9, "met4"),
]


def main():
    if not os.path.exists(GDS):
        print(f"plot_layout: {GDS} is missing; run make -f layout/layout.mk layout first")
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(GDS, False)
    view.clear_layers()

    # draw the chosen layers only
    for (layer, datatype), colour, dither, name in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)

    # size the picture to the cell's own proportions
    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(round(WIDTH * box.height() / box.width()))
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, WIDTH, height)
    print(f"plot_layout: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
