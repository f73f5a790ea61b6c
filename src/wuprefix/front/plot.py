"""Energy per add against evaluation delay, one front per style and corner (small PNG).

The comparison's plot style (``compare.plot``: its markers per style, 6 x 4.2
in at 100 dpi); here the colour is the style, filled markers typ, hollow
slow, and a line joins each style's Pareto points (``crossing.front``).
"""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ..compare.plot import MARKER, save  # noqa: E402
from ..compare.tables import TITLE  # noqa: E402
from . import crossing, figures  # noqa: E402

COLOUR = {"dom": "tab:blue", "d3l": "tab:orange", "oe": "tab:green", "static": "tab:gray"}
LINE = {"typ": "-", "slow": "--"}


def _style(ax, style: str, corner: str, pts: list[crossing.Point], labels: dict) -> None:
    filled = corner == "typ"
    ax.scatter([p.delay_ps for p in pts], [p.energy_pJ for p in pts], marker=MARKER[style],
               s=40, color=COLOUR[style] if filled else "none", edgecolors=COLOUR[style],
               label=f"{TITLE[style]}, {corner}")
    f = crossing.front(pts)
    ax.plot([p.delay_ps for p in f], [p.energy_pJ for p in f], LINE.get(corner, ":"),
            color=COLOUR[style], lw=1, alpha=0.7)
    if filled:
        for p in pts:
            ax.annotate(labels[p.design], (p.delay_ps, p.energy_pJ), textcoords="offset points",
                        xytext=(4, 3), fontsize=6)


def energy_delay(entries: dict[str, dict], png: Path, corners=("typ", "slow")) -> Path:
    fig, ax = plt.subplots(figsize=(6.0, 4.2), dpi=100)
    labels = {d: _short(e) for d, e in entries.items()}
    for corner in corners:
        for style in COLOUR:
            sub = {d: e for d, e in entries.items() if e["style"] == style}
            pts = figures.points(sub, corner)
            if pts:
                _style(ax, style, corner, pts, labels)
    return save(fig, ax, "Routed 8-bit Kogge–Stone adders by sizing, ngspice "
                "(filled: typ, hollow: slow)", png)


def _short(entry: dict) -> str:
    """The sizing in a few characters: d1, auto, d2 ... (static: k1, k2)."""
    s = entry.get("sizing", "")
    if s.startswith("auto"):
        return "auto"
    return ("k" if entry["style"] == "static" else "d") + s.rsplit(" ", 1)[-1]
