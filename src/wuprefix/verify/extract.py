"""``make extract``: Magic extraction of every built cell, capacitance with
coupling kept, and the extracted netlists simulated under each cell's
protocol at every corner.

Why Magic C with coupling, not Magic R+C and not klayout-pex RC:

* Magic's R+C flow (``extresist`` + ``ext2spice extresist on``) moves every
  coupling capacitor to ground (Magic issue #550).  On a dynamic node that
  hides the Miller penalty of inputs and output swinging opposite to it:
  on wp_oe_gg_even_1 (pad layout of issue 11) at the grid's smallest slew
  and load the grounded netlist was 1.4-9.4 % fast (PIX->G precharge 5.5 %,
  GIK->G evaluate 9.4 %; 1-2 % at mid-grid).  Plain ``ext2spice cthresh 0``
  keeps the couplings (pad layout: X-PIX 0.72 fF, X-GIK 0.86 fF; dense
  cells of issue 12: X-G 0.29, X-PIK 0.21, X-GKJ 0.20 fF).
* Resistance is what plain extraction drops.  On wp_oe_gg_even_1 klayout-pex
  RC against its own C-only extraction is 0.5-3.0 % slower (largest at the
  smallest load), while Magic's capacitances are larger than klayout-pex's
  (1.86 against 1.42 fF on X): Magic C lands -0.9 % to +4.9 % from
  klayout-pex RC, slower everywhere but at the largest loads, so its tables
  err on the slow side (``make pex-check``, ``reports/pex_check.md``; the
  pad layout of issue 11 gave -0.2 % to +9.6 %).
* klayout-pex needs a Python 3.12 venv and ~15 s of CPU per cell against
  Magic's 0.4 s.

Output goes to ``build/extract/``, never committed.
"""
from __future__ import annotations

import json
import os
import re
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
ext2spice -p ext -o {out}
quit -noprompt
"""


class ExtractError(RuntimeError):
    pass


def extracted_path(cell: str) -> Path:
    """The extracted netlist of a cell (C with coupling)."""
    return OUT / cell / f"{cell}_pex.spice"


def extract(cell: str) -> Path:
    """Extract one built cell into ``extracted_path(cell)``."""
    folder = OUT / cell
    (folder / "ext").mkdir(parents=True, exist_ok=True)
    out = extracted_path(cell)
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
    # Magic marks some capacitors "$ **FLOATING"; ngspice rejects the mark.
    lines = [l.split(" $ ")[0] for l in text.splitlines()]
    body = [i for i, l in enumerate(lines) if l[:1] in ("R", "C")]
    for kind in ("R", "C"):
        idx = [i for i in body if lines[i][0] == kind]
        # Two-terminal elements: the terminals in a fixed order too.
        rest = sorted(" ".join(sorted(w[1:3]) + w[3:]) for w in (lines[i].split() for i in idx))
        for n, (i, r) in enumerate(zip(idx, rest)):
            lines[i] = f"{kind}{n} {r}"
    return "\n".join(lines) + "\n"


def _devices(netlist: str) -> list[list[str]]:
    """Terminals (d, g, s, b) of every transistor line (``X``/``M``, continuations joined)."""
    text = re.sub(r"\n\+", " ", netlist)
    return [l.split()[1:5] for l in text.splitlines() if l[:1] in "XxMm" and len(l.split()) > 5]


def dynamic_node(netlist: str, out: str, inputs: tuple[str, ...]) -> str:
    """The net that drives the output inverter's gates: the dynamic node."""
    gates = {g for d, g, s, b in _devices(netlist) if out in (d, s) and g not in inputs}
    if len(gates) != 1:
        raise ExtractError(f"no single dynamic node drives {out}: gates {sorted(gates)}")
    return gates.pop()


def couplings(netlist: str, node: str) -> dict[str, float]:
    """Capacitance (F) from ``node`` to every other net, summed per net."""
    out: dict[str, float] = {}
    for l in netlist.splitlines():
        w = l.split()
        if l[:1] in "Cc" and len(w) >= 4 and node in w[1:3] and w[1] != w[2]:
            other = w[2] if w[1] == node else w[1]
            out[other] = out.get(other, 0.0) + _farads(w[3])
    return out


def _farads(value: str) -> float:
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    unit = value[-1].lower()
    return float(value[:-1]) * scale[unit] if unit in scale else float(value)


def _job(args):
    cell, corner = args
    netlist = extracted_path(cell).read_text()
    return asdict(simulate(cell, corner, OUT / cell / "sim", netlist=netlist))


def run(cells: list[str], workers: int) -> dict:
    t0 = time.time()
    with ProcessPoolExecutor(max(1, workers)) as pool:
        list(pool.map(extract, cells))
        sims = list(pool.map(_job, [(c, k) for c in cells for k in kit.CORNERS]))
    return {"sims": sims, "seconds": round(time.time() - t0, 1)}


def report(res: dict, schematic: dict) -> str:
    lines = ["# Extracted cells (Magic, C with coupling) under their protocol", "",
             "Each cell's layout extracted by Magic (kit magicrc, `ext2spice cthresh 0`: every "
             "capacitance, coupling kept), "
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
