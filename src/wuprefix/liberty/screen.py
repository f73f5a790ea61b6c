"""``make arc-vectors``: simulate every legal side-input state of every arc and
write the worst into ``vectors.TABLE``.

Each state of an arc runs at ``POINTS`` (slew index, load index) of the typ
grid, on the netlist the characterisation uses; the worst is the largest
delay summed over the points (ties: the first in ``arcs`` order).  One loop
deck per arc.  Records go to ``build/lib/screen.json``.
"""
from __future__ import annotations

import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from .. import kit
from ..cells import CELLS, cell as lookup
from .arcs import candidate_arcs, format_vector
from .characterise import OUT, simulate_points
from .sources import cell_netlist
from .views import grid

CORNER = "typ"
POINTS = ((1, 1), (3, 3), (5, 5))
VECTORS_PY = Path(__file__).with_name("vectors.py")


def screen_arc(name: str, k: int, folder: Path) -> dict:
    """Delay sums of every legal state of arc ``k``; the worst state's index."""
    c = lookup(name)
    arc, states = candidate_arcs(c)[k]
    if len(states) == 1:
        return {"key": arc.key, "states": [format_vector(c, states[0])], "sums": [None], "worst": 0}
    slews, loads = grid(CORNER)
    pts = [(replace(arc, vector=s), slews[i] * 1e-9, loads[j] * 1e-12)
           for s in states for i, j in POINTS]
    netlist, _ = cell_netlist(name)
    res = simulate_points(c, kit.CORNERS[CORNER], netlist, pts, folder, f"screen{k}")
    n = len(POINTS)
    sums = [sum(r["delay"] for r in res[m * n:(m + 1) * n]) for m in range(len(states))]
    return {"key": arc.key, "states": [format_vector(c, s) for s in states], "sums": sums,
            "worst": max(range(len(sums)), key=lambda m: (sums[m], -m))}


def _job(args):
    name, k, work = args
    return (name, k), screen_arc(name, k, work / name)


def screen(names: list[str], workers: int, work: Path = OUT / "screen") -> dict:
    jobs = [(n, k, work) for n in names for k in range(len(candidate_arcs(lookup(n))))]
    with ProcessPoolExecutor(max(1, workers)) as pool:
        res = dict(pool.map(_job, jobs))
    return {n: [res[(n, k)] for k in range(len(candidate_arcs(lookup(n))))] for n in names}


def table_source(result: dict) -> str:
    lines = ["TABLE: dict[str, dict[str, tuple[str, int]]] = {"]
    for name in sorted(result):
        lines.append(f"    {name!r}: {{")
        for r in result[name]:
            lines.append(f"        {r['key']!r}: ({r['states'][r['worst']]!r}, {len(r['states'])}),")
        lines.append("    },")
    lines.append("}")
    return "\n".join(lines)


def write_table(result: dict, path: Path = VECTORS_PY) -> None:
    text = path.read_text()
    block = re.compile(r"(# --- TABLE \(generated\) ---\n).*?(# --- end TABLE ---)", re.S)
    path.write_text(block.sub(lambda m: m.group(1) + table_source(result) + "\n" + m.group(2),
                              text))


def main(argv: list[str]) -> int:
    t0 = time.time()
    result = screen(sorted(CELLS), int(os.environ.get("JOBS", os.cpu_count() or 2)))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "screen.json").write_text(json.dumps(result, indent=1))
    write_table(result)
    many = sum(1 for rs in result.values() for r in rs if len(r["states"]) > 1)
    print(f"{VECTORS_PY}: {many} arcs with more than one legal state screened, "
          f"{time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    from wuprefix import cli
    sys.exit(cli.run(main))
