# ----------------------------------------------------------------------------
# plot.py      picture of the drawn charge pump from its GDS
# ----------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, frame colour, stipple
LAYERS = [
    ("64/20", 0xd0f0d0, 0x60a060, 0),
    ("65/20", 0x40c040, 0x208020, 0),
    ("66/20", 0xe04040, 0xa02020, 0),
    ("67/20", 0xa0a0ff, 0x6060c0, 5),
    ("68/20", 0x4060ff, 0x2040c0, 9),
    ("69/20", 0xe0a000, 0xa07000, 5),
    ("70/20", 0x00b0b0, 0x007070, 9),
    ("71/20", 0xc040c0, 0x802080, 5),
    ("89/44", 0x604080, 0x402060, 2),
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for spec, fill, frame, stipple in LAYERS:
        number, datatype = (int(v) for v in spec.split("/"))
        if layout.find_layer(number, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = spec
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
