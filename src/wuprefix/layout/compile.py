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
from . import template as T
from .grid import (N_BOTTOM, P_TOP, PSD_BAND, ROW_ORDER, ROWS_LOWER,  # noqa: F401
                   Build, Geometry, LayoutError, Placed, _y)
from .layers import gds
from .pins import shape_pins, wire_boxes
from .rects import rects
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
def _contacted(b: Build, net: str, uses: dict[str, int]) -> bool:
    return uses[net] > 1 or net in b.cell.ports or net in ("VDD", "VSS") or \
        any(net == p.dev.g for p in b.placed)


def _diffusion_w(b: Build, half: str, pol: str, k: int, net: str, uses) -> float:
    """Activ height of diffusion column ``k``: its widest neighbour device, and
    at least a contact with its Activ enclosure where it is contacted."""
    nbrs = [p.dev.w for c in (k - 1, k + 1)
            if (p := _device_at(b, half, pol, c)) and not p.pseudo]
    need = b.geo.cont + 2 * b.geo.rules["Cnt_c"]
    return max(nbrs + ([need] if _contacted(b, net, uses) else []))


def column_xs(b: Build) -> list[float]:
    """Column centres.  Neighbouring columns sit ``col`` apart, or farther where
    a diffusion is taller than the device beside it (a contact on a narrow
    device) or has a poly-only crossing beside it: its Activ then keeps Gat.d
    from that poly."""
    g, uses = b.geo, _net_uses(b.stick)
    wide = g.cont / 2 + g.rules["Cnt_c"] + g.rules["Gat_d"] + g.rules["Gat_a"] / 2
    wide = max(g.col, math.ceil(round(wide / g.rules["grid"], 6)) * g.rules["grid"])
    pitch = [g.col] * max(0, b.stick.columns - 1)
    for row, tokens in b.stick.rows.items():
        half, pol = row.split(".")
        for k in range(0, len(tokens), 2):
            if tokens[k] == EMPTY:
                continue
            w = _diffusion_w(b, half, pol, k, tokens[k], uses)
            for c in (k - 1, k + 1):
                p = _device_at(b, half, pol, c)
                # A poly-only crossing beside a diffusion is a gate that must not be one.
                if p and (p.pseudo or p.dev.w < w - 1e-9):
                    pitch[min(k, c)] = max(pitch[min(k, c)], round(wide, 6))
    xs = [0.0]
    for step in pitch:
        xs.append(round(xs[-1] + step, 6))
    return xs


def draw_diffusion(b: Build) -> None:
    g, uses = b.geo, _net_uses(b.stick)
    for row, tokens in b.stick.rows.items():
        half, pol = row.split(".")
        for k in range(0, len(tokens), 2):
            net = tokens[k]
            if net == EMPTY:
                continue
            lo, hi = _band(half, pol, _diffusion_w(b, half, pol, k, net, uses))
            half_w = g.cont / 2 + g.rules["Cnt_c"]
            b.rect("Activ", b.x(k) - half_w, lo, b.x(k) + half_w, hi)
            if _contacted(b, net, uses):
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
        y, x = _y(half, row), b.node_x((half, col, row))   # the pad moves with a shifted point
        extent.setdefault(col, []).append(y)
        b.rect("GatPoly", x - g.pad / 2, y - g.pad / 2, x + g.pad / 2, y + g.pad / 2)
        _contact(b, "Cont", x, y)
    for col, ys in extent.items():
        x = b.x(col)
        b.rect("GatPoly", x - g.rules["Gat_a"] / 2, min(ys), x + g.rules["Gat_a"] / 2, max(ys))


def draw_metal(b: Build) -> None:
    b.metal = wire_boxes(b)
    for boxes in b.metal.values():
        for box in boxes:
            b.rect("Metal1", *box)


def draw_wells(b: Build) -> None:
    """pSD over each half's PMOS band (the single frame has the lower half only)."""
    lo, hi = PSD_BAND
    o = T.PSD_TAP_OVERHANG
    b.rect("pSD", -o, lo, b.width + o, hi)
    if b.frame.rows == 2:
        b.rect("pSD", -o, T.CELL_H - hi, b.width + o, T.CELL_H - lo)


def _gate_columns(st: Stick) -> dict[str, list[tuple[str, int]]]:
    out: dict[str, list[tuple[str, int]]] = {}
    for row, tokens in st.rows.items():
        for k in range(1, len(tokens), 2):
            net = tokens[k].lstrip(POLY_ONLY)
            if net != EMPTY:
                out.setdefault(net, []).append((row, k))
    return out


