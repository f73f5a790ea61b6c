"""Energy per add against evaluation delay: every adder at every corner (small PNG)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .tables import ROWS, TITLE, value  # noqa: E402

MARKER = {"dom": "o", "d3l": "s", "oe": "^", "static": "D"}
COLOUR = {"fast": "tab:blue", "typ": "tab:green", "slow": "tab:red"}


def energy_delay(res: dict, png: Path) -> Path:
    by = {r.label: r for r in ROWS}
    delay, energy = by["evaluation delay (ps)"], by["energy per add (pJ)"]
    fig, ax = plt.subplots(figsize=(6.0, 4.2), dpi=100)
    for style, by in res["adders"].items():
        for corner in by:
            x, y = value(res, delay, style, corner), value(res, energy, style, corner)
            ax.scatter(x, y, marker=MARKER[style], color=COLOUR.get(corner, "k"), s=46,
                       label=f"{TITLE[style]}, {corner}")
            ax.annotate(f"{TITLE[style]}", (x, y), textcoords="offset points", xytext=(4, 3),
                        fontsize=7)
    return save(fig, ax, "Routed 8-bit adders, ngspice (markers: style; colour: corner)", png)


def save(fig, ax, title: str, png: Path) -> Path:
    """Axes, title, grid and legend of the energy–delay plots; the PNG written
    without a software stamp (the same bytes for the same figures)."""
    ax.set_xlabel("evaluation delay (ps)")
    ax.set_ylabel("energy per add (pJ)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=6, ncol=2, loc="best")
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, metadata={"Software": None})
    plt.close(fig)
    return png
