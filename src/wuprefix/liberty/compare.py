"""``make views-report``: project cells against the kit cells of the same
function, in area, delay and leakage, at the same input slew and load, read
from the committed Liberty files (``views/``) and the kit's Liberty, at
each of the three corners.

The table point is the same grid point in both files (both use the kit's
7x7 grid): the third slew and third load (indices 2, 2).  Delay is the worst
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
from ..cells import CELL_DRIVES, CELLS, KIT_COUNTERPART
from .read import read
from .views import CORNER_NAMES, liberty_path

# (project cell, kit cell, output pin of each): the catalogue's kit counterparts
# (same function), compared on the project cell's first output (a dual-rail
# buffer's X); the kit's inverters name their output Y, its other cells X.
PAIRS = [(mine, theirs, CELLS[mine].outputs[0], "Y" if theirs.startswith("sg13g2_inv_") else "X")
         for mine, theirs in KIT_COUNTERPART.items()]
# The kit has one XOR2, sg13g2_xor2_1: the larger drives stand against it too
# (not their counterpart: their area ratio is not like for like).
PAIRS += [(f"wp_st_xor2_{d}", "sg13g2_xor2_1", "Y", "X") for d in CELL_DRIVES["xor2"][1:]]
POINT = (2, 2)          # (slew index, load index) in both grids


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
    return read(path)


def project_lib(corner: str = "typ") -> Path:
    return liberty_path(kit.REPO / "views", corner)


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


def table_point(corner: str = "typ") -> tuple[float, float]:
    tab = _tables(_lib(project_lib(corner)), PAIRS[0][0], PAIRS[0][2], "cell_rise")[0]
    slews, loads = tab.get_array("index_1")[0], tab.get_array("index_2")[0]
    return float(slews[POINT[0]]), float(loads[POINT[1]])


def compare(corner: str = "typ") -> list[tuple[Figures, Figures]]:
    slew, load = table_point(corner)
    kit_lib = kit.stdcell_liberty(kit.CORNERS[corner])
    return [(figures(project_lib(corner), mine, o1, slew, load),
             figures(kit_lib, theirs, o2, slew, load)) for mine, theirs, o1, o2 in PAIRS]


def _corner_table(corner: str, rows: list[tuple[Figures, Figures]]) -> list[str]:
    c = kit.CORNERS[corner]
    lines = [f"## {c.liberty} ({c.vdd:g} V, {c.temp:g} °C)", "",
             f"`views/{project_lib(corner).name}` against the kit's "
             f"`{kit.stdcell_liberty(c).name}`; input slew {rows[0][0].slew:g} ns, "
             f"load {rows[0][0].load * 1e3:g} fF.", "",
             "| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) "
             "| leakage pW (ratio) |", "|---|---|---|---|---|---|"]
    for a, b in rows:
        cols = [f"{x:.4g} / {y:.4g} ({x / y:.2f})" for x, y in
                ((a.area, b.area), (a.rise, b.rise), (a.fall, b.fall), (a.leakage, b.leakage))]
        lines.append(f"| `{a.cell}` | `{b.cell}` | " + " | ".join(cols) + " |")
    return lines + [""]


def drive_rows(corner: str = "typ") -> list[list[Figures | None]]:
    """Each cell with larger drives: its figures at drives 1, 2 and 4 (None where the
    catalogue has no such drive), at one table point."""
    from ..cells import CELLS
    slew, load = table_point(corner)
    path = project_lib(corner)
    names = [n for n, c in sorted(CELLS.items()) if c.drive == 1 and
             any(c.with_drive(d) in CELLS for d in (2, 4))]
    return [[figures(path, CELLS[n].with_drive(d), CELLS[n].outputs[0], slew, load)
             if CELLS[n].with_drive(d) in CELLS else None for d in (1, 2, 4)] for n in names]


def _drive_table(rows: list[list[Figures | None]]) -> list[str]:
    lines = ["## Drives 1, 2 and 4 (typ)", "",
             f"Each cell with larger drives, at the same table point (input slew "
             f"{rows[0][0].slew:g} ns, load {rows[0][0].load * 1e3:g} fF); rise is a dynamic "
             "cell's evaluate arc, fall its precharge arc; in brackets the ratio to drive 1; "
             "— where the catalogue has no such drive.", "",
             "| cell (drive 1) | area µm² d1 / d2 / d4 | rise ns d1 / d2 / d4 | "
             "fall ns d1 / d2 / d4 | leakage pW d1 / d2 / d4 |", "|---|---|---|---|---|"]
    for r in rows:
        cols = []
        for attr, fmt in (("area", "{:.2f}"), ("rise", "{:.4g}"), ("fall", "{:.4g}"),
                          ("leakage", "{:.4g}")):
            v = [None if f is None else getattr(f, attr) for f in r]
            cols.append(" / ".join("—" if x is None else fmt.format(x) for x in v) + " (" +
                        ", ".join(f"{x / v[0]:.2f}" for x in v[1:] if x is not None) + ")")
        lines.append(f"| `{r[0].cell}` | " + " | ".join(cols) + " |")
    return lines + [""]


def report(by_corner: dict[str, list[tuple[Figures, Figures]]],
           drives: list[list[Figures]] | None = None) -> str:
    lines = ["# Project cells against kit cells", "",
             "Written by `make views-report` (`wuprefix.liberty.compare`) from the committed "
             "Liberty views and the kit's standard-cell Liberty of the same corner. Same table "
             "point in both (both on the kit's 7x7 grid): a grid point of both files for the 1x "
             "cells, interpolated bilinearly in the kit's tables of larger drives, whose load "
             "index is larger. Delay: worst arc, 50 %–50 %; for the dynamic AND cells rise is "
             "the evaluate arc and fall the precharge arc. Ratios are project / kit.", ""]
    for corner, rows in by_corner.items():
        lines += _corner_table(corner, rows)
    lines += _drive_table(drives) if drives else []
    lines += ["Reading: the project's dynamic cells and XOR are double-height (7.56 µm); "
              "the dynamic AND cells (eight transistors: keeper, skewed inverter, clocked or "
              "data precharge) take two rows where the kit's and2_1 takes one, the clock "
              "inverters and buffers are single-height on the kit's CoreSite (3.78 µm) as the "
              "kit's are, and the static XOR is the kit's NOR + AOI21 form with kit-like "
              "widths (reports/layout.md). `wp_st_buf_2`/`_4` keep a 1x first stage "
              "(reports/sizing.md), so their input is `wp_st_buf_1`'s; at drive 4 the kit's "
              "larger first stage gives it the faster fall. The dual-rail buffers have no kit "
              "counterpart and are held against the kit buffer of their drive on X: their "
              "tables carry the load on XN as well (as in the adder, where XN feeds the "
              "complement inputs), and X waits for XN, so at drives 1 and 2 X is well behind "
              "the kit buffer; at drive 4 it is as fast as `wp_st_buf_4`'s. The kit has no "
              "XOR2 of drive 2 or 4: `wp_st_xor2_2` and `wp_st_xor2_4` (every device 2 and 4 "
              "times the drive-1 width) stand against `sg13g2_xor2_1`, so their area ratio is "
              "not a like-for-like figure.", ""]
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    by_corner = {k: compare(k) for k in CORNER_NAMES}
    (kit.REPO / "reports" / "views.md").write_text(report(by_corner, drive_rows("typ")))
    for k, rows in by_corner.items():
        for a, b in rows:
            print(f"{k}: {a.cell} vs {b.cell}: area {a.area / b.area:.2f}x, "
                  f"rise {a.rise / b.rise:.2f}x, fall {a.fall / b.fall:.2f}x, "
                  f"leakage {a.leakage / b.leakage:.2f}x")
    return 0


if __name__ == "__main__":
    from wuprefix import cli
    sys.exit(cli.run(main))
