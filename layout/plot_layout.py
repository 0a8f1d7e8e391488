import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900                       # pixels; the height follows the cell's aspect


class PlotError(Exception):
    pass


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise PlotError(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{len(tops)} top cells; name the one to draw")
    return tops[0]


def size_um(layout, cell):
    box = cell.dbbox()
    if box.empty():
        raise PlotError(f"cell {cell.name} is empty")
    return box.width(), box.height()


def plot(gds, png, name=None, width=WIDTH):
    if not Path(gds).is_file():
        raise PlotError(f"no layout file {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    cell = top_cell(layout, name)
    cell_width, cell_height = size_um(layout, cell)

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.active_cellview().cell_name = cell.name
    view.max_hier()
    view.zoom_fit()
    height = max(1, round(width * cell_height / cell_width))
    view.save_image(str(png), width, height)
    return cell.name, cell_width, cell_height


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell as a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=WIDTH)
    arguments = parser.parse_args()
    try:
        name, width, height = plot(arguments.gds, arguments.png, arguments.cell, arguments.width)
    except PlotError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    print(f"{name}: {width:.2f} um by {height:.2f} um, {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
