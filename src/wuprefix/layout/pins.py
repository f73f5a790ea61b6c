"""Pins: a pin is its net's Metal1, shaped until the router can reach it.

After routing, each signal pin's Metal1 is checked with the access model
(``access_points.py``, the same the pin-access check uses on the GDS): fewer
than ``NEED`` points in its worst placement, and the pin takes one more free
grid point next to it (the one that gains most), until it has them.  Free
points keep every spacing (``Build.fits``), so this only widens the pin
where nothing else is.
"""
from __future__ import annotations

import klayout.db as kdb

from . import template as T
from .access_points import Access, grid, pin_access
from .grid import Build, LayoutError, wire_boxes

GROW_MAX = 6          # points a pin may take for access before the routing is given up


def _regions(b: Build) -> dict[str, kdb.Region]:
    out = {}
    for net, boxes in wire_boxes(b).items():
        r = kdb.Region()
        for box in boxes:
            r.insert(T._box(*box))
        out[net] = r.merged()
    return out


def access_of(b: Build, pin: str, regions: dict[str, kdb.Region] | None = None) -> Access:
    regions = regions if regions is not None else _regions(b)
    others = kdb.Region()
    for net, r in regions.items():
        if net != pin:
            others += r
    d = lambda v: round(v / T.DBU)  # noqa: E731
    return pin_access(pin, regions.get(pin, kdb.Region()), others.merged(), d(b.width),
                      d(b.frame.height), grid(T.DBU))


def shape_pins(b: Build, steps) -> None:
    """Grow every signal pin short of access points; ``steps(b, net, state)`` lists
    the states a net may take next to one of its points (the router's).  A step
    that would cost another pin its access is not taken."""
    pins = list(b.cell.inputs + b.cell.outputs)
    for pin in pins:
        nodes = b.wires.setdefault(pin, set())
        best = access_of(b, pin)
        for _ in range(GROW_MAX):
            if best.ok:
                break
            options = sorted({st for n in sorted(nodes) for st in steps(b, pin, (n, b.shifts.get(n, 0)))
                              if st[0] not in b.used})
            scored = []
            regions = _regions(b)
            keep = [p for p in pins if p != pin and access_of(b, p, regions).ok]
            for node, s in options:
                b.take(pin, node, s)
                nodes.add(node)
                regions = _regions(b)
                a = access_of(b, pin, regions)
                if all(access_of(b, p, regions).ok for p in keep):
                    scored.append(((a.min, a.max), (node, s), a))
                nodes.discard(node)
                del b.used[node]
                b.shifts.pop(node, None)
            if not scored:
                break
            _, (node, s), best = max(scored, key=lambda t: t[0])
            b.take(pin, node, s)
            nodes.add(node)
    short = [(p, a) for p in pins if not (a := access_of(b, p)).ok]
    if short:
        raise LayoutError(f"{b.stick.path}: " + "; ".join(
            f"pin {p} has {a.min} access points in its worst placement {a.worst}" for p, a in short))
