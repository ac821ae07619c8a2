import sys

import klayout.db as db
import klayout.lay as lay

# Sets the listed GDS files two to a line, one colour per layer.
LAYERS = [
    ((1, 0), 0x20a020, "Activ"),
    ((5, 0), 0xd02020, "GatPoly"),
    ((128, 0), 0xe08000, "PolyRes"),
    ((31, 0), 0x808080, "NWell"),
    ((8, 0), 0x2060ff, "Metal1"),
    ((10, 0), 0xa040ff, "Metal2"),
    ((30, 0), 0x00a0a0, "Metal3"),
    ((50, 0), 0xc0c000, "Metal4"),
    ((67, 0), 0xff60a0, "Metal5"),
    ((36, 0), 0x604020, "MIM"),
    ((126, 0), 0x404040, "TopMetal1"),
]


def main(target, *sources):
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    y = 0.0
    line_height = 0.0
    for index, source in enumerate(sources):
        part = db.Layout()
        part.read(source)
        cell = part.top_cell()
        box = cell.dbbox()
        imported = layout.create_cell(cell.name)
        imported.copy_tree(cell)
        if index % 2 == 0:
            x = 0.0
            y -= line_height + (20.0 if index else 0.0)
            line_height = 0.0
        top.insert(db.DCellInstArray(imported.cell_index(), db.DTrans(x - box.left, y - box.top)))
        x += box.width() + 20.0
        line_height = max(line_height, box.height())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, True)
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1200, 700)


if __name__ == "__main__":
    main(*sys.argv[1:])
