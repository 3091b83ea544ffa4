# =============================================================================
# layout_png.py  Render a drawn GDS to a titled, keyed and labelled PNG
# =============================================================================

import argparse
import io
import re
import sys
import textwrap

import klayout.db as db
import klayout.lay as lay
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Rectangle

# GDS property that Magic writes with each instance's name
NAME_PROPERTY = 61
FIGURE_WIDTH  = 14.0
FONT          = 9

# -----------------------------------------------------------------------------
# Layers shown, bottom to top
# -----------------------------------------------------------------------------

# Patterns are KLayout's dither indices: 0 solid, 1 hollow, 2 dotted.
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
]

# -----------------------------------------------------------------------------
# Blocks labelled, by instance names in the top cell's hierarchy
# -----------------------------------------------------------------------------

# Each block is the union of the instances under PARENT whose names match, and
# its label goes on the given side of the core.
BLOCKS = [
    # label                       parent  instances             side
    ("delay cell 0",              "ring", r"stage_0",           "top"),
    ("delay cell 1",              "ring", r"stage_1",           "top"),
    ("delay cell 2",              "ring", r"stage_2",           "top"),
    ("tail mirror array",         "ring", r"tail_row_[ab]",     "right"),
    ("band DAC unit array",       "dac",  r"X(MD\d|DUM_).*",    "left"),
    ("V2I input MV",              "v2i",  r"MV",                "bottom"),
    ("V2I replica MR",            "v2i",  r"MR",                "bottom"),
    ("V2I resistors RV, RR",      "v2i",  r"RES",               "bottom"),
    ("V2I replica mirror",        "v2i",  r"MPR|MPR2|MDV_P",    "right"),
]


def instance_boxes(top):
    """Boxes in the top cell's coordinates (um) of every instance one and two levels down,
    keyed by parent and child instance names."""
    boxes = {}
    for parent in top.each_inst():
        parent_name = parent.property(NAME_PROPERTY)
        if parent_name is None:
            continue
        boxes[(str(parent_name), None)] = parent.dbbox()
        for child in parent.cell.each_inst():
            child_name = child.property(NAME_PROPERTY)
            if child_name is not None:
                box = child.cell.dbbox().transformed(parent.dcplx_trans * child.dcplx_trans)
                boxes[(str(parent_name), str(child_name))] = box
    return boxes


def block_boxes(top, blocks=BLOCKS):
    """One box for each block. A block that matches no instance stops the plot."""
    boxes = instance_boxes(top)
    found = []
    for label, parent, pattern, side in blocks:
        chosen = [box for (owner, name), box in boxes.items()
                  if owner == parent and name is not None and re.fullmatch(pattern, name)]
        if not chosen:
            raise LookupError(f"no instance {parent}/{pattern} in {top.name} for '{label}'")
        union = db.DBox()
        for box in chosen:
            union += box
        found.append((label, union, side))
    return found


# -----------------------------------------------------------------------------
# Picture
# -----------------------------------------------------------------------------

def render(layout, box, width):
    """The layers of LAYERS over exactly box, as an image array."""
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
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    height = round(width * box.height() / box.width())
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, box)
    return plt.imread(io.BytesIO(pixels.to_png_data()), format="png")


def swatch(colour, pattern):
    colour = f"#{colour:06x}"
    if pattern == 1:
        return Patch(facecolor="none", edgecolor=colour, linewidth=1.5)
    if pattern == 2:
        return Patch(facecolor=colour, edgecolor=colour, alpha=0.5)
    return Patch(facecolor=colour, edgecolor=colour)


def spread(centres, widths, low, high):
    """Label positions along one edge: each at its block's centre, pushed apart where two
    labels would overlap, and kept between low and high."""
    places = list(centres)
    for number in range(1, len(places)):
        gap = (widths[number - 1] + widths[number]) / 2
        places[number] = max(places[number], places[number - 1] + gap)
    overrun = places[-1] + widths[-1] / 2 - high if places else 0
    for number in range(len(places) - 1, -1, -1):
        if overrun <= 0:
            break
        places[number] -= overrun
        if number:
            gap = (widths[number - 1] + widths[number]) / 2
            overrun = places[number - 1] - (places[number] - gap)
    return [max(place, low + width / 2) for place, width in zip(places, widths)]


def label_blocks(axis, blocks, core, character, line):
    """Outline every block and name it outside the core on its side, with a leader line.
    character and line are the width of a character and the height of a line in um."""
    for side in ("top", "bottom", "left", "right"):
        chosen = [block for block in blocks if block[2] == side]
        if not chosen:
            continue
        across = side in ("top", "bottom")
        chosen.sort(key=lambda block: block[1].center().x if across else block[1].center().y)
        centres = [box.center().x if across else box.center().y for _, box, _ in chosen]
        widths = [(len(label) + 2) * character if across else 1.6 * line for label, _, _ in chosen]
        low, high = (core.left, core.right) if across else (core.bottom, core.top)
        places = spread(centres, widths, low, high)
        for (label, box, _), place in zip(chosen, places):
            axis.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False,
                                     edgecolor="black", linewidth=1.2, linestyle="--"))
            if side == "top":
                text, start = (place, core.top + 2 * line), (box.center().x, box.top)
            elif side == "bottom":
                text, start = (place, core.bottom - 2 * line), (box.center().x, box.bottom)
            elif side == "left":
                text, start = (core.left - 2 * character, place), (box.left, box.center().y)
            else:
                text, start = (core.right + 2 * character, place), (box.right, box.center().y)
            axis.annotate(label, start, xytext=text, fontsize=FONT,
                          ha={"left": "right", "right": "left"}.get(side, "center"),
                          va={"top": "bottom", "bottom": "top"}.get(side, "center"),
                          bbox={"facecolor": "white", "edgecolor": "none", "pad": 1},
                          arrowprops={"arrowstyle": "-", "color": "black", "linewidth": 0.8})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--width", type=int, default=2000)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    try:
        blocks = block_boxes(top)
    except LookupError as error:
        print(f"layout_png: {args.gds}: {error}", file=sys.stderr)
        return 1
    core = top.dbbox()
    image = render(layout, core, args.width)

    # Room for the labels: the longest on the left and right, two lines above and below.
    scale = core.width() / (0.62 * FIGURE_WIDTH * 72)
    character, line = 0.75 * FONT * scale, 1.3 * FONT * scale
    longest = {side: max((len(label) for label, _, where in blocks if where == side), default=0)
               for side in ("left", "right")}
    left = core.left - (longest["left"] + 4) * character
    right = core.right + (longest["right"] + 4) * character
    bottom, top_edge = core.bottom - 4 * line, core.top + 4 * line
    height = FIGURE_WIDTH * 0.62 * (top_edge - bottom) / (right - left) + 1.6

    figure, axis = plt.subplots(figsize=(FIGURE_WIDTH, height))
    axis.imshow(image, extent=(core.left, core.right, core.bottom, core.top), interpolation="antialiased")
    label_blocks(axis, blocks, core, character, line)
    axis.set_xlim(left, right)
    axis.set_ylim(bottom, top_edge)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    key = [swatch(colour, pattern) for _, _, colour, pattern in LAYERS]
    axis.legend(key, [name for name, *_ in LAYERS], title="layer", fontsize=FONT, loc="upper left",
                bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    axis.set_title(textwrap.fill(args.title or top.name, 110), fontsize=FONT + 1)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100, bbox_inches="tight", pad_inches=0.15)
    return 0


if __name__ == "__main__":
    sys.exit(main())
