"""Bit column picture"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour and fill of each drawn layer, bottom up
LAYERS = [
    ((64, 18), 0x9a7fd1, 5),   # deep n-well
    ((64, 20), 0x4f6fd8, 9),   # n-well
    ((65, 20), 0x2fa84f, 1),   # diffusion
    ((65, 44), 0x1d7a37, 1),   # tap
    ((66, 20), 0xd23b3b, 1),   # poly
    ((67, 20), 0x8a5a2b, 2),   # local interconnect
    ((68, 20), 0x2b8fd6, 2),   # metal1
    ((69, 20), 0xd68a2b, 3),   # metal2
    ((70, 20), 0xb02bd6, 3),   # metal3
]


def render(gds, png, width=1400, height=340):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # turn the tall column on its side for the page
    cell = view.active_cellview().cell
    cell.transform(db.Trans(db.Trans.R90))
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"render: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
