"""The compiler's grid and the state of one cell being built.

Geometry: a column grid (even columns diffusion, odd columns gates) and, per
half, six Metal1 rows: two in the NMOS band, two in the channel (gate
contacts), two in the PMOS band.  The compiler (``compile.py``) draws on it
and the router (``route.py``) wires on it.

Columns are as close as a contact beside a gate allows (``col``: Cont/2 +
Cnt.f + Gat.a/2), closer than two Metal1 lines may be (``clear``: M1.a +
M1.b).  So two nets may not sit on neighbouring columns of one row as they
are; a point on a gate column is therefore drawn shifted by ``shift`` = clear
- col towards one side (a gate contact with its poly pad moves with it, as
the kit's cells draw them), which clears the column on the other side.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from ..cells import Cell
from ..netlists.check import Mos
from ..rules import RuleTable
from . import template as T
from .stick import Stick

# Template bands (µm, lower half; the upper half mirrors about the middle rail).
N_BOTTOM = 0.50           # NMOS Activ starts here (pSD.j from the ptap's pSD)
P_TOP = 3.30              # PMOS Activ ends here (pSD.i inside the band's pSD)
PSD_BAND = (1.76, 3.60)   # pSD over the PMOS band, as the kit cells draw it
ROWS_LOWER = {"n0": 0.65, "n1": 1.09, "c0": 1.62, "c1": 2.10, "p1": 2.71, "p0": 3.15}
ROW_ORDER = ("n0", "n1", "c0", "c1", "p1", "p0")


class LayoutError(ValueError):
    pass


@dataclass
class Geometry:
    """Dimensions derived from the rule table (µm)."""
    rules: RuleTable

    @property
    def m1(self) -> float:
        return self.rules["M1_a"]

    @property
    def cont(self) -> float:
        return self.rules["Cnt_a"]

    @property
    def endcap(self) -> float:            # Metal1 end-cap over Cont
        return self.rules["M1_c1"]

    @property
    def pad(self) -> float:               # GatPoly pad around a gate contact
        return self.cont + 2 * self.rules["Cnt_d"]

    @property
    def col(self) -> float:
        """Column pitch: a diffusion contact beside a gate (Cnt.f), gate pads two
        columns apart (Gat.b), Metal1 two columns apart (M1.b)."""
        r = self.rules
        need = max(self.cont / 2 + r["Cnt_f"] + r["Gat_a"] / 2, (self.pad + r["Gat_b"]) / 2,
                   self.clear / 2)
        return _grid_up(need, r["grid"])

    @property
    def clear(self) -> float:
        """Centre distance of two Metal1 lines of different nets."""
        return self.m1 + self.rules["M1_b"]

    @property
    def shift(self) -> float:
        """How far a gate-column point moves aside to clear its other neighbour."""
        return max(0.0, round(self.clear - self.col, 6))

    @property
    def edge(self) -> float:
        """First column (a diffusion) from the cell edge: its Activ half Act.b from
        the edge, where a neighbour's Activ may sit across it, and a PMOS diffusion
        there still pSD.c inside the pSD band, which ends PSD_TAP_OVERHANG past the
        edge (found on wp_oe_gg_odd_2, whose centred columns left 0.175 µm)."""
        r = self.rules
        half = self.cont / 2 + r["Cnt_c"]
        need = max(half + r["Act_b"] / 2, self.clear / 2,
                   half + r["pSD_c"] - T.PSD_TAP_OVERHANG)
        return _grid_up(need, r["grid"])

    def check_columns(self) -> None:
        """A shifted gate pad keeps Gat.b to the next gate line."""
        r = self.rules
        gap = 2 * self.col - self.shift - self.pad / 2 - r["Gat_a"] / 2
        if gap < r["Gat_b"] - 1e-9:
            raise LayoutError(f"a gate pad shifted by {self.shift:.3f} µm comes {gap:.3f} µm "
                              f"from the next gate (Gat.b {r['Gat_b']})")

    def check_rows(self) -> None:
        ys = [ROWS_LOWER[r] for r in ROW_ORDER]
        need = self.m1 + 2 * self.endcap + self.rules["M1_b"]
        for a, b in zip(ys, ys[1:]):
            if b - a < need - 1e-9:
                raise LayoutError(f"template rows {a} and {b} closer than {need:.3f} µm")


def _grid_up(x: float, grid: float) -> float:
    return math.ceil(round(x / grid, 6)) * grid


def _y(half: str, row: str) -> float:
    y = ROWS_LOWER[row]
    return y if half == "lower" else T.CELL_H - y


# ------------------------------------------------------------------ devices
@dataclass
class Placed:
    dev: Mos
    half: str
    pol: str           # "n" / "p"
    col: int           # gate column
    pseudo: bool = False   # poly-only crossing ('^net'): no transistor, no Activ


# ---------------------------------------------------------------- the cell
@dataclass
class Build:
    stick: Stick
    cell: Cell
    geo: Geometry
    placed: list[Placed]
    width: float = 0.0
    xs: list[float] = field(default_factory=list)      # column centres
    shapes: dict[str, list[kdb.Box]] = field(default_factory=dict)
    # grid point (half, col, row) -> net; gate-column point -> its shift (-1 / +1)
    used: dict[tuple[str, int, str], str] = field(default_factory=dict)
    shifts: dict[tuple[str, int, str], int] = field(default_factory=dict)
    terminals: dict[str, list[set]] = field(default_factory=dict)
    wires: dict[str, set] = field(default_factory=dict)
    gate_pads: dict[tuple[str, int, str], str] = field(default_factory=dict)
    through_cols: set = field(default_factory=set)
    metal: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)
    pad_spots: set = field(default_factory=set)    # grid points where a gate contact may go
    bar_ends: set = field(default_factory=set)     # grid points at the ends of poly bars
    pad_nets: dict = field(default_factory=dict)   # pad spot -> the gate net it serves
    contacts: dict = field(default_factory=dict)   # diffusion contact point -> its net
    rng: object = None                             # the router's seeded jitter (None: none)
    jitter: float = 0.0
    # The router's second pass (``route.route``): another net's Metal1 on a gate's
    # pad spot draws no pad there, so it may shift towards a pad or bar end.
    others_pass_pads: bool = False

    @property
    def frame(self) -> T.Frame:
        """The template the stick asks for (``frame`` statement; double by default)."""
        return T.FRAMES[self.stick.frame]

    def x(self, col: int) -> float:
        return self.xs[col]

    def node_x(self, node) -> float:
        """Metal1 centre of a grid point (a gate-column point may be shifted)."""
        return self.x(node[1]) + self.shifts.get(node, 0) * self.geo.shift

    def fits(self, net: str, node, s: int) -> bool:
        """May ``net`` take ``node`` drawn with shift ``s``?  No other net on it, and
        the neighbours on its row (other nets) at least ``clear`` away."""
        owner = self.used.get(node)
        if owner not in (None, net) or (owner == net and self.shifts.get(node, s) != s):
            return False
        half, col, row = node
        g = self.geo
        x = self.x(col) + s * g.shift
        for dc in (-1, 1):
            nb = (half, col + dc, row)
            other = self.used.get(nb)
            if other is None or other == net:
                continue
            nx = self.node_x(nb)
            if self._held(nb) and self.fits(other, nb, dc):
                nx += dc * g.shift       # a held pad not drawn yet will move away (take())
            if abs(nx - x) < g.clear - 1e-9:
                return False
        passing = self.others_pass_pads and self.pad_nets.get(node, net) != net
        if s and node in self.pad_spots and not passing:
            # Its poly pad moves too: two pads (or a pad and a poly bar's end) two
            # columns apart keep Gat.b only if the one ahead is shifted the same way
            # (a spot held for a gate but not drawn yet takes its shift later).
            ahead = (half, col + 2 * s, row)
            if ahead in self.bar_ends or (ahead in self.used and ahead in self.pad_spots
                                          and self.shifts.get(ahead, s) != s):
                return False
            if ahead in self.used and ahead in self.pad_spots and ahead not in self.shifts:
                # held for a gate, shift not chosen yet: it will have to follow ours
                beyond = (half, col + 4 * s, row)
                if beyond in self.bar_ends or self.shifts.get(beyond, s) != s:
                    return False
        return True

    def shift_options(self, node) -> tuple[int, ...]:
        if node[1] % 2 == 0 or not self.geo.shift:
            return (0,)
        return (self.shifts[node],) if node in self.shifts else (-1, 1)

    def _held(self, node) -> bool:
        """A gate's pad spot held for it, its shift not chosen yet."""
        return node in self.pad_spots and node in self.used and node not in self.shifts \
            and node[1] % 2 == 1 and bool(self.geo.shift)

    def take(self, net: str, node, s: int) -> None:
        self.used[node] = net
        if s:
            self.shifts[node] = s
        half, col, row = node
        for dc in (-1, 1):
            nb = (half, col + dc, row)
            if self._held(nb) and self.used[nb] != net:
                self.shifts[nb] = dc         # pushed away, as fits() assumed

    def add(self, layer: str, box: kdb.Box) -> None:
        self.shapes.setdefault(layer, []).append(box)

    def rect(self, layer: str, x0, y0, x1, y1) -> None:
        self.add(layer, T._box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def neighbours(node, ncols: int):
    """Grid points one step from ``node`` in the same half (left, right, down, up)."""
    half, col, row = node
    i = ROW_ORDER.index(row)
    for dc in (-1, 1):
        if 0 <= col + dc < ncols:
            yield (half, col + dc, row)
    for di in (-1, 1):
        if 0 <= i + di < len(ROW_ORDER):
            yield (half, col, ROW_ORDER[i + di])


def point_boxes(b: Build, nodes) -> list[tuple[float, float, float, float]]:
    """Metal1 of routed points (one net) and the joins between neighbours."""
    g, boxes = b.geo, []
    for node in nodes:
        x, y = b.node_x(node), _y(node[0], node[2])
        boxes.append((x - g.m1 / 2, y - g.m1 / 2 - g.endcap, x + g.m1 / 2, y + g.m1 / 2 + g.endcap))
        for nb in neighbours(node, b.stick.columns):
            if nb not in nodes or nb < node:
                continue
            if nb[1] == node[1] and b.shifts.get(nb, 0) != b.shifts.get(node, 0):
                continue
            x2, y2 = b.node_x(nb), _y(nb[0], nb[2])
            # Along a row the join is as tall as the points' end caps: a thinner
            # one would leave notches narrower than M1.b beside them.
            cap = g.endcap if nb[1] != node[1] else 0.0
            boxes.append((min(x, x2) - g.m1 / 2, min(y, y2) - g.m1 / 2 - cap,
                          max(x, x2) + g.m1 / 2, max(y, y2) + g.m1 / 2 + cap))
    # A ladder (two neighbouring columns joined at two neighbouring rows) would
    # leave a slot narrower than M1.b between its rungs: fill it.
    for node in nodes:
        half, col, row = node
        i = ROW_ORDER.index(row)
        if i + 1 >= len(ROW_ORDER):
            continue
        up = (half, col, ROW_ORDER[i + 1])
        right, up_right = (half, col + 1, row), (half, col + 1, ROW_ORDER[i + 1])
        if {up, right, up_right} <= set(nodes) and _joined(b, node, up) and _joined(b, right, up_right):
            x0, x1 = sorted((b.node_x(node), b.node_x(right)))
            y0, y1 = sorted((_y(half, row), _y(half, up[2])))
            boxes.append((x0 - g.m1 / 2, y0, x1 + g.m1 / 2, y1))
    return boxes


def _joined(b: Build, a, c) -> bool:
    return b.shifts.get(a, 0) == b.shifts.get(c, 0)


def wire_boxes(b: Build) -> dict[str, list[tuple[float, float, float, float]]]:
    """Metal1 of every net (x0, y0, x1, y1): routed points and their joins, rail
    straps, rails.  A join along a gate column is drawn where both ends share a shift."""
    out = {net: point_boxes(b, nodes) for net, nodes in b.wires.items()}
    g = b.geo
    for net in ("VSS", "VDD"):
        boxes = out.setdefault(net, [])
        for points in b.terminals.get(net, []):
            for half, col, row in points:
                x, y, rail = b.x(col), _y(half, row), _rail_y(half, net)
                boxes.append((x - g.m1 / 2, min(y, rail), x + g.m1 / 2, max(y, rail)))
                boxes.append((x - g.m1 / 2, y - g.m1 / 2 - g.endcap, x + g.m1 / 2, y + g.m1 / 2 + g.endcap))
        for y, rail_net in b.frame.rails:
            if rail_net == net:
                boxes.append((0.0, y - T.RAIL_HALF, b.width, y + T.RAIL_HALF))
    return out


def _rail_y(half: str, net: str) -> float:
    if net == "VDD":
        return T.ROW_H
    return 0.0 if half == "lower" else T.CELL_H


def small_pieces(b: Build, nodes) -> list[set]:
    """Points of each separate Metal1 piece of ``nodes`` below the minimum area (M1.d)."""
    region = kdb.Region()
    for box in point_boxes(b, nodes):
        region.insert(T._box(*box))
    out = []
    for poly in region.merged().each():
        if poly.area() * T.DBU ** 2 < b.geo.rules["M1_d"] - 1e-9:
            out.append({n for n in nodes
                        if poly.inside(kdb.Point(round(b.node_x(n) / T.DBU), round(_y(n[0], n[2]) / T.DBU)))})
    return out
