"""The last step of ``make size`` (alone: ``make size-drives``): drives 2 and 4.

The paper's rules at each drive d of ``cells.DRIVES`` (``Sizes.scaled``):
the reference NMOS is d x wn, so every evaluation path is still one
reference device of that drive (series devices k x d x wn); the output
inverter is d times the drive-1 inverter with its skew kept at 4; the keeper
is d times the drive-1 (kit minimum) keeper, the drive-1 keeper-to-pull-down
ratio.  The pull-up is measured, not scaled:

* D3L and odd/even: the smallest width on the 0.05 µm step with precharge
  <= evaluation on the 8- and 64-bit critical-path chains of the adder the
  generator builds at DRIVE=d (``sizing.chain``; its drive-d cells at the
  width under test, its drive-1 generate cells and buffers as chosen), at
  typ (chosen; slow reported), by bisection up to d x ``WPRE_MAX``.
* Domino: the clocked PMOS at the kit minimum when, as at drive 1, the
  slowest drive-d cell's precharge is shorter than the 8-bit adder's
  evaluation through its g/p cell and dot levels at the fastest drive-d
  cell's evaluation; otherwise the smallest width on the step that is.

Then, with the chosen widths: the equal-path check of every drive-d cell
against a reference cell with one d x wn NMOS, the CLK pin capacitance of
the clocked drive-d cells (``clock_pin_fF``, for the clock tree) and every
input pin's capacitance of every cell (``pin_fF``, for the generator's drive
choice, ``tree.drives``).  Everything lands in ``sizing.json`` beside the
drive-1 record, with the evidence (``drive_evidence``) the report and the
tests read.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace
from decimal import Decimal
from pathlib import Path

from ..cells import CELLS, DRIVEN_FUNCTIONS
from ..netlists.chosen import KIT_MIN, load_sizes, um
from ..netlists.sizes import Sizes, microns
from ..spice.bench import simulate
from ..tree.kogge_stone import level_count
from .cell_paths import PATHS, path_delays, pin_cap
from .sweep import (CORNERS, SIM_DIR, STEP, STYLES, WIDTHS, WPRE_MAX, Runner, _entry,
                    base_sizes, clock_caps, grid_range)

# The drives above 1 that some dynamic cell of the catalogue has.
UPPER = tuple(sorted({c.drive for c in CELLS.values() if c.dynamic and c.drive > 1}))


def _brief(x) -> dict:
    return {"eval_ps": round(x.eval_delay * 1e12, 1), "pre_ps": round(x.pre_delay * 1e12, 1),
            "ok": x.ok}


def pull_ups(r: Runner, wn: Decimal) -> dict:
    """Smallest wpre per (style, drive) on both chains, typ and slow, with its evidence;
    drive by drive, so a chain's cells of a lower drive carry that drive's choice."""
    out = {}
    for d in UPPER:
        tasks = [(s, n, c) for s in STYLES for n in WIDTHS for c in CORNERS]
        with ThreadPoolExecutor(r.jobs) as pool:
            mins = dict(zip(tasks, pool.map(lambda t: r.min_wpre(t[1], t[0], t[2], wn, d),
                                            tasks)))
        for s in STYLES:
            need = {c: [mins[(s, n, c)] for n in WIDTHS] for c in CORNERS}
            pick = {c: None if None in v else max(v) for c, v in need.items()}
            w = pick["typ"]
            if w is None:
                raise ValueError(f"{s} drive {d}: no wpre up to {WPRE_MAX * d} µm meets "
                                 "precharge <= evaluation")
            gov = [n for n, m in zip(WIDTHS, need["typ"]) if m == w] if w > KIT_MIN else []
            out[f"{s}/{d}"] = {
                "style": s, "drive": d, "wpre": float(w), "governing_n": gov,
                "at": {n: _brief(r.one(n, s, "typ", wn, w, d)) for n in WIDTHS},
                "one_step_smaller": ({n: _brief(r.one(n, s, "typ", wn, w - STEP, d))
                                      for n in WIDTHS} if w > KIT_MIN else None),
                "slow_min_wpre": None if pick["slow"] is None else float(pick["slow"])}
            r.known.setdefault(s, {})[d] = w
    return out


def domino(base: Sizes, jobs: int) -> dict:
    """Per drive: the smallest clocked PMOS (from the kit minimum) meeting the domino check."""
    levels = level_count(min(WIDTHS))
    out = {}
    for d in UPPER:
        names = [n for n, c in CELLS.items() if c.style == "dom" and c.dynamic and c.drive == d]
        for w in grid_range(KIT_MIN, WPRE_MAX * d):
            sz = replace(base, wclk_p_drives=((d, um(w)),))
            with ThreadPoolExecutor(jobs) as pool:
                res = list(pool.map(lambda a: asdict(simulate(a[0], a[1], SIM_DIR / "dom", sz)),
                                    [(n, c) for n in names for c in CORNERS]))
            typ = [x for x in res if x["corner"] == "typ"]
            pre, ev = max(x["pre_delay"] for x in typ), min(x["eval_delay"] for x in typ)
            if pre <= (levels + 1) * ev:
                break
        else:
            raise ValueError(f"domino drive {d}: no clocked PMOS up to {WPRE_MAX * d} µm meets "
                             "the check")
        out[str(d)] = {"wclk_p": float(w), "levels": levels, "cells": res}
    return out


def path_check(sizes: dict[str, Sizes], jobs: int) -> list[dict]:
    """The drive-1 path table's cells that have drives 2 and 4, and the references."""
    names = [n for n in dict.fromkeys(n for n, *_ in PATHS)
             if n.startswith("wp_ref_") or CELLS[n].function in DRIVEN_FUNCTIONS]

    def one(args):
        name, corner, d = args
        style = name.split("_")[2] if name.startswith("wp_ref_") else name.split("_")[1]
        return [asdict(p) | {"drive": d} for p in
                path_delays(name, corner, sizes[style], SIM_DIR / "paths", d)]
    def drawn(name: str, d: int) -> bool:
        return name.startswith("wp_ref_") or CELLS[name].with_drive(d) in CELLS
    with ThreadPoolExecutor(jobs) as pool:
        parts = pool.map(one, [(n, c, d) for d in UPPER for c in CORNERS for n in names
                               if drawn(n, d)])
    return [p for part in parts for p in part]


