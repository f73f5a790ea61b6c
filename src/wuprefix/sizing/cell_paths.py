"""Cell-level benches for sizing: path-by-path discharge and pin capacitance.

``path_delays``: each conducting path of a dynamic cell switched on alone,
from precharge, with the flip-flop load on the output; the dynamic node's
fall and the output's rise are timed from the last input edge (CLK for
domino; for odd/even the depth m-2 inputs GIX/PIX rise earlier, as in the
tree).  A reference cell with one NMOS of the reference width ``wn`` in its
pull-down (and the same pull-up, keeper and inverter) gives the target.

``pin_cap``: charge drawn by one input pin over a full 0 -> VDD edge,
divided by VDD (averaged over the rising and the falling edge), with the
other inputs held at given values.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import Cell, DynamicStage, cell as lookup
from ..netlists.generate import netlist_text
from ..netlists.sizes import Sizes
from ..spice.bench import EDGE, Event, Schedule, crossing, deck, run_deck
from ..spice.kitlib import flop_load

PHASE = 1.0e-9
EARLY = 0.3e-9       # odd/even precharge inputs (depth m-2) lead the evaluation inputs
SETUP = 0.4e-9       # domino data before CLK


def reference_cell(style: str) -> Cell:
    """One NMOS of width wn (path length 1) pulling the node down."""
    if style == "dom":
        st = DynamicStage(node="X", pdn="CLK", pun="CLK", out="Y", clocked=True)
        return Cell("wp_ref_dom", "dom", "ref", "", 1, ("CLK",), ("Y",), (st,),
                    lambda v: {"Y": v["CLK"]})
    st = DynamicStage(node="X", pdn="A", pun="A", out="Y")
    return Cell(f"wp_ref_{style}", style, "ref", "", 1, ("A",), ("Y",), (st,),
                lambda v: {"Y": v["A"]})


# (cell, path label, inputs rising with the evaluation, early inputs)
PATHS: list[tuple[str, str, tuple[str, ...], tuple[str, ...]]] = [
    ("wp_ref_dom", "reference: one wn NMOS (CLK)", (), ()),
    ("wp_dom_gg_1", "GIK, foot", ("GIK",), ()),
    ("wp_dom_gg_1", "PIK*GKJ, foot", ("PIK", "GKJ"), ()),
    ("wp_dom_gp_1", "PIK*PKJ, foot", ("PIK", "PKJ"), ()),
    ("wp_dom_g_1", "A*B, foot", ("A", "B"), ()),
    ("wp_dom_p_1", "A*BN, foot", ("A",), ()),
    ("wp_dom_p_1", "AN*B, foot", ("B",), ()),
    ("wp_ref_d3l", "reference: one wn NMOS", ("A",), ()),
    ("wp_d3l_gg_1", "GIK", ("GIK",), ()),
    ("wp_d3l_gg_1", "GIK (PIK=1 too, GKJ=0)", ("GIK", "PIK"), ()),
    ("wp_d3l_gg_1", "PIK*GKJ", ("PIK", "GKJ"), ()),
    ("wp_d3l_gp_1", "PIK*PKJ", ("PIK", "PKJ"), ()),
    ("wp_d3l_g_1", "A*B", ("A", "B"), ()),
    ("wp_d3l_p_1", "A*BN", ("A",), ()),
    ("wp_d3l_p_1", "AN*B", ("B",), ()),
    ("wp_ref_oe", "reference: one wn NMOS", ("A",), ()),
    ("wp_oe_gg_first_1", "GIK", ("GIK",), ()),
    ("wp_oe_gg_first_1", "GIK (PIK=1 too, GKJ=0)", ("GIK", "PIK"), ()),
    ("wp_oe_gg_first_1", "PIK*GKJ", ("PIK", "GKJ"), ()),
    ("wp_oe_gg_odd_1", "GIK (PIX early)", ("GIK",), ("PIX",)),
    ("wp_oe_gg_odd_1", "PIK*GKJ (PIX early)", ("PIK", "GKJ"), ("PIX",)),
    ("wp_oe_gg_even_1", "GIK*PIX (PIX early)", ("GIK",), ("PIX",)),
    ("wp_oe_gg_even_1", "GIK*GIX (GIX early)", ("GIK",), ("GIX",)),
    ("wp_oe_gg_even_1", "PIK*GKJ*PIX (PIX early)", ("PIK", "GKJ"), ("PIX",)),
    ("wp_oe_gp_odd_1", "PIK*PKJ (PIX early)", ("PIK", "PKJ"), ("PIX",)),
    ("wp_oe_gp_even_1", "PIK*PKJ*PIX (PIX early)", ("PIK", "PKJ"), ("PIX",)),
    ("wp_oe_g_1", "A*B", ("A", "B"), ()),
]


def get_cell(name: str, drive: int = 1) -> Cell:
    """The cell ``name`` (a drive-1 name of ``PATHS``) at ``drive``."""
    if name.startswith("wp_ref_"):
        ref = reference_cell(name.split("_")[2])
        return ref if drive == 1 else replace(ref, name=f"{ref.name}_{drive}", drive=drive)
    c = lookup(name)
    return c if drive == 1 else lookup(c.with_drive(drive))


@dataclass
class PathDelay:
    cell: str
    path: str
    corner: str
    node_fall: float      # s, 50 %
    out_rise: float       # s, 50 %


def _path_schedule(c: Cell, runs) -> tuple[Schedule, list[float]]:
    sch, t, starts = Schedule(), 0.0, []
    pre = c.precharge_vector()
    for rising, early in runs:
        sch.events.append(Event(t, dict(pre) | ({"CLK": 0} if c.clocked else {})))
        t += PHASE
        vec = c.complete(dict(pre) | {i: 1 for i in rising + early})
        if c.clocked:
            sch.events.append(Event(t - SETUP, vec))
            sch.events.append(Event(t, {"CLK": 1}))
        else:
            if early:
                sch.events.append(Event(t - EARLY, c.complete(dict(pre) | {i: 1 for i in early})))
            sch.events.append(Event(t, vec))
        starts.append(t)
        t += PHASE
    sch.end = t
    return sch, starts


def path_delays(name: str, corner_name: str, sizes: Sizes, folder: Path,
                drive: int = 1) -> list[PathDelay]:
    """The paths ``PATHS`` lists for ``name``, measured on its drive-``drive`` cell."""
    c = get_cell(name, drive)
    corner = kit.CORNERS[corner_name]
    runs = [(r, e) for n, _, r, e in PATHS if n == name]
    labels = [lab for n, lab, _, _ in PATHS if n == name]
    sch, starts = _path_schedule(c, runs)
    tag = f"paths_{c.name}_{corner_name}"
    cols = run_deck(deck(c, corner, sch, sizes, f"{tag}.dat", probes=("v(x1.x)",)), folder, tag)
    t = cols[:, 0]
    out, node = cols[:, 1 + len(c.inputs)], cols[:, -1]
    res = []
    for lab, t0 in zip(labels, starts):
        trig = t0 + EDGE / 2
        nf = crossing(t, node, corner.vdd / 2, t0, t0 + PHASE, False)
        orr = crossing(t, out, corner.vdd / 2, t0, t0 + PHASE, True)
        if nf is None or orr is None:
            raise RuntimeError(f"{name} path {lab} at {corner_name}: did not discharge")
        res.append(PathDelay(c.name, lab, corner_name, nf - trig, orr - trig))
    return res


def pin_cap(name: str, pin: str, others: dict[str, int], corner_name: str, sizes: Sizes,
            folder: Path) -> float:
    """Effective input capacitance (F) of ``pin``: charge over a full edge / VDD."""
    c = get_cell(name)
    corner = kit.CORNERS[corner_name]
    vdd = corner.vdd
    t1, t2, end = 0.5e-9, 2.0e-9, 3.5e-9
    lines = [f"* {name}.{pin} input capacitance", f".lib cornerMOSlv.lib {corner.section}",
             f".temp {corner.temp}", _netlist(c, sizes), f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    for p in c.inputs:
        if p == pin:
            lines.append(f"V{p} {p} 0 PWL(0 0 {t1:.4e} 0 {t1 + EDGE:.4e} {vdd} "
                         f"{t2:.4e} {vdd} {t2 + EDGE:.4e} 0)")
        else:
            v = others.get(p, 0)
            if p in c.complements:
                v = 1 - others.get(c.complements[p], 0)
            lines.append(f"V{p} {p} 0 {v * vdd}")
    load = flop_load(corner_name)
    tag = f"cap_{name}_{pin}_{corner_name}"
    lines += [f"X1 {' '.join(c.ports)} {c.name}",
              *[f"C{o} {o} 0 {load:.5e}" for o in c.outputs],
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1e-12 {end:.4e}",
              f"wrdata {tag}.dat i(V{pin})", "quit", ".endc", ".end"]
    cols = run_deck("\n".join(lines) + "\n", folder, tag)
    t, i = cols[:, 0], cols[:, 1]
    q_rise = -np.trapezoid(i[(t >= t1 - 0.1e-9) & (t < t2 - 0.1e-9)],
                       t[(t >= t1 - 0.1e-9) & (t < t2 - 0.1e-9)])
    q_fall = np.trapezoid(i[t >= t2 - 0.1e-9], t[t >= t2 - 0.1e-9])
    return float((q_rise + q_fall) / 2 / vdd)


def _netlist(c: Cell, sizes: Sizes) -> str:
    return netlist_text(c, sizes, "sim")
