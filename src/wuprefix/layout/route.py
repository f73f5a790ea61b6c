"""Metal1 maze router on the compiler's grid (``grid.py``).

Nets are routed one at a time by breadth-first search over free grid
points; gate nets may land on any pad spot of their poly.  A point on a gate
column is taken with a shift to one side (``Build.fits``); the search state
is the point and its shift, and a step along a column keeps the shift, so a
column of one net is one straight line.  If one order of nets fails, other
orders are tried (seeded, so the layout is repeatable).  Nets below the
Metal1 minimum area are grown along free points.
"""
from __future__ import annotations

import heapq
import random

from .grid import ROW_ORDER, Build, LayoutError, neighbours as _neighbours, small_pieces

ORDERS = 400          # random net orders tried after the two sorted ones
FINISHES = 12         # routings handed to ``finish`` before giving up


def _steps(b: Build, net: str, state, ncols: int):
    """States one step from ``state`` that ``net`` may take."""
    node, s = state
    for nb in _neighbours(node, ncols):
        options = (s,) if nb[1] == node[1] else b.shift_options(nb)
        for s2 in options:
            if b.fits(net, nb, s2):
                yield nb, s2


def _steps_here(b: Build, net: str, state):
    return _steps(b, net, state, b.stick.columns)


def _cost(b: Build, net: str, state, rng) -> float:
    """Step cost: the gate channel is precious (gate contacts need it), a pad spot
    most; so are the way out of another net's contact (the point above or below
    it) and the side of a gate column where another net has contacts.  A small
    seeded jitter lets another order of nets try other equal paths."""
    node, s = state
    half, col, row = node
    cost = 1.0
    if row in ("c0", "c1"):
        cost += 1.0
        if node in b.pad_spots and b.pad_nets.get(node) != net:
            cost += 2.0
    i = ROW_ORDER.index(row)
    for j in (i - 1, i + 1):
        if 0 <= j < len(ROW_ORDER) and b.contacts.get((half, col, ROW_ORDER[j]), net) != net:
            cost += 1.0
    if s:
        side = {r: b.contacts.get((half, col + s, r)) for r in ROW_ORDER}
        foreign = {r for r, n in side.items() if n not in (None, net)}
        cost += 1.0 if foreign else 0.0
        # A net with contacts in both bands of that column crosses the channel there.
        if row in ("c0", "c1") and any(side[a] == side[c] and side[a] not in (None, net, "VDD", "VSS")
                                       for a in ("n0", "n1") for c in ("p0", "p1")):
            cost += 3.0
        ahead = (half, col + 2 * s, row)
        if node in b.pad_spots and b.pad_nets.get(ahead, net) != net:
            cost += 1.5          # a pad moving towards another gate's pad spot
    return cost + (rng.random() * b.jitter if rng else 0.0)


def _bfs(b: Build, net: str, starts: list, targets: set, ncols: int, rng=None) -> list | None:
    """Cheapest path (Dijkstra over point-and-shift states) from ``starts`` to a target."""
    # Sorted: set order follows string hashing, which changes per process;
    # the layout must not.
    prev = {st: None for st in sorted(starts)}
    dist = {st: (0.0 if st[0] in b.used else _cost(b, net, st, rng)) for st in prev}
    todo = [(dist[st], st) for st in sorted(starts)]
    heapq.heapify(todo)
    while todo:
        d, st = heapq.heappop(todo)
        if d > dist[st]:
            continue
        if st[0] in targets:
            path = []
            while st is not None:
                path.append(st)
                st = prev[st]
            return path
        for nxt in _steps(b, net, st, ncols):
            nd = d + _cost(b, net, nxt, rng)
            if nd < dist.get(nxt, float("inf")) - 1e-12:
                dist[nxt] = nd
                prev[nxt] = st
                heapq.heappush(todo, (nd, nxt))
    return None


def _states(b: Build, net: str, nodes) -> list:
    """Every (node, shift) of ``nodes`` that ``net`` may take (or holds), cheapest first."""
    found = [(n, s) for n in sorted(nodes) for s in b.shift_options(n) if b.fits(net, n, s)]
    return sorted(found, key=lambda st: _cost(b, net, st, b.rng))


def route(b: Build, pieces: list, pins: set[str], finish=None) -> dict[int, list]:
    """Route every net; if one order of nets fails, try others (seeded, repeatable).
    ``finish(b, steps)``, if given, completes a routing (pin shapes) or fails it.
    If every order fails, every order is tried again letting a net's Metal1 pass
    another gate's pad spot shifted either way (``Build.others_pass_pads``), every
    other order without the jitter: a second pass, so a cell the first pass
    routes keeps its layout."""
    failed, base_used = None, held(b, pieces)
    for passing in (False, True):
        b.others_pass_pads = passing
        try:
            return _route_orders(b, pieces, pins, finish, base_used)
        except LayoutError as err:
            failed = err
    raise failed


