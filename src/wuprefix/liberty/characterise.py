"""NLDM characterisation of catalogue cells with ngspice (``make lib``).

Netlists: ``sources.cell_netlist``; arcs: ``arcs.arcs``; grid: ``views.grid``.
Thresholds as the kit: delays 50 % → 50 %, transitions 20 %–80 % with slew
derate 1, so an input ramp of table slew ``s`` is a linear 0–100 % ramp of
``s / 0.6``.

One ngspice deck per (cell, corner, arc, load) holds one copy of the cell per
slew, each with its own supply source, so a deck also yields the internal
energy: supply energy over the measured edge, less C_load·VDD² for a rising
output.  Input capacitance: charge drawn by a pin's ramp (middle grid slew
and load) from the precharged state, over VDD, per edge.  Leakage: supply
current in each legal state (precharged, and each evaluation vector reached
from it) after a 20 us hold.

Time step: print step ``STEP``, internal step at most ``TMAX`` with a tight
charge tolerance (``OPTIONS``); delays and transitions so found were within
2 % of a 1 ps fixed step on wp_d3l_gg_1 and wp_dom_clkinv_8 (measured), at a
tenth of the run time.
"""
from __future__ import annotations

import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import Cell, conducts, cell as lookup
from ..spice.bench import _port_order, crossing, run_deck
from .arcs import Arc, _setup, _stage, _when, arcs, evaluations, precharged
from .sources import area, cell_netlist
from .views import CORNER_NAMES, LOAD_PICK, grid

SLEW_SPAN = 0.6          # 20 %..80 % of a linear ramp
EDGE = 30e-12            # set-up edges (not measured)
STEP = 5e-12             # ngspice print step
TMAX = 50e-12            # largest internal step; with OPTIONS within 2 % of a 1 ps fixed step
OPTIONS = ".options chgtol=1e-17 trtol=1"
SETTLE = (1.0e-9, 30e-9 / 1e-12)  # settling time: s + s/F * load (checked in every run)
LEAK_HOLD = 20e-6         # leakage states are held this long (settled to ~1 %)
OUT = kit.BUILD / "lib"


class CharError(RuntimeError):
    pass


def settle(load: float) -> float:
    """Time an output is given to settle at ``load`` (F): the evaluation before a
    precharge arc, and the tail after a measured edge.  Every run checks that the
    output did settle, so too short a time fails rather than skews a table."""
    return SETTLE[0] + SETTLE[1] * load



# -------------------------------------------------------------------- decks
def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def _wave(steps: list[tuple[float, int]], vdd: float, ramp_last: float | None = None) -> str:
    """Levels at times; each change ramps over EDGE (the last over ``ramp_last``)."""
    pts, level = [(0.0, steps[0][1] * vdd)], steps[0][1]
    for k, (t, val) in enumerate(steps[1:], 1):
        if val == level:
            continue
        ramp = ramp_last if (ramp_last is not None and k == len(steps) - 1) else EDGE
        pts += [(t, level * vdd), (t + ramp, val * vdd)]
        level = val
    return _pwl(pts)


