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
parallel ``wp_dom_clkinv_8/4/2/1`` cells sharing input and output nets.

The pin capacitances are the ones ``make size`` measured with the chosen
widths (``sizing.json``, ``clock_pin_fF``).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..cells import CLOCK_DRIVES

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
        return drives(self.levels[m][1])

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
    path = path or kit.REPO / "sizing.json"
    try:
        caps = json.loads(path.read_text())["clock_pin_fF"]
    except FileNotFoundError:
        raise ClockError(f"{path} not found: run `make size`") from None
    except KeyError:
        raise ClockError(f"{path}: no 'clock_pin_fF' (CLK pin capacitances); run `make size`") \
            from None
    return {cell: float(v) for cell, v in caps.items()}


@dataclass(frozen=True)
class ClockTree:
    inverters: tuple[Inverter, ...]
    nets: dict[int, str]          # level -> the clock net its cells take
    sizing: Eq4

    def net_for(self, level: int, index: int = 0) -> str:
        try:
            return self.nets[level]
        except KeyError:
            raise ClockError(f"level {level} has no clock net") from None


def _bank(prefix: str, ds: list[int], a: str, y: str) -> list[Inverter]:
    return [Inverter(f"{prefix}_{k}", d, a, y) for k, d in enumerate(ds)]


def clock_tree(loads: dict[int, dict[str, int]], caps: dict[str, float] | None = None) -> ClockTree:
    """The four-stage tree for ``loads`` (level -> {clocked cell: count})."""
    s = eq4(loads, caps if caps is not None else sizing_caps())
    invs = _bank("uclk_s1", [1], "CLK", "clk_s1") + _bank("uclk_s2", s.map2, "clk_s1", "clk_s2")
    nets = {}
    for m in sorted(loads):
        invs += _bank(f"uclk_l{m}_s3", s.map3(m), "clk_s2", f"clkb_l{m}")
        invs += _bank(f"uclk_l{m}_s4", s.map4(m), f"clkb_l{m}", f"clk_l{m}")
        nets[m] = f"clk_l{m}"
    return ClockTree(tuple(invs), nets, s)
