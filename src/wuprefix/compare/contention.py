"""Even-node contention inside the routed odd/even adder, and its planted fault.

Every even node (``wp_oe_*_even_1``) of the routed adder is simulated with
its pull-up, keeper and pull-down on supply sources of their own
(``probe.split_supplies``), in the adder as routed, over the delay vectors
plus ``RANDOM`` random ones, each with its precharge.  In the scheme an
even node's precharge inputs (depth m-2) fall one level ahead of its
evaluation inputs (depth m-1) at every evaluate-to-precharge transition and
rise ahead of them at every precharge-to-evaluate transition; its extra
NMOS is what keeps the pull-down open while the pull-up is on.

Measure per node: the current that flows through pull-up and pull-down at
once, taken at each instant as the smaller of the pull-up's and the
pull-down's supply currents (current through the pull-down that its
pull-up supplies), its peak over the whole run after the warm-up cycle;
against the keeper's own peak current in the same run (the keeper fights
the pull-down at each discharging evaluation).  Pass: the peak through
current is at most the keeper's peak, at every even node.  The planted
fault is a copy of the adder whose even nodes lack the extra NMOS (it is
replaced by a wire, ``probe.remove_extra_nmos``); it must fail.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import CELLS
from . import bench, probe, vectors
from .netlist import OUT, Block, rename_cells

RANDOM = 16


def even_instances(blk: Block) -> list[str]:
    return sorted(n for n, i in blk.design.insts.items()
                  if i.cell in CELLS and CELLS[i.cell].variant == "even")


def probed(blk: Block, fault: bool) -> tuple[Block, list[str], list[str]]:
    """The block with every even node on split supplies; (block, source lines, columns)."""
    evens = even_instances(blk)
    if not evens:
        raise probe.ProbeError(f"{blk.design.top}: no even nodes")
    suffix = "__fault" if fault else "__probe"
    subckts = dict(blk.subckts)
    names = {}
    for inst in evens:
        master = blk.design.insts[inst].cell
        c = CELLS[master]
        text = probe.split_supplies(blk.subckts[master], c, suffix)
        subckts[master + suffix] = probe.remove_extra_nmos(text, c) if fault else text
        names[inst] = master + suffix
    ports = {i: {p: f"{p}_{i}" for p in probe.SPLIT_PINS} for i in evens}
    out = replace(blk, design=rename_cells(blk.design, names), subckts=subckts,
                  supply_ports=ports)
    return out, evens, [f"{p}_{i}" for i in evens for p in probe.SPLIT_PINS]


def adder(blk: Block, corner: str, n: int, fault: bool, decks: Path = OUT / "decks") -> dict:
    c = kit.CORNERS[corner]
    pb, evens, nodes = probed(blk, fault)
    lines = [f"V{x} {x} 0 {0 if x.startswith('VSS') else c.vdd}" for x in nodes]
    cols = [f"i(V{x})" for x in nodes]
    seq = vectors.corner_vectors(n) + vectors.random_vectors(n, RANDOM, vectors.SEED + 1)
    sch = bench.dynamic_schedule(n, False, seq, corner)
    tag = f"contention_{corner}_{'fault' if fault else 'intact'}"
    w = bench.run(pb, sch, c, decks, tag, {}, extra=lines, extra_cols=cols)
    start = sch.phases[2].start            # after the warm-up cycle
    sel = w.t >= start
    per = {}
    for inst in evens:
        pun, keep, pdn = (np.abs(w.v[f"i(V{p}_{inst})"][sel]) for p in probe.SPLIT_PINS)
        through = np.minimum(pun, pdn)
        k = int(np.argmax(through))
        per[inst] = {"cell": blk.design.insts[inst].cell, "through_A": float(through[k]),
                     "at_s": float(w.t[sel][k]), "keeper_A": float(keep.max()),
                     "passed": bool(through[k] <= keep.max())}
    return {"fault": fault, "nodes": per, "passed": all(p["passed"] for p in per.values()),
            "vectors": len(seq), "step_s": w.step}

