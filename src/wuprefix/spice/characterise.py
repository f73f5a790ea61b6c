"""``make lib``: NLDM characterisation of every catalogue cell with ngspice.

Netlist: the Magic R+C extraction ``build/extract/<cell>/<cell>_rc.spice``
where it exists; otherwise (cells not laid out yet) the schematic netlist of
the same cell, and the Liberty says which was used.

Grid: a subset of the kit's ``TIMING_DELAY_7x7ds1`` template (slews × loads,
read from the kit Liberty of the same corner): indices ``SLEW_PICK`` and
``LOAD_PICK``.  Thresholds as the kit: delays 50 % → 50 %, transitions
20 %–80 % with slew derate 1, so an input ramp of table slew ``s`` is a linear
0–100 % ramp of ``s / 0.6``.

Arcs come from the catalogue's networks (``cells.py``), not from a list:

* **evaluate** (output rising): a pin in the pull-down network (for domino
  the data pins and CLK) whose rise alone turns the PDN on.  The cell is
  precharged, every other input takes an evaluation vector first (domino:
  data while CLK is low, then CLK high), then the pin rises.
* **precharge** (output falling): a pin of the pull-up network (domino: CLK;
  D3L and odd/even: the data precharge inputs) whose fall alone turns the
  pull-up on.  The cell evaluates to 1, the other inputs return to their
  precharge values (domino: data held), then the pin falls.
* **static** cells: every sensitising side-input state; one unconditioned
  arc when the sense is the same in all of them, else one ``when`` arc per
  state (as the kit does for XOR2).

Of the candidate vectors the one with the fewest inputs away from their
precharge values is used (ties: first in input order), so it is stable and
recorded in the Liberty header.  Complement pins (AN, BN) switch with their
true pin and carry no arc of their own.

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

import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import CELLS, Cell, DynamicStage, conducts, cell as lookup
from ..layout.__main__ import STICKS
from ..netlists.generate import netlist_text
from .bench import _port_order, crossing, run_deck
from .liberty import _group

CORNER_NAMES = ("typ", "slow")
TEMPLATE = "TIMING_DELAY_7x7ds1"
SLEW_PICK = (0, 2, 4, 6)
LOAD_PICK = (0, 2, 4, 6)
SLEW_SPAN = 0.6          # 20 %..80 % of a linear ramp
EDGE = 30e-12            # set-up edges (not measured)
STEP = 5e-12             # ngspice print step
TMAX = 50e-12            # largest internal step; with OPTIONS within 2 % of a 1 ps fixed step
OPTIONS = ".options chgtol=1e-17 trtol=1"
T_SET = (0.2e-9, 0.5e-9)  # set-up steps: data, then (domino) CLK
SETTLE = (1.0e-9, 30e-9 / 1e-12)  # settling time: s + s/F * load (checked in every run)
T_HOLD = 0.3e-9           # measured edge starts this long after the last set-up step
LEAK_HOLD = 20e-6         # leakage states are held this long (settled to ~1 %)
OUT = kit.BUILD / "lib"


class CharError(RuntimeError):
    pass


# ------------------------------------------------------------------- grid
@lru_cache(maxsize=None)
def kit_grid(corner_name: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """The kit's (slew ns, load pF) indices of its delay template at this corner."""
    path = kit.stdcell_liberty(kit.CORNERS[corner_name])
    text = path.read_text()
    a, b = _group(text, "lu_table_template", TEMPLATE)
    body = text[a:b]
    idx = []
    for key in ("index_1", "index_2"):
        m = re.search(rf"{key}\s*\(\s*\"([^\"]+)\"", body)
        if not m:
            raise CharError(f"{path}: {TEMPLATE} has no {key}")
        idx.append(tuple(float(x) for x in m.group(1).split(",")))
    return idx[0], idx[1]


