"""Structural checks recomputed from an emitted netlist, not from the tree.

Depth of a net: 0 unless a dot-operator cell (function gg/gp) drives it, then
1 + the deepest net on that cell's logic inputs.  Precharge chain of a dot
cell: 1 + the chain of the dot cell driving its precharge pins (0 if none
does, e.g. g/p outputs or a clock buffer), i.e. how many dot levels a
precharge wave must ripple through before that cell's node is high.
"""
from __future__ import annotations

import functools
import itertools
import re
from collections import Counter
from dataclasses import dataclass

from ..cells import Cell, DynamicStage, cell, conducts

_INST = re.compile(r"^\s*(wp_\w+|sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\);", re.M)
_PIN = re.compile(r"\.(\w+)\(([^()]*)\)")


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict[str, str]


def parse(text: str) -> list[Instance]:
    return [Instance(c, n, dict(_PIN.findall(body))) for c, n, body in _INST.findall(text)]


def cell_counts(text: str) -> Counter:
    return Counter(inst.cell for inst in parse(text))


def logic_inputs(c: Cell) -> tuple[str, ...]:
    """Inputs the cell's function reads (the evaluation inputs), found by asking it."""
    read: list[str] = []

    class Probe(dict):
        def __getitem__(self, key):
            read.append(key)
            return 0

    c.logic(Probe())
    return tuple(dict.fromkeys(read))


def precharge_pins(c: Cell) -> tuple[str, ...]:
    return ("CLK",) if c.clocked else c.precharge_inputs


def _is_dot(c: Cell) -> bool:
    return c.function in ("gg", "gp")


class Netlist:
    def __init__(self, text: str):
        self.insts = [i for i in parse(text) if i.cell.startswith("wp_")]
        self.driver: dict[str, Instance] = {}
        for inst in self.insts:
            for pin in cell(inst.cell).outputs:
                self.driver[inst.pins[pin]] = inst

    def dots(self) -> list[Instance]:
        return [i for i in self.insts if _is_dot(cell(i.cell))]

    def _dot_driver(self, net: str) -> Instance | None:
        inst = self.driver.get(net)
        return inst if inst is not None and _is_dot(cell(inst.cell)) else None

    @functools.cache
    def depth(self, net: str) -> int:
        inst = self._dot_driver(net)
        if inst is None:
            return 0
        return 1 + max(self.depth(inst.pins[p]) for p in logic_inputs(cell(inst.cell)))

    def cell_depth(self, inst: Instance) -> int:
        return self.depth(inst.pins[cell(inst.cell).outputs[0]])

    @functools.cache
    def chain(self, net: str) -> int:
        inst = self._dot_driver(net)
        if inst is None:
            return 0
        return 1 + max(self.chain(inst.pins[p]) for p in precharge_pins(cell(inst.cell)))

    def precharge_chain(self) -> int:
        """Longest precharge ripple, in dot-operator levels."""
        return max((self.chain(i.pins[cell(i.cell).outputs[0]]) for i in self.dots()),
                   default=0)

    def column_chain(self, net: str, pin: str) -> list[str]:
        """``net`` and the nets reached by following ``pin`` (GIK or PIK) upward."""
        chain = [net]
        inst = self._dot_driver(net)
        while inst is not None and pin in inst.pins:
            chain.append(inst.pins[pin])
            inst = self._dot_driver(chain[-1])
        return chain

    def levels(self) -> int:
        return max((self.cell_depth(i) for i in self.dots()), default=0)


# A precharge pin must carry an upstream signal of the same column as its
# evaluation pin, or the cell's legal-input domain (cells.py) does not hold.
_UPSTREAM = {"GIX": "GIK", "PIX": "PIK", "GIK": "GIK", "PIK": "PIK"}


def _back(chain: list[str], net: str) -> str:
    return f"{chain.index(net) + 1} dot(s) back" if net in chain else "not upstream"


def level_errors(nl: Netlist) -> list[str]:
    """Odd/even rule for any tree: a node's precharge pins carry its column's
    signal two dots back, i.e. the upper operand of the dot that made its own
    upper operand (g_i, p_i for the second dot of a column); a first-node cell
    only on a column's first dot, where precharge and evaluation inputs are
    g_i, p_i.  In Kogge–Stone, two dots back is depth m-2 (the paper's rule).
    """
    errors = []
    for inst in nl.dots():
        c = cell(inst.cell)
        if c.style != "oe":
            continue
        m = nl.cell_depth(inst)
        for pin in precharge_pins(c):
            ev = _UPSTREAM[pin]
            chain = nl.column_chain(inst.pins[ev], ev)   # [upper, one dot before it, ...]
            net = inst.pins[pin]
            if c.variant == "first":
                if len(chain) != 1:
                    errors.append(f"{inst.name}: first-node cell on dot {len(chain)} of its "
                                  f"column (depth {m})")
                continue
            if len(chain) < 2:
                errors.append(f"{inst.name} ({inst.cell}, depth {m}): the column's first dot "
                              "needs the first-node cell")
            elif net != chain[1]:
                errors.append(f"{inst.name} ({inst.cell}, depth {m}): precharge pin {pin} on "
                              f"{net} is {_back(chain, net)} of {ev} on {inst.pins[ev]} "
                              f"(depth {nl.depth(net)}), want 2 dots back: {chain[1]} "
                              f"(depth {nl.depth(chain[1])})")
    return errors


