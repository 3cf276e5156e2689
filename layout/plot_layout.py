# generates doc/NAME.png from build/gds/NAME.gds (default NAME: tubular_tap)
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
WIDTH = 480

# layer, colour, fill pattern
LAYERS = [((31, 0), 0xb0b0b0, 0), ((1, 0), 0x2e9e3e, 0), ((14, 0), 0xd6c832, 5), ((5, 0), 0xd62728, 0),
          ((8, 0), 0x1f77b4, 5), ((10, 0), 0x9467bd, 5), ((30, 0), 0xff7f0e, 5), ((50, 0), 0x17becf, 5),
          ((67, 0), 0x8c564b, 9), ((36, 0), 0xe377c2, 0), ((126, 0), 0x7f7f7f, 9)]


def main(name="tubular_tap"):
    gds = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    png = os.path.join(ROOT, "doc", f"{name}.png")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    cell = view.cellview(index).layout().top_cell()
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    box = cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box.enlarged(db.DVector(1, 1)))
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box.enlarged(db.DVector(1, 1)), False)


if __name__ == "__main__":
    main(*sys.argv[1:])
