"""Han–Carlson trees: Kogge–Stone on the odd columns, one more level for the even.

Level 1: every odd column i combines g_i, p_i with column i - 1.  Levels
l = 2..L (L = ceil(log2 n)): every odd column i whose group (i .. k) has not
reached bit 0 combines with column k - 1 (k = i - 2^(l-1) + 1, the
Kogge–Stone formula on the odd columns).  Last step: every even column
i >= 2 combines g_i, p_i with G_{i-1,0}.  So the odd columns are Kogge–Stone
columns, and every even column holds one dot, its first, at evaluation depth
one below G_{i-1,0} (depth L + 1 only for the top columns).
"""
from __future__ import annotations

from .kogge_stone import level_count
from .prefix import Node, Tree, TreeError, attach_precharge, grow, operands, settle


def han_carlson(n: int, style: str) -> Tree:
    top, latest = level_count(n), operands(n)
    nodes: list[Node] = []
    for l in range(1, top + 1):
        level = []
        for i in range(1, n, 2):
            k = latest[i].low
            if k == 0:
                continue
            if k != i - 2 ** (l - 1) + 1:
                raise TreeError(f"HC column {i} at level {l} holds G_{i},{k}")
            level.append(grow(latest, i, k - 1, l))
        nodes += settle(latest, level)
    last = [grow(latest, i, i - 1) for i in range(2, n, 2)]
    return attach_precharge(Tree(n, style, tuple(nodes + last), "hc"))
