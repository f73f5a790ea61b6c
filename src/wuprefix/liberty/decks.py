"""ngspice decks for characterisation, and what is read from their waveforms.

Two deck forms, built from the same input waves (``waves``):

* a **loop deck** (``loop_deck``): one copy of the cell, and a ``.control``
  loop that ``alter``s every input source and the load, runs the transient
  and writes one data file per table point.  The netlist and models are read
  once per deck, and each run holds one copy, so its time step follows one
  edge only: the 49 points of an arc run 3x faster than as seven decks of
  seven parallel copies (measured on wp_oe_gg_even_1, results within 0.1 %).
* a **copies deck** (``copies_deck``): one copy of the cell per run, each with
  its own sources, in one transient (pin capacitance, leakage, and the arc
  re-simulation check, which so does not share the loop deck's construction).

Each copy has its own supply source, so a run also yields the internal
energy.  Time step: print step ``STEP``, internal step at most ``TMAX`` with
a tight charge tolerance (``OPTIONS``); delays and transitions so found were
within 2 % of a 1 ps fixed step on wp_d3l_gg_1 and wp_dom_clkinv_8
(measured).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import kit
from ..cells import Cell
from ..spice.bench import _port_order, crossing, run_ngspice
from .arcs import Arc, Timeline

SLEW_SPAN = 0.6          # 20 %..80 % of a linear ramp
EDGE = 30e-12            # set-up edges (not measured)
STEP = 5e-12             # ngspice print step
TMAX = 50e-12            # largest internal step; with OPTIONS within 2 % of a 1 ps fixed step
OPTIONS = ".options chgtol=1e-17 trtol=1"
SETTLE = (1.0e-9, 30e-9 / 1e-12)  # settling time: s + s/F * load (checked in every run)


class DeckError(RuntimeError):
    pass


def settle(load: float) -> float:
    """Time an output is given to settle at ``load`` (F): the evaluation before a
    precharge arc, and the tail after a measured edge.  Every run checks that the
    output did settle, so too short a time fails rather than skews a table."""
    return SETTLE[0] + SETTLE[1] * load


# ------------------------------------------------------------------- waves
def pwl_points(steps: list[tuple[float, int]], vdd: float,
               ramp_last: float | None = None) -> list[tuple[float, float]]:
    """Levels at times; each change ramps over EDGE (the last over ``ramp_last``)."""
    pts, level = [(0.0, steps[0][1] * vdd)], steps[0][1]
    for k, (t, val) in enumerate(steps[1:], 1):
        if val == level:
            continue
        ramp = ramp_last if (ramp_last is not None and k == len(steps) - 1) else EDGE
        pts += [(t, level * vdd), (t + ramp, val * vdd)]
        level = val
    return pts


def waves(c: Cell, tl: Timeline, vdd: float, ramp: float) -> dict[str, list[tuple[float, float]]]:
    """PWL points of every input: set-up steps, then the measured edge, over
    ``ramp`` for the inputs that move with it."""
    out = {}
    for pin in c.inputs:
        seq = [(t, v[pin]) for t, v in tl.steps] + [(tl.t_meas, tl.final[pin])]
        out[pin] = pwl_points(seq, vdd, ramp if pin in tl.moving else None)
    return out


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def _vector(points: list[tuple[float, float]]) -> str:
    return "[ " + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + " ]"


def tran(end: float) -> str:
    return f"tran {STEP:.2e} {end:.4e} 0 {TMAX:.2e}"


# ------------------------------------------------------------------- decks
def _head(c: Cell, corner: kit.Corner, netlist: str, what: str) -> list[str]:
    return [f"* {c.name} at {corner.name}: {what}",
            f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp}", netlist,
            "VVSS VSS 0 0", OPTIONS]


def _copy(c: Cell, corner: kit.Corner, order: list[str], k: int,
          waves_k: dict[str, str], load: float) -> list[str]:
    nodes = {p: f"{p}_{k}" for p in c.inputs + c.outputs} | {"VDD": f"vdd_{k}", "VSS": "VSS"}
    lines = [f"VDD{k} vdd_{k} 0 {corner.vdd}"]
    lines += [f"V{pin}_{k} {pin}_{k} 0 {waves_k[pin]}" for pin in c.inputs]
    lines.append(f"X{k} {' '.join(nodes[p] for p in order)} {c.name}")
    lines += [f"C{o}_{k} {o}_{k} 0 {load:.6e}" for o in c.outputs]
    return lines


def copies_deck(c: Cell, corner: kit.Corner, netlist: str, copies: list[dict], analysis: str,
                data: str, probes: list[str], extra: tuple[str, ...] = ()) -> str:
    """``copies``: each {"waves": {pin: PWL text}, "load": F}; copy k's nodes end in _k."""
    order = _port_order(netlist, c)
    lines = _head(c, corner, netlist, "characterisation deck (parallel copies)")
    for k, cp in enumerate(copies):
        lines += _copy(c, corner, order, k, cp["waves"], cp["load"])
    lines += [*extra, ".control", "set wr_singlescale", "set wr_vecnames",
              analysis, f"wrdata {data} {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(c: Cell, corner: kit.Corner, netlist: str, runs: list[dict], tag: str) -> str:
    """``runs``: each {"waves": {pin: points}, "load": F, "end": s, "out": pin}; run k
    writes ``<tag>_<k>.dat`` (time, the output, the supply current)."""
    order = _port_order(netlist, c)
    first = {p: pwl(w) for p, w in runs[0]["waves"].items()}
    lines = _head(c, corner, netlist, f"characterisation loop deck, {len(runs)} runs")
    lines += _copy(c, corner, order, 0, first, runs[0]["load"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for k, run in enumerate(runs):
        lines += [f"alter @v{p.lower()}_0[pwl] = {_vector(w)}" for p, w in run["waves"].items()]
        lines += [f"alter c{o.lower()}_0 = {run['load']:.6e}" for o in c.outputs]
        lines += [tran(run["end"]), f"wrdata {tag}_{k}.dat v({run['out']}_0) i(VDD0)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_loop(text: str, folder: Path, tag: str, n: int) -> list[np.ndarray]:
    """Run a loop deck; the data of each of its ``n`` runs."""
    where = run_ngspice(text, folder, tag, [f"{tag}_{k}.dat" for k in range(n)])
    return [np.loadtxt(where / f"{tag}_{k}.dat", skiprows=1) for k in range(n)]


# ------------------------------------------------------------ measurement
def integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    sel = (t >= a) & (t <= b)
    tt = np.concatenate(([a], t[sel], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[sel], [np.interp(b, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def edge_figures(t: np.ndarray, v: np.ndarray, i: np.ndarray, arc: Arc, t_meas: float,
                 ramp: float, load: float, vdd: float, where: str) -> dict:
    """Delay and transition (s) and internal energy (J) of one measured edge;
    the output must start at its level and complete the edge."""
    end = float(t[-1])
    rising = arc.edge == "rise"
    before = float(np.interp(t_meas, t, v))
    want = 0.0 if rising else vdd
    if abs(before - want) > 0.05 * vdd:
        raise DeckError(f"{where}: output {before:.3f} V before the measured edge, "
                        f"expected {want:.2f} V")
    c50 = crossing(t, v, vdd / 2, t_meas, end, rising)
    lo = crossing(t, v, 0.2 * vdd, t_meas, end, rising)
    hi = crossing(t, v, 0.8 * vdd, t_meas, end, rising)
    if None in (c50, lo, hi) or abs(float(v[-1]) - (vdd - want)) > 0.05 * vdd:
        raise DeckError(f"{where}: output does not complete its {arc.edge}")
    energy = -vdd * integral(t, i, t_meas, end)
    if rising:
        energy -= load * vdd * vdd
    return {"delay": c50 - (t_meas + ramp / 2), "transition": abs(hi - lo), "energy": energy}
