"""Via1 access points of a Metal1 pin, as the detailed router finds them.

The compiler uses this model to shape pins, ``verify/access.py`` to check
the built cells; OpenROAD's own ``pin_access`` (``verify/pinaccess_or.py``)
is the judge beside it.  Rules, tracks and site are read, not typed: Via1
side and Metal1 enclosures from the rule table, Metal1/Metal2 tracks from
the flow's ``make_tracks.tcl``, the site from the kit LEF.

* **Candidate centres.**  Metal2 runs vertically, so a via's x is a Metal2
  coordinate and its y a Metal1 one.  Per axis the router tries the routing
  tracks first, then the half-tracks between them, then the centre of each
  rectangle of the pin (OpenROAD's OnGrid, HalfGrid and Center access-point
  types).  The kit's thin pins (``sg13g2_inv_1`` A is 0.315 x 0.33 µm) are
  missed by every Metal2 track in two of the seven x placements: the router
  reaches them off-track, and so does this model.  On-track points are
  counted separately (``on_track``) as the better kind.
* **Legal point.**  The centre lies on the pin's Metal1 and a Via1 there,
  with its Metal1 enclosure (V1.c on two sides, the end cap V1.c1 on the
  other two, either way round), added to the pin keeps the Metal1 rules:
  width (M1.a), space and notch (M1.b) within the pin, space to the other
  Metal1 of the cell (M1.b; M1.e where the grown pin is wide), and half of
  M1.b from the left and right cell edges, where a neighbour's Metal1 may
  sit across the edge.
* **Placements.**  Cells sit at x = k * site; the Metal2 tracks seen from the
  cell shift by (k * site) mod pitch (7 phases for 0.48 / 0.42).  Rows of
  height H give (m * H) mod the Metal1 pitch (4 phases for 7.56 / 0.48).  MX
  is the mirrored pin under the same phases (y0 + H runs over the same
  multiples of H).  A point's legality does not depend on the phase, so it
  is decided once per point and only the candidate set moves.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import lru_cache

import klayout.db as db

from .. import rules
from .rects import rects

NEED = 2                     # access points a signal pin needs in its worst placement


@dataclass(frozen=True)
class Grid:
    """Rule values, tracks and site in dbu."""
    via: int
    enc: int
    endcap: int
    width: int
    space: int
    wide_space: int
    wide_width: int
    wide_run: int
    x_pitch: int
    x_off: int
    y_pitch: int
    y_off: int
    site: int


@lru_cache(maxsize=None)
def grid(dbu: float = 0.001) -> Grid:
    from .. import kit
    table = rules.RuleTable(rules.build())
    m2, m1 = kit.tracks("Metal2"), kit.tracks("Metal1")
    d = lambda v: round(v / dbu)  # noqa: E731
    if d(table["V1_a"]) % 2:
        raise ValueError("Via1 side is an odd number of dbu: its centre is off grid")
    return Grid(d(table["V1_a"]), d(table["V1_c"]), d(table["V1_c1"]), d(table["M1_a"]),
                d(table["M1_b"]), d(table["M1_e"]), d(table["M1_e_w"]), d(table["M1_e_cr"]),
                d(m2["x_pitch"]), d(m2["x_offset"]), d(m1["y_pitch"]), d(m1["y_offset"]),
                d(kit.site_size()[0]))


def x_phases(g: Grid) -> list[int]:
    n = math.lcm(g.site, g.x_pitch) // g.site
    return sorted({(k * g.site) % g.x_pitch for k in range(n)})


def y_phases(g: Grid, height: int) -> list[int]:
    n = math.lcm(height, g.y_pitch) // height
    return sorted({(m * height) % g.y_pitch for m in range(n)})


def _on_pitch(lo: int, hi: int, pitch: int, off: int) -> list[int]:
    first = off + math.ceil((lo - off) / pitch) * pitch
    return list(range(first, hi + 1, pitch))


@dataclass
class PinPoints:
    """Legal access points of one pin (cell coordinates, R0), decided lazily."""
    pin: db.Region
    others: db.Region
    width: int                      # cell width (dbu)
    g: Grid
    _legal: dict = field(default_factory=dict)

    def __post_init__(self):
        self.pin = self.pin.merged()
        self.boxes = rects(self.pin)
        self.polys = list(self.pin.each())
        self.bbox = self.pin.bbox()

    def centres(self, axis: int) -> set[int]:
        """Rectangle centres along x (0) or y (1); OpenROAD's Center type."""
        if axis == 0:
            return {(b.left + b.right) // 2 for b in self.boxes}
        return {(b.bottom + b.top) // 2 for b in self.boxes}

    def legal(self, x: int, y: int) -> bool:
        key = (x, y)
        if key not in self._legal:
            self._legal[key] = self._decide(x, y)
        return self._legal[key]

    def _decide(self, x: int, y: int) -> bool:
        pt = db.Point(x, y)
        if not any(p.inside(pt) for p in self.polys):
            return False
        g, h = self.g, self.g.via // 2
        for ex, ey in ((g.endcap, g.enc), (g.enc, g.endcap)):
            enc = db.Box(x - h - ex, y - h - ey, x + h + ex, y + h + ey)
            if any(b.contains(enc.p1) and b.contains(enc.p2) for b in self.boxes):
                return True              # inside the pin: nothing changes
            if self._keeps_rules(enc):
                return True
        return False

    def _keeps_rules(self, enc: db.Box) -> bool:
        g = self.g
        added = db.Region(enc) - self.pin
        edge = g.space // 2
        if not (added - db.Region(db.Box(edge, self.bbox.bottom - enc.height(),
                                         self.width - edge, self.bbox.top + enc.height()))).is_empty():
            return False
        grown = (self.pin + db.Region(enc)).merged()
        if not grown.width_check(g.width).is_empty() or not grown.space_check(g.space).is_empty():
            return False
        near = self.others.interacting(db.Region(enc.enlarged(g.wide_space + g.wide_run, g.wide_space + g.wide_run)))
        if not grown.separation_check(near, g.space).is_empty():
            return False
        wide = grown.sized(-(g.wide_width // 2)).sized(g.wide_width // 2) & grown
        wide = wide.interacting(db.Region(enc))
        return wide.is_empty() or wide.separation_check(
            near, g.wide_space, min_projection=g.wide_run).is_empty()

    # -- per placement ----------------------------------------------------
    def candidates(self, px: int, py: int, mirrored: bool, height: int):
        """(x, y, on_track) in R0 cell coordinates for one placement phase."""
        g, bb = self.g, self.bbox
        ylo, yhi = (bb.bottom, bb.top) if not mirrored else (height - bb.top, height - bb.bottom)
        xs = {x: True for x in _on_pitch(bb.left, bb.right, g.x_pitch, g.x_off - px)}
        for x in _on_pitch(bb.left, bb.right, g.x_pitch, g.x_off - px + g.x_pitch // 2):
            xs.setdefault(x, False)
        for x in self.centres(0):
            xs.setdefault(x, False)
        ys = {y: True for y in _on_pitch(ylo, yhi, g.y_pitch, g.y_off - py)}
        for y in _on_pitch(ylo, yhi, g.y_pitch, g.y_off - py + g.y_pitch // 2):
            ys.setdefault(y, False)
        for y in self.centres(1):
            ys.setdefault(height - y if mirrored else y, False)
        for x, xon in xs.items():
            for y, yon in ys.items():
                yield x, (height - y if mirrored else y), xon and yon

    def count(self, px: int, py: int, mirrored: bool, height: int) -> tuple[int, int]:
        """(access points, of which on both tracks) in one placement."""
        n = on = 0
        for x, y, on_track in self.candidates(px, py, mirrored, height):
            if self.legal(x, y):
                n += 1
                on += on_track
        return n, on


@dataclass(frozen=True)
class Access:
    name: str
    min: int                       # points in the worst placement
    max: int
    on_track_min: int              # on-track points in that same placement count's worst
    worst: tuple[str, int, int]    # (orientation, x phase, y phase) of the minimum

    @property
    def ok(self) -> bool:
        return self.min >= NEED


def pin_access(name: str, pin: db.Region, others: db.Region, width: int, height: int,
               g: Grid | None = None) -> Access:
    """Worst and best access-point counts of one pin over every placement."""
    g = g or grid()
    pts = PinPoints(pin, others, width, g)
    if pin.is_empty():
        return Access(name, 0, 0, 0, ("R0", 0, 0))
    counts = {(o, px, py): pts.count(px, py, o == "MX", height)
              for o in ("R0", "MX") for px in x_phases(g) for py in y_phases(g, height)}
    worst = min(counts, key=lambda k: counts[k])
    return Access(name, counts[worst][0], max(c[0] for c in counts.values()),
                  min(c[1] for c in counts.values()), worst)
