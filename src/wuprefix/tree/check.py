"""One adder at gate level: netlist, Icarus bench, level and precharge-chain checks.

The first steps of ``make adder``: writes ``build/adders/<design>.v`` (and the
cell models), runs the bench (every pair at 8 bits and below, corner + seeded
random pairs above, each after a precharge phase, contention monitor on),
and for the dynamic styles recomputes from the netlist the dot levels, the
precharge chain (odd/even: half the longest column, rounded up; D3L: the
longest column; domino: 1) and, for odd/even, the precharge rule
(``netcheck.level_errors``, ``variant_errors``, and no evaluation against a
pull-up, ``late_evaluation_errors``; see PRECHARGE.md).
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from . import build, drives, models, sim
from .netcheck import Netlist, late_evaluation_errors, level_errors, variant_errors
from .prefix import STYLES, Tree
from .trees import TREES, build_tree


@dataclass
class Checked:
    adder: build.Adder
    result: sim.Result
    lines: list[str] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)


def expected_chain(tree: Tree) -> int:
    longest = max(sum(1 for nd in tree.nodes if nd.column == i) for i in range(tree.n))
    return {"dom": 1, "d3l": longest, "oe": math.ceil(longest / 2)}[tree.style]


def _structure(c: Checked, tree: Tree) -> None:
    nl = Netlist(c.adder.netlist.read_text())
    chain, want = nl.precharge_chain(), expected_chain(tree)
    c.lines += [f"dot levels: {nl.levels()} (tree: {tree.levels})",
                f"precharge chain: {chain} dot level(s) (want {want})"]
    if nl.levels() != tree.levels:
        c.failures.append(f"netlist has {nl.levels()} dot levels, tree {tree.levels}")
    if chain != want:
        c.failures.append(f"precharge chain {chain}, want {want}")
    if tree.style == "oe":
        errs = level_errors(nl) + variant_errors(nl) + late_evaluation_errors(nl)
        c.lines.append(f"odd/even rule: {'PASS' if not errs else 'FAIL'}")
        c.failures += errs


def check(tree: str, n: int, style: str, outdir: Path | None = None,
          drive: str | int = drives.DEFAULT) -> Checked:
    outdir = outdir or kit.BUILD / "adders"
    outdir.mkdir(parents=True, exist_ok=True)
    models.write(outdir / build.MODELS)
    if style == "static":
        a = build.write_static(n, outdir, drive)
    else:
        a = build.write_dynamic(n, style, outdir, tree, drive)
    vectors = None if n <= 8 else sim.write_vectors(n, outdir / "vectors" / f"tree_vectors_{n}.txt")
    r = sim.simulate(a.sources(), a.top, n, style == "dom", outdir / "sim" / a.top, vectors,
                     monitored=style != "static")
    c = Checked(a, r, [f"{a.top}: {a.netlist}",
                       f"simulation ({'exhaustive' if vectors is None else 'corner + random'}): "
                       f"{'PASS' if r.ok else 'FAIL'} ({r})"])
    if not r.ok:
        c.failures.append(f"simulation: {r}")
    if style != "static":
        _structure(c, build_tree(tree, n, style))
    return c


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tree", required=True, choices=list(TREES))
    ap.add_argument("--n", required=True, type=int)
    ap.add_argument("--style", required=True, choices=[*STYLES, "static"])
    ap.add_argument("--outdir", type=Path)
    ap.add_argument("--drive", default=drives.DEFAULT, help="1 (the default), 2, 4, or auto (by logical effort)")
    a = ap.parse_args(argv)
    c = check(a.tree, a.n, a.style, a.outdir, a.drive)
    print("\n".join(c.lines + [f"FAIL: {f}" for f in c.failures]))
    return 1 if c.failures else 0


if __name__ == "__main__":
    sys.exit(main())
