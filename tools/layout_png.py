# ==============================================================================
# layout_png.py  PNG of a drawn cell for the datasheet
# ==============================================================================

# KLayout has no Tcl interface, so this one script is Python.
# usage: $PYTHON_EXE tools/layout_png.py CELL.gds OUT.png [WIDTH_PX]

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.stderr.write("usage: layout_png.py CELL.gds OUT.png [WIDTH_PX]\n")
        return 1
    source, target = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 1200
    if not os.path.isfile(source):
        sys.stderr.write("layout_png: no layout %s\n" % source)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), index)

    # drawn layers only, each with its own colour
    palette = ["#d40000", "#0055d4", "#00aa44", "#aa00d4", "#d48800", "#008888",
               "#555555", "#d40088", "#88aa00", "#004488", "#aa4400", "#6600aa"]
    shown = [(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
             (126, 0), (134, 0), (36, 0), (31, 0)]
    for number, (layer, datatype) in enumerate(shown):
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = "%d/%d@%d" % (layer, datatype, index + 1)
        properties.fill_color = int(palette[number % len(palette)][1:], 16)
        properties.frame_color = properties.fill_color
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(target, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
