"""The comparison tables as data: each row's label, where its figure comes
from in the run's results, and how it is printed.

The report writer prints these rows; ``trace`` reads a written report back
and checks every measured figure against the results through the same row
definitions, and every normalised figure against the ratio of the results'
own values, so no figure of the tables can be typed in.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .. import kit
from ..pnr.report import NAMES as PNR_NAMES

STYLES = ("dom", "d3l", "oe", "static")
TITLE = {"dom": "domino", "d3l": "D3L", "oe": "odd/even", "static": "static (kit)"}
DESIGN = {s: f"ks8_{s}" for s in STYLES}


@dataclass(frozen=True)
class Row:
    label: str
    get: Callable[[dict, str], float | None]     # (entry of one style and corner, style)
    fmt: str                                     # format of the absolute figure
    normalise: bool = True                       # has a "/ domino" column
    paper: str | None = None                     # the paper's column key, if it has one


def _delay(key):
    return lambda e, s: e["delay"][key]["s"] * 1e12 if key in e["delay"] else None


def _energy(supply=None):
    def get(e, s):
        j = e["energy"]["per_add_J"]
        return (sum(j.values()) if supply is None else j[supply]) * 1e12
    return get


def _share(e, s):
    j = e["energy"]["per_add_J"]
    return 100 * j["VDDCLK"] / sum(j.values())


def _ed(e, s):
    return _energy()(e, s) * _delay("eval")(e, s)


def _leak(state, supply=None):
    def get(e, s):
        if "leakage" not in e:
            return None
        cur = e["leakage"][state]
        return (sum(cur.values()) if supply is None else cur[supply]) * 1e6
    return get


def _area(key):
    return lambda e, s: e["area"][key] if "area" in e else None


ROWS = (
    Row("evaluation delay (ps)", _delay("eval"), "{:.0f}", paper="eval"),
    Row("  of which clock-tree insertion (ps)", _delay("clock"), "{:.0f}", normalise=False),
    Row("precharge delay (ps)", _delay("pre"), "{:.0f}", paper="pre"),
    Row("outputs low after precharge (ps)", _delay("out_pre"), "{:.0f}"),
    Row("energy per add (pJ)", _energy(), "{:.3f}", paper="energy"),
    Row("  of which clock tree (pJ)", _energy("VDDCLK"), "{:.3f}", normalise=False,
        paper="clock_energy"),
    Row("  clock tree share (%)", _share, "{:.1f}", normalise=False, paper="clock_share"),
    Row("  of which input drivers (pJ)", _energy("VDDDRV"), "{:.3f}", normalise=False),
    Row("E·D (pJ·ps)", _ed, "{:.0f}", paper="ed"),
    Row("leakage, outputs low (µA)", _leak("low"), "{:.3f}", paper="leak"),
    Row("leakage, outputs high (µA)", _leak("high"), "{:.3f}"),
    Row("  clock tree, outputs low (µA)", _leak("low", "VDDCLK"), "{:.3f}", normalise=False,
        paper="clock_leak"),
    Row("cell area (µm²)", _area("cell_um2"), "{:.1f}", paper="area"),
    Row("routed core area (µm²)", _area("core_um2"), "{:.0f}"),
)
NORM = "{:.2f}"


def entry(res: dict, style: str, corner: str) -> dict:
    e = dict(res["adders"][style][corner])
    if style in res.get("area", {}):
        e["area"] = res["area"][style]
    return e


def value(res: dict, row: Row, style: str, corner: str) -> float | None:
    if style not in res["adders"] or corner not in res["adders"][style]:
        return None
    return row.get(entry(res, style, corner), style)


def ratio(res: dict, row: Row, style: str, corner: str) -> float | None:
    v, ref = value(res, row, style, corner), value(res, row, "dom", corner)
    return None if v is None or not ref else v / ref


# --------------------------------------------------------------- area
def pnr_areas(path: Path | None = None) -> dict[str, dict[str, float]]:
    """Cell and core area of each adder, read from ``reports/pnr.md``."""
    path = path or kit.REPO / "reports" / "pnr.md"
    lines = [l for l in path.read_text().splitlines() if l.startswith("|")]
    header = [c.strip() for c in lines[0].strip("|").split("|")]
    by_title = {v: k for k, v in PNR_NAMES.items()}
    cols = {i: by_title.get(h) for i, h in enumerate(header)}
    out: dict[str, dict[str, float]] = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        key = {"cell area (µm²)": "cell_um2", "core area (µm²)": "core_um2"}.get(cells[0])
        if key is None:
            continue
        for i, c in enumerate(cells):
            design = cols.get(i)
            if design and re.fullmatch(r"[0-9.]+", c):
                style = design.removeprefix("ks8_")
                out.setdefault(style, {})[key] = float(c)
    return out
