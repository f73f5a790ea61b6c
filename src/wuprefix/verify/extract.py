"""``make extract``: Magic extraction (R and C) of every built cell, and the
extracted netlists simulated under each cell's protocol at both corners.

Magic with the kit's ``ihp-sg13g2.magicrc`` was chosen over klayout-pex: it
runs in 0.4 s per cell with no extra venv, and its ``ext2spice`` output (X
devices of the kit subcircuits, R and C) drops straight into the ngspice
benches.  Output goes to ``build/extract/``, never committed.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from .. import kit
from ..spice.bench import simulate
from .library import CELLS, built_cells

OUT = kit.BUILD / "extract"

_SCRIPT = """gds read {gds}
load {cell}
select top cell
extract path ext
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
extresist all
ext2spice extresist on
ext2spice -p ext -o {out}
quit -noprompt
"""


class ExtractError(RuntimeError):
    pass


def extract(cell: str) -> Path:
    """RC netlist of one built cell: ``build/extract/<cell>/<cell>_rc.spice``."""
    folder = OUT / cell
    (folder / "ext").mkdir(parents=True, exist_ok=True)
    out = folder / f"{cell}_rc.spice"
    out.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(_SCRIPT.format(gds=CELLS / f"{cell}.gds", cell=cell, out=out.name))
    proc = subprocess.run([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()),
                           str(script)], cwd=folder, env=kit.tool_env(), capture_output=True,
                          text=True, timeout=300)
    (folder / "magic.log").write_text(proc.stdout + proc.stderr)
    if not out.exists() or f".subckt {cell}" not in out.read_text():
        raise ExtractError(f"Magic did not extract {cell}; see {folder / 'magic.log'}")
    out.write_text(canonical(out.read_text()))
    return out


def canonical(text: str) -> str:
    """Parasitics in a fixed order, renumbered.

    Magic writes the same R and C elements in a different order from run to
    run; ngspice then orders its matrix differently and the last digit of a
    delay moves, which would make the Liberty regenerated from a clean clone
    differ from the committed one.  Sorting fixes the order, not the values.
    """
    lines = text.splitlines()
    body = [i for i, l in enumerate(lines) if l[:1] in ("R", "C")]
    for kind in ("R", "C"):
        idx = [i for i in body if lines[i][0] == kind]
        # Two-terminal elements: the terminals in a fixed order too.
        rest = sorted(" ".join(sorted(w[1:3]) + w[3:]) for w in (lines[i].split() for i in idx))
        for n, (i, r) in enumerate(zip(idx, rest)):
            lines[i] = f"{kind}{n} {r}"
    return "\n".join(lines) + "\n"


def _job(args):
    cell, corner = args
    netlist = (OUT / cell / f"{cell}_rc.spice").read_text()
    return asdict(simulate(cell, corner, OUT / cell / "sim", netlist=netlist))


def run(cells: list[str], workers: int) -> dict:
    t0 = time.time()
    with ProcessPoolExecutor(max(1, workers)) as pool:
        list(pool.map(extract, cells))
        sims = list(pool.map(_job, [(c, k) for c in cells for k in kit.CORNERS]))
    return {"sims": sims, "seconds": round(time.time() - t0, 1)}


def report(res: dict, schematic: dict) -> str:
    lines = ["# Extracted cells (Magic R+C) under their protocol", "",
             "Each cell's layout extracted by Magic (kit magicrc, `ext2spice` with R and C), "
             "simulated in ngspice with the truth-table bench of `reports/cells.md` (every legal "
             "vector, precharge before each evaluate, flip-flop D-pin load) and compared with the "
             "cell's logic function. Delays: worst over vectors, ps; schematic / extracted.", "",
             "| cell | corner | truth table | evaluate (ps) | precharge (ps) |", "|---|---|---|---|---|"]
    for r in sorted(res["sims"], key=lambda r: (r["cell"], r["corner"])):
        s = schematic.get((r["cell"], r["corner"]), {})
        def pair(key):
            a, b = s.get(key), r[key]
            fmt = lambda x: "—" if x is None else f"{x * 1e12:.1f}"  # noqa: E731
            return f"{fmt(a)} / {fmt(b)}"
        lines.append(f"| {r['cell']} | {r['corner']} | {'pass' if not r['failures'] else 'FAIL'} "
                     f"| {pair('eval_delay')} | {pair('pre_delay')} |")
    lines += ["", f"Run time: {res['seconds']:.0f} s."]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    cells = argv[1:] or built_cells()
    if not cells:
        print("error: no cells in build/cells; run make cells", file=sys.stderr)
        return 2
    res = run(cells, int(os.environ.get("JOBS", os.cpu_count() or 2)))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "extracted.json").write_text(json.dumps(res, indent=1))
    schematic = {}
    sch_json = kit.BUILD / "sim" / "cells.json"
    if sch_json.exists():
        schematic = {(r["cell"], r["corner"]): r for r in json.loads(sch_json.read_text())["truth"]}
    if cells == built_cells():
        (kit.REPO / "reports" / "extracted.md").write_text(report(res, schematic))
    bad = [f"{r['cell']}/{r['corner']}: {r['failures'][0]}" for r in res["sims"] if r["failures"]]
    for b in bad:
        print("FAIL", b, file=sys.stderr)
    print(f"{len(cells)} cells extracted, {len(res['sims'])} runs, {len(bad)} failures, "
          f"{res['seconds']} s")
    return 1 if bad else 0


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