def pin_caps(jobs: int) -> dict[str, dict[str, float]]:
    """Every input pin of every cell (fF, typ), other inputs at their precharge values."""
    pins = [(n, p) for n, c in sorted(CELLS.items()) for p in c.inputs]

    def one(np_):
        name, pin = np_
        return pin_cap(name, pin, {}, "typ", load_sizes(CELLS[name].style), SIM_DIR / "pins")
    with ThreadPoolExecutor(jobs) as pool:
        caps = list(pool.map(one, pins))
    out: dict[str, dict[str, float]] = {}
    for (name, pin), c in zip(pins, caps):
        out.setdefault(name, {})[pin] = round(c * 1e15, 4)
    return out


def _why_wpre(ev: dict) -> str:
    d, w = ev["drive"], ev["wpre"]
    at = "; ".join(f"{n}-bit eval {a['eval_ps']:.0f} ps, precharge {a['pre_ps']:.0f} ps"
                   for n, a in ev["at"].items())
    gov = "/".join(map(str, ev["governing_n"]))
    return (f"drive {d}: smallest width on the {STEP} µm step with precharge <= evaluation "
            f"delay on the critical-path chains of the 8- and 64-bit adders built at DRIVE={d} "
            f"(typ); at {w:g} µm: {at}" +
            (f"; {w - float(STEP):.2f} µm fails on the {gov}-bit chain" if gov else
             "; this is the kit minimum"))


def _why_wclk(d: int, dom: dict) -> str:
    typ = [x for x in dom["cells"] if x["corner"] == "typ"]
    pre, ev = max(x["pre_delay"] for x in typ), min(x["eval_delay"] for x in typ)
    return (f"drive {d}: smallest clocked PMOS from the kit minimum with the slowest drive-{d} "
            f"cell's precharge ({pre * 1e12:.0f} ps typ) within the 8-bit adder's evaluation "
            f"through {dom['levels'] + 1} cells ({dom['levels'] + 1} x {ev * 1e12:.0f} ps)")


def extend(record: dict, jobs: int) -> dict:
    """``record`` (sizing.json's drive-1 content) with the drive-2 and -4 widths added."""
    t0 = time.time()
    w = record["widths"]
    wn = Decimal(str(w["common"]["wn"]["value"]))
    wpre1 = {s: Decimal(str(w[s]["wpre"]["value"])) for s in STYLES}
    r = Runner(jobs, replace(base_sizes(), wn=um(wn)), wpre1)
    print("drives 1/4: pull-ups on the chains ...", flush=True)
    ups = pull_ups(r, wn)
    print("drives 2/4: domino ...", flush=True)
    dom = domino(replace(load_sizes("dom"), wclk_p_drives=()), jobs)
    for s in STYLES:
        for d in UPPER:
            ev = ups[f"{s}/{d}"]
            w[s][f"wpre_{d}"] = _entry(Decimal(str(ev["wpre"])), _why_wpre(ev))
    for d in UPPER:
        w["dom"][f"wclk_p_{d}"] = _entry(Decimal(str(dom[str(d)]["wclk_p"])),
                                         _why_wclk(d, dom[str(d)]))
    return {"ups": ups, "dom": dom, "t0": t0}


def finish(record: dict, path: Path, part: dict, jobs: int) -> dict:
    """With the widths written: path check, CLK and pin capacitances; the evidence."""
    path.write_text(json.dumps(record, indent=1) + "\n")
    sizes = {s: load_sizes(s, path) for s in ("dom",) + STYLES}
    print("drives 3/4: equal-path check ...", flush=True)
    paths = path_check(sizes, jobs)
    print("drives 4/4: pin capacitances ...", flush=True)
    clk = clock_caps(sizes["dom"], jobs, UPPER)
    record["clock_pin_fF"] |= {c: round(v * 1e15, 4) for c, v in clk.items()}
    record["clock_pin_fF"] = dict(sorted(record["clock_pin_fF"].items()))
    record["pin_fF"] = pin_caps(jobs)
    record["drive_evidence"] = {
        "pull_ups": part["ups"],
        "domino": {d: {"wclk_p": v["wclk_p"], "levels": v["levels"],
                       "cells": [{k: x[k] for k in ("cell", "corner", "eval_delay", "pre_delay",
                                                    "failures")} for x in v["cells"]]}
                   for d, v in part["dom"].items()},
        "paths": [{k: p[k] for k in ("cell", "path", "corner", "drive")} |
                  {"node_ps": round(p["node_fall"] * 1e12, 1),
                   "out_ps": round(p["out_rise"] * 1e12, 1)} for p in paths],
        "seconds": round(time.time() - part["t0"])}
    path.write_text(json.dumps(record, indent=1) + "\n")
    for s in STYLES:          # what was written reads back as what was simulated
        for d in UPPER:
            got = load_sizes(s, path).scaled(d)
            assert microns(got.wpre) == part["ups"][f"{s}/{d}"]["wpre"]
    return record


def run(jobs: int, path: Path) -> dict:
    record = json.loads(path.read_text())
    part = extend(record, jobs)
    return finish(record, path, part, jobs)
