"""Generate doc/hw_column_layout.png from build/gds/hw_column.gds (run layout/hw_column.py first)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = os.path.join("build", "gds", "hw_column.gds")
PNG = os.path.join("doc", "hw_column_layout.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
HEIGHT = 900
OVERVIEW_WIDTH = 170
DETAIL_WIDTH = 730
OVERVIEW_LAYERS = {(64, 20), (70, 20), (89, 44), (71, 20), (69, 20)}


def render(box, width, layers=None):
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false" if layers else "true")
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if layers is not None:
            node.visible = (node.source_layer, node.source_datatype) in layers
        iterator.next()
    view.zoom_box(box)
    return view.get_pixels_with_options(width, HEIGHT)


def main():
    if not os.path.isfile(GDS):
        print(f"Error: {GDS} is missing; run layout/hw_column.py first", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(GDS)
    bounds = layout.top_cell().dbbox()

    # whole column beside two mirrored bits
    overview = render(bounds.enlarged(1.0, 1.0), OVERVIEW_WIDTH, OVERVIEW_LAYERS)
    detail = render(db.DBox(-1.5, -0.8, bounds.right + 0.5, 22.0), DETAIL_WIDTH)
    sheet = lay.PixelBuffer(OVERVIEW_WIDTH + DETAIL_WIDTH, HEIGHT)
    for y in range(HEIGHT):
        for x in range(OVERVIEW_WIDTH):
            sheet.set_pixel(x, y, overview.pixel(x, y))
        for x in range(DETAIL_WIDTH):
            sheet.set_pixel(OVERVIEW_WIDTH + x, y, detail.pixel(x, y))
    sheet.write_png(PNG)
    print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
