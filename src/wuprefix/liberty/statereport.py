"""``reports/arc_vectors.md`` (written by ``make lib``): for every arc with more
than one legal side-input state, at each corner, which states are the slowest
where on the grid, and how far short of the envelope the best single state
would fall: what a table built from one state would lose.
"""
from __future__ import annotations

from .. import kit

REPORT = kit.REPO / "reports" / "arc_vectors.md"


def shortfall(arc: dict) -> tuple[int, float, dict]:
    """(state, seconds, envelope point): the state whose largest shortfall of the
    envelope's delay is smallest, that shortfall and where it is."""
    env = {(p["i"], p["j"]): p for p in arc["points"]}
    best = None
    for m, pts in enumerate(arc["state_points"]):
        gap, at = max(((env[(p["i"], p["j"])]["delay"] - p["delay"], env[(p["i"], p["j"])])
                       for p in pts), key=lambda x: x[0])
        if best is None or gap < best[1]:
            best = (m, gap, at)
    return best


def _row(name: str, arc: dict, corner: str, slews, loads) -> tuple[str, float]:
    worst = [p["worst"] for p in arc["points"]]
    most = max(range(len(arc["states"])), key=lambda m: (worst.count(m), -m))
    m, gap, at = shortfall(arc)
    where = f"{gap * 1e12:.1f} ps ({gap / at['delay'] * 100:.1f} %) at " \
            f"{slews[at['i']]:g} ns, {loads[at['j']]:g} pF" if gap > 0 else "0"
    key = f"{arc['pin']}_{arc['out']}_{arc['edge']}"
    return (f"| {name} | {key} | {len(arc['states'])} | {corner} | {len(set(worst))} | "
            f"{arc['states'][most]} ({worst.count(most)}) | {arc['states'][m]} | {where} |",
            gap / at["delay"] if gap > 0 else 0.0)


def report(data: dict) -> str:
    corners = list(data["corners"])
    lines = ["# Side-input states of every arc and their envelope, per corner", "",
             "Written by `make lib` (`wuprefix.liberty.statereport`).  Every legal state of an "
             "arc (`TABLE` in `src/wuprefix/liberty/vectors.py`) is characterised at all 49 "
             "points of the corner's grid on the extracted netlist, and each of the arc's "
             "tables holds, point by point, the largest value over the states "
             "(`wuprefix.liberty.envelope`).  Per arc with more than one legal state and per "
             "corner: how many states are the slowest (delay) at one point or more; the state "
             "slowest at most points (how many of 49); the best single state (the one whose "
             "largest shortfall of the envelope's delay is smallest) and that shortfall, i.e. "
             "what a table built from any one state would lose at its worst point.", "",
             "| cell | arc | states | corner | slowest somewhere | slowest at most points "
             "| best single state | its largest shortfall |",
             "|---|---|---|---|---|---|---|---|"]
    short = []
    for corner in corners:
        rec = data["corners"][corner]
        for name in sorted(rec["cells"]):
            for arc in rec["cells"][name]["arcs"]:
                if len(arc["states"]) > 1:
                    line, frac = _row(name, arc, corner, rec["slews"], rec["loads"])
                    lines.append(line)
                    short.append((frac, name, line.split(" | ")[1], corner))
    many = [s for s in short if s[0] > 0.02]
    top = sorted(short, reverse=True)[:5]
    lines += ["", f"{len(short)} arc and corner pairs; in {sum(1 for s in short if s[0] > 0)} "
              f"no single state is the slowest at every point, in {len(many)} the best single "
              "state falls more than 2 % short somewhere; the largest: "
              + "; ".join(f"{n} {k} at {c} {f * 100:.1f} %" for f, n, k, c in top) + ".  "
              f"Characterisation ({data.get('decks', '?')} loop decks, three corners): "
              f"{data['seconds']:.0f} s.", ""]
    return "\n".join(lines)
