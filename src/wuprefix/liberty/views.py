"""The Liberty views: corners, file names and the table grid (read from the kit).

Grid: the kit's own ``TIMING_DELAY_7x7ds1`` template (7 slews × 7 loads,
read from the kit Liberty of the same corner), so the cells sit in the
interpolation space of the kit's cells.  Corners: the kit's typ, slow and
fast libraries (``kit.CORNERS``).
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .. import kit
from ..spice.kitlib import group_span

CORNER_NAMES = ("typ", "slow", "fast")
TEMPLATE = "TIMING_DELAY_7x7ds1"


class GridError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def grid(corner_name: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """The kit's (slew ns, load pF) indices of its delay template at this corner."""
    path = kit.stdcell_liberty(kit.CORNERS[corner_name])
    text = path.read_text()
    a, b = group_span(text, "lu_table_template", TEMPLATE)
    body = text[a:b]
    idx = []
    for key in ("index_1", "index_2"):
        m = re.search(rf"{key}\s*\(\s*\"([^\"]+)\"", body)
        if not m:
            raise GridError(f"{path}: {TEMPLATE} has no {key}")
        idx.append(tuple(float(x) for x in m.group(1).split(",")))
    return idx[0], idx[1]


def liberty_path(views: Path, corner_name: str) -> Path:
    return views / f"wuprefix_{kit.CORNERS[corner_name].liberty}.lib"