def grid(corner_name: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Slews (ns) and loads (pF) used here: the picked subset of the kit's."""
    slews, loads = kit_grid(corner_name)
    return tuple(slews[i] for i in SLEW_PICK), tuple(loads[i] for i in LOAD_PICK)


# ------------------------------------------------------------------- arcs
@dataclass
class Arc:
    pin: str
    out: str
    edge: str                       # output edge: "rise" or "fall"
    kind: str                       # "evaluate", "precharge" or "static"
    sense: str                      # positive_unate / negative_unate
    steps: list[tuple[float, dict[str, int]]]   # set-up: (time, full input vector)
    final: dict[str, int]           # after the measured edge
    t_meas: float                   # the measured pin starts to move here
    when: str = ""                  # static state-dependent arcs only
    vector: dict[str, int] = field(default_factory=dict)   # evaluation vector used

    @property
    def key(self) -> str:
        tag = f"_{self.when}" if self.when else ""
        tag = tag.replace("!", "n").replace("&", "")
        return f"{self.pin}_{self.out}_{self.edge}{tag}"


def _stage(c: Cell) -> DynamicStage:
    return next(s for s in c.stages if isinstance(s, DynamicStage))


def _with(c: Cell, base: dict[str, int], pin: str, value: int) -> dict[str, int]:
    """``base`` with ``pin`` set (its complement pins follow)."""
    v = dict(base)
    v[pin] = value
    for comp, true in c.complements.items():
        if true == pin:
            v[comp] = 1 - value
    return v


def _away(c: Cell, v: dict[str, int], pre: dict[str, int]) -> tuple:
    return (sum(v[i] != pre[i] for i in c.inputs), tuple(v[i] for i in c.inputs))


def _when(c: Cell, v: dict[str, int], pins) -> str:
    return "&".join(p if v[p] else f"!{p}" for p in pins)


def precharged(c: Cell) -> dict[str, int]:
    pre = c.precharge_vector()
    if c.clocked:
        pre["CLK"] = 0
    return pre


def evaluations(c: Cell) -> list[dict[str, int]]:
    """Every legal evaluation vector, CLK high for domino."""
    return [v | ({"CLK": 1} if c.clocked else {}) for v in c.vectors()]


def _setup(c: Cell, pre: dict[str, int], target: dict[str, int]) -> list[tuple[float, dict]]:
    """Precharged, then ``target``: domino moves its data while CLK is low."""
    steps = [(0.0, pre)]
    if c.clocked and target["CLK"] == 1:
        steps.append((T_SET[0], target | {"CLK": 0}))
        steps.append((T_SET[1], target))
    else:
        steps.append((T_SET[0], target))
    return steps


def settle(load: float) -> float:
    """Time an output is given to settle at ``load`` (F): the evaluation before a
    precharge arc, and the tail after a measured edge.  Every run checks that the
    output did settle, so too short a time fails rather than skews a table."""
    return SETTLE[0] + SETTLE[1] * load


def dynamic_arcs(c: Cell, t_eval: float) -> list[Arc]:
    st = _stage(c)
    out = st.out
    pre = precharged(c)
    evals = [v for v in evaluations(c) if c.logic(v)[out] == 1]
    pins = [p for p in c.inputs if p not in c.complements]
    arcs = []
    for pin in pins:
        # Evaluate: the pin's rise alone turns the pull-down on.
        cands = []
        for v in evals:
            if v[pin] == pre[pin]:
                continue
            mid = _with(c, v, pin, pre[pin])
            if conducts(st.pdn, lambda g: v[g] == 1) and not conducts(st.pdn, lambda g: mid[g] == 1):
                cands.append((v, mid))
        if cands:
            v, mid = min(cands, key=lambda vm: _away(c, vm[0], pre))
            steps = _setup(c, pre, mid)
            arcs.append(Arc(pin, out, "rise", "evaluate", "positive_unate", steps, v,
                            steps[-1][0] + T_HOLD, vector=v))
        # Precharge: the pin's fall alone turns the pull-up on (PMOS on when low).
        cands = []
        for v in evals:
            if v[pin] == pre[pin]:
                continue
            mid = v if c.clocked else _with(c, pre, pin, v[pin])
            end = _with(c, mid, pin, pre[pin])
            if conducts(st.pun, lambda g: end[g] == 0) and not conducts(st.pun, lambda g: mid[g] == 0):
                cands.append((v, mid, end))
        if cands:
            v, mid, end = min(cands, key=lambda vme: _away(c, vme[0], pre))
            steps = _setup(c, pre, v) + [(T_SET[1] + t_eval, mid)]
            arcs.append(Arc(pin, out, "fall", "precharge", "positive_unate", steps, end,
                            T_SET[1] + t_eval + T_HOLD, vector=v))
    return arcs


def static_arcs(c: Cell) -> list[Arc]:
    arcs = []
    for out in c.outputs:
        for pin in c.inputs:
            others = [p for p in c.inputs if p != pin]
            bases = []
            for bits in range(2 ** len(others)):
                base = {p: (bits >> k) & 1 for k, p in enumerate(reversed(others))}
                lo, hi = c.logic(base | {pin: 0})[out], c.logic(base | {pin: 1})[out]
                if lo != hi:
                    bases.append((base, "positive_unate" if hi else "negative_unate"))
            senses = {s for _, s in bases}
            if not bases:
                continue
            chosen = bases[:1] if len(senses) == 1 else bases
            for base, sense in chosen:
                when = _when(c, base, others) if len(senses) > 1 else ""
                for edge in ("rise", "fall"):
                    start = 0 if (edge == "rise") == (sense == "positive_unate") else 1
                    v0 = base | {pin: start}
                    arcs.append(Arc(pin, out, edge, "static", sense, [(0.0, v0)],
                                    base | {pin: 1 - start}, T_SET[0] + T_HOLD, when, v0))
    return arcs


def arcs(c: Cell, t_eval: float = 0.0) -> list[Arc]:
    """The cell's arcs; ``t_eval``: how long a precharge arc's evaluation settles."""
    return dynamic_arcs(c, t_eval) if c.dynamic else static_arcs(c)


# ----------------------------------------------------------------- netlists
def extracted_path(name: str) -> Path:
    return kit.BUILD / "extract" / name / f"{name}_rc.spice"


def cell_netlist(name: str) -> tuple[str, str]:
    """(netlist text, source): the extraction; the schematic only for a cell that
    has no stick file (no layout) yet.  A laid-out cell without its extraction
    is an error, so a missing ``make extract`` never passes for a schematic run."""
    p = extracted_path(name)
    if p.exists():
        return p.read_text(), "extracted (Magic R+C)"
    if (STICKS / f"{name}.stick").exists():
        raise CharError(f"{name} has a layout but no extracted netlist {p}; run make extract")
    return netlist_text(name), "schematic (no layout yet)"


def area(name: str) -> float | None:
    """Cell area (um^2) from the built GDS's prBoundary (the placement outline,
    as in the LEF's SIZE; wells and implants overhang it); None before layout."""
    gds = kit.BUILD / "cells" / f"{name}.gds"
    if not gds.exists():
        return None
    from ..verify import cell_box, read_cell
    ly, cell = read_cell(gds, name)
    box = cell_box(ly, cell)
    return round(box.width() * box.height() * ly.dbu ** 2, 4)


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


def liberty_path(views: Path, corner_name: str) -> Path:
    return views / f"wuprefix_{kit.CORNERS[corner_name].liberty}.lib"


def generate(views: Path, work: Path, workers: int) -> dict:
    """Characterise every catalogue cell and write one Liberty per corner into ``views``."""
    from . import libwrite
    data = characterise(sorted(CELLS), CORNER_NAMES, workers, work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "characterised.json").write_text(json.dumps(data, indent=1))
    views.mkdir(parents=True, exist_ok=True)
    for k in CORNER_NAMES:
        liberty_path(views, k).write_text(libwrite.liberty_text(data, k))
    return data


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="wuprefix.spice.characterise", description=__doc__.splitlines()[0])
    ap.add_argument("--views", type=Path, default=kit.REPO / "views")
    ap.add_argument("--work", type=Path, default=OUT)
    args = ap.parse_args(argv[1:])
    try:
        for name in sorted(CELLS):
            cell_netlist(name)
        data = generate(args.views, args.work, int(os.environ.get("JOBS", os.cpu_count() or 2)))
    except CharError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for k in CORNER_NAMES:
        print(liberty_path(args.views, k))
    n = len(data["corners"][CORNER_NAMES[0]]["cells"])
    print(f"{n} cells, {len(CORNER_NAMES)} corners, {data['seconds']} s")
    return 0


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
