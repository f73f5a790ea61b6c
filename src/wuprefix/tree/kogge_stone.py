"""Kogge–Stone trees from the paper's index formulas (Frustaci et al., eq. 3).

At depth m = 1..ceil(log2 n), column i combines (G,P)_{i,k} with
(G,P)_{k-1,j}, k = i - 2^(m-1) + 1, j = i - 2^m + 1 when i > 2^m - 1 else 0.
A column with k < 1 already holds G_{i,0} and gets no node.
"""
from __future__ import annotations

from .prefix import Node, Signal, Tree, TreeError, attach_precharge, grow, operands, settle


def level_count(n: int) -> int:
    """ceil(log2 n) without floating point."""
    return (n - 1).bit_length()


def _k(i: int, m: int) -> int:
    return i - 2 ** (m - 1) + 1


def _j(i: int, m: int) -> int:
    return i - 2 ** m + 1 if i > 2 ** m - 1 else 0


def _level(latest: dict[int, Signal], n: int, m: int) -> list[Node]:
    nodes = []
    for i in range(n):
        k = _k(i, m)
        if k < 1:
            continue
        node = grow(latest, i, k - 1, m)
        if node.upper.low != k or node.lower.low != _j(i, m):
            raise TreeError(f"KS node {i}@{m}: got {node.upper}, {node.lower}, "
                            f"want k={k}, j={_j(i, m)}")
        nodes.append(node)
    return nodes


def kogge_stone(n: int, style: str) -> Tree:
    latest = operands(n)
    nodes: list[Node] = []
    for m in range(1, level_count(n) + 1):
        nodes += settle(latest, _level(latest, n, m))     # reads of level m see m-1
    return attach_precharge(Tree(n, style, tuple(nodes), "ks"))