def _deck(c: Cell, corner: kit.Corner, netlist: str, copies: list[dict], analysis: str,
          data: str, probes: list[str], extra: tuple[str, ...] = ()) -> str:
    """``copies``: each {"waves": {pin: pwl}, "load": F}; copy k's nodes end in _k,
    and each copy has its own supply source VDD<k>."""
    order = _port_order(netlist, c)
    lines = [f"* {c.name} at {corner.name}: characterisation deck",
             f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp}", netlist,
             "VVSS VSS 0 0", OPTIONS]
    for k, cp in enumerate(copies):
        nodes = {p: f"{p}_{k}" for p in c.inputs + c.outputs} | {"VDD": f"vdd_{k}", "VSS": "VSS"}
        lines.append(f"VDD{k} vdd_{k} 0 {corner.vdd}")
        for pin in c.inputs:
            lines.append(f"V{pin}_{k} {pin}_{k} 0 {cp['waves'][pin]}")
        lines.append(f"X{k} {' '.join(nodes[p] for p in order)} {c.name}")
        for o in c.outputs:
            lines.append(f"C{o}_{k} {o}_{k} 0 {cp['load']:.6e}")
    lines += [*extra, ".control", "set wr_singlescale", "set wr_vecnames",
              analysis, f"wrdata {data} {' '.join(probes)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _tran(end: float) -> str:
    return f"tran {STEP:.2e} {end:.4e} 0 {TMAX:.2e}"


def _integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    sel = (t >= a) & (t <= b)
    tt = np.concatenate(([a], t[sel], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[sel], [np.interp(b, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def simulate_arcs(c: Cell, corner: kit.Corner, netlist: str,
                  runs: list[tuple[Arc, float, float]], folder: Path, tag: str) -> list[dict]:
    """Delay, transition (s) and internal energy (J) of each (arc, slew s, load F):
    one copy of the cell per run, all in one deck."""
    vdd = corner.vdd
    copies = []
    ramps = [slew / SLEW_SPAN for _, slew, _ in runs]
    end = max(a.t_meas + r for (a, _, _), r in zip(runs, ramps)) + settle(max(l for *_, l in runs))
    for (arc, slew, load), ramp in zip(runs, ramps):
        waves = {}
        for pin in c.inputs:
            seq = [(t, v[pin]) for t, v in arc.steps] + [(arc.t_meas, arc.final[pin])]
            moves = pin == arc.pin or c.complements.get(pin) == arc.pin
            waves[pin] = _wave(seq, vdd, ramp if moves else None)
        copies.append({"waves": waves, "load": load})
    probes = [f"v({arc.out}_{k}) i(VDD{k})" for k, (arc, _, _) in enumerate(runs)]
    cols = run_deck(_deck(c, corner, netlist, copies, _tran(end), f"{tag}.dat", probes), folder, tag)
    t = cols[:, 0]
    res = []
    for k, ((arc, slew, load), ramp) in enumerate(zip(runs, ramps)):
        v, i = cols[:, 1 + 2 * k], cols[:, 2 + 2 * k]
        rising = arc.edge == "rise"
        where = (f"{c.name} {arc.key} at {corner.name}, slew {slew * 1e9:g} ns, "
                 f"load {load * 1e12:g} pF (deck {folder / tag})")
        before = float(np.interp(arc.t_meas, t, v))
        want = 0.0 if rising else vdd
        if abs(before - want) > 0.05 * vdd:
            raise CharError(f"{where}: output {before:.3f} V before the measured edge, "
                            f"expected {want:.2f} V")
        t50 = arc.t_meas + ramp / 2
        c50 = crossing(t, v, vdd / 2, arc.t_meas, end, rising)
        lo = crossing(t, v, 0.2 * vdd, arc.t_meas, end, rising)
        hi = crossing(t, v, 0.8 * vdd, arc.t_meas, end, rising)
        if None in (c50, lo, hi) or abs(float(v[-1]) - (vdd - want)) > 0.05 * vdd:
            raise CharError(f"{where}: output does not complete its {arc.edge}")
        energy = -vdd * _integral(t, i, arc.t_meas, end)
        if rising:
            energy -= load * vdd * vdd
        res.append({"delay": c50 - t50, "transition": abs(hi - lo), "energy": energy})
    return res


def pin_caps(c: Cell, corner: kit.Corner, netlist: str, folder: Path) -> dict[str, dict]:
    """Rise/fall input capacitance (F) of every pin, from the precharged state."""
    slews, loads = grid(corner.name)
    slew, load = slews[len(slews) // 2] * 1e-9, loads[len(loads) // 2] * 1e-12
    ramp = slew / SLEW_SPAN
    pre = precharged(c) if c.dynamic else {p: 0 for p in c.inputs}
    t1, t2, end = 0.5e-9, 5.0e-9, 10.0e-9
    copies = []
    for pin in c.inputs:
        waves = {}
        for p in c.inputs:
            if p == pin:
                a, b = pre[p] * corner.vdd, (1 - pre[p]) * corner.vdd
                waves[p] = _pwl([(0.0, a), (t1, a), (t1 + ramp, b), (t2, b), (t2 + ramp, a)])
            else:
                waves[p] = _pwl([(0.0, pre[p] * corner.vdd)])
        copies.append({"waves": waves, "load": load})
    probes = [f"i(V{pin}_{k})" for k, pin in enumerate(c.inputs)]
    cols = run_deck(_deck(c, corner, netlist, copies, _tran(end), "caps.dat", probes), folder, "caps")
    t = cols[:, 0]
    out = {}
    for k, pin in enumerate(c.inputs):
        i = cols[:, 1 + k]
        q1 = abs(_integral(t, i, t1, t2)) / corner.vdd
        q2 = abs(_integral(t, i, t2, end)) / corner.vdd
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
    if c.dynamic:
        pre = precharged(c)
        states = [pre] + [v for v in evaluations(c) if v != pre]
        st = _stage(c)
        level = lambda v: {st.out: int(conducts(st.pdn, lambda g: v[g] == 1))}  # noqa: E731
    else:
        pre = {p: 0 for p in c.inputs}
        states = [dict(zip(c.inputs, [(b >> k) & 1 for k in reversed(range(len(c.inputs)))]))
                  for b in range(2 ** len(c.inputs))]
        level = c.logic
    copies = []
    for v in states:
        steps = _setup(c, pre, v) if c.dynamic else [(0.0, v)]
        copies.append({"waves": {p: _wave([(t, s[p]) for t, s in steps], corner.vdd)
                                 for p in c.inputs},
                       "load": grid(corner.name)[1][0] * 1e-12})
    probes = [f"i(VDD{k})" for k in range(len(states))]
    probes += [f"v({o}_{k})" for k in range(len(states)) for o in c.outputs]
    deck = _deck(c, corner, netlist, copies,
                 f"tran {STEP:.2e} {LEAK_HOLD:.4e} 0 {LEAK_HOLD / 100:.4e}", "leak.dat",
                 probes, (".options method=gear",))
    row = run_deck(deck, folder, "leak")[-1]
    n = len(states)
    res = []
    for k, v in enumerate(states):
        for m, o in enumerate(c.outputs):
            got, want = float(row[1 + n + k * len(c.outputs) + m]), level(v)[o] * corner.vdd
            if abs(got - want) > 0.1 * corner.vdd:
                raise CharError(f"{c.name} at {corner.name}: state {_when(c, v, pins)} ends "
                                f"with {o}={got:.3f} V, expected {want} V (deck {folder / 'leak'})")
        res.append({"when": _when(c, v, pins), "power": -corner.vdd * float(row[1 + k]),
                    "state": "precharged" if (c.dynamic and v == pre) else "held"})
    return res


# ------------------------------------------------------------------- driver
def measure(name: str, corner_name: str, points: list[tuple[int, float, float]],
            folder: Path, tag: str) -> list[dict]:
    """(arc index, slew ns, load pF) points of one cell, all at one load, in one deck."""
    c = lookup(name)
    loads = {l for *_, l in points}
    if len(loads) != 1:
        raise CharError("one deck holds one load (its settling time depends on it)")
    netlist, _ = cell_netlist(name)
    cell_arcs = arcs(c, settle(loads.pop() * 1e-12))
    runs = [(cell_arcs[k], s * 1e-9, l * 1e-12) for k, s, l in points]
    return simulate_arcs(c, kit.CORNERS[corner_name], netlist, runs, folder, tag)


def _arc_job(args) -> tuple:
    """Arc ``k`` of a cell at every slew and at load index ``j``: one deck (grouping
    more in one deck was measured slower: the step count follows every copy's edges)."""
    work, name, corner_name, k, j = args
    slews, loads = grid(corner_name)
    pts = [(k, s, loads[j]) for s in slews]
    res = measure(name, corner_name, pts, work / corner_name / name, f"arc{k}_l{j}")
    return args[1:], [r | {"i": i, "j": j} for i, r in enumerate(res)]


def _static_job(args) -> tuple:
    work, name, corner_name, what = args
    c = lookup(name)
    corner = kit.CORNERS[corner_name]
    netlist, _ = cell_netlist(name)
    folder = work / corner_name / name
    if what == "caps":
        return args[1:], pin_caps(c, corner, netlist, folder)
    return args[1:], leakage(c, corner, netlist, folder)


ARC_FIELDS = ("pin", "out", "edge", "kind", "sense", "when", "vector")


def characterise(names: list[str], corners=CORNER_NAMES, workers: int = 2,
                 work: Path = OUT) -> dict:
    """Everything the Liberty writer needs, per corner and cell (SI units);
    decks and waveforms go under ``work``.  Cells run in parallel processes,
    one deck per (cell, corner, arc, load)."""
    t0 = time.time()
    arc_jobs = [(work, n, k, i, j) for k in corners for n in names
                for i in range(len(arcs(lookup(n)))) for j in range(len(LOAD_PICK))]
    # Heaviest loads (longest decks) first, so the pool's tail is short.
    arc_jobs.sort(key=lambda job: -job[4])
    other = [(work, n, k, w) for k in corners for n in names for w in ("caps", "leak")]
    with ProcessPoolExecutor(max(1, workers)) as pool:
        arc_res = dict(pool.map(_arc_job, arc_jobs))
        other_res = dict(pool.map(_static_job, other))
    data: dict = {"corners": {}}
    for k in corners:
        slews, loads = grid(k)
        cells = {}
        for n in names:
            c = lookup(n)
            _, source = cell_netlist(n)
            cells[n] = {
                "source": source,
                "area": area(n),
                "arcs": [{f: getattr(a, f) for f in ARC_FIELDS}
                         | {"points": [p for j in range(len(loads)) for p in arc_res[(n, k, i, j)]]}
                         for i, a in enumerate(arcs(c))],
                "caps": other_res[(n, k, "caps")],
                "leakage": other_res[(n, k, "leak")],
            }
        data["corners"][k] = {"slews": slews, "loads": loads, "cells": cells}
    data["seconds"] = round(time.time() - t0, 1)
    return data
