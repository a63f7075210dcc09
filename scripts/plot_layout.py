"""Draws a GDS cell to a PNG with KLayout's layout view: python3 scripts/plot_layout.py GDS PNG [WIDTH]."""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, back to front, with their colours
LAYERS = [
    ((64, 20), "#b0d0ff", "nwell"), ((65, 20), "#30a030", "diff"), ((65, 44), "#30a030", "tap"),
    ((66, 20), "#d03030", "poly"), ((67, 20), "#8040c0", "li1"), ((68, 20), "#4060ff", "met1"),
    ((69, 20), "#e060e0", "met2"), ((70, 20), "#30c0c0", "met3"), ((89, 44), "#f0a000", "capm"),
    ((71, 20), "#c08040", "met4"), ((72, 20), "#606060", "met5"),
]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (number, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:]))
