"""Abutment array: project cells among kit cells, for DRC of every seam.

Rows are stacked so rails are always shared (h = kit row height 3.78):

    y 4h .. 5h     top row, R0:      single-height project cells, then kit cells
    y 2h .. 4h     project row, MX   (double-height cells, then the single-height
                                      ones in both half-rows, kit cells beside)
    y 0  .. 2h     project row, R0   (likewise)
    y -h .. 0      bottom row, MX:   single-height project cells, then kit cells

Double-height project cells (VSS, VDD, VSS) fill a project row from x = 0;
the single-height ones follow them in each half-row (R0 below, MX above,
sharing VDD), so they abut the double-height cells beside them, each other
above and below, and the kit cells; in the top and bottom rows they sit
over and under the double-height cells.  Half-rows follow the row parity
of a kit floorplan: a half-row whose bottom is an even multiple of h has VSS
at the bottom (R0), an odd one VDD at the bottom (MX).  Side columns (kit
cells beside the project rows) are one run of the kit cells left and right.
``gap`` inserts space between neighbouring project cells, to prove the
check can fail.

Kit cells are copied into the array layout at run time; the array is
written under build/ (or wherever the caller says), never into the repo.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from pathlib import Path

import klayout.db as db

from .. import kit
from . import cell_box, stdcell_gds
from .drc import DrcError, DrcResult, run_drc, summary

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_fill_2", "sg13g2_nand2_1")
TOP = "abut_array"
DESCRIPTION = ("double-height cells in a row and its mirrored row, single-height cells beside "
               "them in both half-rows and in the rows above and below them, kit "
               "`sg13g2_inv_1`, `sg13g2_fill_2`, `sg13g2_nand2_1` above, below and beside")


class _Array:
    def __init__(self, dbu: float):
        self.ly = db.Layout()
        self.ly.dbu = dbu
        self.top = self.ly.create_cell(TOP)
        self.cache: dict[tuple[str, str], tuple[db.Cell, db.Box]] = {}

    def cell(self, src: db.Layout, key: str, name: str) -> tuple[db.Cell, db.Box]:
        """Copy ``name`` (with its hierarchy) from ``src`` once; return it and its outline."""
        if (key, name) not in self.cache:
            if abs(src.dbu - self.ly.dbu) > 1e-12:
                raise ValueError(f"{key}: dbu {src.dbu} differs from the kit's {self.ly.dbu}")
            if not src.has_cell(name):
                raise ValueError(f"{key}: no cell '{name}'")
            c = self.ly.create_cell(name)
            c.copy_tree(src.cell(name))
            self.cache[(key, name)] = (c, cell_box(self.ly, c))
        return self.cache[(key, name)]

    def place(self, c: db.Cell, box: db.Box, x: int, y: int, mirror: bool) -> None:
        """Put the outline's lower-left at (x, y); ``mirror`` = MX inside the same outline."""
        if mirror:
            t = db.Trans(db.Trans.M0, x - box.left, y + box.top)
        else:
            t = db.Trans(x - box.left, y - box.bottom)
        self.top.insert(db.CellInstArray(c.cell_index(), t))


def _kit_run(arr: _Array, kit: db.Layout, x0: int, x1: int, y: int, h: int) -> None:
    """Kit cells abutted from x0 until x1 is covered, in the half-row at y."""
    mirror = (y // h) % 2 == 1
    x = x0
    for name in itertools.cycle(KIT_CELLS):
        if x >= x1:
            return
        c, box = arr.cell(kit, "kit", name)
        arr.place(c, box, x, y, mirror)
        x += box.width()


def _side_width(arr: _Array, kit: db.Layout) -> int:
    return sum(arr.cell(kit, "kit", n)[1].width() for n in KIT_CELLS)


def build(project: list[tuple[Path, str]], out: Path, gap: float = 0.0) -> Path:
    """Write the abutment array of ``(gds, cell)`` project cells to ``out`` (top ``abut_array``)."""
    kit_ly = db.Layout()
    kit_ly.read(str(stdcell_gds()))
    arr = _Array(kit_ly.dbu)
    h = arr.cell(kit_ly, "kit", KIT_CELLS[0])[1].height()
    cells = _project_cells(arr, project, h)
    doubles = [cb for cb in cells if cb[1].height() == 2 * h]
    singles = [cb for cb in cells if cb[1].height() == h]
    gap_dbu = round(gap / kit_ly.dbu)
    side = _side_width(arr, kit_ly)
    start = _span(doubles, gap_dbu) + (gap_dbu if doubles and singles else 0)
    width = start + _span(singles, gap_dbu)
    for row, mirror in ((0, False), (1, True)):
        _run(arr, doubles, 0, row * 2 * h, mirror, gap_dbu)
        for half in range(2 * row, 2 * row + 2):
            _run(arr, singles, start, half * h, half % 2 == 1, gap_dbu)
            _kit_run(arr, kit_ly, -side, 0, half * h, h)
            _kit_run(arr, kit_ly, width, width + side, half * h, h)
    for y in (-h, 4 * h):                 # single-height cells over and under the row pair
        x = _run(arr, singles, 0, y, (y // h) % 2 == 1, gap_dbu)
        _kit_run(arr, kit_ly, -side, 0, y, h)
        _kit_run(arr, kit_ly, x, max(x, width) + side, y, h)
    out.parent.mkdir(parents=True, exist_ok=True)
    arr.ly.write(str(out))
    return out


def _span(cells: list[tuple[db.Cell, db.Box]], gap: int) -> int:
    return sum(b.width() for _, b in cells) + gap * max(0, len(cells) - 1)


def _run(arr: _Array, cells, x: int, y: int, mirror: bool, gap: int) -> int:
    """Project cells side by side from ``x`` (``gap`` between them); the x after them."""
    for k, (c, box) in enumerate(cells):
        arr.place(c, box, x, y, mirror)
        x += box.width() + (gap if k < len(cells) - 1 else 0)
    return x


def _project_cells(arr: _Array, project, row: int) -> list[tuple[db.Cell, db.Box]]:
    cells, layouts = [], {}
    for gds, name in project:
        src = layouts.setdefault(str(gds), _read(gds))
        c, box = arr.cell(src, str(gds), name)
        if box.height() not in (row, 2 * row):
            raise ValueError(f"{name}: height {box.height()} dbu, expected single ({row}) "
                             f"or double height ({2 * row})")
        cells.append((c, box))
    return cells


def _read(gds: Path) -> db.Layout:
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def check(project: list[tuple[Path, str]], run_dir: Path, gap: float = 0.0) -> DrcResult:
    """Build the array in ``run_dir`` and DRC it."""
    gds = build(project, Path(run_dir) / f"{TOP}.gds", gap)
    return run_drc(gds, TOP, run_dir)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.verify.abut",
                                 description="DRC of project cells abutted to each other and to kit cells.")
    ap.add_argument("gds", type=Path)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--run-dir", type=Path, default=kit.BUILD / "verify/abut")
    a = ap.parse_args(argv)
    try:
        r = check([(a.gds, c) for c in a.cells], a.run_dir)
    except (DrcError, ValueError, kit.KitError) as err:
        print(f"ABUTMENT ERROR: {err}", file=sys.stderr)
        return 1
    print(summary(r))
    if r.errors:
        print(f"ABUTMENT DRC FAILED: see {r.report}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
