"""Stick compiler: a stick file plus the cell's netlist become a GDS cell.

The grid it draws on is ``grid.py``; its Metal1 router is ``route.py``.
Transistor widths come from the netlist (re-sizing re-draws); the stick
gives only the order of diffusion and gates.  Gates connect through poly,
and a gate column whose PMOS gates in both halves are the same net runs its
poly under the middle rail (the ntap is broken there) to join the halves.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..cells import Cell, cell as lookup
from ..netlists.check import Mos, parse as parse_netlist
from ..netlists.generate import netlist_text
from ..netlists.sizes import FINGER_MAX, Sizes
from ..rules import RuleTable
from . import pads as P
from . import template as T
from .grid import (EDGE_MARGIN, N_BOTTOM, P_TOP, PSD_BAND, ROW_ORDER, ROWS_LOWER,  # noqa: F401
                   Build, Geometry, LayoutError, Placed, _y)
from .grid import neighbours as _neighbours
from .layers import gds
from .route import route
from .stick import EMPTY, POLY_ONLY, Stick, StickError, parse as parse_stick


# ------------------------------------------------------------------ devices
def place_devices(st: Stick, devs: list[Mos]) -> list[Placed]:
    free = list(devs)
    out = []
    for row, tokens in st.rows.items():
        half, pol = row.split(".")
        for k in range(1, len(tokens), 2):
            gate = tokens[k]
            if gate == EMPTY:
                continue
            if gate.startswith(POLY_ONLY):
                w = FINGER_MAX[pol]
                model = "sg13_lv_nmos" if pol == "n" else "sg13_lv_pmos"
                out.append(Placed(Mos("poly", EMPTY, gate[1:], EMPTY, "", model, w, 130),
                                  half, pol, k, pseudo=True))
                continue
            ends = {tokens[k - 1], tokens[k + 1]}
            match = next((d for d in free if d.kind == pol and d.g == gate
                          and {d.d, d.s} == ends), None)
            if match is None:
                raise StickError(f"{st.path}:{st.row_lines[row]}: no unplaced {pol}MOS with gate "
                                 f"{gate} between {tokens[k - 1]} and {tokens[k + 1]} in the "
                                 f"netlist of {st.cell}")
            free.remove(match)
            out.append(Placed(match, half, pol, k))
    if free:
        names = ", ".join(f"{d.name}(g={d.g} {d.d}-{d.s})" for d in free)
        raise StickError(f"{st.path}: devices of {st.cell} not placed: {names}")
    return out


def _device_at(b: Build, half: str, pol: str, col: int) -> Placed | None:
    return next((p for p in b.placed if (p.half, p.pol, p.col) == (half, pol, col)), None)


def _band(half: str, pol: str, w: float) -> tuple[float, float]:
    lo, hi = (N_BOTTOM, N_BOTTOM + w) if pol == "n" else (P_TOP - w, P_TOP)
    return (lo, hi) if half == "lower" else (T.CELL_H - hi, T.CELL_H - lo)


def _contact_rows(b: Build, half: str, pol: str, lo: float, hi: float) -> list[str]:
    need = b.geo.cont / 2 + b.geo.rules["Cnt_c"]
    rows = ("n0", "n1") if pol == "n" else ("p0", "p1")
    return [r for r in rows if lo + need <= _y(half, r) + 1e-9 and _y(half, r) + need <= hi + 1e-9]


def _net_uses(st: Stick) -> dict[str, int]:
    uses: dict[str, int] = {}
    for tokens in st.rows.values():
        for t in tokens:
            if t != EMPTY:
                uses[t] = uses.get(t, 0) + 1
    return uses


# --------------------------------------------------------------- diffusion
def draw_diffusion(b: Build) -> None:
    g, uses = b.geo, _net_uses(b.stick)
    ports = set(b.cell.ports)
    for row, tokens in b.stick.rows.items():
        half, pol = row.split(".")
        for k in range(0, len(tokens), 2):
            net = tokens[k]
            if net == EMPTY:
                continue
            nbrs = [p.dev.w for c in (k - 1, k + 1)
                    if (p := _device_at(b, half, pol, c)) and not p.pseudo]
            contacted = uses[net] > 1 or net in ports or net in ("VDD", "VSS") or \
                any(net == p.dev.g for p in b.placed)
            need = g.cont + 2 * g.rules["Cnt_c"] + (0.05 if pol == "p" else 0.0)
            w = max(nbrs + ([need + 0.1] if contacted else []))
            lo, hi = _band(half, pol, w)
            half_w = g.cont / 2 + g.rules["Cnt_c"]
            b.rect("Activ", b.x(k) - half_w, lo, b.x(k) + half_w, hi)
            if contacted:
                rows = _contact_rows(b, half, pol, lo, hi)
                # One contact: the row nearest the rail for supplies, nearest the
                # channel otherwise, leaving the other row free for wiring.
                rows = rows[:1] if net in ("VDD", "VSS") else rows[-1:]
                if not rows:
                    raise LayoutError(f"{b.stick.path}: no contact row fits diffusion {net}")
                b.terminals.setdefault(net, []).append({(half, k, r) for r in rows})
                for r in rows:
                    _contact(b, "Cont", b.x(k), _y(half, r))
                    b.used[(half, k, r)] = net
        for p in b.placed:
            if (p.half, p.pol) == (half, pol) and not p.pseudo:
                lo, hi = _band(half, pol, p.dev.w)
                b.rect("Activ", b.x(p.col - 1), lo, b.x(p.col + 1), hi)


def _contact(b: Build, layer: str, x: float, y: float) -> None:
    h = b.geo.cont / 2
    b.rect(layer, x - h, y - h, x + h, y + h)


# -------------------------------------------------------------------- poly
@dataclass
class PolyPiece:
    net: str
    col: int
    devices: list[Placed]
    candidates: list[tuple[str, int, str]]
    bars: list[tuple[str, int, int, str]] = field(default_factory=list)  # half, col0, col1, row


def join_neighbours(pieces: list[PolyPiece]) -> list[PolyPiece]:
    """Join same-net gates in neighbouring gate columns with a poly bar.

    Only a diffusion column lies between them, so the bar (at a channel row
    both can reach) crosses no other poly; Metal1 of other nets passes over it.
    """
    out: list[PolyPiece] = []
    for pc in sorted(pieces, key=lambda p: p.col):
        mate = next((q for q in out if q.net == pc.net and _bar_row(q, pc)), None)
        if mate is None:
            out.append(pc)
            continue
        half, row = _bar_row(mate, pc)
        mate.bars.append((half, max(q[1] for q in mate.candidates if q[0] == half
                                    and q[1] < pc.col), pc.col, row))
        mate.devices += pc.devices
        mate.candidates += [c for c in pc.candidates if c not in mate.candidates]
        mate.bars += pc.bars
    return out


def _bar_row(a: PolyPiece, b: PolyPiece):
    for half, col, row in b.candidates:
        if (half, col - 2, row) in a.candidates:
            return half, row
    return None


def poly_pieces(b: Build) -> list[PolyPiece]:
    pieces = []
    cols = sorted({p.col for p in b.placed})
    for col in cols:
        at = {(p.half, p.pol): p for p in b.placed if p.col == col}
        groups: list[list[Placed]] = []
        order = [("lower", "n"), ("lower", "p"), ("upper", "p"), ("upper", "n")]
        for key in order:
            p = at.get(key)
            if p is None:
                continue
            prev = groups[-1][-1] if groups else None
            if prev and prev.dev.g == p.dev.g and _adjacent(prev, p, at):
                groups[-1].append(p)
            else:
                groups.append([p])
        for grp in groups:
            pieces.append(PolyPiece(grp[0].dev.g, col, grp, _pad_candidates(grp, at, col)))
            if {q.half for q in grp} == {"lower", "upper"}:
                b.through_cols.add(col)
    return pieces


def _adjacent(a: Placed, b: Placed, at) -> bool:
    if a.half == b.half:
        return True                      # n and p of one half: through the channel
    return a.pol == "p" and b.pol == "p"  # p of both halves: under the middle rail


def _pad_candidates(grp: list[Placed], at, col: int) -> list[tuple[str, int, str]]:
    out = []
    for half in ("lower", "upper"):
        mine = {p.pol for p in grp if p.half == half}
        if not mine:
            continue
        other = {"n", "p"} - mine
        has_other = any(at.get((half, o)) for o in other)
        if mine == {"n", "p"} or not has_other:
            out += [(half, col, "c0"), (half, col, "c1")]
        else:
            out.append((half, col, "c0" if "n" in mine else "c1"))
    return out


def draw_poly(b: Build, piece: PolyPiece, pads: list[tuple[str, int, str]]) -> None:
    """Gate lines per column (device bands, pads, bars), pads with contacts, bars."""
    g = b.geo
    extent: dict[int, list[float]] = {}
    for p in piece.devices:
        lo, hi = _band(p.half, p.pol, p.dev.w)
        extent.setdefault(p.col, []).extend([lo - g.rules["Gat_c"], hi + g.rules["Gat_c"]])
    for half, c0, c1, row in piece.bars:
        y = _y(half, row)
        for col in (c0, c1):
            extent.setdefault(col, []).append(y)
        b.rect("GatPoly", b.x(c0) - g.pad / 2, y - g.pad / 2, b.x(c1) + g.pad / 2, y + g.pad / 2)
    for half, col, row in pads:
        y = _y(half, row)
        extent.setdefault(col, []).append(y)
        b.rect("GatPoly", b.x(col) - g.pad / 2, y - g.pad / 2, b.x(col) + g.pad / 2, y + g.pad / 2)
        _contact(b, "Cont", b.x(col), y)
    for col, ys in extent.items():
        x = b.x(col)
        b.rect("GatPoly", x - g.rules["Gat_a"] / 2, min(ys), x + g.rules["Gat_a"] / 2, max(ys))


def draw_wires(b: Build) -> None:
    g = b.geo
    for net, nodes in b.wires.items():
        for node in nodes:
            half, col, row = node
            x, y = b.x(col), _y(half, row)
            b.rect("Metal1", x - g.m1 / 2, y - g.m1 / 2 - g.endcap, x + g.m1 / 2,
                   y + g.m1 / 2 + g.endcap)
            for nb in _neighbours(node, b.stick.columns):
                if nb in nodes and nb > node:
                    x2, y2 = b.x(nb[1]), _y(nb[0], nb[2])
                    b.rect("Metal1", min(x, x2) - g.m1 / 2, min(y, y2) - g.m1 / 2,
                           max(x, x2) + g.m1 / 2, max(y, y2) + g.m1 / 2)


def draw_rail_straps(b: Build) -> None:
    g = b.geo
    for net in ("VSS", "VDD"):
        for points in b.terminals.get(net, []):
            for half, col, row in points:
                y = _y(half, row)
                rail = _rail_y(half, net)
                b.rect("Metal1", b.x(col) - g.m1 / 2, y, b.x(col) + g.m1 / 2, rail)
                b.rect("Metal1", b.x(col) - g.m1 / 2, y - g.m1 / 2 - g.endcap,
                       b.x(col) + g.m1 / 2, y + g.m1 / 2 + g.endcap)


def _rail_y(half: str, net: str) -> float:
    if net == "VDD":
        return T.ROW_H
    return 0.0 if half == "lower" else T.CELL_H


def draw_wells(b: Build) -> None:
    lo, hi = PSD_BAND
    o = T.PSD_TAP_OVERHANG
    b.rect("pSD", -o, lo, b.width + o, hi)
    b.rect("pSD", -o, T.CELL_H - hi, b.width + o, T.CELL_H - lo)


def _gate_columns(st: Stick) -> dict[str, list[tuple[str, int]]]:
    out: dict[str, list[tuple[str, int]]] = {}
    for row, tokens in st.rows.items():
        for k in range(1, len(tokens), 2):
            net = tokens[k].lstrip(POLY_ONLY)
            if net != EMPTY:
                out.setdefault(net, []).append((row, k))
    return out


def _point_box(b: Build, node) -> tuple[float, float, float, float]:
    half, col, row = node
    x, y, g = b.x(col), _y(half, row), b.geo
    return (x - g.m1 / 2, y - g.m1 / 2 - g.endcap, x + g.m1 / 2, y + g.m1 / 2 + g.endcap)


def _upper_points(b: Build):
    return [("upper", col, row) for col in range(b.stick.columns) for row in ROW_ORDER]


def _within_y(box, pad) -> bool:
    return pad[1] - 1e-9 <= box[1] and box[3] <= pad[3] + 1e-9


def add_pin_pads(b: Build, cols: dict[str, int], rows_first: bool = True) -> None:
    """Place the pin pads (see ``pads.py``) and hand them to the router.

    The grid points a pad covers in its own column become a terminal of its
    net, the others it touches are free for that net only, and every other
    grid point within the Metal1 space of it is closed.
    """
    space, c1 = b.geo.rules["M1_b"], ROWS_LOWER["c1"]

    def blocked(net, box):
        return any(P._near(_point_box(b, n), box, space) for n in _upper_points(b)
                   if b.used.get(n, net) != net)

    b.pin_pads = P.place(cols, b.stick.columns, b.x, b.geo.rules, c1, blocked, rows_first)
    for pad in b.pin_pads:
        # Beside its column a point joins the pad only if it lies within the pad's
        # height: one that straddles the pad's edge would leave a sliver notch.
        touch = {n for n in _upper_points(b) if P._near(_point_box(b, n), pad.box, 0.0)
                 and (n[1] == pad.col or _within_y(_point_box(b, n), pad.box))}
        own = {n for n in touch if n[1] == pad.col}
        for n in _upper_points(b):
            if n not in touch and n not in b.used and P._near(_point_box(b, n), pad.box, space):
                b.used[n] = "#pad"
        for n in touch:             # the net may leave its pad sideways
            b.used[n] = pad.net
        b.terminals.setdefault(pad.net, []).append(own)
        b.rect("Metal1", *pad.box)


def draw_labels(b: Build, layout: kdb.Layout, top: kdb.Cell) -> None:
    pads = {p.net: p for p in b.pin_pads}
    for pin in b.cell.inputs + b.cell.outputs:
        nodes = sorted(b.wires.get(pin, ()), key=lambda n: (n[2] not in ("c0", "c1"), n))
        if not nodes:
            raise LayoutError(f"{b.stick.path}: pin {pin} has no Metal1")
        half, col, row = nodes[0]
        x, y = b.x(col), _y(half, row)
        pin_layer = layout.layer(*gds("Metal1.pin"))
        if pin in pads:          # the label sits on the pad, where the router lands
            x0, y0, x1, y1 = pads[pin].box
            x, y = round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)
            top.shapes(pin_layer).insert(T._box(x0, y0, x1, y1))
        layer = layout.layer(*gds("Metal1.text"))
        top.shapes(layer).insert(kdb.Text(pin, kdb.Trans(round(x / T.DBU), round(y / T.DBU))))
        for node in b.wires[pin]:
            hx, hc, hr = node
            px, py = b.x(hc), _y(hx, hr)
            top.shapes(pin_layer).insert(T._box(px - b.geo.m1 / 2, py - b.geo.m1 / 2,
                                                px + b.geo.m1 / 2, py + b.geo.m1 / 2))


def cut_ntap(layout: kdb.Layout, top: kdb.Cell, b: Build) -> None:
    """Break the ntap (and its contacts) where poly passes under the middle rail."""
    if not b.through_cols:
        return
    g = b.geo
    activ = layout.layer(*gds("Activ"))
    cont = layout.layer(*gds("Cont"))
    keep = g.rules["Gat_a"] / 2 + g.rules["Gat_d"]
    cuts = kdb.Region()
    for col in b.through_cols:
        cuts.insert(T._box(b.x(col) - keep, T.ROW_H - 0.5, b.x(col) + keep, T.ROW_H + 0.5))
    tap = kdb.Region(top.shapes(activ)) & kdb.Region(T._box(0, T.ROW_H - 0.2, b.width, T.ROW_H + 0.2))
    rest = kdb.Region(top.shapes(activ)) - tap
    tap -= cuts
    top.shapes(activ).clear()
    top.shapes(activ).insert(rest + tap)
    clear = cuts.sized(round((g.cont + g.rules["Cnt_c"]) / T.DBU))
    conts = kdb.Region(top.shapes(cont))
    bad = conts.interacting(clear) & kdb.Region(T._box(0, T.ROW_H - 0.2, b.width, T.ROW_H + 0.2))
    top.shapes(cont).clear()
    top.shapes(cont).insert(conts - bad)


# -------------------------------------------------------------------- main
def compile_stick(stick_path: Path, rules: RuleTable, sizes: Sizes | None = None,
                  layout: kdb.Layout | None = None) -> tuple[kdb.Layout, kdb.Cell, Build]:
    """Compile one stick; pins that need an escape column try each side in turn."""
    st = parse_stick(stick_path)
    c = lookup(st.cell)
    for pin in st.pins:
        if pin not in c.ports:
            raise StickError(f"{stick_path}:{st.pins[pin]}: '{pin}' is not a port of {c.name}")
    pins = list(c.inputs + c.outputs)
    probe = parse_stick(stick_path)
    escaping = sorted(set(pins) - set(P.extend_gates(probe, pins, _apply_rises(probe))))
    failed = None
    for rows_first in (True, False):
        for n in range(2 ** len(escaping)):
            left = frozenset(p for i, p in enumerate(escaping) if n >> i & 1)
            try:
                return _compile(parse_stick(stick_path), c, rules, sizes, layout, left,
                                rows_first)
            except LayoutError as err:
                failed = err
            except P.PadError as err:
                failed = LayoutError(f"{stick_path}: {err}")
    raise failed


def _apply_rises(st: Stick) -> dict[str, list[tuple[str, int]]]:
    """Raise the gates of every ``rise`` net; return the stick's gate columns."""
    gates = _gate_columns(st)
    for net, line in st.rises.items():
        # The upper half as a second wiring plane: the net's gates rise and join there.
        if not P.extend_gates(st, [net], gates):
            raise StickError(f"{st.path}:{line}: no gate of {net} can rise (other poly above it)")
    return gates


