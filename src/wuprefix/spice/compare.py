"""``make views-report``: project cells against the kit cells of the same
function, in area, delay and leakage, at the same input slew and load, read
from the committed Liberty files (``views/``) and the kit's Liberty.

The table point is the same grid point in both files: the project's 4x4
grid is a subset of the kit's 7x7 (kit indices 0, 2, 4, 6), and the point
used is the project grid's second slew and second load.  Delay is the worst
table value over the cell's arcs to the output (rise and fall separately);
a dynamic cell's rise is its evaluate arc and its fall its precharge arc.
Writes ``reports/views.md``.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import kit
from . import libwrite

CORNER = "typ"
# (project cell, kit cell, output pin of each): same function.
PAIRS = [
    ("wp_st_xor2_1", "sg13g2_xor2_1", "Y", "X"),
    ("wp_st_buf_1", "sg13g2_buf_1", "X", "X"),
    ("wp_dom_clkinv_1", "sg13g2_inv_1", "Y", "Y"),
    ("wp_dom_clkinv_2", "sg13g2_inv_2", "Y", "Y"),
    ("wp_dom_clkinv_4", "sg13g2_inv_4", "Y", "Y"),
    ("wp_dom_clkinv_8", "sg13g2_inv_8", "Y", "Y"),
    ("wp_dom_g_1", "sg13g2_and2_1", "G", "X"),
    ("wp_d3l_g_1", "sg13g2_and2_1", "G", "X"),
    ("wp_oe_g_1", "sg13g2_and2_1", "G", "X"),
]
POINT = (1, 1)          # (slew index, load index) in the project's grid


@dataclass
class Figures:
    cell: str
    area: float          # µm²
    rise: float          # ns, worst arc
    fall: float          # ns, worst arc
    leakage: float       # pW (cell_leakage_power)
    slew: float          # ns, the table point
    load: float          # pF


@lru_cache(maxsize=None)
def _lib(path: Path):
    return libwrite.read(path)


def project_lib() -> Path:
    return kit.REPO / "views" / f"wuprefix_{kit.CORNERS[CORNER].liberty}.lib"


def _tables(lib, cell: str, out: str, kind: str) -> list:
    """Every ``kind`` table (e.g. cell_rise) of the arcs to ``out``; an arc may
    have only one edge (a dynamic cell's evaluate or precharge arc)."""
    pin = lib.get_group("cell", cell).get_group("pin", out)
    return [tab for t in pin.get_groups("timing") for tab in t.get_groups(kind)]


def _value(tab, slew, load) -> float:
    slews, loads = tab.get_array("index_1")[0], tab.get_array("index_2")[0]
    vals = tab.get_array("values")
    return bilinear(np.asarray(slews), np.asarray(loads), np.asarray(vals), slew, load)


def bilinear(xs, ys, vals, x: float, y: float) -> float:
    """Table value at (x, y), as a Liberty reader interpolates (exact on grid points).

    The kit's larger drives index larger loads, so the common point falls
    between their grid points there; outside the table is an error, not a guess.
    """
    if not (xs[0] - 1e-9 <= x <= xs[-1] + 1e-9 and ys[0] - 1e-9 <= y <= ys[-1] + 1e-9):
        raise ValueError(f"point ({x}, {y}) outside the table ({xs[0]}..{xs[-1]}, {ys[0]}..{ys[-1]})")
    along_y = np.array([np.interp(y, ys, row) for row in vals])
    return float(np.interp(x, xs, along_y))


def figures(path: Path, cell: str, out: str, slew: float, load: float) -> Figures:
    lib = _lib(path)
    c = lib.get_group("cell", cell)
    worst = {}
    for kind in ("cell_rise", "cell_fall"):
        vals = [_value(tab, slew, load) for tab in _tables(lib, cell, out, kind)]
        if not vals:
            raise ValueError(f"{path}: {cell} has no {kind} arc to {out}")
        worst[kind] = max(vals)
    return Figures(cell, float(c["area"]), worst["cell_rise"], worst["cell_fall"],
                   float(c["cell_leakage_power"]), slew, load)


def table_point() -> tuple[float, float]:
    tab = _tables(_lib(project_lib()), PAIRS[0][0], PAIRS[0][2], "cell_rise")[0]
    slews, loads = tab.get_array("index_1")[0], tab.get_array("index_2")[0]
    return float(slews[POINT[0]]), float(loads[POINT[1]])


def compare() -> list[tuple[Figures, Figures]]:
    slew, load = table_point()
    kit_lib = kit.stdcell_liberty(kit.CORNERS[CORNER])
    return [(figures(project_lib(), mine, o1, slew, load), figures(kit_lib, theirs, o2, slew, load))
            for mine, theirs, o1, o2 in PAIRS]


def report(rows: list[tuple[Figures, Figures]]) -> str:
    slew, load = rows[0][0].slew, rows[0][0].load
    lines = ["# Project cells against kit cells", "",
             f"Written by `make views-report` (`wuprefix.spice.compare`) from "
             f"`views/{project_lib().name}` and the kit's `{kit.stdcell_liberty(kit.CORNERS[CORNER]).name}` "
             f"(typical, 1.2 V, 25 °C). Same table point in both: input slew {slew:g} ns, "
             f"load {load * 1e3:g} fF (a grid point of both files for the 1x cells; interpolated "
             f"bilinearly in the kit's tables of larger drives, whose load index is larger). "
             f"Delay: worst arc, 50 %–50 %; for the dynamic AND cells "
             "rise is the evaluate arc and fall the precharge arc. Ratios are project / kit.", "",
             "| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) "
             "| leakage pW (ratio) |", "|---|---|---|---|---|---|"]
    for a, b in rows:
        cols = [f"{x:.4g} / {y:.4g} ({x / y:.2f})" for x, y in
                ((a.area, b.area), (a.rise, b.rise), (a.fall, b.fall), (a.leakage, b.leakage))]
        lines.append(f"| `{a.cell}` | `{b.cell}` | " + " | ".join(cols) + " |")
    lines += ["", "Reading: the project's cells are double-height (7.56 µm); the dynamic AND "
              "cells (eight transistors: keeper, skewed inverter, clocked or data precharge) "
              "take two halves where the kit's and2_1 takes one row, the clock inverters and "
              "buffer sit in one row of the double height as the kit's do in theirs, and the "
              "static XOR is the kit's NOR + AOI21 form with kit-like widths "
              "(reports/layout.md).", ""]
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    rows = compare()
    (kit.REPO / "reports" / "views.md").write_text(report(rows))
    for a, b in rows:
        print(f"{a.cell} vs {b.cell}: area {a.area / b.area:.2f}x, rise {a.rise / b.rise:.2f}x, "
              f"fall {a.fall / b.fall:.2f}x, leakage {a.leakage / b.leakage:.2f}x")
    return 0


if __name__ == "__main__":
    from wuprefix import cli
    sys.exit(cli.run(main))
