"""The front's simulations: the comparison row of each design (``compare.matrix``)
at the front's corners, kept in ``reports/front.json`` (``compare.store``'s
format and digests, apart from ``reports/compare_matrix.json``, so the
matrix section of ``reports/compare.md`` is not touched).

A design is simulated when its entry is missing, stale (its netlist, SPEF or
cells changed since, ``store.stale``) or lacks a corner of the plan; a
design whose sign-off failed is refused.
"""
from __future__ import annotations

import json

from .. import kit
from ..compare import matrix, store
from . import sizings

PATH = kit.REPO / "reports" / "front.json"


class FrontError(RuntimeError):
    pass


def signed_off(design: str) -> None:
    path = kit.BUILD / "pnr" / design / "summary.json"
    if not path.exists():
        raise FrontError(f"{design}: not routed ({path} missing; `make front` routes it)")
    bad = json.loads(path.read_text())["failures"]
    if bad:
        raise FrontError(f"{design}: sign-off failed: {'; '.join(bad)}")


def todo(names: list[str], entries: dict, corners: tuple[str, ...],
         contention: tuple[str, ...] = ()) -> dict[str, str]:
    """Design -> why its row must be simulated (absent: the stored one stands)."""
    out = {}
    for d in names:
        e = entries.get(d)
        if e is None:
            out[d] = "no entry"
        elif (why := store.stale(d, e)):
            out[d] = why
        elif missing := [k for k in corners if k not in e["corners"]]:
            out[d] = f"no {', '.join(missing)} corner"
        elif e["style"] == "oe" and (missing := [k for k in contention
                                                 if k not in e["contention"]]):
            out[d] = f"no contention at {', '.join(missing)}"
    return out


def run(names: list[str], plan: matrix.RowPlan, jobs: int, path=PATH) -> dict[str, dict]:
    """Simulate what ``todo`` asks for; returns every stored entry of ``names``."""
    need = todo(names, store.load(path), plan.corners, plan.contention)
    for d, why in need.items():
        signed_off(d)
        print(f"{d}: simulating ({why})", flush=True)
    try:
        if need:
            matrix.run_designs(list(need), plan, jobs, path)
    finally:                        # rows stored before a failure keep their sizing too
        _label(names, path)
    entries = store.load(path)
    return {d: entries[d] for d in names if d in entries}


def _label(names: list[str], path) -> None:
    """Each entry's sizing and its cells per drive (read from the routed netlist)."""
    entries = store.load(path)
    store.update({d: entries[d] | {"sizing": sizings.label(d), "drives": sizings.drive_counts(d)}
                  for d in names if d in entries and "drives" not in entries[d]}, path)
