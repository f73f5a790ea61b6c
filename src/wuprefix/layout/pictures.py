"""PNG pictures of every built cell (kit layer colours) and a contact sheet.

Each cell: ``build/cells/<cell>.png``.  The sheet, small enough to commit,
is ``reports/cells_sheet.png``.
"""
from __future__ import annotations

import sys

import klayout.db as kdb
import klayout.lay as lay

from .. import kit
from ..verify.library import CELLS, built_cells

SCALE = 40          # pixels per µm on the sheet
PER_ROW = 6


def _view(gds: str) -> lay.LayoutView:
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(kit.layer_properties()))
    view.max_hier()
    return view


def cell_png(name: str) -> None:
    view = _view(str(CELLS / f"{name}.gds"))
    view.zoom_fit()
    view.save_image(str(CELLS / f"{name}.png"), 400, 700)


def sheet(names: list[str]) -> None:
    """All cells side by side in one layout, one picture."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wp_library_sheet")
    x = y = 0
    for k, name in enumerate(names):
        if k and k % PER_ROW == 0:
            x, y = 0, y - 9500
        src = kdb.Layout()
        src.read(str(CELLS / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(src.cell(name))
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))
        x += cell.bbox().width() + 960
    path = kit.BUILD / "pictures" / "sheet.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    view = _view(str(path))
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(str(kit.REPO / "reports" / "cells_sheet.png"),
                    int(box.width() * SCALE), int(box.height() * SCALE))


def main(argv: list[str]) -> int:
    names = argv[1:] or built_cells()
    for name in names:
        cell_png(name)
    sheet(names)
    print(f"{len(names)} pictures in {CELLS}, sheet in reports/cells_sheet.png")
    return 0


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
