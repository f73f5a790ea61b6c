"""``python -m wuprefix.front``: simulate what the front lacks, then write
``reports/front.md`` and ``reports/front_energy_delay.png`` from
``reports/front.json``.  The designs must be routed first (``make front``
routes them).  ``--report-only``: rewrite report and plot, no simulation.
Exit 1 when a row has a wrong output or a design is missing."""
from __future__ import annotations

import argparse
import os
import sys

from .. import kit
from ..compare import matrix
from . import plot, report, rows, sizings

PNG = "front_energy_delay.png"
REPORT = kit.REPO / "reports" / "front.md"


def _args(argv):
    ap = argparse.ArgumentParser(prog="python -m wuprefix.front", description=__doc__)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("ADDER_CORES", 2)))
    ap.add_argument("--design", nargs="+", default=None, help="default: every sizing")
    ap.add_argument("--random", type=int, help="random energy vectors of each row "
                    f"(default: the comparison's {matrix.RANDOM[sizings.N]} at 8 bits)")
    ap.add_argument("--report-only", action="store_true")
    return ap.parse_args(argv)


def main(argv=None) -> int:
    a = _args(argv)
    names = a.design or sizings.all_designs()
    plan = matrix.RowPlan(corners=sizings.CORNERS, random=a.random,
                          contention=sizings.CONTENTION_CORNERS)
    if a.report_only:
        entries = {d: e for d, e in rows.store.load(rows.PATH).items() if d in names}
    else:
        try:
            entries = rows.run(names, plan, a.jobs)
        except (rows.FrontError, matrix.RowError) as err:
            print(f"FAIL {err}", file=sys.stderr)
            return 1
    png = plot.energy_delay(entries, REPORT.parent / PNG, sizings.CORNERS)
    report.write(entries, REPORT, png.name)
    bad = [f for e in entries.values() for f in matrix.failures(e)]
    bad += [f"{d}: no row" for d in names if d not in entries]
    for line in bad:
        print("FAIL", line, file=sys.stderr)
    print(f"{REPORT}: {len(entries)} designs; {len(bad)} failures")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
