"""Brent–Kung trees: an up-sweep of doubling spans, then a down-sweep.

Up-sweep, l = 1..L (L = ceil(log2 n)): every column i with (i + 1) mod 2^l = 0
combines its group (i .. i - 2^(l-1) + 1) with column i - 2^(l-1)'s, so the
columns 2^l - 1 reach bit 0.  Down-sweep, l = L-1..1: every column i >= 2^l
with (i + 1) mod 2^l = 2^(l-1) combines with column i - 2^(l-1), which already
holds G_{i-2^(l-1),0}.  2 log2 n - 1 levels, at most log2 n dots a column.
Depths are evaluation depths (``prefix.grow``): a down-sweep dot sits one
below its deeper operand, not at its sweep step.
"""
from __future__ import annotations

from .kogge_stone import level_count
from .prefix import Node, Signal, Tree, attach_precharge, grow, operands, settle


def _step(latest: dict[int, Signal], pairs: list[tuple[int, int]]) -> list[Node]:
    return settle(latest, [grow(latest, i, lower) for i, lower in pairs])


def brent_kung(n: int, style: str) -> Tree:
    top, latest = level_count(n), operands(n)
    nodes: list[Node] = []
    for l in range(1, top + 1):
        half = 2 ** (l - 1)
        nodes += _step(latest, [(i, i - half) for i in range(n) if (i + 1) % 2 ** l == 0])
    for l in range(top - 1, 0, -1):
        half = 2 ** (l - 1)
        nodes += _step(latest, [(i, i - half) for i in range(2 ** l, n)
                                if (i + 1) % 2 ** l == half])
    return attach_precharge(Tree(n, style, tuple(nodes), "bk"))
