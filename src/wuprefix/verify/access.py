"""Pin-access check: how many Via1 access points each Metal1 pin of a GDS cell offers.

The model of an access point (candidate via centres, Metal1 rules of the
grown pin, placement phases) is ``layout/access_points.py``, shared with the
compiler that shapes the pins.  Here a pin is the merged Metal1.drawing
under a text on Metal1.text or Metal1.label that lies on a Metal1.pin shape
(``verify.pin_regions``, the rule the LEF writer uses too); "the other
Metal1" is every Metal1 shape of the cell that is not that pin.  A signal
pin fails with fewer than ``NEED`` points in its worst placement; supply
rails are reached by the power grid (followpins), not by Via1 on routing
tracks: they are not counted.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..layout.access_points import NEED, Access, grid, pin_access as _pin_access
from . import cell_box, layer_index, read_cell
from . import pin_regions as pins

SUPPLIES = frozenset({"VDD", "VSS"})

PinAccess = Access     # the record library.py and damage.py read


def pin_access(gds: Path, top: str) -> dict[str, Access]:
    """Signal pin name -> its access over every placement (cell origin at the prBoundary)."""
    ly, cell = read_cell(gds, top)
    box = cell_box(ly, cell)
    origin = db.Trans(-box.left, -box.bottom)
    metal = db.Region(cell.begin_shapes_rec(layer_index(ly, "Metal1.drawing"))).merged()
    metal.transform(origin)
    g = grid(ly.dbu)
    out = {}
    for name, region in pins(ly, cell).items():
        if name in SUPPLIES:
            continue
        pin = region.transformed(origin)
        out[name] = _pin_access(name, pin, metal - pin, box.width(), box.height(), g)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.verify.access",
                                 description=f"Fail if a pin has fewer than {NEED} Via1 access points "
                                             "in its worst placement phase.")
    ap.add_argument("gds", type=Path)
    ap.add_argument("tops", nargs="+")
    a = ap.parse_args(argv)
    bad = []
    for top in a.tops:
        for p in pin_access(a.gds, top).values():
            print(f"{top}.{p.name}: min {p.min} (on-track {p.on_track_min}) max {p.max} "
                  f"(worst {p.worst})")
            if not p.ok:
                bad.append(f"{top}.{p.name}")
    if bad:
        print(f"PIN ACCESS FAILED (< {NEED} points): {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
