"""``make pnr``: route and sign off the four 8-bit adders and the every-cell
block, then write reports/pnr.md.  Designs run side by side (``--jobs``),
each OpenROAD with ``--cores`` threads; exit 1 if any design fails sign-off.
"""
from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import flow, report, signoff


def _one(design: str, cores: int) -> tuple[str, list[str]]:
    try:
        s = signoff.check(design, cores, with_damage=design == flow.BLOCK)
    except Exception as err:            # one design's failure must not hide the others'
        return design, [f"{type(err).__name__}: {err}"]
    return design, s["failures"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.pnr", description=__doc__)
    ap.add_argument("designs", nargs="*", default=[*flow.ADDERS, flow.BLOCK])
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("PNR_JOBS", 3)))
    ap.add_argument("--cores", type=int, default=1)
    ap.add_argument("--report-only", action="store_true")
    a = ap.parse_args(argv)
    failed = []
    if not a.report_only:
        with ThreadPoolExecutor(max(1, a.jobs)) as pool:
            for design, bad in pool.map(lambda d: _one(d, a.cores), a.designs):
                print(f"{design}: {'signed off' if not bad else 'FAILED'}")
                for line in bad:
                    print(f"  {line}")
                failed += [design] if bad else []
    print(report.write([*flow.ADDERS, flow.BLOCK]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
