"""Metal1 maze router on the compiler's grid (``grid.py``).

Nets are routed one at a time by breadth-first search over free grid
points; gate nets may land on any pad spot of their poly.  If one order of
nets fails, other orders are tried (seeded, so the layout is repeatable).
Nets below the Metal1 minimum area are grown along free points.
"""
from __future__ import annotations

from collections import deque

from .grid import Build, LayoutError, neighbours as _neighbours

def _bfs(b: Build, net: str, tree: set, targets: set, ncols: int) -> list | None:
    # Sorted: set order follows string hashing, which changes per process;
    # the layout must not.
    prev = {n: None for n in sorted(tree)}
    todo = deque(sorted(tree))
    while todo:
        node = todo.popleft()
        if node in targets:
            path = []
            while node is not None:
                path.append(node)
                node = prev[node]
            return path
        for nb in _neighbours(node, ncols):
            if nb in prev or b.used.get(nb, net) != net:
                continue
            prev[nb] = node
            todo.append(nb)
    return None


def route(b: Build, pieces: list[PolyPiece], pins: set[str]) -> dict[int, list]:
    """Route every net; if one order of nets fails, try others (seeded, repeatable)."""
    import random
    groups = _groups(b, pieces)
    nets = [n for n in groups if n not in ("VDD", "VSS")]
    orders = [sorted(nets, key=lambda n: -len(groups[n])), sorted(nets, key=lambda n: len(groups[n]))]
    rng = random.Random(1)
    for _ in range(400):
        orders.append(rng.sample(nets, len(nets)))
    base_used = dict(b.used)
    for pc in pieces:                      # a gate with one pad spot keeps it
        if len(pc.candidates) == 1:
            base_used.setdefault(pc.candidates[0], pc.net)
    failed = None
    for order in orders:
        b.used, b.wires = dict(base_used), {}
        try:
            pads = _route_order(b, pieces, pins, groups, order)
            grow_small_nets(b)
            return pads
        except LayoutError as err:
            failed = err
    raise failed


def _groups(b: Build, pieces: list[PolyPiece]) -> dict[str, list]:
    groups: dict[str, list[tuple[set, PolyPiece | None]]] = {}
    for net, terms in b.terminals.items():
        groups.setdefault(net, []).extend((t, None) for t in terms)
    for pc in pieces:
        groups.setdefault(pc.net, []).append((set(pc.candidates), pc))
    return groups


def _route_order(b: Build, pieces, pins, groups, order) -> dict[int, list]:
    ncols = b.stick.columns
    pads: dict[int, list] = {id(pc): [] for pc in pieces}
    for net in order:
        terms = groups[net]
        if len(terms) == 1 and net not in pins:
            if terms[0][1] is None:
                b.wires[net] = set(terms[0][0])
            continue
        tree = _start(b, net, terms[0])
        virtual: dict = {}            # pad spots of connected poly: reachable through the poly
        _claim(b, net, tree, terms[0][1], pads)
        _poly_reach(b, net, terms[0][1], virtual)
        pending = list(terms[1:])
        while pending:
            # A terminal in the other half is reachable only once the poly
            # that crosses the rail has joined the tree: retry until no progress.
            done = [t for t in pending if _connect(b, net, t, tree, virtual, pads, ncols)]
            if not done:
                raise LayoutError(f"{b.stick.path}: cannot route net {net} of {b.stick.cell}")
            pending = [t for t in pending if t not in done]
        grow_net(b, net, tree)           # at once, before other nets box it in
        b.wires[net] = tree
    for pc in pieces:
        if not pads[id(pc)]:
            node = next((n for n in pc.candidates if b.used.get(n, pc.net) == pc.net), None)
            if node is None:
                raise LayoutError(f"{b.stick.path}: no free pad spot for gate {pc.net}")
            pads[id(pc)].append(node)
            b.used[node] = pc.net
            b.wires.setdefault(pc.net, set()).add(node)
    return pads


def _connect(b: Build, net: str, term, tree: set, virtual: dict, pads, ncols: int) -> bool:
    points, pc = term
    hit = points & (tree | set(virtual))
    if not hit:
        path = _bfs(b, net, tree | set(virtual), points, ncols)
        if path is None:
            return False
        hit = {path[0]}
        if path[-1] in virtual:
            _claim(b, net, {path[-1]}, virtual.pop(path[-1]), pads)
        tree |= set(path)
        _claim(b, net, set(path), None, pads)
    for h in sorted(hit & set(virtual)):
        _claim(b, net, {h}, virtual.pop(h), pads)
        tree.add(h)
    if pc is None:
        tree |= points            # every contact of a diffusion gets Metal1
        _claim(b, net, points, None, pads)
    else:
        _claim(b, net, hit, pc, pads)
        _poly_reach(b, net, pc, virtual)
    return True


def _poly_reach(b: Build, net: str, pc, virtual: dict) -> None:
    if pc is None:
        return
    for node in pc.candidates:
        if b.used.get(node, net) == net and node not in virtual:
            virtual[node] = pc


def _start(b: Build, net: str, term) -> set:
    points, pc = term
    if pc is None:
        return set(points)
    free = [n for n in pc.candidates if b.used.get(n, net) == net]
    if not free:
        raise LayoutError(f"{b.stick.path}: no free pad spot for gate {net}")
    return {free[0]}


def _claim(b: Build, net: str, nodes: set, pc, pads) -> None:
    for n in nodes:
        b.used[n] = net
        if pc is not None and n in pc.candidates and n not in pads[id(pc)]:
            pads[id(pc)].append(n)


def grow_small_nets(b: Build) -> None:
    for net, nodes in b.wires.items():
        grow_net(b, net, nodes)


def grow_net(b: Build, net: str, nodes: set) -> None:
    """Extend a net whose Metal1 is below the minimum area (M1.d) along free grid points.

    A lone gate contact is one grid point of Metal1; growing it along its row
    (then its column) over points no other net uses keeps every spacing.
    """
    g = b.geo
    point = g.m1 * (g.m1 + 2 * g.endcap)
    if True:
        # Lower bound of a connected chain's area: its pads plus the joins.
        while (len(nodes) * point + (len(nodes) - 1) * (g.col - g.m1) * g.m1
               < g.rules["M1_d"] + 1e-9):
            # Along the column first (into the device band), where it blocks
            # the fewest channel tracks; then along the row.
            grow = next((nb for n in sorted(nodes) for nb in _neighbours(n, b.stick.columns)
                         if nb not in b.used and nb[1] == n[1]), None) or \
                next((nb for n in sorted(nodes) for nb in _neighbours(n, b.stick.columns)
                      if nb not in b.used), None)
            if grow is None:
                raise LayoutError(f"{b.stick.path}: net {net} too small and boxed in (M1.d)")
            nodes.add(grow)
            b.used[grow] = net
