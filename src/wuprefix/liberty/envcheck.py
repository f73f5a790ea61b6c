"""Are the committed tables the per-point envelope of the legal states?

For every arc with more than one legal state (``arcs.candidate_arcs``: the
catalogue's states, not the table's, so a pruned table fails), at every
corner, every state is simulated at sample points of the grid with the
characterisation's own loop deck (``characterise.simulate_points``, one deck
per cell, corner and arc), and at each point the table's delay must lie
within ``TOLERANCE`` of the slowest state's delay there, and its transition
within ``TOLERANCE`` of the largest transition there (both sides: a table
below a legal state is optimistic, one far above it is not the envelope).

The deck is the table's own, so a committed table that is the envelope
agrees to the Liberty's five digits; 2 % is the UNMET row's figure.  The
independent deck form (parallel copies) is the re-simulation check's
(``check``, 10 %).  Sample: the slowest-input, smallest-load point (2.51 ns,
1 fF, where the single-state tables were up to 121 ps short), the other grid
corners, the middle, and one point that moves with the arc over the grid.
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import cell as lookup
from .arcs import candidate_arcs
from .characterise import simulate_points
from .read import read, timing_table
from .sources import cell_netlist
from .views import grid

TOLERANCE = 0.02
FIXED = ((6, 0), (0, 0), (0, 6), (6, 6), (3, 3))
FIGURES = ("delay", "transition")


def table_kind(figure: str, edge: str) -> str:
    """The Liberty table of a figure: cell_rise, fall_transition, ..."""
    return f"cell_{edge}" if figure == "delay" else f"{edge}_{figure}"


def sample(name: str, k: int, corner: str) -> list[tuple[int, int]]:
    """The fixed points and one that moves with the cell, arc and corner."""
    m = sum(map(ord, f"{name}{k}{corner}"))
    moving = (m % 7, (m // 7) % 7)
    return list(FIXED) + ([moving] if moving not in FIXED else [(5, 1)])


def multi_state_arcs(names: list[str]) -> list[tuple[str, int]]:
    return [(n, k) for n in names for k, (_, states) in enumerate(candidate_arcs(lookup(n)))
            if len(states) > 1]


def simulate(name: str, corner: str, k: int, folder: Path) -> dict:
    """Every legal state of arc ``k`` at its sample points: {"points", "states",
    "delay"/"transition": array [state, point] in s}."""
    c = lookup(name)
    arc, states = candidate_arcs(c)[k]
    slews, loads = grid(corner)
    pts = sample(name, k, corner)
    runs = [(arc.at(s), slews[i] * 1e-9, loads[j] * 1e-12) for s in states for i, j in pts]
    netlist, _ = cell_netlist(name)
    res = simulate_points(c, kit.CORNERS[corner], netlist, runs, folder, f"env{k}")
    shape = (len(states), len(pts))
    return {"points": pts, "states": states, "key": arc.key, "pin": arc.pin, "out": arc.out,
            "edge": arc.edge, "when": arc.when,
            **{f: np.array([r[f] for r in res]).reshape(shape) for f in FIGURES}}


def _job(args):
    name, corner, k, work = args
    return (name, corner, k), simulate(name, corner, k, work / corner / name)


def simulate_all(names: list[str], corners, workers: int, work: Path) -> dict:
    """``simulate`` for every multi-state arc of ``names`` at every corner, in
    parallel processes, keyed (cell, corner, arc index)."""
    jobs = [(n, corner, k, work) for corner in corners for n, k in multi_state_arcs(names)]
    with ProcessPoolExecutor(max(1, workers)) as pool:
        return dict(pool.map(_job, jobs))


def errors(lib: Path, name: str, corner: str, sim: dict) -> list[str]:
    """Sample points where the table is not within TOLERANCE of the worst state."""
    parsed, bad = read(lib), []
    for fig in FIGURES:
        slews, loads, values = timing_table(parsed, name, sim["out"], sim["pin"],
                                            table_kind(fig, sim["edge"]), sim["when"])
        for n, (i, j) in enumerate(sim["points"]):
            worst = float(sim[fig][:, n].max()) * 1e9
            m = int(sim[fig][:, n].argmax())
            if abs(values[i, j] - worst) > TOLERANCE * abs(worst):   # a delay may be negative
                state = " ".join(f"{p}={t}" for p, t in sim["states"][m].items())
                bad.append(f"{name} {sim['key']} {fig} at {corner}, slew {slews[i]:g} ns, load "
                           f"{loads[j]:g} pF: table {values[i, j]:.4g} ns, slowest of "
                           f"{len(sim['states'])} states {worst:.4g} ns ({state})")
    return bad


def single_state_copy(committed: Path, sims: dict, corner: str, out: Path) -> Path:
    """Planted fault: a copy of the corner's Liberty whose multi-state arcs hold, at
    the sample points, one state's delay and transition: the state slowest summed
    over those points (the rule the tables followed before the envelope)."""
    lib = read(committed)
    for (name, k_corner, _), sim in sims.items():
        if k_corner != corner:
            continue
        m = int(sim["delay"].sum(axis=1).argmax())
        pin = lib.get_group("cell", name).get_group("pin", sim["out"])
        for t in pin.get_groups("timing"):
            when = str(t.get("when") or "").strip('"')
            if str(t["related_pin"]).strip('"') != sim["pin"] or when != sim["when"]:
                continue
            for fig in FIGURES:
                group = t.get_group(table_kind(fig, sim["edge"]))
                values = np.array(group.get_array("values"))
                for n, (i, j) in enumerate(sim["points"]):
                    values[i, j] = sim[fig][m, n] * 1e9
                group.set_array("values", values)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(str(lib))
    return out
