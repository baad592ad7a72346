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


def test_row_offsets():
    # a wide box then a narrow one, and the other way round
    wide = (-5, 2, 15, 12)
    narrow = (1, -3, 6, 7)
    assert plot.row_offsets([wide, narrow], [False, False], 4) == [(5, -2), (23, 3)]
    assert plot.row_offsets([narrow, wide], [False, False], 4) == [(-1, 3), (14, -2)]
    # mirrored about the y axis: the narrow box spans -6 to -1, so it moves by 30
    assert plot.row_offsets([wide, narrow], [False, True], 4) == [(5, -2), (30, 3)]
    with pytest.raises(plot.PlotError):
        plot.row_offsets([wide], [False, True], 4)
    with pytest.raises(plot.PlotError):
        plot.row_offsets([(0, 0, 0, 5)], [False], 4)


def test_missing_gds_fails(tmp_path, capsys):
    draw_cells(tmp_path, skip=("preamp",))
    assert plot.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "preamp.gds: no such GDS" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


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
    width, height = png_size(out / "layout_core.png")
    assert width == plot.CORE_WIDTH_PX
    assert height < 0.6 * width
    for png in out.glob("*.png"):
        assert 1000 < png.stat().st_size < 100_000
