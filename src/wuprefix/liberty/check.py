"""Arc re-simulation: one arc per cell and corner, re-simulated in ngspice on
the extracted netlist in every legal side-input state (``vectors``) at one
table point, and the table compared with the slowest state there (delay)
and the largest transition there: the table is their envelope.

The re-simulation is a deck of parallel copies, one per state
(``characterise.simulate_copies``), not the loop deck the table came from.
The arc and table point vary between cells and corners (by the cell's place
in the catalogue), so the check does not always read the same table point.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..cells import CELLS
from . import characterise as ch
from .read import read, timing_table
from .vectors import cell_arcs
from .views import CORNER_NAMES, grid

TOLERANCE = 0.10
NAMES = sorted(CELLS)


def choice(name: str, corner: str | None = None) -> dict:
    """Arc and table point for one cell at a corner (default: one corner per
    cell, varied between cells)."""
    n = NAMES.index(name)
    corner = corner or CORNER_NAMES[n % len(CORNER_NAMES)]
    m = n + 5 * CORNER_NAMES.index(corner)
    arcs = cell_arcs(CELLS[name])
    slews, loads = grid(corner)
    k = (3 * m + 1) % len(arcs)
    return {"k": k, "arc": arcs[k], "corner": corner,
            "i": m % len(slews), "j": (m // len(slews) + m) % len(loads)}


def recheck(lib: Path, name: str, folder: Path, pick: dict | None = None) -> list[str]:
    """Re-simulate the chosen arc in every legal state at its table point;
    differences above 10 % between the table and the worst state."""
    pick = pick or choice(name)
    arc = pick["arc"]
    parsed = read(lib)
    bad, sims = [], None
    for kind, key in ((f"cell_{arc.edge}", "delay"), (f"{arc.edge}_transition", "transition")):
        slews, loads, values = timing_table(parsed, name, arc.out, arc.pin, kind, arc.when)
        slew, load, table = slews[pick["i"]], loads[pick["j"]], values[pick["i"], pick["j"]]
        if sims is None:
            points = [(pick["k"], m, slew, load) for m in range(len(arc.states))]
            sims = ch.measure(name, pick["corner"], points, folder, "recheck")
        got = max(s[key] for s in sims) * 1e9
        if abs(got - table) > TOLERANCE * abs(got):
            bad.append(f"{name} {arc.key} {kind} at slew {slew} ns, load {load} pF "
                       f"({pick['corner']}): table {table:.4g} ns, worst of "
                       f"{len(arc.states)} legal states simulated {got:.4g} ns")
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
