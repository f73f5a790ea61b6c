"""Arc re-simulation: one arc per cell, chosen per cell, re-simulated in
ngspice on the extracted netlist and compared with its Liberty table value.

The arc, corner and table point vary between cells (by the cell's place in
the catalogue), so the check does not always read the same table point.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..cells import CELLS
from . import characterise as ch
from .arcs import arcs
from .read import read, timing_table
from .views import CORNER_NAMES, grid

TOLERANCE = 0.10
NAMES = sorted(CELLS)


def choice(name: str) -> dict:
    """Arc, corner and table point for one cell: varied between cells."""
    n = NAMES.index(name)
    cell_arcs = arcs(CELLS[name])
    slews, loads = grid("typ")
    k = (3 * n + 1) % len(cell_arcs)
    return {"k": k, "arc": cell_arcs[k], "corner": CORNER_NAMES[n % 2],
            "i": n % len(slews), "j": (n // len(slews) + n) % len(loads)}


def recheck(lib: Path, name: str, folder: Path, pick: dict | None = None) -> list[str]:
    """Re-simulate the chosen arc at its table point; differences above 10 %."""
    pick = pick or choice(name)
    arc = pick["arc"]
    parsed = read(lib)
    bad = []
    sim = None
    for kind, key in ((f"cell_{arc.edge}", "delay"), (f"{arc.edge}_transition", "transition")):
        slews, loads, values = timing_table(parsed, name, arc.out, arc.pin, kind, arc.when)
        slew, load, table = slews[pick["i"]], loads[pick["j"]], values[pick["i"], pick["j"]]
        if sim is None:
            sim = ch.measure(name, pick["corner"], [(pick["k"], slew, load)], folder, "recheck")[0]
        got = sim[key] * 1e9
        if abs(got - table) > TOLERANCE * abs(got):
            bad.append(f"{name} {arc.key} {kind} at slew {slew} ns, load {load} pF "
                       f"({pick['corner']}): table {table:.4g} ns, simulated {got:.4g} ns")
    return bad


def halve(committed: Path, name: str, out: Path) -> str:
    """Copy of a Liberty with the chosen arc's delay table of ``name`` halved; returns the table kind."""
    arc = choice(name)["arc"]
    kind = f"cell_{arc.edge}"
    lib = read(committed)
    pin = lib.get_group("cell", name).get_group("pin", arc.out)
    timing = next(t for t in pin.get_groups("timing")
                  if str(t["related_pin"]).strip('"') == arc.pin)
    table = timing.get_group(kind)
    table.set_array("values", np.asarray(table.get_array("values")) / 2)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(str(lib))
    return kind
