"""One design's figures at one corner, read from its row entry through the
comparison's own row definitions (``compare.tables``), so the front prints
what the comparison would."""
from __future__ import annotations

from ..compare.matrix_report import corner_entry
from ..compare.tables import ROWS
from .crossing import Point

_ROW = {r.label.strip(): r for r in ROWS}
# Column -> the comparison's row (its label in compare.tables; the format is the row's)
COLUMNS = {"eval": "evaluation delay (ps)", "pre": "precharge delay (ps)",
           "energy": "energy per add (pJ)", "clock": "of which clock tree (pJ)",
           "ed": "E·D (pJ·ps)", "cell_area": "cell area (µm²)"}


def value(entry: dict, column: str, corner: str) -> float | None:
    c = corner_entry(entry, corner)
    return None if c is None else _ROW[COLUMNS[column]].get(c, entry["style"])


def fmt(column: str, v: float | None) -> str:
    return "—" if v is None else _ROW[COLUMNS[column]].fmt.format(v)


def point(design: str, entry: dict, corner: str) -> Point | None:
    d, e = value(entry, "eval", corner), value(entry, "energy", corner)
    return None if d is None or e is None else Point(design, d, e)


def points(entries: dict[str, dict], corner: str) -> list[Point]:
    return [p for d, e in entries.items() if (p := point(d, e, corner)) is not None]
