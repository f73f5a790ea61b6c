"""``make adder N= TREE= STYLE=``: one generated adder from netlist to sign-off.

Steps: the gate-level checks of ``tree.check`` (netlist, bench with the
precharge phase and the contention monitor, levels, precharge chain,
odd/even rule), then place and route of its design folder
(``designs.folder``: its own under ``pnr/`` or one generated from
``pnr/adder/``) and the sign-off of ``signoff.check``.  A failed gate-level
check stops before place and route.  The comparison row is the Makefile's
``ADDER_COMPARE`` step after this one (``python -m wuprefix.compare --design``;
the comparison imports place and route, not the other way round).
"""
from __future__ import annotations

import argparse
import sys

from ..tree import check as tree_check
from ..tree import drives, static_ref
from ..tree.prefix import STYLES
from ..tree.trees import TREES
from . import designs, signoff


def run(design: str, cores: int) -> list[str]:
    """Every check of ``design``; returns what failed (empty: signed off)."""
    name = designs.parse_name(design)
    c = tree_check.check(name.tree, name.n, name.style, drive=name.drive)
    print("\n".join(c.lines), flush=True)
    if c.failures:
        return [f"gate level: {f}" for f in c.failures]
    try:
        s = signoff.check(design, cores)
    except Exception as err:            # the flow's own error names the log to read
        return [f"place and route: {type(err).__name__}: {err}"]
    r = s["route"]
    print(f"{design}: {s['instances']} instances, {s['cell_um2']:.0f} µm² of cells in "
          f"{s['core_um2']:.0f} µm² of core; router violations "
          f"{' → '.join(map(str, r['violations']))}; kit DRC {s['drc_errors']}; kit LVS "
          f"{'match' if s['lvs_match'] else 'MISMATCH'}; ORFS {s['flow_s']:.0f} s + "
          f"sign-off {s['signoff_s']:.0f} s on {cores} core(s)", flush=True)
    for corner, p in s.get("sta", {}).items():
        print(f"  critical path {corner}: {p['arrival_ns'] * 1000:.0f} ps "
              f"({p['startpoint']} → {p['endpoint']})")
    return s["failures"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.pnr.adder", description=__doc__)
    ap.add_argument("--design", help="a design name (designs.parse_name) instead of the four below")
    ap.add_argument("--tree", choices=list(TREES))
    ap.add_argument("--n", type=int)
    ap.add_argument("--style", choices=[*STYLES, "static"])
    ap.add_argument("--cores", type=int, default=2)
    ap.add_argument("--drive", default=drives.DEFAULT,
                    help="1 (the default), 2, 4 for all, or auto (each cell by logical effort, tree.drives)")
    a = ap.parse_args(argv)
    if a.design:
        try:
            designs.parse_name(a.design)
        except designs.DesignNameError as err:
            ap.error(str(err))
        return _report(a.design, run(a.design, a.cores))
    if None in (a.tree, a.n, a.style):
        ap.error("give --design, or --tree, --n and --style")
    if a.n < 2:
        ap.error(f"--n {a.n}: an adder is at least 2 bits wide")
    try:
        drive = drives.parse(a.drive)
    except drives.DriveError as err:
        ap.error(str(err))
    try:
        design = designs.AdderName("ks" if a.style == "static" else a.tree, a.n, a.style,
                                   drive).design
    except static_ref.StaticDriveError as err:
        ap.error(str(err))
    return _report(design, run(design, a.cores))


def _report(design: str, bad: list[str]) -> int:
    print(f"{design}: {'signed off' if not bad else 'FAILED'}")
    for line in bad:
        print(f"  {line}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
