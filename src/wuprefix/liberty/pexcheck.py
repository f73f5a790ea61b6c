"""``make pex-check``: one cell extracted by Magic (the project's extraction, C
with coupling) and by klayout-pex (2.5D engine, C with coupling and R+C), its
dynamic node's capacitances and its arcs' delays compared; writes
``reports/pex_check.md``.

klayout-pex runs from its own Python 3.12 venv (``build/kpex``, made by the
Makefile); its device extraction uses its bundled IHP LVS deck, and the
"Netlists don't match" line it prints without a schematic is harmless.
"""
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

from .. import kit
from ..cells import CELLS, DynamicStage
from ..verify.extract import OUT, couplings, dynamic_node, extracted_path
from .characterise import simulate_points
from .vectors import cell_arcs
from .views import grid

CELL = "wp_oe_gg_even_1"
KPEX = kit.BUILD / "kpex" / "bin" / "kpex"
POINTS = ((0, 0), (3, 3), (6, 6))
CORNER = "typ"
REPORT = kit.REPO / "reports" / "pex_check.md"


class PexError(RuntimeError):
    pass


def kpex(cell: str, mode: str) -> Path:
    """klayout-pex 2.5D extraction (``mode`` CC or RC) of a built cell."""
    folder = OUT / cell / f"kpex_{mode.lower()}"
    out = folder / f"{cell}_kpex_{mode.lower()}.spice"
    if not KPEX.exists():
        raise PexError(f"{KPEX} not found: make pex-check installs klayout-pex into build/kpex")
    gds = kit.BUILD / "cells" / f"{cell}.gds"
    cmd = [str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds), "--cell", cell,
           "--2.5D", "--mode", mode, "--threads", "1", "--out-dir", str(folder), "-o", str(out)]
    proc = subprocess.run(cmd, env=kit.tool_env(), capture_output=True, text=True, timeout=900)
    (folder / "kpex.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not out.exists():
        raise PexError(f"klayout-pex failed on {cell} ({mode}); see {folder / 'kpex.log'}")
    return out


def node_caps(netlist: str) -> dict[str, float]:
    c = CELLS[CELL]
    out = next(s.out for s in c.stages if isinstance(s, DynamicStage))
    return couplings(netlist, dynamic_node(netlist, out, c.inputs))


def delays(netlist: str, folder: Path, tag: str) -> dict[tuple[str, int, int], float]:
    """Delay (s) of every arc of the cell at ``POINTS``: the slowest of its legal
    states there (what its table holds)."""
    c = CELLS[CELL]
    slews, loads = grid(CORNER)
    runs = [(a, a.at(s), i, j) for a in cell_arcs(c) for s in a.states for i, j in POINTS]
    pts = [(arc, slews[i] * 1e-9, loads[j] * 1e-12) for _, arc, i, j in runs]
    res = simulate_points(c, kit.CORNERS[CORNER], netlist, pts, folder, tag)
    out: dict[tuple[str, int, int], float] = {}
    for (a, _, i, j), r in zip(runs, res):
        out[(a.key, i, j)] = max(out.get((a.key, i, j), 0.0), r["delay"])
    return out


def _pct(a: float, b: float) -> str:
    return f"{(a / b - 1) * 100:+.1f} %"


def report(caps: dict[str, dict], runs: dict[str, dict], seconds: float) -> str:
    magic, kcc = caps["magic"], caps["kpex_cc"]
    nets = sorted(set(magic) | set(kcc), key=lambda n: -max(magic.get(n, 0), kcc.get(n, 0)))
    lines = ["# Extraction cross-check: Magic against klayout-pex", "",
             f"Written by `make pex-check` (`wuprefix.liberty.pexcheck`). Cell `{CELL}` (the "
             "odd/even even node whose precharge arcs the coupling capacitance slows). Magic: "
             "the project's extraction (`ext2spice cthresh 0`, C with coupling, no R). "
             "klayout-pex 0.6.12, 2.5D engine: `--mode CC` (C with coupling) and `--mode RC` "
             "(R and C with coupling).", "",
             "## Capacitance on the dynamic node X (fF)", "",
             "| net | Magic | klayout-pex CC | Magic / kpex |", "|---|---|---|---|"]
    for n in nets:
        a, b = magic.get(n, 0.0) * 1e15, kcc.get(n, 0.0) * 1e15
        ratio = f"{a / b:.2f}" if b else "—"
        lines.append(f"| {n.replace(chr(92), '')} | {a:.3f} | {b:.3f} | {ratio} |")
    tm, tk = sum(magic.values()) * 1e15, sum(kcc.values()) * 1e15
    lines += [f"| **total** | {tm:.3f} | {tk:.3f} | {tm / tk:.2f} |", "",
              "Internal stack nodes have different names in the two netlists (Magic "
              "`a_<x>_<y>#`, klayout-pex `$<n>`); they are listed apart.", "",
              f"## Delays at {CORNER}, slowest legal state per arc and point (ps)", "",
              "| arc | point (slew, load) | Magic C | kpex CC | kpex RC | Magic vs kpex RC "
              "| R effect (kpex RC vs CC) |", "|---|---|---|---|---|---|---|"]
    for key in runs["magic"]:
        m, cc, rc = (runs[k][key] * 1e12 for k in ("magic", "kpex_cc", "kpex_rc"))
        lines.append(f"| {key[0]} | ({key[1]}, {key[2]}) | {m:.1f} | {cc:.1f} | {rc:.1f} "
                     f"| {_pct(m, rc)} | {_pct(rc, cc)} |")
    diffs = [runs["magic"][k] / runs["kpex_rc"][k] - 1 for k in runs["magic"]]
    reff = [runs["kpex_rc"][k] / runs["kpex_cc"][k] - 1 for k in runs["magic"]]
    lines += ["", f"Magic against klayout-pex RC: {min(diffs) * 100:+.1f} % to "
              f"{max(diffs) * 100:+.1f} % over these arcs and points; the resistance klayout-pex "
              f"adds moves them {min(reff) * 100:+.1f} % to {max(reff) * 100:+.1f} %. "
              f"Run time {seconds:.0f} s.", ""]
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    t0 = time.time()
    nets = {"magic": extracted_path(CELL).read_text(),
            "kpex_cc": kpex(CELL, "CC").read_text(), "kpex_rc": kpex(CELL, "RC").read_text()}
    caps = {k: node_caps(nets[k]) for k in ("magic", "kpex_cc")}
    folder = OUT / CELL / "pexcheck"
    runs = {k: delays(text, folder, k) for k, text in nets.items()}
    REPORT.write_text(report(caps, runs, time.time() - t0))
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    from wuprefix import cli
    sys.exit(cli.run(main))
