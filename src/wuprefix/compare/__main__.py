"""``make compare``: the four routed 8-bit adders and the 64-bit chains at three
corners; writes ``reports/compare.md``, ``reports/compare.json`` (the run's
results) and ``reports/compare_energy_delay.png``.  ``--reduced``: CI's bench
(D3L and odd/even, unrouted with estimated wires, at typ, the delay vectors
only), written to build/compare/.
Exit 1 if an output is wrong or a contention verdict is not the expected one.
"""
from __future__ import annotations

import argparse
import json
import os
import sys

from .. import kit
from . import plot, report, run, tables, trace

PNG = "compare_energy_delay.png"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.compare", description=__doc__)
    ap.add_argument("--reduced", action="store_true", help="CI's reduced bench")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("COMPARE_JOBS", 3)))
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the report from the last full run's results")
    a = ap.parse_args(argv)
    plan = run.REDUCED if a.reduced else run.Plan()
    folder = run.OUT if a.reduced else kit.REPO / "reports"
    stem = "reduced" if a.reduced else "compare"
    data = folder / f"{stem}.json"
    if a.report_only:
        res = json.loads(data.read_text())
        if "width_um" not in res:      # records written before these facts were kept
            res.update(run.netlist_facts({s: run.routed_block(s) for s in res["adders"]}))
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
    for line in bad:
        print("FAIL", line, file=sys.stderr)
    print(f"{folder / (stem + '.md')}: {len(res['adders'])} adders, "
          f"{sum(len(v) for v in res['adders'].values())} runs, {res['seconds']:.0f} s; "
          f"{len(bad)} failures")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