def draw_labels(b: Build, layout: kdb.Layout, top: kdb.Cell) -> None:
    """A pin is its net's whole Metal1 (as in the kit's cells), drawn again on
    Metal1.pin as rectangles.  Each separate piece of it (pieces joined through poly) gets a
    label, preferably on a gate-channel point, so the pin is all of them."""
    pin_layer = layout.layer(*gds("Metal1.pin"))
    text_layer = layout.layer(*gds("Metal1.text"))
    for pin in b.cell.inputs + b.cell.outputs:
        nodes = sorted(b.wires.get(pin, ()), key=lambda n: (n[2] not in ("c0", "c1"), n))
        if not nodes:
            raise LayoutError(f"{b.stick.path}: pin {pin} has no Metal1")
        region = kdb.Region()
        for box in b.metal[pin]:
            region.insert(T._box(*box))
        region.merge()
        for box in rects(region):     # rectangles, as LEF has them (Magic ports a label
            top.shapes(pin_layer).insert(box)   # only on a pin rectangle, not a polygon)
        for poly in region.each():
            spots = [kdb.Point(round(b.node_x(n) / T.DBU), round(_y(n[0], n[2]) / T.DBU)) for n in nodes]
            spot = next((p for p in spots if poly.inside(p)), None)
            if spot is not None:
                top.shapes(text_layer).insert(kdb.Text(pin, kdb.Trans(spot.x, spot.y)))


def cut_ntap(layout: kdb.Layout, top: kdb.Cell, b: Build) -> None:
    """Break the ntap where poly passes under the middle rail (Gat.d on each side).

    Each piece left keeps the contacts at site centres that still fit in it
    (Cnt.c inside the piece); a piece with room for none of those gets one at
    its middle; a piece with no room for a contact, or below the Activ minimum
    area (Act.d), is dropped: it would float (an N+ island unrelated to the well).
    """
    if not b.through_cols:
        return
    g = b.geo
    activ = layout.layer(*gds("Activ"))
    cont = layout.layer(*gds("Cont"))
    keep = g.rules["Gat_a"] / 2 + g.rules["Gat_d"]
    band = kdb.Region(T._box(0, T.ROW_H - 0.2, b.width, T.ROW_H + 0.2))
    cuts = kdb.Region()
    for col in b.through_cols:
        cuts.insert(T._box(b.x(col) - keep, T.ROW_H - 0.5, b.x(col) + keep, T.ROW_H + 0.5))
    tap = kdb.Region(top.shapes(activ)) & band
    rest = kdb.Region(top.shapes(activ)) - tap
    conts = kdb.Region(top.shapes(cont))
    inset = g.cont / 2 + g.rules["Cnt_c"]
    sites = [round((k + 0.5) * T.SITE_W, 6) for k in range(round(b.width / T.SITE_W))]
    pieces, new_conts = kdb.Region(), kdb.Region()
    for piece in (tap - cuts).merged().each():
        box = piece.bbox()
        lo, hi = box.left * T.DBU + inset, box.right * T.DBU - inset
        if piece.area() * T.DBU ** 2 < g.rules["Act_d"] - 1e-9 or hi < lo - 1e-9:
            continue
        xs = [x for x in sites if lo - 1e-9 <= x <= hi + 1e-9] or \
            [round(round((lo + hi) / 2 / g.rules["grid"]) * g.rules["grid"], 6)]
        pieces.insert(piece)
        for x in xs:
            new_conts.insert(T._box(x - g.cont / 2, T.ROW_H - g.cont / 2, x + g.cont / 2,
                                    T.ROW_H + g.cont / 2))
    top.shapes(activ).clear()
    top.shapes(activ).insert(rest + pieces)
    top.shapes(cont).clear()
    top.shapes(cont).insert((conts - (conts & band)) + new_conts)


# -------------------------------------------------------------------- main
def compile_stick(stick_path: Path, rules: RuleTable, sizes: Sizes | None = None,
                  layout: kdb.Layout | None = None) -> tuple[kdb.Layout, kdb.Cell, Build]:
    """Compile one stick into ``layout`` (a new one if None): layout, cell, build state."""
    st = parse_stick(stick_path)
    c = lookup(st.cell)
    for pin in st.pins:
        if pin not in c.ports:
            raise StickError(f"{stick_path}:{st.pins[pin]}: '{pin}' is not a port of {c.name}")
    return _compile(st, c, rules, sizes, layout)


