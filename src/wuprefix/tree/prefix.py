"""Prefix trees as data: dot-operator nodes with evaluation and precharge inputs.

A tree knows nothing about cells or Verilog.  Each node is one dot operator
(G, P)_{i,j} = (G, P)_{i,k} . (G, P)_{k-1,j}; its precharge source says where
the data-driven pull-up takes its inputs from.  Generators (Kogge–Stone,
Brent–Kung, Han–Carlson) only build the evaluation graph with ``grow``;
``attach_precharge`` adds the per-style precharge wiring to any of them, so
the odd/even scheme is written once.  The rule and why it holds for every
tree: ``PRECHARGE.md`` beside this file.

A node's ``depth`` is its evaluation depth: 1 + the deeper of its two
operands (as soon as possible), so a Brent–Kung or Han–Carlson column may
hold nodes at non-consecutive depths.  Its ``position`` in its column (1 for
the column's first dot, 2 for the next, ...) is what the precharge rule uses.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from functools import cached_property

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
    kind: str = "ks"           # the tree's short name: ks, bk, hc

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

    @cached_property
    def _producers(self) -> dict[Signal, Node]:
        return {nd.out: nd for nd in self.nodes}

    def producer(self, sig: Signal) -> Node | None:
        """The node whose output is ``sig`` (None for a depth-0 g/p signal)."""
        return self._producers.get(sig)

    def position(self, node: Node) -> int:
        """1 for the first dot of its column, 2 for the next, ..."""
        return sum(1 for nd in self.nodes if nd.column == node.column and nd.depth <= node.depth)

    def chain(self, sig: Signal) -> int:
        """Dot levels a precharge wave ripples through before ``sig`` is low:
        0 for g/p, 1 for a domino node (the clock precharges it), else 1 +
        the chain of the node's precharge source."""
        nd = self.producer(sig)
        if nd is None:
            return 0
        if nd.precharge is None:
            return 1
        return 1 + self.chain(nd.precharge)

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


def operands(n: int) -> dict[int, Signal]:
    """Column -> its latest signal, at the start: g_i, p_i (depth 0)."""
    if n < 2:
        raise ValueError(f"adder width must be at least 2, got {n}")
    return {i: Signal(i, 0, i) for i in range(n)}


def settle(latest: dict[int, Signal], level: list[Node]) -> list[Node]:
    """Make a level's outputs the columns' latest signals, after the whole level
    is built (so every node of a level reads what the level before left)."""
    latest.update({nd.column: nd.out for nd in level})
    return level


def grow(latest: dict[int, Signal], column: int, lower: int, depth: int | None = None) -> Node:
    """The dot of ``column`` combining its latest group with column ``lower``'s.

    ``depth`` defaults to the evaluation depth (1 + the deeper operand); a
    generator that knows its level formula passes it and gets it checked.
    """
    up, lo = latest[column], latest[lower]
    asap = 1 + max(up.depth, lo.depth)
    node = Node(column, asap if depth is None else depth, up, lo)
    check_chain(node)
    if node.depth != asap:
        raise TreeError(f"node {column}@{node.depth}: operands at depths {up.depth}, "
                        f"{lo.depth} give depth {asap}")
    return node


def needs_extra_nmos(tree: Tree, node: Node, function: str) -> bool:
    """True where the precharge inputs fall before the PDN is surely off.

    gg (PDN = GIK + PIK*GKJ) is off once the upper operand has fallen;
    gp (PDN = PIK*PKJ) once either operand has.  See PRECHARGE.md.
    """
    pre = tree.chain(node.precharge)
    off = tree.chain(node.upper)
    if function == "gp":
        off = min(off, tree.chain(node.lower))
    return pre < off


def variant(tree: Tree, node: Node, function: str) -> str:
    """Odd/even cell variant of the ``function`` (gg, gp) cell of ``node``:
    ``first`` on a column's first dot, ``even`` (extra NMOS) where
    ``needs_extra_nmos``, else ``odd``.  Other styles have one form."""
    if tree.style != "oe":
        return ""
    if node.first:
        return "first"
    return "even" if needs_extra_nmos(tree, node, function) else "odd"


def _precharge_source(tree: Tree, node: Node) -> Signal | None:
    if tree.style == "dom":
        return None
    if tree.style == "d3l" or node.first:
        return node.upper
    # Odd/even: two dots back in the same column, i.e. the upper operand of
    # the dot that made this node's upper operand.  The precharge then
    # ripples through every other dot of the column only (half the D3L chain).
    before = tree.producer(node.upper)
    if before is None:
        raise TreeError(f"node {node.column}@{node.depth}: upper operand {node.upper} "
                        "has no producer but the node is not first in its column")
    return before.upper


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
