"""Damaged copies of a routed, merged GDS for the sign-off checks to catch.

ORFS writes each routed wire into the top cell with its net name as a
property (GDS property 1), so a damage can pick real routed nets:

* ``cut``: a 0.10 µm gap across the longest routed wire on Metal2/Metal3
  (an open on that net; the gap is also narrower than the metal space);
* ``short``: a minimum-width bar joining the two routed wires of different
  nets that run side by side on adjacent tracks for the longest stretch.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..verify import layer

LAYERS = ("Metal2.drawing", "Metal3.drawing")
GAP = 0.10          # µm
NET_PROPERTY = 1


class DamageError(ValueError):
    pass


@dataclass(frozen=True)
class Damage:
    kind: str
    layer: str
    nets: tuple[str, ...]
    box: tuple[float, float, float, float]      # µm

    def describe(self) -> str:
        x0, y0, x1, y1 = self.box
        where = f"({x0:.2f}, {y0:.2f})-({x1:.2f}, {y1:.2f}) µm"
        if self.kind == "cut":
            return f"{self.layer.split('.')[0]} wire of net {self.nets[0]} cut at {where}"
        return f"nets {self.nets[0]} and {self.nets[1]} shorted on " \
               f"{self.layer.split('.')[0]} at {where}"


def _wires(ly: db.Layout, top: db.Cell, name: str):
    """(shape, net, box) of every routed wire on one layer of the top cell."""
    out = []
    for sh in top.shapes(ly.layer(layer(name))).each():
        net = sh.property(NET_PROPERTY)
        if net and sh.is_path():
            out.append((sh, str(net), sh.bbox()))
    return out


def _longest(ly, top):
    best = None
    for name in LAYERS:
        for sh, net, box in _wires(ly, top, name):
            length = max(box.width(), box.height())
            key = (length, name, net, box.left, box.bottom)
            if best is None or key > best[0]:
                best = (key, name, sh, net, box)
    if best is None:
        raise DamageError("no routed wire with a net name on Metal2/Metal3")
    return best[1:]


def cut(ly: db.Layout, top: db.Cell) -> Damage:
    name, sh, net, box = _longest(ly, top)
    gap = int(round(GAP / ly.dbu))
    c = box.center()
    if box.width() >= box.height():
        hole = db.Box(c.x - gap // 2, box.bottom - 1, c.x + gap - gap // 2, box.top + 1)
    else:
        hole = db.Box(box.left - 1, c.y - gap // 2, box.right + 1, c.y + gap - gap // 2)
    li = ly.layer(layer(name))
    rest = db.Region(sh.polygon) - db.Region(hole)
    top.shapes(li).erase(sh)
    top.shapes(li).insert(rest)
    return Damage("cut", name, (net,), tuple(v * ly.dbu for v in
                                             (hole.left, hole.bottom, hole.right, hole.top)))


def _side_by_side(a: db.Box, b: db.Box) -> tuple[int, db.Box] | None:
    """Overlap length and the bar joining two parallel wires, if they run side by side."""
    if a.height() < a.width() and b.height() < b.width():          # horizontal
        lo, hi = max(a.left, b.left), min(a.right, b.right)
        if hi - lo <= 0:
            return None
        low, up = (a, b) if a.bottom < b.bottom else (b, a)
        return hi - lo, db.Box((lo + hi) // 2 - low.height() // 2, low.center().y,
                               (lo + hi) // 2 + low.height() // 2, up.center().y)
    if a.width() < a.height() and b.width() < b.height():          # vertical
        lo, hi = max(a.bottom, b.bottom), min(a.top, b.top)
        if hi - lo <= 0:
            return None
        left, right = (a, b) if a.left < b.left else (b, a)
        return hi - lo, db.Box(left.center().x, (lo + hi) // 2 - left.width() // 2,
                               right.center().x, (lo + hi) // 2 + left.width() // 2)
    return None


def short(ly: db.Layout, top: db.Cell, pitch: dict[str, float]) -> Damage:
    """``pitch``: routing-track pitch per layer name (µm) defining 'adjacent'."""
    best = None
    for name in LAYERS:
        step = int(round(pitch[name] / ly.dbu))
        wires = _wires(ly, top, name)
        for i, (_, net_a, a) in enumerate(wires):
            for _, net_b, b in wires[i + 1:]:
                if net_a == net_b:
                    continue
                apart = abs(a.center().y - b.center().y) if a.width() > a.height() \
                    else abs(a.center().x - b.center().x)
                pair = _side_by_side(a, b) if apart == step else None
                if pair and (best is None or (pair[0], name) > best[0]):
                    best = ((pair[0], name), name, tuple(sorted((net_a, net_b))), pair[1])
    if best is None:
        raise DamageError("no two routed wires of different nets on adjacent tracks")
    _, name, nets, bar = best
    top.shapes(ly.layer(layer(name))).insert(bar)
    return Damage("short", name, nets, tuple(v * ly.dbu for v in
                                             (bar.left, bar.bottom, bar.right, bar.top)))


def damaged_copy(gds: Path, top: str, kind: str, out: Path, pitch: dict[str, float]) -> Damage:
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise DamageError(f"{gds}: no cell {top}")
    cell = ly.cell(top)
    d = cut(ly, cell) if kind == "cut" else short(ly, cell, pitch)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return d