def evaluation_off_chain(nl: Netlist, inst: Instance) -> int:
    """Precharge chain after which the cell's PDN is surely off: gg's
    GIK + PIK*GKJ once the upper operand is low, gp's PIK*PKJ once either is."""
    c = cell(inst.cell)
    if c.function == "gg":
        return nl.chain(inst.pins["GIK"])
    return min(nl.chain(inst.pins["PIK"]), nl.chain(inst.pins["PKJ"]))


def variant_errors(nl: Netlist) -> list[str]:
    """Extra NMOS exactly where needed: an odd/even dot is the even variant if
    and only if its precharge pins fall (precharge chain) before its PDN is
    surely off.  Both chains are recomputed from the netlist's wiring."""
    errors = []
    for inst in nl.dots():
        c = cell(inst.cell)
        if c.style != "oe" or c.variant == "first":
            continue
        pre = max(nl.chain(inst.pins[p]) for p in precharge_pins(c))
        off = evaluation_off_chain(nl, inst)
        want = "even" if pre < off else "odd"
        if c.variant != want:
            errors.append(f"{inst.name} ({inst.cell}): precharge inputs low after {pre} "
                          f"dot level(s), PDN surely off after {off}: want the {want} variant")
    return errors


# ------------------------------------------------- evaluation against the pull-up
def _stage(c: Cell) -> DynamicStage:
    return next(s for s in c.stages if isinstance(s, DynamicStage))


def _gates(net) -> list[str]:
    return [net] if isinstance(net, str) else [g for p in net.parts for g in _gates(p)]


def _pull_up_states(c: Cell) -> list[dict[str, int]]:
    """Gate levels of the data-driven pull-up (PMOS: on when low) that turn it on."""
    pun = _stage(c).pun
    gates = list(dict.fromkeys(_gates(pun)))
    states = (dict(zip(gates, bits)) for bits in itertools.product((0, 1), repeat=len(gates)))
    return [v for v in states if conducts(pun, lambda g, v=v: v[g] == 0)]


def _may_be_high(nl: Netlist, net: str, low: set[str], high: set[str]) -> bool:
    """Can ``net`` be high in an evaluation while every net of ``low`` still is low?
    A data-precharged cell's output rises only once its PDN conducts, and in an
    evaluation nets only rise, so a net driven by such a cell whose PDN needs
    one of ``low`` stays low; anything else (primary inputs, static cells) may be high."""
    if net in low or net in high:
        return net in high
    d = nl.driver.get(net)
    dc = cell(d.cell) if d is not None else None
    if dc is None or not dc.dynamic or dc.clocked:
        return True
    return conducts(_stage(dc).pdn, lambda g: d.pins[g] not in low)


def late_evaluation_errors(nl: Netlist) -> list[str]:
    """No data-precharged cell evaluates against its pull-up: in no evaluation can
    its PDN conduct while its pull-up is on, given how its inputs are driven.

    What it is for: an odd/even odd node (no extra NMOS) takes its pull-up from
    GIX, PIX, two dots back; its evaluation arcs (GIK, PIK, GKJ rising) would
    fight the pull-up if GIK or PIK could rise while GIX and PIX are both still
    low.  They cannot where the dot driving GIK has GIX, PIX on its GIK, PIK
    pins and the dot driving PIK has PIX on its PIK pin (GIK = GIX + PIX*GXK,
    PIK = PIX*PXK); this check reads that from the wiring, one dot upstream,
    for every data-precharged cell (D3L, first-node and even cells pass by
    their own networks).  Unit-delay view: a net has one level at all its pins,
    and every evaluation starts from the precharged state (all outputs low).
    """
    errors = []
    for inst in nl.insts:
        c = cell(inst.cell)
        if not c.dynamic or c.clocked:
            continue
        for state in _pull_up_states(c):
            low = {inst.pins[g] for g, v in state.items() if v == 0}
            high = {inst.pins[g] for g, v in state.items() if v == 1}
            can = {g: _may_be_high(nl, inst.pins[g], low, high) for g in c.inputs}
            if conducts(_stage(c).pdn, lambda g: can[g]):
                on = ", ".join(f"{g}={v} on {inst.pins[g]}" for g, v in state.items())
                rise = ", ".join(g for g in c.inputs if can[g] and inst.pins[g] not in high)
                errors.append(f"{inst.name} ({inst.cell}): the PDN can conduct while the "
                              f"pull-up is on ({on}): {rise} can rise first")
    return errors
