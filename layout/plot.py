# ---------------------------------------------------------------------------
# plot.py : renders a drawn block's GDS to a PNG
# ---------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern (0 solid, 1 hollow, others hatched)
STYLE = [
    ((64, 20), 0x8080ff, 1),
    ((65, 20), 0x00cc66, 0),
    ((65, 44), 0xcc9900, 0),
    ((66, 20), 0xff3333, 0),
    ((66, 13), 0xaa00aa, 5),
    ((67, 20), 0x9999ff, 9),
    ((68, 20), 0x3399ff, 10),
    ((69, 20), 0xff66cc, 11),
    ((70, 20), 0x33cccc, 12),
    ((89, 44), 0x996633, 2),
    ((71, 20), 0x66cc33, 13),
]
SIZE = 1000     # pixels along the longer side


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    scale = SIZE / max(box.width(), box.height())
    width, height = round(scale * box.width()), round(scale * box.height())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
