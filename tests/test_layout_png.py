import pytest

import klayout.db as db
from PIL import Image

from scripts import layout_png


def write_box(path, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal = layout.layer(8, 0)
    top.shapes(metal).insert(db.Box(0, 0, int(width * 1000), int(height * 1000)))
    # a second shape far right, so that the first fills only the left part of the view
    top.shapes(metal).insert(db.Box(int(3 * width * 1000), 0, int(3 * width * 1000) + 100, int(height * 1000)))
    layout.write(str(path))


def test_box_spans_a_third(tmp_path):
    source = tmp_path / "box.gds"
    write_box(source, 10.0, 10.0)
    box = layout_png.render(source, tmp_path / "box.png", size=200)
    assert box.width() == pytest.approx(30.1)
    image = Image.open(tmp_path / "box.png").convert("RGB")
    assert image.size == (200, 200)
    row = [image.getpixel((x, 100)) for x in range(200)]
    drawn = [x for x, pixel in enumerate(row) if pixel != (255, 255, 255)]
    # the 10 um box spans a third of the 30.1 um between the outer edges
    left = [x for x in drawn if x < 150]
    ratio = (max(left) - min(left)) / (max(drawn) - min(drawn))
    assert ratio == pytest.approx(10.0 / 30.1, abs=0.03)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout_png.render(tmp_path / "none.gds", tmp_path / "none.png")


def test_garbled_layout_fails(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        layout_png.render(source, tmp_path / "garbled.png")
