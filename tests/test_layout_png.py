# ----------------------------------------------------------------------------
# test_layout_png.py    Layout renderer on small drawn cases
# ----------------------------------------------------------------------------
import klayout.db as db
import matplotlib.image as image

from support import run


def draw(path, cells):
    """Write a GDS with one 20 x 10 um Metal1 box in each named cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 20, 10))
    layout.write(str(path))
    return path


def test_cell_renders_at_its_aspect(tmp_path):
    gds = draw(tmp_path / "case.gds", ["case"])
    png = tmp_path / "case.png"
    result = run("layout_png", gds, png, "--width", 200)
    assert result.code == 0, result.stderr
    pixels = image.imread(png)
    assert pixels.shape[1] == 200
    # 24 x 14 um with the 2 um margin
    assert abs(pixels.shape[0] - 200 * 14 / 24) <= 1


def test_missing_layout_fails(tmp_path):
    result = run("layout_png", tmp_path / "none.gds", tmp_path / "out.png")
    assert result.code != 0 and "no such layout" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_two_top_cells_need_a_name(tmp_path):
    gds = draw(tmp_path / "two.gds", ["one", "two"])
    result = run("layout_png", gds, tmp_path / "out.png")
    assert result.code != 0 and "2 top cells" in result.stderr
    result = run("layout_png", gds, tmp_path / "out.png", "--cell", "three")
    assert result.code != 0 and "no cell three" in result.stderr
