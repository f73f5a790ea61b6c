"""``make size``: the sizing sweeps, then ``sizing.json`` and ``reports/sizing.md``
(``--report-only`` rewrites the report from the last run's records;
``--drives-only`` runs the drive-2 and -4 step alone on the committed drive-1
widths and rewrites its section of the report)."""
import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import drive_sweep
from .report import drives_section, report, splice_drives
from ..netlists.chosen import SIZING_JSON
from .sweep import REPORT, SIM_DIR, run


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="wuprefix.sizing", description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", os.cpu_count() or 2)))
    ap.add_argument("--json", type=Path, default=SIZING_JSON)
    ap.add_argument("--report", type=Path, default=REPORT)
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the report from the last run's records")
    ap.add_argument("--drives-only", action="store_true",
                    help="the drive-2/4 step alone, on the committed drive-1 widths")
    args = ap.parse_args(argv)
    if args.report_only:
        raw = json.loads((SIM_DIR / "sizing_raw.json").read_text())
        args.report.write_text(report(json.loads(args.json.read_text()), raw))
        print(f"wrote {args.report}")
        return 0
    t0 = time.time()
    if args.drives_only:
        record = drive_sweep.run(args.jobs, args.json)
        args.report.write_text(splice_drives(args.report.read_text(), drives_section(record)))
        print(f"wrote {args.json} and {args.report} in {time.time() - t0:.0f} s")
        return 0
    record, raw = run(args.jobs, args.json)
    print("6/6 drives 2 and 4 ...", flush=True)
    record = drive_sweep.run(args.jobs, args.json)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(record, raw))
    print(f"wrote {args.json} and {args.report} in {time.time() - t0:.0f} s")
    return 0


sys.exit(main())
