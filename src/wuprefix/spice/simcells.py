"""``make simcells``: every cell's truth table at every corner (typ, slow, fast), plus the
propagate cells' skew sweep; writes ``reports/cells.md`` and a JSON record.

Cells run as parallel processes (one ngspice each); the run fails (exit 1)
if any cell misses its truth table or a propagate cell ends wrong.
"""
from __future__ import annotations

import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from .. import kit
from ..cells import CELLS, cell
from .bench import simulate
from .kitlib import flop_load
from .skew import sweep

SIM_DIR = kit.BUILD / "sim" / "cells"


def _job(args):
    kind, name, corner = args
    if kind == "truth":
        return kind, asdict(simulate(name, corner, SIM_DIR))
    return kind, {"cell": name, "corner": corner,
                  "points": [asdict(p) for p in sweep(name, corner, SIM_DIR)]}


def jobs(names: list[str]) -> list[tuple[str, str, str]]:
    out = [("truth", n, k) for n in names for k in kit.CORNERS]
    out += [("skew", n, k) for n in names if CELLS[n].function == "p" for k in kit.CORNERS]
    return out


def run(names: list[str], workers: int) -> dict:
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(_job, jobs(names)))
    return {"truth": [r for k, r in results if k == "truth"],
            "skew": [r for k, r in results if k == "skew"]}


def skew_verdict(rec: dict) -> tuple[bool, int | None]:
    """(every skew ends with P low, widest |skew| with no output glitch past VDD/2)."""
    vdd = kit.CORNERS[rec["corner"]].vdd
    ok = all(p["final"] < 0.2 * vdd for p in rec["points"])
    clean = [abs(p["skew_ps"]) for p in rec["points"] if p["peak"] < 0.5 * vdd]
    dirty = [abs(p["skew_ps"]) for p in rec["points"] if p["peak"] >= 0.5 * vdd]
    window = max((s for s in clean if not dirty or s < min(dirty)), default=None)
    return ok, window


def _ps(x):
    return "—" if x is None else f"{x * 1e12:.1f}"


def report(res: dict, seconds: float) -> str:
    lines = ["# Cells at schematic level (ngspice, kit models)", "",
             f"Load on every output: `sg13g2_dfrbp_1` pin D from the kit's Liberty: "
             + ", ".join(f"{flop_load(k) * 1e15:.4f} fF ({k})" for k in kit.CORNERS) + ". "
             "Corners: " + "; ".join(f"{k} = `{c.section}`, {c.vdd:.2f} V, {c.temp:g} °C"
                                     for k, c in kit.CORNERS.items()) + ". "
             "Delays are the worst over all vectors, 50 % to 50 %, from CLK (domino) or the "
             "data edge (D3L, odd/even, static). Widths: the starting sizes in "
             "`src/wuprefix/netlists/sizes.py` (before the sizing sweeps).", "",
             "| cell | corner | vectors | truth table | evaluate (ps) | precharge (ps) |",
             "|---|---|---|---|---|---|"]
    for r in sorted(res["truth"], key=lambda r: (r["cell"], r["corner"])):
        verdict = "pass" if not r["failures"] else f"FAIL ({len(r['failures'])})"
        lines.append(f"| {r['cell']} | {r['corner']} | {r['vectors']} | {verdict} | "
                     f"{_ps(r['eval_delay'])} | {_ps(r['pre_delay'])} |")
    lines += ["", "## Propagate cells: A = B = 1 arriving with skew (B minus A)", "",
              "Output peak during evaluation / lowest dynamic-node voltage, volts. "
              "\"Ends low\": P is low at the end of evaluation for every skew.", "",
              "| cell | corner | ends low | no glitch for abs(skew) up to (ps) | "
              + " | ".join(f"{s} ps" for s in res["skew"][0]["points"] and
                           [p["skew_ps"] for p in res["skew"][0]["points"]]) + " |",
              "|---|---|---|---|" + "---|" * len(res["skew"][0]["points"])]
    for r in sorted(res["skew"], key=lambda r: (r["cell"], r["corner"])):
        ok, window = skew_verdict(r)
        cells = " | ".join(f"{p['peak']:.2f}/{p['node_min']:.2f}" for p in r["points"])
        lines.append(f"| {r['cell']} | {r['corner']} | {'yes' if ok else 'NO'} | "
                     f"{'—' if window is None else window} | {cells} |")
    lines += ["", "Domino applies its data while CLK is low (footed), so skew inside the "
              "setup window cannot discharge the node. The data-driven propagate cells have no "
              "clock: with single-rail inputs that are low in precharge, one XOR path conducts "
              "while the later input is still low, so a large skew discharges the node; their "
              "pull-up also conducts when A = B = 1 and restores it, so the cell always ends "
              "right. Downstream, a transient p = 1 occurs only where g = 1, which leaves every "
              "carry unchanged (p acts as the transmit a + b).", "",
              f"Run time: {seconds:.0f} s."]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    names = argv[1:] or sorted(CELLS)
    for n in names:
        cell(n)              # unknown names fail here, before any run
    kit.pdk_root()
    t0 = time.time()
    res = run(names, int(os.environ.get("JOBS", os.cpu_count() or 2)))
    seconds = time.time() - t0
    (kit.BUILD / "sim").mkdir(parents=True, exist_ok=True)
    (kit.BUILD / "sim" / "cells.json").write_text(json.dumps(res, indent=1))
    bad = [f"{r['cell']}/{r['corner']}: {r['failures'][0]}" for r in res["truth"] if r["failures"]]
    bad += [f"{r['cell']}/{r['corner']}: P ends high" for r in res["skew"]
            if not skew_verdict(r)[0]]
    if len(names) == len(CELLS):
        out = kit.REPO / "reports" / "cells.md"
        out.write_text(report(res, seconds))
        print(f"wrote {out}")
    print(f"{len(res['truth'])} truth-table runs, {len(res['skew'])} skew sweeps, "
          f"{len(bad)} failures, {seconds:.1f} s")
    for b in bad:
        print("FAIL", b, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
