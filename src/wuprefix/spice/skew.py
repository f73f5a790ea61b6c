"""Input-skew sweep of the propagate (XOR) cells.

In a data-precharged style A = B = 0 during precharge, so the complement
inputs are high and fall during evaluation.  When A and B both rise with
skew, one XOR path conducts for the length of the skew.  The sweep applies
A = B = 1 with B late (or early) by each skew and records the output's
peak and final value and the dynamic node's lowest voltage.  Domino applies
its data while CLK is low, so skew there only moves data inside the setup
window.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import Cell, cell as lookup
from ..netlists.sizes import Sizes
from .bench import EDGE, PHASE, SETUP, Event, Schedule, deck, run_deck

SKEWS_PS = (-300, -150, -60, -20, 0, 20, 60, 150, 300)
EVAL = 1.5e-9


@dataclass
class SkewPoint:
    skew_ps: int
    final: float       # output at the end of evaluation (V)
    peak: float        # highest output during evaluation (V)
    node_min: float    # lowest dynamic-node voltage during evaluation (V)


def _schedule(c: Cell) -> tuple[Schedule, list[tuple[int, float, float]]]:
    sch, t, windows = Schedule(), 0.0, []
    pre = c.precharge_vector()
    lead = 0.35e-9  # the earlier input's edge sits this far into the phase
    for skew in SKEWS_PS:
        sch.events.append(Event(t, dict(pre) | ({"CLK": 0} if c.clocked else {})))
        t += PHASE
        if c.clocked:
            t_a = t - PHASE + SETUP - 0.3e-9 + max(0, -skew) * 1e-12
        else:
            t_a = t + lead + max(0, -skew) * 1e-12
        t_b = t_a + skew * 1e-12
        sch.events.append(Event(t_a, {"A": 1, "AN": 0}))
        sch.events.append(Event(t_b, {"B": 1, "BN": 0}))
        if c.clocked:
            sch.events.append(Event(t, {"CLK": 1}))
        windows.append((skew, t, t + EVAL))
        t += EVAL
    sch.end = t
    return sch, windows


def sweep(name: str, corner_name: str, folder: Path, sizes: Sizes | None = None,
          netlist: str | None = None) -> list[SkewPoint]:
    c = lookup(name)
    if c.function != "p":
        raise ValueError(f"{name}: the skew sweep is for propagate cells")
    corner = kit.CORNERS[corner_name]
    sch, windows = _schedule(c)
    tag = f"{name}_{corner_name}_skew"
    cols = run_deck(deck(c, corner, sch, sizes, f"{tag}.dat", netlist, ("v(x1.x)",)),
                    folder, tag)
    t, out, node = cols[:, 0], cols[:, 1 + len(c.inputs)], cols[:, -1]
    points = []
    for skew, start, end in windows:
        sel = (t >= start - PHASE + 2 * EDGE) & (t <= end)
        points.append(SkewPoint(skew, float(np.interp(end - EDGE, t, out)),
                                float(out[sel].max()), float(node[sel].min())))
    return points
