"""NLDM characterisation of catalogue cells with ngspice (``make lib``).

Netlists: ``sources.cell_netlist``; arcs and their legal side-input states:
``vectors.cell_arcs``; grid: ``views.grid`` (the kit's 7x7).  Thresholds as
the kit: delays 50 % -> 50 %, transitions 20 %-80 % with slew derate 1, so
an input ramp of table slew ``s`` is a linear 0-100 % ramp of ``s / 0.6``.

One loop deck per (cell, corner, arc, legal state) runs all 49 table points
(``decks``); the arc's tables are the envelope of its states (``envelope``).
Internal energy: supply energy over the measured edge, less C_load*VDD^2
for a rising output.  Input capacitance: charge drawn by a pin's ramp
(middle grid slew and load) from the precharged state, over VDD, per edge.
Leakage: supply current in each legal state (precharged, and each
evaluation vector reached from it) after a 20 us hold.
"""
from __future__ import annotations

import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import kit
from ..cells import Cell, cell as lookup
from .arcs import Arc, _setup, _when, format_vector, leak_states, precharged, timeline
from .decks import (SLEW_SPAN, DeckError, copies_deck, edge_figures, integral, loop_deck, pwl,
                    pwl_points, run_loop, settle, tran, waves)
from ..spice.bench import run_deck
from .sources import area, cell_netlist
from .digest import inputs_digest
from .envelope import envelope
from .vectors import cell_arcs
from .views import CORNER_NAMES, grid

LEAK_HOLD = 20e-6         # leakage states are held this long (settled to ~1 %)
OUT = kit.BUILD / "lib"


# --------------------------------------------------------------------- arcs
def _run(c: Cell, arc: Arc, slew: float, load: float, vdd: float) -> dict:
    tl = timeline(c, arc, settle(load))
    ramp = slew / SLEW_SPAN
    return {"waves": waves(c, tl, vdd, ramp), "load": load, "out": arc.out,
            "end": tl.t_meas + ramp + settle(load), "t_meas": tl.t_meas, "ramp": ramp}


def simulate_points(c: Cell, corner: kit.Corner, netlist: str,
                    points: list[tuple[Arc, float, float]], folder: Path, tag: str) -> list[dict]:
    """Delay, transition (s) and internal energy (J) of each (arc, slew s, load F),
    all runs of one loop deck."""
    runs = [_run(c, arc, s, l, corner.vdd) for arc, s, l in points]
    data = run_loop(loop_deck(c, corner, netlist, runs, tag), folder, tag, len(runs))
    res = []
    for (arc, slew, load), run, cols in zip(points, runs, data):
        where = (f"{c.name} {arc.key} at {corner.name}, slew {slew * 1e9:g} ns, "
                 f"load {load * 1e12:g} pF (deck {folder / tag})")
        res.append(edge_figures(cols[:, 0], cols[:, 1], cols[:, 2], arc, run["t_meas"],
                                run["ramp"], load, corner.vdd, where))
    return res


def simulate_copies(c: Cell, corner: kit.Corner, netlist: str,
                    points: list[tuple[Arc, float, float]], folder: Path, tag: str) -> list[dict]:
    """As ``simulate_points``, but one parallel copy of the cell per point in one
    transient (the re-simulation check's own deck form)."""
    runs = [_run(c, arc, s, l, corner.vdd) for arc, s, l in points]
    copies = [{"waves": {p: pwl(w) for p, w in r["waves"].items()}, "load": r["load"]}
              for r in runs]
    probes = [f"v({r['out']}_{k}) i(VDD{k})" for k, r in enumerate(runs)]
    end = max(r["end"] for r in runs)
    cols = run_deck(copies_deck(c, corner, netlist, copies, tran(end), f"{tag}.dat", probes),
                    folder, tag)
    res = []
    for k, ((arc, slew, load), run) in enumerate(zip(points, runs)):
        where = f"{c.name} {arc.key} at {corner.name} (deck {folder / tag})"
        res.append(edge_figures(cols[:, 0], cols[:, 1 + 2 * k], cols[:, 2 + 2 * k], arc,
                                run["t_meas"], run["ramp"], load, corner.vdd, where))
    return res


