"""Layout plots of the drawn core for the datasheet: each block alone, and the assembled core."""

import argparse
import sys
from pathlib import Path

CELLS = ("sampler", "preamp", "latch", "bias")
CORE = "core"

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
    ("Via4", 66, 0, "#deac5e", 0),
    ("Metal5", 67, 0, "#dcd146", 5),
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
CORE_HEIGHT_PX = 640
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


def core_size(width_um, height_um):
    """(width, height) in pixels of the core's plot: CORE_HEIGHT_PX tall, narrower to keep the aspect
    ratio, or CORE_WIDTH_PX wide where the core is wider than tall."""
    if width_um <= 0 or height_um <= 0:
        raise PlotError("empty layout")
    if width_um >= height_um:
        return CORE_WIDTH_PX, max(HEIGHT_PX[0], round(CORE_WIDTH_PX * height_um / width_um))
    return max(HEIGHT_PX[0], round(CORE_HEIGHT_PX * width_um / height_um)), CORE_HEIGHT_PX


def render(layout, cell, png, width_px, height_px=None):
    """Writes a PNG of CELL with the drawing layers and the name layer."""
    import klayout.db as db
    import klayout.lay as lay

    box = cell.dbbox()
    if height_px is None:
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


def block_names(instances):
    """Name shown on each placed block: (cell name, left edge) pairs give the cell's name, and the two
    samplers R (the left one, which samples the reset level) and S."""
    samplers = sorted(left for name, left in instances if name == "sampler")
    if len(samplers) not in (0, 2):
        raise PlotError(f"{len(samplers)} samplers in the core, not two")
    names = []
    for name, left in instances:
        if name == "sampler":
            name = "sampler R" if left == samplers[0] else "sampler S"
        names.append(name)
    return names


def plot_core(gds, png):
    """The assembled core as drawn (build/layout/core.gds), each block named over it."""
    import klayout.db as db

    layout, top = read_top(gds, CORE)
    instances = list(top.each_inst())
    placed = [(inst.cell.name, inst.bbox().left) for inst in instances]
    if sorted(name for name, _ in placed) != sorted(["sampler", "sampler", "preamp", "latch"]):
        raise PlotError(f"{gds}: the core places {', '.join(sorted(n for n, _ in placed)) or 'nothing'}, "
                        "not two samplers, the preamp and the latch")
    names = layout.layer(*NAME_LAYER)
    generator = db.TextGenerator.default_generator()
    box = top.dbbox()
    for inst, label in zip(instances, block_names(placed)):
        # a name a sixteenth of the core's width tall, smaller where the block is narrower than it
        text = generator.text(label, layout.dbu, box.width() / 16)
        block = inst.bbox()
        scale = min(1.0, 0.9 * block.width() / text.bbox().width())
        if scale < 1.0:
            text = generator.text(label, layout.dbu, box.width() / 16 * scale)
        text.move(block.center().x - text.bbox().center().x, block.center().y - text.bbox().center().y)
        top.shapes(names).insert(text)
    render(layout, top, png, *core_size(box.width(), box.height()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds-dir", default="build/layout", help="folder of CELL.gds")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    args = parser.parse_args(argv)

    gds_dir = Path(args.gds_dir)
    out = Path(args.out)
    try:
        gds = {name: check_gds(gds_dir / f"{name}.gds") for name in CELLS + (CORE,)}
        out.mkdir(parents=True, exist_ok=True)
        for name in CELLS:
            plot_cell(gds[name], name, out / f"layout_{name}.png")
        plot_core(gds[CORE], out / f"layout_{CORE}.png")
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    for name in CELLS + (CORE,):
        png = out / f"layout_{name}.png"
        print(f"{png}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
