"""Pin pads: every signal pin gets a Metal1 pad in the upper half that a
router can reach with Via1 from Metal2 in every placement of the cell.

Why the upper half: the lower half holds the devices and its channel; the
upper half of most cells is empty.  A pin reaches its pad on poly under the
VDD rail (the ntap is broken there, as for any through-rail gate):

* an input whose gate column has no other poly above it simply extends its
  gate upwards (a ``^net`` token is added to the rows it crosses);
* any other pin (outputs, inputs whose column is taken) gets an *escape
  column* appended at the right: a poly-only ``^net`` in both PMOS rows,
  contacted in the lower channel, where the Metal1 router joins it to the net.

Pad size and position follow from the access rule (``verify/access.py``) and
are derived, not typed: Via1 side V1.a, enclosures V1.c / V1.c1, Metal2
tracks (x pitch 0.42) seen from sites of 0.48 (x phases every 0.06), Metal1
tracks (y pitch 0.48) seen from rows of 7.56 (y phases every 0.12).  A pad
whose via-centre range spans one full x phase cycle in x and one track pitch
plus one phase cycle in y holds two points in every placement, R0 or MX.
Two pad rows (``low``, ``high``) let neighbouring pins alternate.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

from ..rules import RuleTable
from . import template as T
from .stick import EMPTY, POLY_ONLY, Stick


class PadError(ValueError):
    """No room for a pad: the compiler tries its other pad order before failing."""

@dataclass(frozen=True)
class TrackGrid:
    """Via-centre spans a pad needs, from the flow's tracks and the kit's site
    (the same readers the access check uses).  Phase steps: x = gcd(site, M2
    pitch), y = gcd(cell height, M1 pitch)."""
    x_step: float
    y_step: float
    x_span: float      # covers every x phase once
    y_span: float      # two M1 tracks in every y phase


@lru_cache(maxsize=None)
def track_grid() -> TrackGrid:
    from ..verify import site_size, tracks     # the flow's files, read once
    nm = lambda v: round(v * 1000)              # noqa: E731
    m2, m1, site = nm(tracks("Metal2")["x_pitch"]), nm(tracks("Metal1")["y_pitch"]), nm(site_size()[0])
    xs, ys = math.gcd(site, m2), math.gcd(nm(T.CELL_H), m1)
    return TrackGrid(xs / 1000, ys / 1000, (m2 - xs) / 1000, (2 * m1 - ys) / 1000)


@dataclass(frozen=True)
class Pad:
    net: str
    col: int
    row: str               # "low" / "high"
    box: tuple[float, float, float, float]   # x0, y0, x1, y1 (µm, cell coordinates)


def _snap(v: float, step: float, up: bool) -> float:
    n = v / step
    return round((math.ceil(n - 1e-9) if up else math.floor(n + 1e-9)) * step, 6)


def pad_rows(rules: RuleTable, c1_lower: float) -> dict[str, tuple[float, float]]:
    """(y0, y1) of the two pad rows in the upper half.

    ``low`` covers the upper c1 row (a gate contact there lies inside it);
    ``high`` starts one Metal1 space above ``low``.
    """
    h = rules["V1_a"] / 2 + rules["V1_c1"]
    c1_top = T.CELL_H - c1_lower + rules["M1_a"] / 2 + rules["M1_c1"]
    g = track_grid()
    s_low = _snap(c1_top - g.y_span - h, g.y_step, up=True)
    low = (round(s_low - h, 6), round(s_low + g.y_span + h, 6))
    s_high = _snap(low[1] + rules["M1_b"] + h, g.y_step, up=True)
    high = (round(s_high - h, 6), round(s_high + g.y_span + h, 6))
    if high[1] > T.CELL_H - T.RAIL_HALF - rules["M1_b"] + 1e-9:
        raise ValueError("pad rows do not fit under the top VSS rail")
    return {"low": low, "high": high}


def pad_box(x_centre: float, row: str, rules: RuleTable,
            c1_lower: float) -> tuple[float, float, float, float]:
    hx = rules["V1_a"] / 2 + rules["V1_c"]
    g = track_grid()
    a = _snap(x_centre - g.x_span / 2, g.x_step, up=False)
    y0, y1 = pad_rows(rules, c1_lower)[row]
    return (round(a - hx, 6), y0, round(a + g.x_span + hx, 6), y1)


# ---------------------------------------------------------- stick rewriting
def _set(rows: dict[str, list[str]], row: str, col: int, token: str) -> None:
    tokens = rows[row]
    while len(tokens) <= col + 1:
        tokens.append(EMPTY)
    if tokens[col] not in (EMPTY, token):
        raise ValueError(f"column {col} of {row} is taken")
    tokens[col] = token


def _free_above(st: Stick, col: int, net: str) -> bool:
    """Can the poly of gate column ``col`` be extended up to the upper PMOS row?"""
    for row in ("lower.p", "upper.p"):
        token = st.token(row, col)
        if token in (net, POLY_ONLY + net):
            continue
        # An empty gate slot takes a poly-only crossing only between two empty diffusions.
        if token != EMPTY or any(st.token(row, c) != EMPTY for c in (col - 1, col + 1)):
            return False
    return True


def extend_gates(st: Stick, pins: list[str], gates: dict[str, list[tuple[str, int]]]) -> dict[str, int]:
    """Pins whose lower gate poly can run straight up: add the crossings; pin -> column."""
    cols: dict[str, int] = {}
    for pin in pins:
        for row, col in sorted(gates.get(pin, []), key=lambda rc: rc[1]):
            if row.startswith("lower") and _free_above(st, col, pin):
                # Every gate of the pin that can rises: the upper half then joins
                # them, and the crowded lower channel does not have to.
                for r in ("lower.p", "upper.p"):
                    if st.token(r, col) == EMPTY:
                        _set(st.rows, r, col, POLY_ONLY + pin)
                cols.setdefault(pin, col)
    return cols


def escape(st: Stick, pins: list[str], gates: dict[str, list[tuple[str, int]]],
           left: frozenset = frozenset()) -> dict[str, int]:
    """Rewrite ``st.rows`` so every pin has poly in the upper PMOS row; return pin -> column.

    ``gates``: net -> [(row, col)] of its transistors' gates in the stick.
    Pins in ``left`` escape on the left edge, the others on the right:
    which side routes depends on the nets the Metal1 must pass.
    """
    cols = extend_gates(st, pins, gates)
    for pin in pins:               # already in the upper half: the pad goes beside it
        at = [k for r in ("upper.p", "upper.n") for k, t in enumerate(st.rows[r]) if t == pin]
        if at and pin not in cols:
            cols[pin] = min(at)
    for pin in sorted(set(pins) - set(cols) & set(left), reverse=True):
        # Four tokens (diffusion, gate, diffusion, gate) keep the row's parity.
        for r in st.rows:
            st.rows[r][:0] = [EMPTY, POLY_ONLY + pin if r in ("lower.p", "upper.p") else EMPTY,
                              EMPTY, EMPTY]
        cols = {p: c + 4 for p, c in cols.items()}
        cols[pin] = 1
    for pin in pins:
        if pin in cols:
            continue
        col = _escape_column(st)
        for r in ("lower.p", "upper.p"):
            _set(st.rows, r, col, POLY_ONLY + pin)
        cols[pin] = col
    for tokens in st.rows.values():     # rows end on diffusion
        if len(tokens) % 2 == 0:
            tokens.append(EMPTY)
    return cols


def _escape_column(st: Stick) -> int:
    """First gate column right of everything whose left diffusion is empty in every row."""
    col = st.columns if st.columns % 2 else st.columns + 1
    while any(st.token(r, col - 1) != EMPTY for r in st.rows):
        col += 2
    return col


def place(cols: dict[str, int], ncols: int, x_of, rules: RuleTable, c1_lower: float,
          blocked, rows_first: bool = True) -> list[Pad]:
    """One pad per pin, left to right, alternating rows where neighbours are close.

    ``blocked(box)`` says whether a pad box would touch another net's Metal1.
    """
    pads: list[Pad] = []
    for pin, col in sorted(cols.items(), key=lambda kv: (kv[1], kv[0])):
        pad = _first_fit(pin, col, ncols, x_of, rules, c1_lower, blocked, pads, rows_first)
        if pad is None:
            raise PadError(f"no room for the pin pad of {pin} near column {col}")
        pads.append(pad)
    return pads


def _spots(col: int, ncols: int, rows_first: bool):
    near = sorted(range(ncols), key=lambda k: (abs(k - col), k))
    if rows_first:
        return [(k, row) for row in ("high", "low") for k in near]
    return [(k, row) for k in near for row in ("low", "high")]


def _first_fit(pin, col, ncols, x_of, rules, c1_lower, blocked, pads,
               rows_first) -> Pad | None:
    """``rows_first``: the high row first, at the nearest free column (pads in
    one row leave the rows below free for wiring across the upper half);
    otherwise the nearest column first, low row then high."""
    for k, row in _spots(col, ncols, rows_first):
        box = pad_box(x_of(k), row, rules, c1_lower)
        clash = any(_near(p.box, box, rules["M1_b"]) for p in pads)
        if not clash and not blocked(pin, box):
            return Pad(pin, k, row, box)
    return None


def _near(a, b, space: float) -> bool:
    return (a[0] - space < b[2] - 1e-9 and b[0] - space < a[2] - 1e-9 and
            a[1] - space < b[3] - 1e-9 and b[1] - space < a[3] - 1e-9)
