"""``make matrix`` (``make release`` runs it after its gate): the whole matrix.

Every design of ``designs.matrix()`` -- each tree x n in {8, 16, 32} x style,
and the static reference per n -- through ``adder.run`` (gate-level checks,
place and route, sign-off), PNR_JOBS designs side by side with one OpenROAD
thread each, largest first; then the logic and place-and-route reports.
Exit 1 if any design fails.
"""
from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import adder, designs, flow, report


def _size(design: str) -> int:
    name = designs.parse_name(design)
    return name.n * (0 if name.style == "static" else 1 + (name.tree == "ks"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.pnr.matrix", description=__doc__)
    ap.add_argument("designs", nargs="*", default=designs.matrix())
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("PNR_JOBS", 3)))
    ap.add_argument("--cores", type=int, default=1)
    a = ap.parse_args(argv)
    for d in a.designs:
        designs.parse_name(d)                        # a bad name fails before any run
    order = sorted(a.designs, key=_size, reverse=True)

    def one(d):
        try:
            return d, adder.run(d, a.cores)
        except Exception as err:                    # one design must not hide the others
            return d, [f"{type(err).__name__}: {err}"]
    failed = {}
    with ThreadPoolExecutor(max(1, a.jobs)) as pool:
        for d, bad in pool.map(one, order):
            print(f"{d}: {'signed off' if not bad else 'FAILED'}", flush=True)
            failed |= {d: bad} if bad else {}
    print(report.write([*flow.ADDERS, flow.BLOCK]))
    for d, bad in failed.items():
        print(f"{d}:\n  " + "\n  ".join(bad))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
