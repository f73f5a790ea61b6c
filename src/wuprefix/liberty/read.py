"""Reading a Liberty file back: the parsed groups and one arc's table."""
from __future__ import annotations

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Group


def read(path: Path) -> Group:
    """Parse a Liberty file (comments are skipped by the parser)."""
    return parse_liberty(Path(path).read_text())


def timing_table(lib: Group, cell: str, out: str, related: str, kind: str,
                 when: str = "") -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(index_1 slews ns, index_2 loads pF, values) of e.g. ``cell_rise`` of one arc."""
    c = lib.get_group("cell", cell)
    pin = c.get_group("pin", out)
    for t in pin.get_groups("timing"):
        rel = t["related_pin"]
        w = t.get("when")
        if str(rel).strip('"') == related and (str(w).strip('"') if w is not None else "") == when:
            tab = t.get_group(kind)
            return (tab.get_array("index_1")[0], tab.get_array("index_2")[0],
                    tab.get_array("values"))
    raise KeyError(f"{cell}: no {kind} table {related}->{out} when '{when}'")
