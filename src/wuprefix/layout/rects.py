"""Rectangles whose union is exactly a Manhattan Metal1 region, in a fixed order.

The LEF writer emits a pin as these rectangles and the access model takes
their centres, so both see the pin as the router does.
"""
from __future__ import annotations

import klayout.db as db


class RectError(ValueError):
    pass


def _strips(poly: db.Polygon, vertical: bool) -> list[db.Box]:
    """Slabs of ``poly`` between consecutive vertex ys (xs if ``vertical``),
    runs of equal extent joined into the longest strips."""
    if vertical:     # work in transposed coordinates, so one rule serves both
        poly = poly.transformed(db.Trans(db.Trans.M45, 0, 0))
    region = db.Region(poly)
    box = poly.bbox()
    ys = sorted({p.y for p in poly.each_point_hull()} |
                {p.y for h in range(poly.holes()) for p in poly.each_point_hole(h)})
    slabs = []
    for y0, y1 in zip(ys, ys[1:]):
        for part in (region & db.Region(db.Box(box.left, y0, box.right, y1))).merged().each():
            if not part.is_box():
                raise RectError(f"non-Manhattan shape near {part.bbox()}")
            slabs.append(part.bbox())
    slabs.sort(key=lambda b: (b.left, b.right, b.bottom))
    out: list[db.Box] = []
    for b in slabs:
        if out and (out[-1].left, out[-1].right, out[-1].top) == (b.left, b.right, b.bottom):
            out[-1] = db.Box(b.left, out[-1].bottom, b.right, b.top)
        else:
            out.append(b)
    if vertical:
        out = [b.transformed(db.Trans(db.Trans.M45, 0, 0)) for b in out]
    return out


def rects(region: db.Region) -> list[db.Box]:
    """Rectangles whose union is exactly ``region``, in a fixed order.

    Candidates are the horizontal and the vertical slabs of each polygon,
    joined into the longest strips; taken largest first, a candidate is kept
    if the ones kept so far do not cover it yet.  The horizontal slabs alone
    cover the polygon, so the kept set does too; rectangles may overlap, as
    in the kit's LEF.
    """
    out = []
    for poly in region.merged().each():
        cands = set(_strips(poly, False)) | set(_strips(poly, True))
        kept = db.Region()
        for b in sorted(cands, key=lambda b: (-b.area(), b.bottom, b.left, b.top, b.right)):
            if not (db.Region(b) - kept).is_empty():
                kept.insert(b)
                out.append(b)
        if not (kept ^ db.Region(poly)).is_empty():
            raise RectError(f"rectangles do not reproduce the polygon at {poly.bbox()}")
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))