def arc_state_table(name: str, corner_name: str, k: int, m: int, folder: Path) -> list[dict]:
    """Every table point of arc ``k`` of a cell in its legal state ``m``: one loop deck."""
    c = lookup(name)
    slews, loads = grid(corner_name)
    arc = cell_arcs(c)[k]
    state = arc.at(arc.states[m])
    pts = [(state, s * 1e-9, l * 1e-12) for j, l in enumerate(loads) for i, s in enumerate(slews)]
    netlist, _ = cell_netlist(name)
    res = simulate_points(c, kit.CORNERS[corner_name], netlist, pts, folder, f"arc{k}_s{m}")
    ij = [(i, j) for j in range(len(loads)) for i in range(len(slews))]
    return [r | {"i": i, "j": j} for r, (i, j) in zip(res, ij)]


# -------------------------------------------------------- caps and leakage
def pin_caps(c: Cell, corner: kit.Corner, netlist: str, folder: Path) -> dict[str, dict]:
    """Rise/fall input capacitance (F) of every pin, from the precharged state."""
    slews, loads = grid(corner.name)
    slew, load = slews[len(slews) // 2] * 1e-9, loads[len(loads) // 2] * 1e-12
    ramp = slew / SLEW_SPAN
    pre = precharged(c) if c.dynamic else {p: 0 for p in c.inputs}
    t1, t2, end = 0.5e-9, 5.0e-9, 10.0e-9
    copies = []
    for pin in c.inputs:
        wv = {}
        for p in c.inputs:
            if p == pin:
                a, b = pre[p] * corner.vdd, (1 - pre[p]) * corner.vdd
                wv[p] = pwl([(0.0, a), (t1, a), (t1 + ramp, b), (t2, b), (t2 + ramp, a)])
            else:
                wv[p] = pwl([(0.0, pre[p] * corner.vdd)])
        copies.append({"waves": wv, "load": load})
    probes = [f"i(V{pin}_{k})" for k, pin in enumerate(c.inputs)]
    cols = run_deck(copies_deck(c, corner, netlist, copies, tran(end), "caps.dat", probes),
                    folder, "caps")
    t = cols[:, 0]
    out = {}
    for k, pin in enumerate(c.inputs):
        i = cols[:, 1 + k]
        q1 = abs(integral(t, i, t1, t2)) / corner.vdd
        q2 = abs(integral(t, i, t2, end)) / corner.vdd
        rise, fall = (q1, q2) if pre[pin] == 0 else (q2, q1)
        out[pin] = {"rise": rise, "fall": fall}
    return out


def leakage(c: Cell, corner: kit.Corner, netlist: str, folder: Path) -> list[dict]:
    """Supply leakage (W) in each held state: ``when`` over the primary inputs (and CLK).

    Each state is reached from the precharge, as in use, and held for
    ``LEAK_HOLD``: a floating stack node charges by subthreshold current for
    far longer than an evaluation, and a DC operating point may find the
    other solution of the keeper loop.  Gear integration (no trapezoidal
    ringing); the supply current at the end is the leakage.  The output must
    sit at its protocol level then, or the run fails.
    """
    pins = [p for p in c.inputs if p not in c.complements]
    pre, states, level = leak_states(c)
    copies = []
    for v in states:
        steps = _setup(c, pre, v) if c.dynamic else [(0.0, v)]
        copies.append({"waves": {p: pwl(pwl_points([(t, s[p]) for t, s in steps], corner.vdd))
                                 for p in c.inputs},
                       "load": grid(corner.name)[1][0] * 1e-12})
    probes = [f"i(VDD{k})" for k in range(len(states))]
    probes += [f"v({o}_{k})" for k in range(len(states)) for o in c.outputs]
    deck = copies_deck(c, corner, netlist, copies,
                       f"tran 5e-12 {LEAK_HOLD:.4e} 0 {LEAK_HOLD / 100:.4e}", "leak.dat",
                       probes, (".options method=gear",))
    row = run_deck(deck, folder, "leak")[-1]
    n = len(states)
    res = []
    for k, v in enumerate(states):
        for m, o in enumerate(c.outputs):
            got, want = float(row[1 + n + k * len(c.outputs) + m]), level(v)[o] * corner.vdd
            if abs(got - want) > 0.1 * corner.vdd:
                raise DeckError(f"{c.name} at {corner.name}: state {_when(v, pins)} ends "
                                f"with {o}={got:.3f} V, expected {want} V (deck {folder / 'leak'})")
        res.append({"when": _when(v, pins), "power": -corner.vdd * float(row[1 + k]),
                    "state": "precharged" if (c.dynamic and v == pre) else "held"})
    return res


# ------------------------------------------------------------------- driver
def _job(args) -> tuple:
    """One deck: an arc in one state (``what`` = ("arc", arc index, state index)),
    or a cell's "caps" or "leak"."""
    work, name, corner_name, what = args
    folder = work / corner_name / name
    if isinstance(what, tuple):
        return args[1:], arc_state_table(name, corner_name, what[1], what[2], folder)
    c, corner = lookup(name), kit.CORNERS[corner_name]
    netlist, _ = cell_netlist(name)
    run = pin_caps if what == "caps" else leakage
    return args[1:], run(c, corner, netlist, folder)


def _cost(job) -> tuple:
    """Longest decks first (slow corner, precharge arcs wait for an evaluation at
    every load), so the pool's tail is short."""
    _, name, corner_name, what = job
    kind = cell_arcs(lookup(name))[what[1]].kind if isinstance(what, tuple) else what
    return (corner_name != "slow", {"precharge": 0, "evaluate": 1, "static": 2}.get(kind, 3))


ARC_FIELDS = ("pin", "out", "edge", "kind", "sense", "when")


def _arc_record(c: Cell, a, k: int, corner_name: str, res: dict) -> dict:
    """An arc's fields, its states, each state's points and their envelope."""
    per_state = [res[(c.name, corner_name, ("arc", k, m))] for m in range(len(a.states))]
    return ({f: getattr(a, f) for f in ARC_FIELDS}
            | {"states": [format_vector(c, s) for s in a.states],
               "points": envelope(per_state), "state_points": per_state})


def _cell_record(name: str, corner_name: str, res: dict, digest: str) -> dict:
    c = lookup(name)
    _, source = cell_netlist(name)
    return {"source": source, "area": area(name), "digest": digest,
            "arcs": [_arc_record(c, a, k, corner_name, res) for k, a in enumerate(cell_arcs(c))],
            "caps": res[(name, corner_name, "caps")],
            "leakage": res[(name, corner_name, "leak")]}


def jobs(names: list[str], corners, work: Path) -> list[tuple]:
    """Every deck: each arc in each legal state, and each cell's caps and leakage."""
    out = [(work, n, k, ("arc", i, m)) for k in corners for n in names
           for i, a in enumerate(cell_arcs(lookup(n))) for m in range(len(a.states))]
    out += [(work, n, k, w) for k in corners for n in names for w in ("caps", "leak")]
    return sorted(out, key=_cost)


def characterise(names: list[str], corners=CORNER_NAMES, workers: int = 2,
                 work: Path = OUT) -> dict:
    """Everything the Liberty writer needs, per corner and cell (SI units);
    decks and waveforms go under ``work``.  Decks run in parallel processes."""
    t0 = time.time()
    # Digests of the inputs as they are before the first deck reads them.
    digests = {(n, k): inputs_digest(n, k) for k in corners for n in names}
    todo = jobs(names, corners, work)
    with ProcessPoolExecutor(max(1, workers)) as pool:
        res = dict(pool.map(_job, todo))
    data: dict = {"corners": {}, "decks": len(todo)}
    for k in corners:
        slews, loads = grid(k)
        cells = {n: _cell_record(n, k, res, digests[(n, k)]) for n in names}
        data["corners"][k] = {"slews": slews, "loads": loads, "cells": cells}
    data["seconds"] = round(time.time() - t0, 1)
    return data


def measure(name: str, corner_name: str, points: list[tuple[int, int, float, float]],
            folder: Path, tag: str) -> list[dict]:
    """(arc index, state index, slew ns, load pF) points of one cell in a copies deck
    (the re-simulation check)."""
    c = lookup(name)
    netlist, _ = cell_netlist(name)
    arcs = cell_arcs(c)
    pts = [(arcs[k].at(arcs[k].states[m]), s * 1e-9, l * 1e-12) for k, m, s, l in points]
    return simulate_copies(c, kit.CORNERS[corner_name], netlist, pts, folder, tag)
