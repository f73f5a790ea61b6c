"""When each input of a cell falls in the adder's precharge wave, read from the tree.

A unit-delay model of the precharge phase over the generated Kogge-Stone
adders (8 and 64 bits, the cell's own style): the primary inputs and every
clock fall at 0; a data-driven cell's output falls one unit after the last
of its pull-up (precharge) inputs; a clocked cell's output one unit after
its clock; a static cell's one unit after its input.  For every instance
of a cell, each input is compared with each precharge pin: ``earlier``,
``same`` or ``later``.  The relations of all instances are kept, so a side
input that is sometimes early and sometimes simultaneous has both.

Examples the model reproduces from the tree (Frustaci et al., Sec. IV): an
even odd/even node's evaluation inputs (depth m-1) fall one level after its
precharge inputs (depth m-2); an odd node's fall at the same time.
"""
from __future__ import annotations

from functools import lru_cache

from ..cells import Cell, cell as lookup
from ..tree.kogge_stone import kogge_stone
from ..tree.verilog import Inst, instances

WIDTHS = (8, 64)
RELATIONS = ("earlier", "same", "later")


class WaveError(RuntimeError):
    pass


def precharge_pins(c: Cell) -> tuple[str, ...]:
    """The inputs whose fall precharges the cell (domino: CLK)."""
    if c.clocked:
        return ("CLK",)
    return tuple(p for p in c.precharge_inputs if p not in c.complements)


def _fall_time(c: Cell, inst: Inst, time) -> int:
    """Unit delay after the input that releases the output (``time(net)``)."""
    if c.clocked:
        return 1
    pins = precharge_pins(c) if c.dynamic else [p for p in c.inputs if p not in c.complements]
    return max(time(inst.pins[p]) for p in pins) + 1


def fall_times(style: str, width: int) -> tuple[list[Inst], dict[str, int]]:
    """The adder's instances and the unit-delay fall time of every net."""
    insts = instances(kogge_stone(width, style), clock=False, drive=1)
    driven = {net: i for i in insts for p, net in i.pins.items() if p in lookup(i.cell).outputs}
    fall: dict[str, int] = {}

    def time(net: str) -> int:
        if net not in fall:
            inst = driven.get(net)
            fall[net] = 0 if inst is None else _fall_time(lookup(inst.cell), inst, time)
        return fall[net]

    for i in insts:
        for net in i.pins.values():
            time(net)
    return insts, fall


def _relation(side: int, pin: int) -> str:
    return RELATIONS[(side > pin) - (side < pin) + 1]


@lru_cache(maxsize=None)
def relations(name: str) -> dict[tuple[str, str], frozenset[str]]:
    """(precharge pin, side input) -> the relations seen over every instance."""
    c = lookup(name)
    out: dict[tuple[str, str], set[str]] = {}
    for width in WIDTHS:
        insts, fall = fall_times(c.style, width)
        # Every drive of a cell sits at the same places of the tree (the wave is
        # a unit-delay model): its relations are its drive-1 cell's.
        for inst in (i for i in insts if lookup(i.cell).with_drive(1) == c.with_drive(1)):
            for pin in precharge_pins(c):
                t_pin = 0 if pin == "CLK" else fall[inst.pins[pin]]
                for side in (q for q in c.inputs if q not in c.complements and q != pin):
                    out.setdefault((pin, side), set()).add(_relation(fall[inst.pins[side]], t_pin))
    if not out:
        raise WaveError(f"{name} is not used in the {c.style} adders: no precharge wave")
    return {k: frozenset(v) for k, v in out.items()}
