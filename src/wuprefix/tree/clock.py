"""Two-level clock-buffer tree for the domino adder (paper, Fig. 6).

CLK feeds root inverters; each root inverter feeds second-level inverters,
and each second-level inverter drives the clocked cells of one depth level
(two inversions, so every cell sees CLK's polarity).  Sizing is a fan-out
rule, not the paper's logical-effort chain: an inverter of drive d serves at
most FANOUT*d unit loads, a clocked cell or a clkinv_1 input counting as one
unit and a clkinv_d input as d units.  Levels heavier than the largest
inverter are split across several inverters.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from ..cells import CLOCK_DRIVES

FANOUT = 4


@dataclass(frozen=True)
class Inverter:
    name: str
    drive: int
    a: str
    y: str

    @property
    def cell(self) -> str:
        return f"wp_dom_clkinv_{self.drive}"


def _drive(load: int) -> int:
    return next(d for d in CLOCK_DRIVES if FANOUT * d >= load)


def chunks(load: int) -> list[int]:
    """Split ``load`` unit loads into pieces one inverter each can drive."""
    most = FANOUT * max(CLOCK_DRIVES)
    return [min(most, load - start) for start in range(0, load, most)]


@dataclass(frozen=True)
class ClockTree:
    inverters: tuple[Inverter, ...]
    nets: dict[int, tuple[tuple[str, int], ...]]   # level -> ((net, cells served), ...)

    def net_for(self, level: int, index: int) -> str:
        """Clock net of the ``index``-th clocked cell of ``level``."""
        for net, served in self.nets[level]:
            if index < served:
                return net
            index -= served
        raise IndexError(f"level {level} has no clock net for cell {index}")


def _leaves(loads: dict[int, int]) -> tuple[list[Inverter], dict]:
    leaves, nets = [], {}
    for level, load in sorted(loads.items()):
        nets[level] = []
        for part, size in enumerate(chunks(load)):
            net = f"clk_l{level}_{part}"
            leaves.append(Inverter(f"uclk_l{level}_{part}", _drive(size), "", net))
            nets[level].append((net, size))
        nets[level] = tuple(nets[level])
    return leaves, nets


def _groups(leaves: list[Inverter]) -> list[list[int]]:
    """Consecutive leaves per root inverter, each group within one root's reach."""
    most = FANOUT * max(CLOCK_DRIVES)
    groups: list[list[int]] = [[]]
    for index, leaf in enumerate(leaves):
        if groups[-1] and sum(leaves[i].drive for i in groups[-1]) + leaf.drive > most:
            groups.append([])
        groups[-1].append(index)
    return groups


def clock_tree(loads: dict[int, int]) -> ClockTree:
    """``loads``: clocked cells per depth level (0 = g/p stage)."""
    leaves, nets = _leaves(loads)
    roots, wired = [], list(leaves)
    for r, group in enumerate(_groups(leaves)):
        load = sum(leaves[i].drive for i in group)
        roots.append(Inverter(f"uclk_r{r}", _drive(load), "CLK", f"clkb_r{r}"))
        for i in group:
            wired[i] = replace(leaves[i], a=f"clkb_r{r}")
    return ClockTree(tuple(roots + wired), nets)
