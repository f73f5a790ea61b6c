"""The envelope of an arc's legal states: what each of its tables holds.

Every legal side-input state of an arc is simulated at every point of the
grid; at each point each figure is the largest over the states, taken
apart: ``cell_rise``/``cell_fall`` the slowest state's delay, the transition
table the largest transition and the power table the largest energy, which
at a point may come from another state than the delay (each table is a
bound, as a signoff user reads it).  ``worst`` names, per point, the state
whose delay it is (the first in table order on a tie).
"""
from __future__ import annotations

FIGURES = ("delay", "transition", "energy")


class EnvelopeError(ValueError):
    pass


def envelope(per_state: list[list[dict]]) -> list[dict]:
    """Per point (``i``, ``j`` as in every state's list): each figure's maximum over
    the states, and ``worst``, the index of the state with the largest delay."""
    if not per_state:
        raise EnvelopeError("an arc with no state has no envelope")
    grids = [[(p["i"], p["j"]) for p in pts] for pts in per_state]
    if any(g != grids[0] for g in grids):
        raise EnvelopeError("the states of an arc were simulated at different points")
    out = []
    for n, (i, j) in enumerate(grids[0]):
        at = [pts[n] for pts in per_state]
        worst = max(range(len(at)), key=lambda m: (at[m]["delay"], -m))
        out.append({"i": i, "j": j, "worst": worst}
                   | {f: max(p[f] for p in at) for f in FIGURES})
    return out
