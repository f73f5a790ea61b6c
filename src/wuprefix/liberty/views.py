"""The Liberty views: corners, file names and the table grid (read from the kit).

Grid: a subset of the kit's ``TIMING_DELAY_7x7ds1`` template (slews × loads,
read from the kit Liberty of the same corner): indices ``SLEW_PICK`` and
``LOAD_PICK``.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .. import kit
from ..spice.kitlib import group_span

CORNER_NAMES = ("typ", "slow")
TEMPLATE = "TIMING_DELAY_7x7ds1"
SLEW_PICK = (0, 2, 4, 6)
LOAD_PICK = (0, 2, 4, 6)


class GridError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def kit_grid(corner_name: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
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


def grid(corner_name: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Slews (ns) and loads (pF) used here: the picked subset of the kit's."""
    slews, loads = kit_grid(corner_name)
    return tuple(slews[i] for i in SLEW_PICK), tuple(loads[i] for i in LOAD_PICK)



def liberty_path(views: Path, corner_name: str) -> Path:
    return views / f"wuprefix_{kit.CORNERS[corner_name].liberty}.lib"
