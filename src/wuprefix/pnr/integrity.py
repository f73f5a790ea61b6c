"""Netlist integrity: the routed design is the generator's netlist.

Compares the source (``design.Design``) with the routed database's dump
(``odbdump``): the same instances of the same cells (none added, removed or
resized) and the same connectivity (no net merged, split or moved), port by
port.  Net names are not compared, only which terminals share a net.  The
only instances the routed design may add are physical-only fill cells
(``allowed_fill``) with no signal pin connected.
"""
from __future__ import annotations

from .design import Design

Terminal = tuple[str, str]          # (instance, pin); ("", port) for a port


def routed_nets(dump: dict, skip: set[str]) -> dict[str, set[Terminal]]:
    out: dict[str, set[Terminal]] = {}
    for port, net in dump["ports"].items():
        if net:
            out.setdefault(net, set()).add(("", port))
    for name, inst in dump["insts"].items():
        if name in skip:
            continue
        for pin, net in inst["pins"].items():
            if net:
                out.setdefault(net, set()).add((name, pin))
    return out


def _instances(src: Design, dump: dict, allowed_fill: set[str]) -> tuple[list[str], set[str]]:
    problems, fills = [], set()
    routed = dump["insts"]
    for name in sorted(src.insts.keys() - routed.keys()):
        problems.append(f"instance {name} ({src.insts[name].cell}) removed")
    for name in sorted(routed.keys() - src.insts.keys()):
        inst = routed[name]
        if inst["master"] in allowed_fill and not any(inst["pins"].values()):
            fills.add(name)
        else:
            problems.append(f"instance {name} ({inst['master']}) added")
    for name in sorted(src.insts.keys() & routed.keys()):
        was, now = src.insts[name].cell, routed[name]["master"]
        if was != now:
            problems.append(f"instance {name} changed from {was} to {now}")
    return problems, fills


def _ports(src: Design, dump: dict) -> list[str]:
    gone = sorted(src.ports.keys() - dump["ports"].keys())
    new = sorted(dump["ports"].keys() - src.ports.keys())
    return [f"port {p} removed" for p in gone] + [f"port {p} added" for p in new]


def _connectivity(src: Design, dump: dict, fills: set[str]) -> list[str]:
    want = [frozenset(t) for t in src.nets().values() if t]
    have = [frozenset(t) for t in routed_nets(dump, fills).values() if t]
    where = {t: k for k, ts in enumerate(want) for t in ts}
    problems = []
    for ts in set(have) - set(want):
        sources = {where.get(t) for t in ts}
        if len(sources - {None}) > 1:
            problems.append(f"nets merged: {_show(ts)}")
        elif None in sources:
            extra = sorted(t for t in ts if where.get(t) is None)
            problems.append(f"terminals connected that the source leaves open: {_show(extra)}")
    for ts in set(want) - set(have):
        problems.append(f"source net not kept whole: {_show(ts)}")
    return sorted(problems)


def _show(ts) -> str:
    items = sorted(f"{i}/{p}" if i else p for i, p in ts)
    return ", ".join(items[:8]) + (f", ... ({len(items)} terminals)" if len(items) > 8 else "")


def compare(src: Design, dump: dict, allowed_fill: set[str]) -> list[str]:
    """Every difference between the source netlist and the routed design."""
    problems, fills = _instances(src, dump, allowed_fill)
    problems += _ports(src, dump)
    if not problems:
        problems += _connectivity(src, dump, fills)
    return problems
