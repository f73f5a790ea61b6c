"""Arc re-simulation: one arc per cell and corner, re-simulated in ngspice on
the extracted netlist under the arc's own side-input vector at that corner
(``vectors``) and compared with its Liberty table value.

The re-simulation is a deck of parallel copies (``characterise.simulate_copies``),
not the loop deck the table came from.  The arc and table point vary between
cells and corners (by the cell's place in the catalogue), so the check does
not always read the same table point.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..cells import CELLS
from . import characterise as ch
from .vectors import cell_arcs
from .read import read, timing_table
from .views import CORNER_NAMES, grid

TOLERANCE = 0.10
NAMES = sorted(CELLS)


def choice(name: str, corner: str | None = None) -> dict:
    """Arc and table point for one cell at a corner (default: one corner per
    cell, varied between cells)."""
    n = NAMES.index(name)
    corner = corner or CORNER_NAMES[n % len(CORNER_NAMES)]
    m = n + 5 * CORNER_NAMES.index(corner)
    arcs = cell_arcs(CELLS[name], corner)
    slews, loads = grid(corner)
    k = (3 * m + 1) % len(arcs)
    return {"k": k, "arc": arcs[k], "corner": corner,
            "i": m % len(slews), "j": (m // len(slews) + m) % len(loads)}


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
