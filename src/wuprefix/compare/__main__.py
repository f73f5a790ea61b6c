"""``make compare``: the four routed 8-bit adders and the 64-bit chains at three
corners; writes ``reports/compare.md``, ``reports/compare.json`` (the run's
results) and ``reports/compare_energy_delay.png``.  ``--reduced``: CI's bench
(D3L and odd/even, unrouted with estimated wires, at typ, the delay vectors
only), written to build/compare/.
``--design D ...`` (``make adder``): the comparison row of each routed design
(``matrix``), stored in ``reports/compare_matrix.json``; ``--matrix`` (``make
matrix``): every design of the release matrix; both rewrite the matrix
section of ``reports/compare.md`` (``--matrix-report``: that section alone,
from the stored rows).
Exit 1 if an output is wrong or a contention verdict is not the expected one.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

from .. import kit
from ..pnr import designs
from . import matrix, matrix_report, plot, report, run, store, tables, trace

PNG = "compare_energy_delay.png"
REPORT = kit.REPO / "reports" / "compare.md"


def _args(argv):
    ap = argparse.ArgumentParser(prog="python -m wuprefix.compare", description=__doc__)
    ap.add_argument("--reduced", action="store_true", help="CI's reduced bench")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("COMPARE_JOBS", 3)))
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the report from the last full run's results")
    ap.add_argument("--design", nargs="+", metavar="DESIGN",
                    help="the comparison row of each routed design (e.g. bk16_oe)")
    ap.add_argument("--matrix", action="store_true",
                    help="the comparison row of every design of the release matrix")
    ap.add_argument("--matrix-report", action="store_true",
                    help="rewrite the matrix section from reports/compare_matrix.json")
    ap.add_argument("--corners", default=",".join(matrix.CORNERS),
                    help="corners of the rows (comma-separated)")
    ap.add_argument("--random", type=int, help="random energy vectors of each row "
                    "(default per width: %s)" % matrix.RANDOM)
    return ap.parse_args(argv)


def stale_rows(entries: dict) -> dict[str, str]:
    return {d: why for d, e in entries.items() if (why := store.stale(d, e))}


def write_matrix_section(path: Path = REPORT) -> list[str]:
    """Rewrite the matrix section from the stored rows; returns trace problems."""
    entries = store.load()
    text = matrix_report.rewrite(path, entries, stale_rows(entries))
    return trace.check_matrix(text, entries)


def rows(names: list[str], a) -> int:
    for d in names:
        designs.parse_name(d)                  # a bad name fails before any run
    corners = tuple(k.strip() for k in a.corners.split(",") if k.strip())
    unknown = [k for k in corners if k not in matrix.CORNERS]
    if unknown:
        raise SystemExit(f"--corners: unknown corner(s) {', '.join(unknown)}")
    plan = matrix.RowPlan(corners=corners, random=a.random)
    entries = matrix.run_designs(names, plan, a.jobs)
    bad = [f for e in entries.values() for f in matrix.failures(e)] + write_matrix_section()
    for line in bad:
        print("FAIL", line, file=sys.stderr)
    for d, e in entries.items():
        c = e["corners"]
        print(f"{d}: " + "; ".join(
            f"{k} eval {c[k]['delay']['eval']['s'] * 1e12:.0f} ps, "
            f"energy {sum(c[k]['energy']['per_add_J'].values()) * 1e12:.3f} pJ" for k in c) +
            f" ({e['ngspice_s']:.0f} s of ngspice, {e['wall_s']:.0f} s wall)")
    print(f"{REPORT}: matrix section, {len(store.load())} rows; {len(bad)} failures")
    return 1 if bad else 0


def main(argv=None) -> int:
    a = _args(argv)
    if a.design or a.matrix:
        return rows(a.design or designs.matrix(), a)
    if a.matrix_report:
        bad = write_matrix_section()
        for line in bad:
            print("FAIL", line, file=sys.stderr)
        return 1 if bad else 0
    plan = run.REDUCED if a.reduced else run.Plan()
    folder = run.OUT if a.reduced else kit.REPO / "reports"
    stem = "reduced" if a.reduced else "compare"
    data = folder / f"{stem}.json"
    if a.report_only:
        res = json.loads(data.read_text())
        if "width_um" not in res:      # records written before these facts were kept
            res.update(run.netlist_facts({s: run.routed_block(s) for s in res["adders"]}))
        # Areas are copied from reports/pnr.md, not simulated: the current ones (the
        # every-cell block grows with the library).
        res["area"] = tables.pnr_areas()
        data.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    else:
        res = run.run(plan, a.jobs)
        res["area"] = tables.pnr_areas()
        folder.mkdir(parents=True, exist_ok=True)
        data.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    png = folder / (PNG if not a.reduced else f"{stem}_energy_delay.png")
    plot.energy_delay(res, png)
    sizes = json.loads((kit.REPO / "sizing.json").read_text())
    text = report.write(res, folder / f"{stem}.md", png.name, sizes)
    bad = run.failures(res) + trace.check(text, res)
    if not a.reduced:       # the 8-bit sections rewritten: the matrix section after them
        bad += write_matrix_section(folder / f"{stem}.md")
    for line in bad:
        print("FAIL", line, file=sys.stderr)
    print(f"{folder / (stem + '.md')}: {len(res['adders'])} adders, "
          f"{sum(len(v) for v in res['adders'].values())} runs, {res['seconds']:.0f} s; "
          f"{len(bad)} failures")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
