import struct
from pathlib import Path

import pytest

from script import load_script

plot = load_script("layout_plot", "layout/plot.py")


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def draw_cells(folder, skip=(), top_names=None):
    """Throwaway GDS files: a few transistor-like fingers and straps a cell."""
    import klayout.db as db

    sizes = {"sampler": (12, 30), "preamp": (40, 36), "latch": (10, 20), "bias": (70, 26)}
    for name, (width, height) in sizes.items():
        if name in skip:
            continue
        layout = db.Layout()
        cell = layout.create_cell((top_names or {}).get(name, name))
        # one subcell name in every file, with other content, as a layout generator gives
        device = layout.create_cell("device_0")
        device.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 3000, 2000))
        device.shapes(layout.layer(5, 0)).insert(db.Box(1000, -200, 1130, 2200))
        for row in range(height // 4):
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(1000, 1000 + row * 4000)))
            cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 800 + row * 4000, width * 1000, 1200 + row * 4000))
        cell.shapes(layout.layer(31, 0)).insert(db.Box(width * 600, 0, width * 1000, height * 1000))
        layout.write(str(Path(folder) / f"{name}.gds"))
    if "core" not in skip:
        draw_core(folder, (top_names or {}).get("core", "core"))


def draw_core(folder, name="core", placed=("sampler", "sampler", "preamp", "latch")):
    """A throwaway core: the blocks placed as in layout/core.tcl, the second sampler mirrored,
    samplers beside the preamp's lower end and the latch above it."""
    import klayout.db as db

    layout = db.Layout()
    core = layout.create_cell(name)
    places = {"preamp": [db.Trans(0, 0)], "latch": [db.Trans(db.Trans.M90, 20000, 40000)],
              "sampler": [db.Trans(-15000, 0), db.Trans(db.Trans.M90, 55000, 0)]}
    blocks = {}
    for block in placed:
        if block not in blocks:
            blocks[block] = layout.create_cell(block)
            blocks[block].shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10000, 20000 if block == "preamp" else 4000))
        core.insert(db.CellInstArray(blocks[block].cell_index(), places[block].pop(0)))
    layout.write(str(Path(folder) / "core.gds"))


def test_layers_are_the_kits():
    sources = {(layer, datatype) for _, layer, datatype, _, _ in plot.LAYERS}
    assert len(sources) == len(plot.LAYERS)
    named = {name: (layer, datatype) for name, layer, datatype, _, _ in plot.LAYERS}
    assert named["Metal1"] == (8, 0)
    assert named["Metal2"] == (10, 0)
    assert named["GatPoly"] == (5, 0)
    assert named["Activ"] == (1, 0)
    assert named["MIM"] == (36, 0)
    assert plot.NAME_LAYER not in sources
    for _, _, _, colour, stipple in plot.LAYERS:
        plot.colour_value(colour)
        assert stipple >= 0


def test_colour_value():
    assert plot.colour_value("#39bfff") == 0x39BFFF
    assert plot.colour_value("#000001") == 1
    for bad in ("39bfff", "#39bff", "#39bfffff", "#39bfzz", ""):
        with pytest.raises(plot.PlotError):
            plot.colour_value(bad)


def test_check_gds(tmp_path):
    with pytest.raises(plot.PlotError, match="no such GDS"):
        plot.check_gds(tmp_path / "sampler.gds")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(plot.PlotError, match="not a GDS"):
        plot.check_gds(empty)
    text = tmp_path / "text.gds"
    text.write_text("magic\ntech ihp-sg13g2\n")
    with pytest.raises(plot.PlotError, match="not a GDS"):
        plot.check_gds(text)
    good = tmp_path / "good.gds"
    good.write_bytes(plot.GDS_HEADER + b"\x02\x58")
    assert plot.check_gds(good) == good


def test_image_height():
    assert plot.image_height(100, 50, 400) == 200
    assert plot.image_height(50, 100, 400) == plot.HEIGHT_PX[1]
    assert plot.image_height(1000, 10, 400) == plot.HEIGHT_PX[0]
    with pytest.raises(plot.PlotError):
        plot.image_height(0, 10, 400)


def test_core_size():
    # tall: the full height, narrower in proportion; wide: the full width
    assert plot.core_size(100, 200) == (plot.CORE_HEIGHT_PX // 2, plot.CORE_HEIGHT_PX)
    assert plot.core_size(200, 100) == (plot.CORE_WIDTH_PX, plot.CORE_WIDTH_PX // 2)
    assert plot.core_size(1, 1000)[0] == plot.HEIGHT_PX[0]
    with pytest.raises(plot.PlotError):
        plot.core_size(0, 10)


def test_block_names():
    # the left sampler is R, in either order
    assert plot.block_names([("sampler", -15), ("preamp", 0), ("sampler", 45)]) == ["sampler R", "preamp", "sampler S"]
    assert plot.block_names([("sampler", 45), ("latch", 5), ("sampler", -15)]) == ["sampler S", "latch", "sampler R"]
    with pytest.raises(plot.PlotError):
        plot.block_names([("sampler", 0), ("preamp", 0)])


def test_missing_gds_fails(tmp_path, capsys):
    draw_cells(tmp_path, skip=("preamp",))
    assert plot.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "preamp.gds: no such GDS" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_core_fails(tmp_path, capsys):
    draw_cells(tmp_path, skip=("core",))
    assert plot.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "core.gds: no such GDS" in capsys.readouterr().err


def test_core_without_a_block_fails(tmp_path, capsys):
    draw_cells(tmp_path, skip=("core",))
    draw_core(tmp_path, placed=("sampler", "preamp", "latch"))
    assert plot.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "not two samplers" in capsys.readouterr().err


def test_wrong_top_cell_fails(tmp_path, capsys):
    draw_cells(tmp_path, top_names={"latch": "build/latch"})
    assert plot.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "no top cell latch" in capsys.readouterr().err


def test_plots(tmp_path):
    draw_cells(tmp_path)
    out = tmp_path / "doc"
    assert plot.main(["--gds-dir", str(tmp_path), "--out", str(out)]) == 0
    for name in plot.CELLS:
        width, height = png_size(out / f"layout_{name}.png")
        assert width == plot.CELL_WIDTH_PX
        assert plot.HEIGHT_PX[0] <= height <= plot.HEIGHT_PX[1]
    # latch 10 x 20 um with its margin: twice as tall as wide
    assert png_size(out / "layout_latch.png")[1] == plot.HEIGHT_PX[1]
    # the throwaway core is 70 um wide and 44 um tall
    width, height = png_size(out / "layout_core.png")
    assert width == plot.CORE_WIDTH_PX
    assert height == round(plot.CORE_WIDTH_PX * 44 / 70)
    for png in out.glob("*.png"):
        assert 1000 < png.stat().st_size < 100_000
