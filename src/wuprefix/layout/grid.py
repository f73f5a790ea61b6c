"""The compiler's grid and the state of one cell being built.

Geometry: a column grid of pitch ``COL`` (even columns diffusion, odd
columns gates) and, per half, six Metal1 rows: two in the NMOS band, two
in the channel (gate contacts), two in the PMOS band.  The compiler
(``compile.py``) draws on it and the router (``route.py``) wires on it.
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
EDGE_MARGIN = 0.45        # first column centre from the cell edge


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
        """Column pitch: Metal1 width + space, and contact-to-gate clearance."""
        need = max(self.m1 + self.rules["M1_b"],
                   self.cont / 2 + self.rules["Cnt_f"] + self.rules["Gat_a"] / 2)
        return _grid_up(need, self.rules["grid"])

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
    x0: float = EDGE_MARGIN
    shapes: dict[str, list[kdb.Box]] = field(default_factory=dict)
    # grid point (half, col, row) -> net
    used: dict[tuple[str, int, str], str] = field(default_factory=dict)
    terminals: dict[str, list[set]] = field(default_factory=dict)
    wires: dict[str, set] = field(default_factory=dict)
    gate_pads: dict[tuple[str, int, str], str] = field(default_factory=dict)
    through_cols: set = field(default_factory=set)
    pin_pads: list = field(default_factory=list)

    def x(self, col: int) -> float:
        return self.x0 + col * self.geo.col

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
