"""Transistor sizing by the paper's method (Frustaci et al., Sec. III-IV), schematic level.

``make size`` runs the sweeps and writes ``sizing.json`` (the chosen widths,
in µm with an explicit unit, each with the reason) and ``reports/sizing.md``.
``netlists.chosen.load_sizes(style)`` reads ``sizing.json`` back into a ``Sizes``.

Per-style sizes: ``sizing.json`` holds ``widths.common`` and one section per
style with the pull-up width that style sizes on its own (see ``netlists.chosen``).

The method, in order:

1. wn (reference evaluation NMOS; series devices are k*wn, k = longest
   path through them).  For each wn on a grid, the smallest wpre meeting
   "precharge delay <= evaluation delay" is found on the 8- and 64-bit
   critical-path chains (``chain``) of D3L and odd/even, and the
   64-bit evaluation delay at that wpre scores the wn.  The chosen wn is the
   smallest whose score is within ``WN_TOLERANCE`` of the best for both
   styles: beyond it a wider wn buys little speed and costs input
   capacitance (and so energy) on every evaluation input and a wider PUN.
2. wpre per data-driven style at the chosen wn: full sweep on the 0.05 µm
   step, 8- and 64-bit chains, typ (chosen) and slow (reported); the
   smallest width that meets the criterion on both chains.
3. Domino: clocked PMOS at the kit minimum (the paper's choice: every
   gate precharges in parallel), checked by each cell's precharge delay.
4. Clock-buffer inverters by logical effort (eq. 4) from the simulated CLK
   pin capacitance of the clocked cells at each depth level.
5. Path check: each discharge path of each dynamic cell against a cell
   with one reference NMOS.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace
from decimal import Decimal
from pathlib import Path

from .. import kit
from ..cells import CELLS
from ..tree import clock
from ..netlists.chosen import GRID, KIT_MIN, UNIT, SizingError, load_sizes, um
from ..netlists.sizes import INV_RATIO, Sizes, microns
from ..spice.bench import simulate
from . import chain as chains
from .cell_paths import PATHS, path_delays, pin_cap

REPORT = kit.REPO / "reports" / "sizing.md"
SIM_DIR = kit.BUILD / "sim" / "sizing"

STEP = Decimal("0.05")        # sweep step of wpre (µm)
WPRE_MAX = Decimal("3.00")    # widest wpre tried
SWEEP_MAX = Decimal("2.00")   # the full sweep's range for the report tables
WN_GRID = tuple(Decimal("0.15") + STEP * i for i in range(10))   # 0.15 .. 0.60
WN_TOLERANCE = 0.03
WIDTHS = (8, 64)
STYLES = ("d3l", "oe")
# The paper sizes at typical and reports slow; the fast corner changes no width.
CORNERS = ("typ", "slow")


def _entry(value: Decimal, why: str) -> dict:
    return {"value": float(value), "unit": UNIT, "why": why}


def grid_range(lo: Decimal, hi: Decimal, step: Decimal = STEP) -> list[Decimal]:
    out, v = [], lo
    while v <= hi:
        out.append(v)
        v += step
    return out


# ----------------------------------------------------------------- runner
class Runner:
    """Chain runs, memoised, at most ``jobs`` ngspice processes at a time.

    A run is keyed by (n, style, corner, wn, wpre, drive): the chain of the
    adder built at DRIVE=drive, its drive-``drive`` cells with pull-up
    ``wpre`` and pull-down ``drive`` x ``wn`` (``Sizes.scaled``); its
    drive-1 cells (generate cells, buffers) keep ``wpre1`` of the style.
    """

    def __init__(self, jobs: int, base: Sizes, wpre1: dict[str, Decimal] | None = None):
        self.jobs, self.base = max(1, jobs), base
        self.wpre1 = wpre1 or {}
        # Pull-ups already chosen for the drives below the one being swept: a
        # chain at DRIVE=4 holds the cells the catalogue draws only up to drive 2.
        self.known: dict[str, dict[int, Decimal]] = {}
        self.chains = {(n, s, 1): chains.build(n, s) for n in WIDTHS for s in STYLES}
        self.memo: dict[tuple, chains.ChainResult] = {}

    def chain(self, n: int, style: str, drive: int) -> chains.Chain:
        if (n, style, drive) not in self.chains:
            self.chains[(n, style, drive)] = chains.build(n, style, drive)
        return self.chains[(n, style, drive)]

    def sizes(self, wn: Decimal, wpre: Decimal, style: str | None = None, drive: int = 1) -> Sizes:
        if drive == 1:
            return replace(self.base, wn=um(wn), wpre=um(wpre))
        pulls = self.known.get(style, {}) | {drive: wpre}
        return replace(self.base, wn=um(wn), wpre=um(self.wpre1[style]),
                       wpre_drives=tuple((d, um(w)) for d, w in sorted(pulls.items())),
                       wclk_p_drives=tuple((d, um(KIT_MIN)) for d in sorted(pulls)))

    def one(self, n: int, style: str, corner: str, wn: Decimal, wpre: Decimal, drive: int = 1):
        key = (n, style, corner, wn, wpre, drive)
        if key not in self.memo:
            ch = self.chain(n, style, drive)
            sz = self.sizes(wn, wpre, style, drive)
            self.memo[key] = chains.run(ch, sz, corner, SIM_DIR, chains.tag(ch, sz, corner))
        return self.memo[key]

    def many(self, keys: list[tuple]) -> list[chains.ChainResult]:
        for k in keys:              # build the chains before the threads share the dict
            self.chain(k[0], k[1], k[5] if len(k) > 5 else 1)
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(lambda k: self.one(*k), keys))

    def min_wpre(self, n, style, corner, wn, drive: int = 1) -> Decimal | None:
        """Smallest grid wpre with precharge <= evaluation (bisection; None if none up
        to drive x WPRE_MAX)."""
        grid = grid_range(KIT_MIN, WPRE_MAX * drive)
        if not self.one(n, style, corner, wn, grid[-1], drive).ok:
            return None
        lo, hi = -1, len(grid) - 1          # grid[hi] ok; grid[lo] not ok (or below range)
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if self.one(n, style, corner, wn, grid[mid], drive).ok:
                hi = mid
            else:
                lo = mid
        return grid[hi]


# ------------------------------------------------------------------ steps
def wn_study(r: Runner) -> dict:
    tasks = [(n, s, wn) for wn in WN_GRID for s in STYLES for n in WIDTHS]
    # Bisections of different points run side by side, each run by run.
    with ThreadPoolExecutor(r.jobs) as pool:
        mins = dict(zip(tasks, pool.map(lambda t: r.min_wpre(t[0], t[1], "typ", t[2]), tasks)))
    rows = []
    for wn in WN_GRID:
        for s in STYLES:
            need = [mins[(n, s, wn)] for n in WIDTHS]
            wpre = None if None in need else max(need)
            row = {"wn": float(wn), "style": s, "min_wpre": {n: (None if m is None else float(m))
                                                           for n, m in zip(WIDTHS, need)},
                   "wpre": None if wpre is None else float(wpre)}
            if wpre is not None:
                res = r.many([(n, s, "typ", wn, wpre) for n in WIDTHS])
                row["eval_ps"] = {n: x.eval_delay * 1e12 for n, x in zip(WIDTHS, res)}
                row["pre_ps"] = {n: x.pre_delay * 1e12 for n, x in zip(WIDTHS, res)}
            rows.append(row)
    score = {}
    for wn in WN_GRID:
        per = [row for row in rows if row["wn"] == float(wn)]
        if all(row["wpre"] is not None for row in per):
            score[wn] = {row["style"]: row["eval_ps"][64] for row in per}
    if not score:
        raise SizingError("no wn on the grid meets precharge <= evaluation with wpre <= "
                          f"{WPRE_MAX} µm")
    best = {s: min(v[s] for v in score.values()) for s in STYLES}
    chosen = min(wn for wn, v in score.items()
                 if all(v[s] <= best[s] * (1 + WN_TOLERANCE) for s in STYLES))
    return {"rows": rows, "best_ps": best, "wn": float(chosen),
            "score": {float(k): v for k, v in score.items()}}


def wn_cells(r: Runner, study: dict) -> list[dict]:
    """A dot operator alone vs wn: GKJ input capacitance, PIK*GKJ discharge (D3L, flop load)."""
    def one(row):
        wn = Decimal(str(row["wn"]))
        sz = r.sizes(wn, Decimal(str(row["wpre"])))
        folder = SIM_DIR / f"cells_wn{wn}"
        cap = pin_cap("wp_d3l_gg_1", "GKJ", {"PIK": 1}, "typ", sz, folder)
        d = next(p for p in path_delays("wp_d3l_gg_1", "typ", sz, folder) if p.path == "PIK*GKJ")
        return {"wn": row["wn"], "wpre": row["wpre"], "gkj_cap_fF": cap * 1e15,
                "node_ps": d.node_fall * 1e12, "out_ps": d.out_rise * 1e12}
    todo = [row for row in study["rows"] if row["style"] == "d3l" and row["wpre"] is not None]
    with ThreadPoolExecutor(r.jobs) as pool:
        return list(pool.map(one, todo))


def wpre_sweep(r: Runner, wn: Decimal) -> dict:
    grid = grid_range(KIT_MIN, SWEEP_MAX)
    keys = [(n, s, c, wn, w) for c in CORNERS for s in STYLES for n in WIDTHS for w in grid]
    res = dict(zip(keys, r.many(keys)))
    table, chosen = {}, {}
    for c in CORNERS:
        for s in STYLES:
            rows = []
            for w in grid:
                rows.append({"wpre": float(w), **{
                    str(n): {"eval_ps": res[(n, s, c, wn, w)].eval_delay * 1e12,
                             "pre_ps": res[(n, s, c, wn, w)].pre_delay * 1e12,
                             "last": res[(n, s, c, wn, w)].last_pre,
                             "ok": res[(n, s, c, wn, w)].ok} for n in WIDTHS}})
            table[f"{s}/{c}"] = rows
            both = [all(row[str(n)]["ok"] for n in WIDTHS) for row in rows]
            first = next((i for i, ok in enumerate(both) if ok), None)
            if first is not None:
                pick = grid[first]
            else:   # beyond the table's range: bisect each chain up to WPRE_MAX
                need = [r.min_wpre(n, s, c, wn) for n in WIDTHS]
                pick = None if None in need else max(need)
            governing = None
            if pick is not None and pick > KIT_MIN:
                governing = [n for n in WIDTHS if not r.one(n, s, c, wn, pick - STEP).ok]
            chosen[f"{s}/{c}"] = {"wpre": None if pick is None else float(pick),
                                  "upset": first is None or all(both[first:]),
                                  "governing": governing}
    return {"grid": [float(w) for w in grid], "table": table, "chosen": chosen}


def resolution_check(r: Runner, wn: Decimal, wpre: dict[str, Decimal], gov: dict) -> list[dict]:
    """The boundary (chosen and one step smaller, governing chains) again at a 5x finer step."""
    fine = chains.STEP / 5
    keys = [(n, s, w) for s in STYLES for n in gov[s] for w in (wpre[s], wpre[s] - STEP)]

    def one(k):
        n, s, w = k
        ch, sz = r.chain(n, s, 1), r.sizes(wn, w)
        x = chains.run(ch, sz, "typ", SIM_DIR, chains.tag(ch, sz, "typ") + "_fine", step=fine)
        y = r.one(n, s, "typ", wn, w)
        return {"style": s, "n": n, "wpre": float(w), "step_ps": fine * 1e12,
                "eval_ps": x.eval_delay * 1e12, "pre_ps": x.pre_delay * 1e12, "ok": x.ok,
                "coarse_eval_ps": y.eval_delay * 1e12, "coarse_pre_ps": y.pre_delay * 1e12,
                "coarse_ok": y.ok}
    with ThreadPoolExecutor(r.jobs) as pool:
        return list(pool.map(one, keys))


def per_level(r: Runner, wn: Decimal, wpre: dict[str, Decimal]) -> dict:
    out = {}
    for s in STYLES:
        for n in WIDTHS:
            x = r.one(n, s, "typ", wn, wpre[s])
            out[f"{s}/{n}"] = {net: [None if v is None else v * 1e12 for v in d]
                               for net, d in x.per_net.items()}
    return out


def path_check(sizes: dict[str, Sizes], jobs: int) -> list[dict]:
    names = list(dict.fromkeys(n for n, *_ in PATHS))

    def one(args):
        name, corner = args
        style = name.split("_")[1] if not name.startswith("wp_ref_") else name.split("_")[2]
        return [asdict(p) for p in path_delays(name, corner, sizes[style], SIM_DIR / "paths")]
    with ThreadPoolExecutor(jobs) as pool:
        parts = pool.map(one, [(n, c) for c in CORNERS for n in names])
    return [p for part in parts for p in part]


def domino_cells(sz: Sizes, jobs: int) -> list[dict]:
    names = [n for n, c in CELLS.items() if c.style == "dom" and c.dynamic and c.drive == 1]

    def one(args):
        return asdict(simulate(args[0], args[1], SIM_DIR / "dom", sz))
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, [(n, c) for n in names for c in CORNERS]))


# ------------------------------------------------------------- clock tree
def clocked_loads(n: int) -> dict[int, dict[str, int]]:
    """Clocked cells per depth level of the n-bit domino adder at drive 1, by cell."""
    from ..tree.kogge_stone import kogge_stone
    from ..tree.verilog import instances
    loads: dict[int, dict[str, int]] = {}
    for inst in instances(kogge_stone(n, "dom"), clock=False, drive=1):
        if "CLK" in CELLS[inst.cell].inputs and inst.level is not None:
            lv = loads.setdefault(inst.level, {})
            lv[inst.cell] = lv.get(inst.cell, 0) + 1
    return loads


def clock_caps(sz: Sizes, jobs: int, drives: tuple[int, ...] = (1,)) -> dict[str, float]:
    """CLK pin capacitance of every clocked cell of ``drives``, A pin of clkinv_1 (F, typ)."""
    pins = [(n, "CLK") for n, c in CELLS.items() if c.clocked and c.drive in drives]
    pins += [("wp_dom_clkinv_1", "A")] if 1 in drives else []
    with ThreadPoolExecutor(jobs) as pool:
        caps = pool.map(lambda p: pin_cap(p[0], p[1], {}, "typ", sz, SIM_DIR / "caps"), pins)
    return {n: c for (n, _), c in zip(pins, caps)}


def clock_tree(n: int, caps: dict[str, float]) -> dict:
    """Eq. 4 for the n-bit adder (``tree.clock.eq4``), with its realised ratios."""
    loads = clocked_loads(n)
    ff = {c: v * 1e15 for c, v in caps.items()}
    s = clock.eq4(loads, ff)
    c1 = ff[clock.UNIT]
    levels = {m: {"cells": loads[m], "CL_fF": cl, "Cg3_fF": d3 * c1, "Cg4_fF": d4 * c1,
                  "drive3": d3, "drive4": d4, "map3": s.map3(m), "map4": s.map4(m)}
              for m, (cl, d3, d4) in s.levels.items()}
    c2r = sum(s.map2) * c1
    c3r = sum(sum(lv["map3"]) for lv in levels.values()) * c1
    real = {m: {"Cg4/Cg3": sum(lv["map4"]) / sum(lv["map3"]),
                "CL/Cg4": lv["CL_fF"] / (sum(lv["map4"]) * c1)} for m, lv in levels.items()}
    return {"n": n, "Cg1_fF": c1, "f": s.f, "Cg2_fF": s.drive2 * c1, "drive2": s.drive2,
            "map2": s.map2, "total_CL_fF": sum(lv["CL_fF"] for lv in levels.values()),
            "levels": levels, "caps_fF": ff,
            "realised": {"Cg2/Cg1": c2r / c1, "sumCg3/Cg2": c3r / c2r, "per_level": real}}


# ------------------------------------------------------------------- main
def base_sizes() -> Sizes:
    """The starting widths with the domino precharge PMOS at the kit minimum."""
    return Sizes(wclk_p=um(KIT_MIN))


def sizing_record(r: Runner, sweep, dom, clocks, wn: Decimal, wpre: dict) -> dict:
    b = base_sizes()
    why_wn = (f"smallest wn on the 0.15-0.60 µm grid whose 64-bit critical-path evaluation "
              f"delay, at the smallest wpre meeting precharge <= evaluation on the 8- and 64-bit "
              f"chains, is within {WN_TOLERANCE:.0%} of the best wn for both D3L and odd/even "
              f"(typ); see reports/sizing.md, 'Reference width wn'")
    widths = {
        "common": {
            "wn": _entry(wn, why_wn),
            "wkeep": _entry(Decimal(str(microns(b.wkeep))),
                            "keeper at the kit minimum width (paper: minimum-sized keeper)"),
            "winv_n": _entry(Decimal(str(microns(b.winv_n))),
                             "output inverter NMOS unchanged from the starting sizes; its PMOS "
                             "is inv_ratio x this (paper: skew ratio 4)"),
            "wst_n": _entry(Decimal(str(microns(b.wst_n))),
                            "static gates (XOR2, buffers): one width for every device, series devices "
                            "not widened, and the XOR as NOR + AOI21, as in the kit's static cells "
                            "(issue 12); not part of this sizing, but their lighter load on the "
                            "chains moved wpre"),
            "wst_p": _entry(Decimal(str(microns(b.wst_p))),
                            "static gates (XOR2, buffers): one width for every device, series devices "
                            "not widened, and the XOR as NOR + AOI21, as in the kit's static cells "
                            "(issue 12); not part of this sizing, but their lighter load on the "
                            "chains moved wpre"),
        },
        "dom": {"wclk_p": _entry(KIT_MIN, (
            "clocked precharge PMOS at the kit minimum (the paper's choice: every domino gate "
            "precharges in parallel); worst cell precharge delay "
            f"{max(d['pre_delay'] for d in dom if d['corner'] == 'typ') * 1e12:.0f} ps typ, "
            f"{max(d['pre_delay'] for d in dom if d['corner'] == 'slow') * 1e12:.0f} ps slow"))},
    }
    evidence = {}
    for s in STYLES:
        ch = sweep["chosen"][f"{s}/typ"]
        gov = ch["governing"] or []
        ws = Decimal(str(ch["wpre"]))
        at = {n: _chain_brief(r, s, "typ", wn, ws, n) for n in WIDTHS}
        widths[s] = {"wpre": _entry(ws, (
            f"smallest width on the {STEP} µm step with precharge <= evaluation delay on the "
            f"critical-path chains of the 8- and 64-bit adders (typ); at {ws} µm: " +
            "; ".join(f"{n}-bit eval {at[n]['eval_ps']:.0f} ps, precharge {at[n]['pre_ps']:.0f} ps"
                      for n in WIDTHS) +
            (f"; {ws - STEP} µm fails on the {'/'.join(map(str, gov))}-bit chain" if gov else
             "; this is the kit minimum")))}
        evidence[s] = {"corner": "typ", "chosen_wpre": float(ws),
                       "governing_n": gov, "at": at,
                       "one_step_smaller": ({n: _chain_brief(r, s, "typ", wn, ws - STEP, n)
                                             for n in WIDTHS} if ws > KIT_MIN else None),
                       "slow_min_wpre": sweep["chosen"][f"{s}/slow"]["wpre"]}
    return {
        "about": "Transistor widths chosen by `make size` (wuprefix.sizing); "
                 "read with wuprefix.netlists.chosen.load_sizes(style). Widths in µm.",
        "grid_um": float(GRID), "kit_min_um": float(KIT_MIN),
        "widths": widths,
        "ratios": {"inv_ratio": {"value": INV_RATIO, "unit": "1",
                                 "why": "output inverter PMOS/NMOS (paper: skew ratio 4)"}},
        # Read by tree/clock.py, which builds every adder's tree by eq. 4.
        "clock_pin_fF": {c: round(v, 4) for c, v in sorted(clocks[0]["caps_fF"].items())},
        "clock_tree": {str(c["n"]): {"stage_effort": round(c["f"], 3),
                                     "stage2_drive": c["map2"],
                                     "levels": {str(m): {"stage3_drive": lv["map3"],
                                                         "stage4_drive": lv["map4"]}
                                                for m, lv in c["levels"].items()}}
                       for c in clocks},
        "evidence": evidence,
    }


def _chain_brief(r: Runner, style, corner, wn: Decimal, w: Decimal, n: int) -> dict:
    x = r.one(n, style, corner, wn, w)
    return {"wpre": float(w), "eval_ps": round(x.eval_delay * 1e12, 1),
            "pre_ps": round(x.pre_delay * 1e12, 1), "ok": x.ok}


def run(jobs: int, json_path: Path) -> tuple[dict, dict]:
    """Every sweep of the method; writes ``json_path`` and the raw record, returns both."""
    t0 = time.time()
    r = Runner(jobs, base_sizes())
    print("1/6 wn study (bisection of wpre per wn) ...", flush=True)
    study = wn_study(r)
    wn = Decimal(str(study["wn"]))
    print(f"    wn = {wn} µm ({time.time() - t0:.0f} s)", flush=True)
    cells = wn_cells(r, study)
    print("2/6 wpre sweep ...", flush=True)
    sweep = wpre_sweep(r, wn)
    wpre = {s: Decimal(str(sweep["chosen"][f"{s}/typ"]["wpre"])) for s in STYLES}
    if None in wpre.values():
        raise SizingError(f"no wpre meets the criterion at wn = {wn}")
    print(f"    wpre = {wpre} ({time.time() - t0:.0f} s)", flush=True)
    levels = per_level(r, wn, wpre)
    gov = {s: sweep["chosen"][f"{s}/typ"]["governing"] or [] for s in STYLES}
    fine = resolution_check(r, wn, wpre, gov)
    sizes = {"dom": replace(r.base, wn=um(wn)),
             **{s: replace(r.base, wn=um(wn), wpre=um(wpre[s])) for s in STYLES}}
    print("3/6 domino cells ...", flush=True)
    dom = domino_cells(sizes["dom"], jobs)
    print("4/6 clock tree ...", flush=True)
    caps = clock_caps(sizes["dom"], jobs)
    clocks = [clock_tree(n, caps) for n in WIDTHS]
    print("5/6 path check ...", flush=True)
    paths = path_check(sizes, jobs)
    record = sizing_record(r, sweep, dom, clocks, wn, wpre)
    json_path.write_text(json.dumps(record, indent=1) + "\n")
    # Check what was written reads back as the sizes simulated.
    for s in STYLES:
        got = load_sizes(s, json_path)
        assert microns(got.wpre) == float(wpre[s]) and microns(got.wn) == float(wn)
    raw = {"study": study, "wn_cells": cells, "sweep": sweep, "levels": levels, "fine": fine,
           "dom": dom,
           "caps": caps, "clocks": clocks, "paths": paths,
           "chains": {f"{n}/{s}": {"loads": c.loads, "extra": c.extra,
                                   "cells": [(p.name, p.cell, p.pins) for p in c.placed
                                             if not p.load]}
                      for (n, s, d), c in r.chains.items() if d == 1},
           "seconds": time.time() - t0}
    SIM_DIR.mkdir(parents=True, exist_ok=True)
    (SIM_DIR / "sizing_raw.json").write_text(json.dumps(raw, indent=1, default=str))
    return record, raw
