"""Pin-access check: how many Via1 access points each Metal1 pin offers.

Definition (all values read, not typed: Via1 rules from the project's rule
table, tracks from ORFS make_tracks.tcl, site size from the kit LEF, layers
from the kit lyp):

* A pin is the merged Metal1.drawing polygon(s) under a text on Metal1.text
  or Metal1.label that lies on a Metal1.pin shape.  Texts with the same name
  form one pin.
* An access point is a Via1 of side V1.a centred on a Metal2 routing track
  (vertical; x = x_offset + n * x_pitch in chip coordinates) and on a Metal1
  track (y = y_offset + m * y_pitch) such that the pin's Metal1 covers the
  via grown by V1.c on all four sides and by V1.c1 (end cap) on at least one
  opposite pair: box (V1.c1 in x, V1.c in y) or (V1.c in x, V1.c1 in y).
* Placement phases.  Cells sit at x = k * site_width; the Metal2 track seen
  by the cell shifts by (k * site_width) mod x_pitch, which repeats after
  lcm / site_width placements (7 for 0.48 / 0.42).  Rows: a cell of height H
  sits at y0 = m * H (double cells only on rows with VSS at the bottom, i.e.
  every second 3.78 row); the Metal1 tracks seen by the cell then shift by
  (m * H) mod y_pitch (4 phases for 7.56 / 0.48, since 7.56 = 15.75 * 0.48).
  MX placement maps cell y to y0 + H - y_cell; y0 + H runs over the same
  multiples of H, so MX is evaluated as the mirrored geometry under the same
  phases.  This assumes the core's lower edge is on the Metal1 track grid
  (any multiple of gcd(H, y_pitch) gives the same phase set).  R0 and MX only:
  the project places double cells in those two orientations.
* Per pin we report the minimum and maximum count over all phases and both
  orientations; a signal pin fails with fewer than ``NEED`` points in its
  worst phase (supply rails are reported but exempt, see ``SUPPLIES``).
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import rules
from . import LABEL_LAYERS, cell_box, read_cell, site_size, tracks  # noqa: F401 (LABEL_LAYERS re-exported)
from . import pin_regions as pins

NEED = 2
# Rails are reached by the power grid (followpins), not by Via1 on routing
# tracks: they are counted and reported, but do not fail the check.
SUPPLIES = frozenset({"VDD", "VSS"})


@dataclass(frozen=True)
class PinAccess:
    name: str
    min: int
    max: int
    worst: tuple[str, int, int]   # (orientation, x phase dbu, y phase dbu) of the minimum

    @property
    def ok(self) -> bool:
        return self.name in SUPPLIES or self.min >= NEED


@dataclass(frozen=True)
class Grid:
    """Everything in dbu."""
    via: int
    enc: int
    endcap: int
    x_pitch: int
    x_off: int
    y_pitch: int
    y_off: int
    site: int


def grid(dbu: float) -> Grid:
    table = rules.RuleTable(rules.build())
    m2, m1 = tracks("Metal2"), tracks("Metal1")
    d = lambda v: round(v / dbu)
    if d(table["V1_a"]) % 2:
        raise ValueError("Via1 side is an odd number of dbu: its centre is off grid")
    return Grid(d(table["V1_a"]), d(table["V1_c"]), d(table["V1_c1"]),
                d(m2["x_pitch"]), d(m2["x_offset"]), d(m1["y_pitch"]), d(m1["y_offset"]),
                d(site_size()[0]))


def x_phases(g: Grid) -> list[int]:
    n = math.lcm(g.site, g.x_pitch) // g.site
    return sorted({(k * g.site) % g.x_pitch for k in range(n)})


def y_phases(g: Grid, height: int) -> list[int]:
    n = math.lcm(height, g.y_pitch) // height
    return sorted({(m * height) % g.y_pitch for m in range(n)})


def _centres(lo: int, hi: int, pitch: int, off: int) -> range:
    """Track positions off + n*pitch within [lo, hi]."""
    first = off + math.ceil((lo - off) / pitch) * pitch
    return range(first, hi + 1, pitch)


def count(metal: db.Region, g: Grid, px: int, py: int) -> int:
    """Access points in ``metal`` when the tracks, seen from the cell, are shifted by -px, -py."""
    if metal.is_empty():
        return 0          # a label with no Metal1 under it offers no access
    h = g.via // 2
    # Via centre must keep the via plus V1.c inside the pin's bounding box.
    lo, hi = metal.bbox().left + h + g.enc, metal.bbox().right - h - g.enc
    ylo, yhi = metal.bbox().bottom + h + g.enc, metal.bbox().top - h - g.enc
    n = 0
    for x in _centres(lo, hi, g.x_pitch, g.x_off - px):
        for y in _centres(ylo, yhi, g.y_pitch, g.y_off - py):
            n += _fits(metal, x, y, h, g)
    return n


def _fits(metal: db.Region, x: int, y: int, h: int, g: Grid) -> bool:
    boxes = (db.Box(x - h - g.endcap, y - h - g.enc, x + h + g.endcap, y + h + g.enc),
             db.Box(x - h - g.enc, y - h - g.endcap, x + h + g.enc, y + h + g.endcap))
    return any((db.Region(b) - metal).is_empty() for b in boxes)


def pin_access(gds: Path, top: str) -> dict[str, PinAccess]:
    ly, cell = read_cell(gds, top)
    g = grid(ly.dbu)
    box = cell_box(ly, cell)
    # Cell origin = prBoundary lower-left; MX mirrors about the mid-line.
    r0 = db.Trans(-box.left, -box.bottom)
    mx = db.Trans(db.Trans.M0, db.Vector(0, box.height())) * r0
    result = {}
    for name, metal in pins(ly, cell).items():
        counts = {(o, px, py): count(metal.transformed(t), g, px, py)
                  for o, t in (("R0", r0), ("MX", mx))
                  for px in x_phases(g) for py in y_phases(g, box.height())}
        worst = min(counts, key=counts.get)
        result[name] = PinAccess(name, counts[worst], max(counts.values()), worst)
    return result


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.verify.access",
                                 description=f"Fail if a pin has fewer than {NEED} Via1 access points "
                                             "in its worst placement phase.")
    ap.add_argument("gds", type=Path)
    ap.add_argument("tops", nargs="+")
    a = ap.parse_args(argv)
    bad = []
    for top in a.tops:
        for p in pin_access(a.gds, top).values():
            print(f"{top}.{p.name}: min {p.min} max {p.max} (worst {p.worst})")
            if not p.ok:
                bad.append(f"{top}.{p.name}")
    if bad:
        print(f"PIN ACCESS FAILED (< {NEED} points): {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
