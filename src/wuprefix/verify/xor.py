"""XOR of a project cell against every kit standard cell of the same width.

A project cell that equals a kit cell on Activ, GatPoly and Metal1 is a
copy, not a new design.  A single-height project cell is compared whole
with each kit cell.  A double-height one is compared in halves with the
single-height kit cell too: the lower half as is, the upper half mirrored
about the cell's mid-line (it is placed MX on the shared VDD rail); the
whole cell is compared too.  Both sides are cut to the same
window (the half's y range, unbounded in x) because kit shapes overhang the
boundary (rails, taps).  Kit cells are tried as drawn (R0) and mirrored
left-right (MY), since a flipped copy is still a copy.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import cell_box, layer_index, read_cell, stdcell_gds

LAYERS = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")
FAR = 10**9        # dbu; "unbounded" x for the cut window


@dataclass(frozen=True)
class Copy:
    kit_cell: str
    part: str          # "whole", "lower half" or "upper half"
    orientation: str   # kit cell as drawn "R0" or mirrored "MY"


def _shapes(ly: db.Layout, cell: db.Cell, box: db.Box) -> dict[str, db.Region]:
    """Merged shapes per layer, moved so the prBoundary's lower-left is 0,0."""
    to_origin = db.Trans(-box.left, -box.bottom)
    return {n: db.Region(cell.begin_shapes_rec(layer_index(ly, n))).transformed(to_origin).merged()
            for n in LAYERS}


def _cut(shapes: dict[str, db.Region], y0: int, y1: int) -> dict[str, db.Region]:
    window = db.Region(db.Box(-FAR, y0, FAR, y1))
    return {n: r & window for n, r in shapes.items()}


def _same(a: dict[str, db.Region], b: dict[str, db.Region]) -> bool:
    return all((a[n] ^ b[n]).is_empty() for n in LAYERS)


def project_parts(ly: db.Layout, cell: db.Cell, kit_h: int) -> dict[str, dict[str, db.Region]]:
    box = cell_box(ly, cell)
    whole = _shapes(ly, cell, box)
    parts = {"whole": whole}
    if box.height() == 2 * kit_h:
        parts["lower half"] = _cut(whole, 0, kit_h)
        # Upper half mirrored about the mid-line y = kit_h: y -> 2*kit_h - y.
        mirror = db.Trans(db.Trans.M0, db.Vector(0, 2 * kit_h))
        parts["upper half"] = _cut({n: r.transformed(mirror) for n, r in whole.items()}, 0, kit_h)
    return parts


def _kit_views(ly: db.Layout, cell: db.Cell, box: db.Box) -> dict[str, dict[str, db.Region]]:
    r0 = _shapes(ly, cell, box)
    flip = db.Trans(db.Trans.M90, db.Vector(box.width(), 0))   # x -> width - x
    return {"R0": r0, "MY": {n: r.transformed(flip) for n, r in r0.items()}}


def _compare(part: dict[str, db.Region], kit: dict[str, db.Region], whole: bool, h: int) -> bool:
    if whole:
        return _same(part, kit)
    return _same(part, _cut(kit, 0, h))


def kit_copies(gds: Path, top: str, kit_gds: Path | None = None) -> list[Copy]:
    """Kit cells of the same width equal to ``top`` (or a half) on all three layers."""
    ly, cell = read_cell(gds, top)
    kly = db.Layout()
    kly.read(str(kit_gds or stdcell_gds()))
    width = cell_box(ly, cell).width()
    found, parts_by_h = [], {}
    for kc in kly.each_cell():
        kbox = _kit_box(kly, kc)
        if kbox is None or kbox.width() != width:
            continue
        parts = parts_by_h.setdefault(kbox.height(), project_parts(ly, cell, kbox.height()))
        for orient, view in _kit_views(kly, kc, kbox).items():
            found += [Copy(kc.name, p, orient) for p, shapes in parts.items()
                      if _compare(shapes, view, p == "whole", kbox.height())]
    return found


def _kit_box(ly: db.Layout, cell: db.Cell) -> db.Box | None:
    try:
        return cell_box(ly, cell)
    except ValueError:
        return None     # a kit cell without a boundary is no standard cell


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.verify.xor",
                                 description="Fail if a cell equals a kit cell on Activ, GatPoly and Metal1.")
    ap.add_argument("gds", type=Path)
    ap.add_argument("tops", nargs="+")
    a = ap.parse_args(argv)
    bad = 0
    for top in a.tops:
        copies = kit_copies(a.gds, top)
        for c in copies:
            print(f"XOR FAILED: {top} ({c.part}) equals kit {c.kit_cell} ({c.orientation})", file=sys.stderr)
        print(f"{top}: {'distinct from every kit cell' if not copies else f'{len(copies)} kit copies'}")
        bad += bool(copies)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
