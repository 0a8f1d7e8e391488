import sys
from pathlib import Path

import klayout.db as db
import pytest
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import plot_layout  # noqa: E402


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(68, 20)
    for name, (width, height) in cells.items():
        cell = layout.create_cell(name)
        if width and height:
            cell.shapes(layer).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))


def test_size_and_picture_of_a_known_box(tmp_path):
    gds = tmp_path / "box.gds"
    write_gds(gds, {"box": (10.0, 5.0)})
    name, width, height = plot_layout.plot(gds, tmp_path / "box.png", width=200)
    assert name == "box"
    assert width == pytest.approx(10.0) and height == pytest.approx(5.0)
    assert (tmp_path / "box.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("order", [("tall", "wide"), ("wide", "tall")])
def test_the_named_cell_is_drawn_among_several(tmp_path, order):
    sizes = {"tall": (2.0, 7.0), "wide": (9.0, 3.0)}
    gds = tmp_path / "two.gds"
    write_gds(gds, {name: sizes[name] for name in order})
    with pytest.raises(plot_layout.PlotError):
        plot_layout.plot(gds, tmp_path / "two.png")
    for name in order:
        assert plot_layout.plot(gds, tmp_path / f"{name}.png", name, width=100)[1:] == pytest.approx(sizes[name])


def test_missing_file_unknown_cell_and_empty_cell_fail(tmp_path):
    with pytest.raises(plot_layout.PlotError):
        plot_layout.plot(tmp_path / "none.gds", tmp_path / "none.png")
    gds = tmp_path / "empty.gds"
    write_gds(gds, {"empty": (0, 0)})
    with pytest.raises(plot_layout.PlotError):
        plot_layout.plot(gds, tmp_path / "empty.png", "other")
    with pytest.raises(plot_layout.PlotError):
        plot_layout.plot(gds, tmp_path / "empty.png", "empty")
