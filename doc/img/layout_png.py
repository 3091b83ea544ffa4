# =============================================================================
# layout_png.py  Render a drawn GDS to a titled PNG with a scale
# =============================================================================

import argparse

import klayout.db as db
import klayout.lay as lay

# -----------------------------------------------------------------------------
# Layers shown, bottom to top
# -----------------------------------------------------------------------------

LAYERS = [
    # name      gds      fill       pattern
    ("nwell",  (64, 20), 0x9fc5e8, 2),
    ("diff",   (65, 20), 0x38a838, 0),
    ("tap",    (65, 44), 0x2f7f2f, 0),
    ("poly",   (66, 20), 0xd03030, 0),
    ("li1",    (67, 20), 0x9b59b6, 1),
    ("met1",   (68, 20), 0x2e64d8, 1),
    ("met2",   (69, 20), 0xe08a1e, 1),
    ("via2",   (69, 44), 0x6b3f00, 0),
    ("met3",   (70, 20), 0x20a0a0, 1),
    ("labels", (1000, 0), 0x000000, 0),
]


def annotate(layout, top, title, layer):
    """Title above the cell and a scale bar under it, as polygons."""
    box = top.dbbox()
    height = box.height()
    text = db.TextGenerator.default_generator()
    size = max(2.0, 0.05 * height)
    shapes = top.shapes(layer)

    title_region = text.text(title, layout.dbu, size)
    title_region.move(db.Vector(int(box.left / layout.dbu),
                                int((box.top + 0.5 * size) / layout.dbu)))
    shapes.insert(title_region)

    bar = 10.0 if box.width() < 150 else 50.0
    y0 = box.bottom - 1.5 * size
    shapes.insert(db.DBox(box.left, y0, box.left + bar, y0 + 0.3 * size))
    scale_region = text.text(f"{bar:g} um", layout.dbu, 0.8 * size)
    scale_region.move(db.Vector(int((box.left + bar + 0.5 * size) / layout.dbu),
                                int((y0 - 0.2 * size) / layout.dbu)))
    shapes.insert(scale_region)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    mark = layout.layer(1000, 0)
    annotate(layout, top, args.title or top.name, mark)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.clear_layers()
    for name, (number, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.width = 1 if name != "labels" else 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = int(args.width * box.height() / box.width()) + 40
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