# ------------------------------------------------------------------- rises
def _set(rows: dict[str, list[str]], row: str, col: int, token: str) -> None:
    tokens = rows[row]
    while len(tokens) <= col + 1:
        tokens.append(EMPTY)
    tokens[col] = token


def _free_above(st: Stick, col: int, net: str) -> bool:
    """Can the poly of lower gate column ``col`` be extended up to the upper PMOS row?"""
    for row in ("lower.p", "upper.p"):
        token = st.token(row, col)
        if token in (net, POLY_ONLY + net):
            continue
        # An empty gate slot takes a poly-only crossing only between two empty diffusions.
        if token != EMPTY or any(st.token(row, c) != EMPTY for c in (col - 1, col + 1)):
            return False
    return True


def _rise(st: Stick, net: str, gates: list[tuple[str, int]]) -> bool:
    """Extend every lower gate of ``net`` that can up through the rail; any?"""
    risen = False
    for row, col in sorted(gates, key=lambda rc: rc[1]):
        if row.startswith("lower") and _free_above(st, col, net):
            for r in ("lower.p", "upper.p"):
                if st.token(r, col) == EMPTY:
                    _set(st.rows, r, col, POLY_ONLY + net)
            risen = True
    return risen


def _apply_rises(st: Stick) -> None:
    """The upper half as a second wiring plane: a ``rise`` net's gates rise and join there."""
    gates = _gate_columns(st)
    for net, line in st.rises.items():
        if not _rise(st, net, gates.get(net, [])):
            raise StickError(f"{st.path}:{line}: no gate of {net} can rise (other poly above it)")
    for tokens in st.rows.values():     # rows end on diffusion
        if len(tokens) % 2 == 0:
            tokens.append(EMPTY)


def _compile(st: Stick, c: Cell, rules: RuleTable, sizes, layout):
    geo = Geometry(rules)
    geo.check_rows()
    geo.check_columns()
    _, _, devs = parse_netlist(netlist_text(c, sizes, "lvs"))
    pins = list(c.inputs + c.outputs)
    _apply_rises(st)
    b = Build(st, c, geo, place_devices(st, devs))
    xs = column_xs(b)
    sites = math.ceil(round((xs[-1] + 2 * geo.edge) / T.SITE_W, 6))
    b.width = sites * T.SITE_W
    x0 = _grid_round((b.width - xs[-1]) / 2, rules["grid"])
    b.xs = [round(x0 + x, 6) for x in xs]
    draw_diffusion(b)
    pieces = join_neighbours(poly_pieces(b))
    for pc in pieces:
        # A rising net is joined in the upper half; its gates leave the lower channel free.
        # (A poly-only riser, the stick's own, keeps its lower contact.)
        if pc.net in st.rises and any(h == "upper" for h, _, _ in pc.candidates) \
                and not all(d.pseudo for d in pc.devices):
            pc.candidates = [c for c in pc.candidates if c[0] == "upper"]
    b.pad_spots = {n for pc in pieces for n in pc.candidates}
    b.pad_nets = {n: pc.net for pc in pieces for n in pc.candidates}
    b.contacts = dict(b.used)            # so far: the diffusion contacts
    b.bar_ends = {(h, c, r) for pc in pieces for h, c0, c1, r in pc.bars for c in (c0, c1)}
    pads = route(b, pieces, set(pins), shape_pins)
    for pc in pieces:
        draw_poly(b, pc, pads[id(pc)])
    draw_metal(b)
    draw_wells(b)
    layout = layout or kdb.Layout()
    layout.dbu = T.DBU
    top = layout.create_cell(c.name)
    T.draw_frame(layout, top, sites, rules, b.frame)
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


def _grid_round(x: float, grid: float) -> float:
    return round(round(x / grid) * grid, 6)


def _merge(layout: kdb.Layout, top: kdb.Cell) -> None:
    for name in ("Activ", "GatPoly", "Metal1", "pSD", "Cont"):
        li = layout.layer(*gds(name))
        merged = kdb.Region(top.shapes(li)).merged()
        top.shapes(li).clear()
        top.shapes(li).insert(merged)


def cell_size(name: str) -> tuple[float, float]:
    """Width and height (µm) of a built cell, from its GDS boundary."""
    from .. import kit
    layout = kdb.Layout()
    layout.read(str(kit.BUILD / "cells" / f"{name}.gds"))
    box = layout.cell(name).dbbox_per_layer(layout.layer(*gds("prBoundary.boundary")))
    return round(box.width(), 3), round(box.height(), 3)


def cell_width(name: str) -> float:
    """Width (µm) of a built cell, from its GDS boundary."""
    return cell_size(name)[0]
