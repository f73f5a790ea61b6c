"""Which paths a delay vector exercises in a generated adder, at gate level.

The delay set (``vectors.corner_vectors``) is the same arithmetic for every
tree; whether it exercises a given tree's critical paths is a property of
that tree's netlist, so it is checked on the netlist itself (any tree, any
width, whatever drives the generator chose), with the cells' own logic
functions and precharge pins (``cells.py``, ``tree.netcheck``):

* evaluation: after the precharge, every net a dot cell drives rises one
  dot level after the earliest set of its inputs that makes its (monotone)
  function true; g_i, p_i rise at level 0.  A vector's evaluation depth is
  the latest such rise.  The set must hold a vector that carries from bit 0
  through all bits (generate at bit 0 alone, propagate at every other bit)
  and whose evaluation depth is the netlist's dot-level count;
* precharge: with A = B = 0 (CLK low), every dot net that was high falls
  one dot level after the last of its precharge pins is low (a pin that was
  low already is low at once; CLK and g/p at level 0), the ripple
  ``netcheck.Netlist.chain`` counts.  The set must hold a vector whose
  precharge depth is the netlist's longest precharge chain.

``problems`` names what a set fails to exercise (empty: it covers both).
"""
from __future__ import annotations

import functools
import math

from ..cells import cell
from ..tree.netcheck import Netlist, logic_inputs, precharge_pins

INF = math.inf
DOTS = ("gg", "gp")


def _ports(n: int, a: int, b: int, clk: int) -> dict[str, int]:
    v = {f"A[{i}]": (a >> i) & 1 for i in range(n)} | {f"B[{i}]": (b >> i) & 1 for i in range(n)}
    return v | {"CLK": clk}


class Levels:
    """Net values, rise levels and fall levels of one netlist under one vector."""

    def __init__(self, nl: Netlist, n: int, a: int, b: int):
        self.nl, self.n = nl, n
        self.port = _ports(n, a, b, 1)

    @functools.cache
    def value(self, net: str) -> int:
        if net in self.port:
            return self.port[net]
        inst = self.nl.driver.get(net)
        if inst is None:
            raise KeyError(f"net {net} has no driver in the netlist")
        c = cell(inst.cell)
        out = c.logic({p: self.value(inst.pins[p]) for p in logic_inputs(c)})
        pin = next(p for p in c.outputs if inst.pins[p] == net)
        return out[pin]

    def _dot(self, net: str):
        inst = self.nl.driver.get(net)
        return inst if inst is not None and cell(inst.cell).function in DOTS else None

    @functools.cache
    def rise(self, net: str) -> float:
        """Dot level at which ``net`` is high in evaluation (INF: it stays low)."""
        if not self.value(net):
            return INF
        inst = self._dot(net)
        if inst is None:
            return 0
        c = cell(inst.cell)
        ins = logic_inputs(c)
        pin = next(p for p in c.outputs if inst.pins[p] == net)
        times = sorted({self.rise(inst.pins[p]) for p in ins} - {INF})
        for t in times:          # the earliest inputs that make the function true
            up = {p: int(self.rise(inst.pins[p]) <= t) for p in ins}
            if c.logic(up)[pin]:
                return 1 + t
        raise AssertionError(f"{inst.name}: high with no input set that explains it")

    @functools.cache
    def fall(self, net: str) -> int:
        """Dot level at which ``net`` is low in the precharge after this vector."""
        inst = self._dot(net)
        if inst is None or not self.value(net):
            return 0
        return 1 + max(self.fall(inst.pins[p]) for p in precharge_pins(cell(inst.cell)))

    def dot_nets(self) -> list[str]:
        return [i.pins[p] for i in self.nl.dots() for p in cell(i.cell).outputs]

    def evaluation_depth(self) -> int:
        return max((int(t) for t in map(self.rise, self.dot_nets()) if t < INF), default=0)

    def precharge_depth(self) -> int:
        return max(map(self.fall, self.dot_nets()), default=0)


def carries_through_all_bits(n: int, a: int, b: int) -> bool:
    """Generate at bit 0 alone and propagate at every other bit."""
    ones = (1 << n) - 1
    return (a & b) == 1 and (a ^ b) == ones & ~1


def coverage(nl: Netlist, n: int, seq) -> dict:
    """What the vector set ``seq`` reaches against what the netlist holds."""
    levels = [Levels(nl, n, a, b) for a, b in seq]
    carry = [lv.evaluation_depth() for (a, b), lv in zip(seq, levels)
             if carries_through_all_bits(n, a, b)]
    return {"dot_levels": nl.levels(), "carry_levels": max(carry, default=None),
            "precharge_chain": nl.precharge_chain(),
            "precharge_levels": max((lv.precharge_depth() for lv in levels), default=0)}


def problems(nl: Netlist, n: int, seq) -> list[str]:
    c = coverage(nl, n, seq)
    bad = []
    if c["carry_levels"] is None:
        bad.append("no vector carries from bit 0 through all bits")
    elif c["carry_levels"] != c["dot_levels"]:
        bad.append(f"the carry through all bits rises through {c['carry_levels']} dot "
                   f"level(s), the netlist has {c['dot_levels']}")
    if c["precharge_levels"] != c["precharge_chain"]:
        bad.append(f"the longest precharge ripple exercised is {c['precharge_levels']} dot "
                   f"level(s), the netlist's precharge chain {c['precharge_chain']}")
    return bad