def _route_orders(b: Build, pieces: list, pins: set[str], finish, base_used: dict) -> dict[int, list]:
    groups = _groups(b, pieces)
    nets = [n for n in groups if n not in ("VDD", "VSS")]
    orders = [sorted(nets, key=lambda n: -len(groups[n])), sorted(nets, key=lambda n: len(groups[n]))]
    rng = random.Random(1)
    for _ in range(ORDERS):
        orders.append(rng.sample(nets, len(nets)))
    failed, finished, seen = None, 0, set()
    for k, order in enumerate(orders):
        b.used, b.shifts, b.wires = dict(base_used), {}, {}
        b.rng = random.Random(k) if k and not (b.others_pass_pads and k % 2 == 0) else None
        b.jitter = 0.5 if k % 2 else 3.0     # every other order wanders further
        try:
            pads = _route_order(b, pieces, pins, groups, order)
            grow_small_nets(b)
        except LayoutError as err:
            failed = err
            continue
        if not finish:
            return pads
        layout = frozenset(b.used.items()) | frozenset(b.shifts.items())
        if layout in seen:
            continue              # another order, the same wiring
        seen.add(layout)
        try:
            finish(b, _steps_here)
            return pads
        except LayoutError as err:
            failed = err
            finished += 1
            if finished >= FINISHES:
                break
    raise failed


def held(b: Build, pieces: list) -> dict:
    """Grid points held before routing: the contacts, the one pad spot of a gate
    that has one, and the way in of a contact on an outer band row."""
    base = dict(b.used)
    for pc in pieces:
        if len(pc.candidates) == 1:
            base.setdefault(pc.candidates[0], pc.net)
    for (half, col, row), net in sorted(b.contacts.items()):
        inner = {"n0": "n1", "p0": "p1"}.get(row)
        if inner and net not in ("VDD", "VSS"):
            base.setdefault((half, col, inner), net)
    return base


def _groups(b: Build, pieces: list) -> dict[str, list]:
    groups: dict[str, list] = {}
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
        tree = _start(b, net, terms[0], pads)
        virtual: dict = {}            # pad spots of connected poly: reachable through the poly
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
            free = _states(b, pc.net, pc.candidates)
            if not free:
                raise LayoutError(f"{b.stick.path}: no free pad spot for gate {pc.net}")
            _claim(b, pc.net, [free[0]], pc, pads)
            b.wires.setdefault(pc.net, set()).add(free[0][0])
    return pads


def _connect(b: Build, net: str, term, tree: set, virtual: dict, pads, ncols: int) -> bool:
    points, pc = term
    hit = points & (tree | set(virtual))
    if not hit:
        starts = [(n, b.shifts.get(n, 0)) for n in tree] + _states(b, net, virtual)
        path = _bfs(b, net, starts, points, ncols, b.rng)
        if path is None:
            return False
        hit = {path[0][0]}
        end = path[-1][0]
        _claim(b, net, path, virtual.pop(end) if end in virtual else None, pads)
        tree |= {n for n, _ in path}
    for h in sorted(hit & set(virtual)):
        free = _states(b, net, [h])
        if not free:
            return False
        _claim(b, net, free[:1], virtual.pop(h), pads)
        tree.add(h)
    if pc is None:
        tree |= points            # every contact of a diffusion gets Metal1
        _claim(b, net, [(n, 0) for n in points], None, pads)
    else:
        _claim(b, net, [(n, b.shifts.get(n, 0)) for n in hit], pc, pads)
        _poly_reach(b, net, pc, virtual)
    return True


def _poly_reach(b: Build, net: str, pc, virtual: dict) -> None:
    if pc is None:
        return
    for node in pc.candidates:
        if _states(b, net, [node]) and node not in virtual:
            virtual[node] = pc


def _start(b: Build, net: str, term, pads) -> set:
    points, pc = term
    if pc is None:
        return set(points)
    free = _states(b, net, pc.candidates)
    if not free:
        raise LayoutError(f"{b.stick.path}: no free pad spot for gate {net}")
    _claim(b, net, free[:1], pc, pads)
    return {free[0][0]}


def _claim(b: Build, net: str, states, pc, pads) -> None:
    for n, s in states:
        b.take(net, n, s)
        if pc is not None and n in pc.candidates and n not in pads[id(pc)]:
            pads[id(pc)].append(n)


def grow_small_nets(b: Build) -> None:
    for net, nodes in b.wires.items():
        grow_net(b, net, nodes)


def grow_net(b: Build, net: str, nodes: set) -> None:
    """Extend each Metal1 piece of a net below the minimum area (M1.d) along free points.

    A lone gate contact is one grid point of Metal1; growing it along its
    column (into the device band, where it blocks the fewest channel
    tracks), then its row, over points it may take keeps every spacing.
    """
    while small := small_pieces(b, nodes):
        piece = small[0]
        steps = [st for n in sorted(piece) for st in _steps(b, net, (n, b.shifts.get(n, 0)),
                                                             b.stick.columns)
                 if st[0] not in b.used]
        grow = next((st for st in steps if any(st[0][1] == n[1] for n in piece)), None) or \
            next(iter(steps), None)
        if grow is None:
            raise LayoutError(f"{b.stick.path}: net {net} too small and boxed in (M1.d)")
        nodes.add(grow[0])
        b.take(net, *grow)
