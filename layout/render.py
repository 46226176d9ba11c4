# Ring layout picture
#
# Generated figure: make layout-png runs this script to write doc/sro_ring_layout.png from the
# GDS that layout/sro_ring.py builds.
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {(64, 20): "nwell", (65, 20): "diff", (66, 20): "poly", (67, 20): "li1", (68, 20): "met1",
          (69, 20): "met2", (70, 20): "met3", (125, 44): "lvtn"}
COLOURS = {"nwell": 0xc8d7ee, "diff": 0x3cb371, "poly": 0xd03030, "li1": 0x9a6fd6, "met1": 0x3070e0,
           "met2": 0xe0a030, "met3": 0x30b0b0, "lvtn": 0x808080}


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    view.clear_layers()

    # draw the main layers, lowest first, as filled outlines
    for (number, datatype), name in LAYERS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = COLOURS[name]
        node.frame_color = COLOURS[name]
        node.dither_pattern = 0 if name == "nwell" else 5
        node.transparent = name != "nwell"
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(png, width, height)
    print(f"render: wrote {png}, {width} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