def _compile(st: Stick, c: Cell, rules: RuleTable, sizes, layout, left, rows_first=True):
    geo = Geometry(rules)
    geo.check_rows()
    _, _, devs = parse_netlist(netlist_text(c, sizes, "lvs"))
    pins = list(c.inputs + c.outputs)
    gates = _apply_rises(st)
    escape_cols = P.escape(st, pins, gates, left)
    b = Build(st, c, geo, place_devices(st, devs))
    span = (st.columns - 1) * geo.col + 2 * EDGE_MARGIN
    sites = math.ceil(round(span / T.SITE_W, 6))
    b.width = sites * T.SITE_W
    b.x0 = (b.width - (st.columns - 1) * geo.col) / 2
    draw_diffusion(b)
    add_pin_pads(b, escape_cols, rows_first)
    pieces = join_neighbours(poly_pieces(b))
    for pc in pieces:
        # A rising net is joined in the upper half; its gates leave the lower channel free.
        # (A poly-only riser, the stick's own escape, keeps its lower contact.)
        if pc.net in st.rises and any(h == "upper" for h, _, _ in pc.candidates) \
                and not all(d.pseudo for d in pc.devices):
            pc.candidates = [c for c in pc.candidates if c[0] == "upper"]
    pads = route(b, pieces, set(pins))
    for pc in pieces:
        draw_poly(b, pc, pads[id(pc)])
    draw_wires(b)
    draw_rail_straps(b)
    draw_wells(b)
    layout = layout or kdb.Layout()
    layout.dbu = T.DBU
    top = layout.create_cell(c.name)
    T.draw_frame(layout, top, sites, rules)
    for name, boxes in b.shapes.items():
        li = layout.layer(*gds(name))
        region = kdb.Region()
        for box in boxes:
            region.insert(box)
        top.shapes(li).insert(region.merged())
    _merge(layout, top)
    cut_ntap(layout, top, b)
    draw_labels(b, layout, top)
    return layout, top, b


def _merge(layout: kdb.Layout, top: kdb.Cell) -> None:
    for name in ("Activ", "GatPoly", "Metal1", "pSD", "Cont"):
        li = layout.layer(*gds(name))
        merged = kdb.Region(top.shapes(li)).merged()
        top.shapes(li).clear()
        top.shapes(li).insert(merged)


def cell_width(name: str) -> float:
    """Width (µm) of a built cell, from its GDS boundary."""
    from .. import kit
    layout = kdb.Layout()
    layout.read(str(kit.BUILD / "cells" / f"{name}.gds"))
    box = layout.cell(name).dbbox_per_layer(layout.layer(*gds("prBoundary.boundary")))
    return round(box.width(), 3)
