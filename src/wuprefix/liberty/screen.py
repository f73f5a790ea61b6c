"""``make arc-vectors``: simulate every legal side-input state of every arc at
every corner and write the worst at each corner into ``vectors.TABLE``.

Each state of an arc runs at ``POINTS`` (slew index, load index) of the
corner's grid, on the netlist the characterisation uses; the worst is the
largest delay summed over the points (ties: the first in ``arcs`` order).
One loop deck per arc and corner (all its states and points).  Records go to
``build/lib/screen.json``; ``reports/arc_vectors.md`` lists, per arc with
more than one legal state, the worst state at each corner and its margin.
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
from .views import CORNER_NAMES, grid

POINTS = ((1, 1), (3, 3), (5, 5))
VECTORS_PY = Path(__file__).with_name("vectors.py")
REPORT = kit.REPO / "reports" / "arc_vectors.md"


def screen_arc(name: str, corner: str, k: int, folder: Path) -> dict:
    """Delay sums of every legal state of arc ``k`` at ``corner``; the worst state's index."""
    c = lookup(name)
    arc, states = candidate_arcs(c)[k]
    if len(states) == 1:
        return {"key": arc.key, "states": [format_vector(c, states[0])], "sums": [None], "worst": 0}
    slews, loads = grid(corner)
    pts = [(replace(arc, vector=s), slews[i] * 1e-9, loads[j] * 1e-12)
           for s in states for i, j in POINTS]
    netlist, _ = cell_netlist(name)
    res = simulate_points(c, kit.CORNERS[corner], netlist, pts, folder, f"screen{k}")
    n = len(POINTS)
    sums = [sum(r["delay"] for r in res[m * n:(m + 1) * n]) for m in range(len(states))]
    return {"key": arc.key, "states": [format_vector(c, s) for s in states], "sums": sums,
            "worst": max(range(len(sums)), key=lambda m: (sums[m], -m))}


def _job(args):
    name, corner, k, work = args
    return (corner, name, k), screen_arc(name, corner, k, work / corner / name)


def screen(names: list[str], workers: int, work: Path = OUT / "screen",
           corners=CORNER_NAMES) -> dict:
    """``result[corner][cell]``: one record per arc (``screen_arc``).  Slow-corner
    decks first, so the pool's tail is short."""
    arcs = {n: len(candidate_arcs(lookup(n))) for n in names}
    jobs = [(n, corner, k, work) for corner in corners for n in names for k in range(arcs[n])]
    jobs.sort(key=lambda j: j[1] != "slow")
    with ProcessPoolExecutor(max(1, workers)) as pool:
        res = dict(pool.map(_job, jobs))
    return {corner: {n: [res[(corner, n, k)] for k in range(arcs[n])] for n in names}
            for corner in corners}


def table_source(result: dict) -> str:
    """The TABLE block: per arc, its legal-state count and the worst state at each corner."""
    first = result[CORNER_NAMES[0]]
    lines = ["TABLE: dict[str, dict[str, tuple[int, dict[str, str]]]] = {"]
    for name in sorted(first):
        lines.append(f"    {name!r}: {{")
        for k, r in enumerate(first[name]):
            lines.append(f"        {r['key']!r}: ({len(r['states'])}, {{")
            for corner in CORNER_NAMES:
                rc = result[corner][name][k]
                lines.append(f"            {corner!r}: {rc['states'][rc['worst']]!r},")
            lines.append("        }),")
        lines.append("    },")
    lines.append("}")
    return "\n".join(lines)


def write_table(result: dict, path: Path = VECTORS_PY) -> None:
    text = path.read_text()
    block = re.compile(r"(# --- TABLE \(generated\) ---\n).*?(# --- end TABLE ---)", re.S)
    path.write_text(block.sub(lambda m: m.group(1) + table_source(result) + "\n" + m.group(2),
                              text))


def margin(r: dict) -> float:
    """How much slower (fraction) the worst state is than the next-slowest."""
    s = sorted(r["sums"], reverse=True)
    return s[0] / s[1] - 1


def cost(r: dict, state: str) -> float:
    """How much faster (fraction) ``state`` is than the worst at this corner."""
    return 1 - r["sums"][r["states"].index(state)] / r["sums"][r["worst"]]


def report(result: dict, seconds: float) -> str:
    """reports/arc_vectors.md: every arc with more than one legal state, its worst
    state at each corner, and what typ's choice would lose there."""
    typ = result["typ"]
    lines = ["# Worst side-input state of every arc, per corner", "",
             "Written by `make arc-vectors` (`wuprefix.liberty.screen`); the table itself is "
             "`TABLE` in `src/wuprefix/liberty/vectors.py`, which the Liberty files, their "
             "header and the arc re-simulation check read.  Each legal state of an arc is "
             f"simulated at grid points (slew, load index) {', '.join(map(str, POINTS))} of the "
             "corner's grid on the extracted netlist; the worst is the largest delay summed "
             "over them.  Margin: how much slower the worst state is than the next-slowest "
             "at that corner (below 0.5 % the states are a near tie).  Typ's state there: how "
             "much faster the state typ picks would be at that corner (0 where it is the "
             "same state).", "",
             "| cell | arc | states | corner | worst state | sum (ps) | margin | typ's state there |",
             "|---|---|---|---|---|---|---|---|"]
    differ = []
    for name in sorted(typ):
        for k, rt in enumerate(typ[name]):
            if len(rt["states"]) == 1:
                continue
            chosen = rt["states"][rt["worst"]]
            for corner in CORNER_NAMES:
                r = result[corner][name][k]
                worst = r["states"][r["worst"]]
                lost = cost(r, chosen)
                if worst != chosen:
                    differ.append((name, r["key"], corner, lost))
                lines.append(f"| {name} | {r['key']} | {len(r['states'])} | {corner} | "
                             f"{'= typ' if corner != 'typ' and worst == chosen else worst} | "
                             f"{r['sums'][r['worst']] * 1e12:.1f} | {margin(r) * 100:.2f} % | "
                             f"{lost * 100:.2f} % |")
    real = [d for d in differ if d[3] >= 0.005]
    lines += ["", f"{len(differ)} arc and corner pairs pick a state other than typ's; "
              f"{len(real)} of them by 0.5 % or more"
              + (": " + "; ".join(f"{n} {k} at {c} ({x * 100:.1f} %)" for n, k, c, x in real)
                 if real else "") + f".  Screen time {seconds:.0f} s.", ""]
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    t0 = time.time()
    result = screen(sorted(CELLS), int(os.environ.get("JOBS", os.cpu_count() or 2)))
    seconds = time.time() - t0
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "screen.json").write_text(json.dumps(result, indent=1))
    write_table(result)
    REPORT.write_text(report(result, seconds))
    many = sum(1 for rs in result["typ"].values() for r in rs if len(r["states"]) > 1)
    print(f"{VECTORS_PY}, {REPORT}: {many} arcs with more than one legal state screened at "
          f"{len(result)} corners, {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    from wuprefix import cli
    sys.exit(cli.run(main))
