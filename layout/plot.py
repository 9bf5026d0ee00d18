# ---------------------------------------------------------------------------
# plot.py : renders the core's GDS to a PNG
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
]
WIDTH, HEIGHT = 1400, 1100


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
    view.zoom_fit()
    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ennlux_core.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")
