"""Prefix trees as data: dot-operator nodes with evaluation and precharge inputs.

A tree knows nothing about cells or Verilog.  Each node is one dot operator
(G, P)_{i,j} = (G, P)_{i,k} . (G, P)_{k-1,j}; its precharge source says where
the data-driven pull-up takes its inputs from.  Generators (Kogge–Stone now,
Brent–Kung or Han–Carlson later) only build the evaluation graph;
``attach_precharge`` adds the per-style precharge wiring to any of them, so
the odd/even scheme is written once.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

STYLES = ("dom", "d3l", "oe")


class TreeError(ValueError):
    """A tree whose groups do not chain (a generator bug, never user input)."""


@dataclass(frozen=True)
class Signal:
    """The (G, P) pair of bits low..column available after ``depth`` dot levels.

    Depth 0 is the preprocessing stage: g_i, p_i with low == column.
    """
    column: int
    depth: int
    low: int


@dataclass(frozen=True)
class Node:
    """One dot operator at (column, depth).

    ``upper`` drives GIK/PIK, ``lower`` drives GKJ/PKJ.  ``precharge`` is the
    signal on the pull-up: None for domino (the clock precharges), the upper
    input for conventional D3L and first odd/even nodes, an earlier signal of
    the same column for the other odd/even nodes (GIX/PIX).
    """
    column: int
    depth: int
    upper: Signal
    lower: Signal
    precharge: Signal | None = None

    @property
    def out(self) -> Signal:
        return Signal(self.column, self.depth, self.lower.low)

    @property
    def first(self) -> bool:
        """First dot of its column: its evaluation inputs are g_i, p_i."""
        return self.upper.depth == 0


@dataclass(frozen=True)
class Tree:
    n: int
    style: str
    nodes: tuple[Node, ...]

    @property
    def levels(self) -> int:
        return max((nd.depth for nd in self.nodes), default=0)

    def column_at(self, column: int, depth: int) -> Signal:
        """Latest signal of ``column`` produced at or before ``depth``."""
        best = Signal(column, 0, column)
        for nd in self.nodes:
            if nd.column == column and best.depth < nd.depth <= depth:
                best = nd.out
        return best

    def carry(self, column: int) -> Signal:
        """G_{column,0}: the column's final signal, which must reach bit 0."""
        sig = self.column_at(column, self.levels)
        if sig.low != 0:
            raise TreeError(f"column {column} ends at G_{column},{sig.low}, not G_{column},0")
        return sig


def check_chain(node: Node) -> None:
    """The two operands must be adjacent groups: (i..k) and (k-1..j)."""
    if node.upper.column != node.column or node.lower.column != node.upper.low - 1:
        raise TreeError(f"node {node.column}@{node.depth}: groups {node.upper} and "
                        f"{node.lower} are not adjacent")
    if max(node.upper.depth, node.lower.depth) >= node.depth:
        raise TreeError(f"node {node.column}@{node.depth} reads a signal of its own depth")


def variant(node: Node, style: str) -> str:
    """Cell variant: odd/even nodes by depth parity (paper, Fig. 7), first apart."""
    if style != "oe":
        return ""
    if node.first:
        return "first"
    return "odd" if node.depth % 2 else "even"


def _precharge_source(tree: Tree, node: Node) -> Signal | None:
    if tree.style == "dom":
        return None
    if tree.style == "d3l" or node.first:
        return node.upper
    # Odd/even: the column's signal two levels up, so the precharge ripples
    # through every other level only (half the D3L chain).
    return tree.column_at(node.column, node.depth - 2)


def attach_precharge(tree: Tree) -> Tree:
    if tree.style not in STYLES:
        raise ValueError(f"unknown style '{tree.style}'; use one of {STYLES}")
    return replace(tree, nodes=tuple(replace(nd, precharge=_precharge_source(tree, nd))
                                     for nd in tree.nodes))


def needs_p(tree: Tree) -> set[Signal]:
    """Signals whose grouped propagate P must be built.

    P_{i,k} feeds PIK of every node using it as upper, PIX of odd/even nodes
    using it as precharge, and PKJ only of nodes whose own P is needed.  A
    node whose group reaches bit 0 and is not read again needs no gp cell.
    Depth-0 p_i always exists (the sum needs it).
    """
    need = {Signal(i, 0, i) for i in range(tree.n)}
    for nd in sorted(tree.nodes, key=lambda x: -x.depth):
        need.add(nd.upper)
        if tree.style == "oe" and not nd.first:
            need.add(nd.precharge)
        if nd.out in need:
            need.add(nd.lower)
    return need
