"""Picture of the drawn array for the documents."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype, with the colour each is drawn in
LAYERS = [
    ((64, 20), 0x3a3a10),   # nwell
    ((65, 20), 0x1f7a1f),   # diffusion
    ((66, 20), 0xc02020),   # poly
    ((67, 20), 0x6a5acd),   # local interconnect
    ((68, 20), 0x2a6cd8),   # metal 1
    ((69, 20), 0xc040c0),   # metal 2
    ((70, 20), 0x30b0a0),   # metal 3
    ((89, 44), 0xb0a020),   # MIM top plate
    ((71, 20), 0xe08020),   # metal 4
    ((72, 20), 0xd0d0d0),   # metal 5
]


def render(gds, png, width=1100, height=1300):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(index).layout()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(layout.top_cell().dbbox().enlarged(10, 10))
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
