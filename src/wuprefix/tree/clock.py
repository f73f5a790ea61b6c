"""Clock-buffer tree of the domino adder, sized by the paper's equation 4.

Four inverting stages, so every clocked cell sees CLK's polarity: stages 1
and 2 are shared, stage 2 branches to one stage-3/stage-4 pair per depth
level, and stage 4 of level m drives that level's clocked cells (load
C_L^m).  Eq. 4 asks for one stage effort f on every stage:

    C_g2/C_g1 = sum_m C_g3^m / C_g2 = C_g4^m/C_g3^m = C_L^m/C_g4^m = f,
    so f = (sum_m C_L^m / C_g1)^(1/4),

which with six equal levels is the paper's form (its factor 6 is that
branching).  C_g1 is the input of ``wp_dom_clkinv_1``; drives are in units
of it, rounded to the nearest whole drive (at least 1) and built from
``wp_dom_clkinv_8/4/2/1`` cells sharing one input net.  Each cell of a bank
drives a net of its own (``<net>_<k>``), and the bank's load is split among
those nets in proportion to drive: inverters with shorted outputs are not a
netlist a place-and-route flow can take (OpenROAD's resizer stops on it and
ORFS drops one of them).  The bank's total drive, so eq. 4, is unchanged.

The pin capacitances are the ones ``make size`` measured with the chosen
widths (``sizing.json``, ``clock_pin_fF``).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..cells import CLOCK_DRIVES
from ..errors import SizingError
from ..netlists.chosen import section

UNIT = "wp_dom_clkinv_1"


class ClockError(ValueError):
    pass


@dataclass(frozen=True)
class Inverter:
    name: str
    drive: int
    a: str
    y: str

    @property
    def cell(self) -> str:
        return f"wp_dom_clkinv_{self.drive}"


@dataclass(frozen=True)
class Eq4:
    """Eq. 4 sizing of one adder: stage effort and the drives of every stage."""
    f: float
    drive2: float
    levels: dict[int, tuple[float, float, float]]   # m -> (C_L fF, drive 3, drive 4)

    @property
    def map2(self) -> list[int]:
        return drives(self.drive2)

    def map3(self, m: int) -> list[int]:
        # A bank drives the next one cell by cell: no more cells than it has loads.
        return at_most(drives(self.levels[m][1]), len(self.map4(m)))

    def map4(self, m: int) -> list[int]:
        return drives(self.levels[m][2])


def drives(x: float) -> list[int]:
    """Nearest whole drive (at least 1), as parallel clkinv cells, largest first."""
    left, out = max(1, round(x)), []
    for d in sorted(CLOCK_DRIVES, reverse=True):
        while left >= d:
            out.append(d)
            left -= d
    return out


def at_most(ds: list[int], n: int) -> list[int]:
    """``ds`` with its two smallest cells merged into the nearest whole drive until at
    most ``n`` cells are left (a cell with no load of its own would dangle)."""
    ds = sorted(ds, reverse=True)
    while len(ds) > max(1, n):
        a, b = ds.pop(), ds.pop()
        ds = sorted(ds + [min(CLOCK_DRIVES, key=lambda d: (abs(d - a - b), -d))], reverse=True)
    return ds


def eq4(loads: dict[int, dict[str, int]], caps: dict[str, float]) -> Eq4:
    """``loads``: level -> {clocked cell: count}; ``caps``: CLK pin (and clkinv_1 A) in fF."""
    missing = {c for lv in loads.values() for c in lv} - caps.keys() | ({UNIT} - caps.keys())
    if missing:
        raise ClockError(f"no clock pin capacitance for {', '.join(sorted(missing))}")
    c1 = caps[UNIT]
    cl = {m: sum(k * caps[c] for c, k in cells.items()) for m, cells in sorted(loads.items())}
    f = (sum(cl.values()) / c1) ** 0.25
    return Eq4(f, f, {m: (c, c / f ** 2 / c1, c / f / c1) for m, c in cl.items()})


def sizing_caps(path: Path | None = None) -> dict[str, float]:
    try:
        caps = section("clock_pin_fF", "CLK pin capacitances", "size",
                       path or kit.REPO / "sizing.json")
    except SizingError as err:
        raise ClockError(str(err)) from None
    return {cell: float(v) for cell, v in caps.items()}


def split(loads: list[tuple[str, float]], outputs: list[tuple[str, int]]) -> dict[str, str]:
    """Give each load ``(key, capacitance)`` one of the ``(net, drive)`` outputs.

    Largest load first, each to the net whose load per unit drive would stay
    lowest, so the nets' stage efforts stay as close as whole cells allow.  If
    that leaves a net without a load while there are loads enough, each net
    first takes one load (largest to the strongest), then the rest as before:
    an output with nothing on it would be a dangling cell.
    """
    if not outputs:
        raise ClockError("no output net to split the load over")
    out = _greedy(sorted(loads, key=lambda kc: -kc[1]), outputs, [0.0] * len(outputs), {})
    if len(set(out.values())) < len(outputs) <= len(loads):
        order = sorted(loads, key=lambda kc: -kc[1])
        nets = sorted(range(len(outputs)), key=lambda i: (-outputs[i][1], i))
        held = [0.0] * len(outputs)
        seeded = {}
        for (key, c), i in zip(order, nets):
            held[i] += c
            seeded[key] = outputs[i][0]
        out = _greedy(order[len(outputs):], outputs, held, seeded)
    return out


def _greedy(loads, outputs, held, out) -> dict[str, str]:
    for key, c in loads:
        k = min(range(len(outputs)), key=lambda i: ((held[i] + c) / outputs[i][1], i))
        held[k] += c
        out[key] = outputs[k][0]
    return out


@dataclass(frozen=True)
class ClockTree:
    inverters: tuple[Inverter, ...]
    outputs: dict[int, tuple[tuple[str, int], ...]]   # level -> stage-4 (net, drive)
    sizing: Eq4

    def assign(self, level: int, loads: list[tuple[str, float]]) -> dict[str, str]:
        """Clock net of each clocked cell ``(name, CLK capacitance)`` of ``level``."""
        if level not in self.outputs:
            raise ClockError(f"level {level} has no clock net")
        return split(loads, list(self.outputs[level]))


def _bank(prefix: str, ds: list[int], y: str) -> list[tuple[str, int, str]]:
    """(instance, drive, output net) of one bank; one cell keeps the plain net name."""
    return [(f"{prefix}_{k}", d, y if len(ds) == 1 else f"{y}_{k}") for k, d in enumerate(ds)]


def _wire(bank: list[tuple[str, int, str]], inputs: dict[str, str]) -> list[Inverter]:
    return [Inverter(name, d, inputs[name], y) for name, d, y in bank]


def _feed(driver: list[tuple[str, int, str]], loads: list[tuple[str, int, str]],
          c1: float) -> dict[str, str]:
    """Input net of each inverter in ``loads`` (its gate is drive x C_g1), from ``driver``."""
    return split([(name, d * c1) for name, d, _ in loads], [(y, d) for _, d, y in driver])


def clock_tree(loads: dict[int, dict[str, int]], caps: dict[str, float] | None = None) -> ClockTree:
    """The four-stage tree for ``loads`` (level -> {clocked cell: count})."""
    caps = caps if caps is not None else sizing_caps()
    s, c1 = eq4(loads, caps), caps[UNIT]
    s1, s2 = _bank("uclk_s1", [1], "clk_s1"), _bank("uclk_s2", s.map2, "clk_s2")
    s3 = {m: _bank(f"uclk_l{m}_s3", s.map3(m), f"clkb_l{m}") for m in sorted(loads)}
    s4 = {m: _bank(f"uclk_l{m}_s4", s.map4(m), f"clk_l{m}") for m in sorted(loads)}
    all3 = [inv for m in s3 for inv in s3[m]]
    invs = _wire(s1, {s1[0][0]: "CLK"}) + _wire(s2, _feed(s1, s2, c1)) + \
        _wire(all3, _feed(s2, all3, c1))
    for m in sorted(loads):
        invs += _wire(s4[m], _feed(s3[m], s4[m], c1))
    outputs = {m: tuple((y, d) for _, d, y in s4[m]) for m in s4}
    return ClockTree(tuple(invs), outputs, s)
