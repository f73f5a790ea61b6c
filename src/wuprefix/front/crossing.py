"""Fronts and crossings, pure: where a dynamic style beats the static adder in energy.

A point is one routed design at one corner: (evaluation delay, energy per
add).  A style's front is its Pareto set: the points no other point of the
style is both as fast and as frugal as.  The static adder's energy at a
delay D is the least energy of a static point no slower than D (a step
function: only measured designs count, nothing is interpolated); below the
fastest static point the static adder has no energy at all (it cannot reach
that delay).  A dynamic point beats the static adder in energy when its
energy is below the static adder's at its own delay; the margin is the
ratio static / dynamic.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Point:
    design: str
    delay_ps: float
    energy_pJ: float


@dataclass(frozen=True)
class Verdict:
    point: Point
    static: Point | None     # the static point that sets the energy at this delay
    kind: str                # "beats", "loses" or "unreached" (static is slower)

    @property
    def ratio(self) -> float | None:
        """Static energy over dynamic energy at this delay (> 1: dynamic saves)."""
        return None if self.static is None else self.static.energy_pJ / self.point.energy_pJ


def front(points: list[Point]) -> list[Point]:
    """The Pareto set, fastest first."""
    out, best = [], float("inf")
    for p in sorted(points, key=lambda p: (p.delay_ps, p.energy_pJ)):
        if p.energy_pJ < best:
            out.append(p)
            best = p.energy_pJ
    return out


def static_at(delay_ps: float, static: list[Point]) -> Point | None:
    """The least-energy static point no slower than ``delay_ps`` (None: none is)."""
    reach = [p for p in static if p.delay_ps <= delay_ps]
    return min(reach, key=lambda p: p.energy_pJ) if reach else None


def judge(point: Point, static: list[Point]) -> Verdict:
    s = static_at(point.delay_ps, static)
    if s is None:
        return Verdict(point, None, "unreached")
    return Verdict(point, s, "beats" if point.energy_pJ < s.energy_pJ else "loses")


def verdicts(dynamic: list[Point], static: list[Point]) -> list[Verdict]:
    """Every point of a dynamic style against the static adder, fastest first."""
    return [judge(p, static) for p in sorted(dynamic, key=lambda p: p.delay_ps)]


def fastest(points: list[Point]) -> Point:
    return min(points, key=lambda p: p.delay_ps)
