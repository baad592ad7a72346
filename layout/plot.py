"""Layout plots of the drawn core for the datasheet: each cell alone, and the core's floorplan."""

import argparse
import sys
from pathlib import Path

CELLS = ("sampler", "preamp", "latch", "bias")

# core floorplan as in the column: (name shown, cell, mirrored)
FLOORPLAN = (
    ("sampler R", "sampler", False),
    ("sampler S", "sampler", True),
    ("preamp", "preamp", False),
    ("latch", "latch", False),
)

# IHP SG13G2 drawing layers, bottom first: (name, GDS layer, datatype, the kit's colour,
# KLayout stipple). Hatched fills let the lower layers show through.
LAYERS = (
    ("NWell", 31, 0, "#268c6b", 5),
    ("Activ", 1, 0, "#00ff00", 9),
    ("GatPoly", 5, 0, "#bf4026", 2),
    ("PolyRes", 128, 0, "#bf4026", 5),
    ("Cont", 6, 0, "#00ffff", 3),
    ("Metal1", 8, 0, "#39bfff", 5),
    ("Via1", 19, 0, "#ccccff", 0),
    ("Metal2", 10, 0, "#ccccd9", 9),
    ("Via2", 29, 0, "#ff3736", 0),
    ("Metal3", 30, 0, "#d80000", 13),
    ("Via3", 49, 0, "#9ba940", 0),
    ("Metal4", 50, 0, "#93e837", 5),
    ("MIM", 36, 0, "#268c6b", 9),
    ("Vmim", 129, 0, "#ffe6bf", 0),
    ("TopMetal1", 126, 0, "#ffe6bf", 13),
)

# block names in the floorplan: a layer that the kit does not use
NAME_LAYER = (1000, 0)
NAME_COLOUR = "#ffffff"
BACKGROUND = "#000000"

CELL_WIDTH_PX = 400
CORE_WIDTH_PX = 640
HEIGHT_PX = (120, 480)

GDS_HEADER = b"\x00\x06\x00\x02"


class PlotError(Exception):
    pass


def colour_value(colour):
    """#rrggbb as the integer that KLayout takes."""
    digits = "0123456789abcdefABCDEF"
    if len(colour) != 7 or colour[0] != "#" or any(c not in digits for c in colour[1:]):
        raise PlotError(f"not a #rrggbb colour: {colour!r}")
    return int(colour[1:], 16)


def check_gds(path):
    """A GDS file that exists and starts with a stream header record."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such GDS")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise PlotError(f"{path}: not a GDS stream")
    return path


def image_height(width_um, height_um, width_px):
    """Pixel height that keeps the aspect ratio, within HEIGHT_PX."""
    if width_um <= 0 or height_um <= 0:
        raise PlotError("empty layout")
    return int(min(max(round(width_px * height_um / width_um), HEIGHT_PX[0]), HEIGHT_PX[1]))


def row_offsets(boxes, mirrored, gap):
    """Shifts that set boxes (left, bottom, right, top) side by side from x = 0, bottoms at y = 0.

    A mirrored box is flipped about the y axis before it is shifted.
    """
    if len(boxes) != len(mirrored):
        raise PlotError("one mirror flag a box")
    shifts = []
    cursor = 0.0
    for (left, bottom, right, top), flip in zip(boxes, mirrored):
        if right <= left or top <= bottom:
            raise PlotError("empty block")
        start = -right if flip else left
        shifts.append((cursor - start, -bottom))
        cursor += (right - left) + gap
    return shifts


def read_top(path, name):
    """The layout of a GDS and its cell NAME, which must be a top cell."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlotError(f"{path}: {error}") from error
    tops = [cell.name for cell in layout.top_cells()]
    if name not in tops:
        raise PlotError(f"{path}: no top cell {name} (top cells: {', '.join(tops) or 'none'})")
    cell = layout.cell(name)
    if cell.bbox().empty():
        raise PlotError(f"{path}: cell {name} is empty")
    return layout, cell


def render(layout, cell, png, width_px):
    """Writes a PNG of CELL with the drawing layers and the name layer."""
    import klayout.db as db
    import klayout.lay as lay

    box = cell.dbbox()
    height_px = image_height(box.width(), box.height(), width_px)

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.clear_layers()
    sources = [(layer, datatype, colour, stipple) for _, layer, datatype, colour, stipple in LAYERS]
    sources.append((NAME_LAYER[0], NAME_LAYER[1], NAME_COLOUR, 0))
    for layer, datatype, colour, stipple in sources:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour_value(colour)
        node.frame_color = colour_value(colour)
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(0.03 * max(box.width(), box.height())))
    view.save_image_with_options(str(png), width_px, height_px, 1, 1, 0, db.DBox(), False)


def plot_cell(gds, name, png):
    layout, cell = read_top(gds, name)
    render(layout, cell, png, CELL_WIDTH_PX)


def plot_core(gds_dir, png):
    """The two samplers, the preamplifier and the latch side by side, named below."""
    import klayout.db as db

    core = db.Layout()
    top = core.create_cell("core")
    blocks = {}
    for cell_name in CELLS:
        layout, cell = read_top(Path(gds_dir) / f"{cell_name}.gds", cell_name)
        # copy_tree renames clashing subcells and scales to the core's database unit
        block = core.create_cell(cell_name)
        block.copy_tree(cell)
        blocks[cell_name] = block

    boxes = [blocks[cell_name].bbox() for _, cell_name, _ in FLOORPLAN]
    height = max(box.height() for box in boxes)
    gap = max(int(0.08 * height), 1000)
    shifts = row_offsets([(b.left, b.bottom, b.right, b.top) for b in boxes],
                         [flip for _, _, flip in FLOORPLAN], gap)

    names = core.layer(*NAME_LAYER)
    generator = db.TextGenerator.default_generator()
    width = sum(box.width() for box in boxes) + gap * (len(boxes) - 1)

    # one name height for all: a twentieth of the row, less where a block is too narrow for its name
    text_height = 0.05 * width * core.dbu
    texts = [generator.text(label, core.dbu, text_height) for label, _, _ in FLOORPLAN]
    scale = min([1.0] + [0.9 * (box.width() + gap) / text.bbox().width()
                         for box, text in zip(boxes, texts)])
    if scale < 1.0:
        texts = [generator.text(label, core.dbu, text_height * scale) for label, _, _ in FLOORPLAN]

    for (_, cell_name, flip), box, (dx, dy), text in zip(FLOORPLAN, boxes, shifts, texts):
        rotation = db.Trans.M90 if flip else db.Trans.R0
        top.insert(db.CellInstArray(blocks[cell_name].cell_index(),
                                    db.Trans(rotation, int(dx), int(dy))))
        left = (-box.right if flip else box.left) + dx
        centre = left + box.width() / 2
        text.move(int(centre - text.bbox().center().x), int(-gap / 2 - text.bbox().top))
        top.shapes(names).insert(text)

    render(core, top, png, CORE_WIDTH_PX)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds-dir", default="build/layout", help="folder of CELL.gds")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    args = parser.parse_args(argv)

    gds_dir = Path(args.gds_dir)
    out = Path(args.out)
    try:
        gds = {name: check_gds(gds_dir / f"{name}.gds") for name in CELLS}
        out.mkdir(parents=True, exist_ok=True)
        for name in CELLS:
            plot_cell(gds[name], name, out / f"layout_{name}.png")
        plot_core(gds_dir, out / "layout_core.png")
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    for name in CELLS + ("core",):
        png = out / f"layout_{name}.png"
        print(f"{png}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
