"""The double-height cell template: boundary, rails, wells and taps.

Height 7.56 µm (two kit rows), width a whole number of 0.48 µm sites.  VSS
rails on both outer edges, VDD on the shared middle rail, each 0.44 µm
wide and centred on its edge, as the kit's single-height cells draw them,
so kit cells abut above and below (mirrored) and beside.  Rail taps sit as
in the kit cells: ptap Activ under pSD beneath each VSS rail, ntap Activ in
the NWell beneath the VDD rail.  The NWell spans both PMOS bands across the
middle rail.

These figures are the template's own (height, site, rails, tap and well
bands, matched to the kit cells); everything inside the cell comes from the
rule table.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ..rules import RuleTable
from .layers import gds

DBU = 0.001
SITE_W = 0.48
ROW_H = 3.78
CELL_H = 2 * ROW_H
SITE_NAME = "DoubleSite"
RAIL_HALF = 0.22          # rail Metal1 half-width (0.44 wide)
TAP_HALF = 0.15           # tap Activ half-height
PSD_TAP_HALF = 0.18       # pSD half-height over the ptap
PSD_TAP_OVERHANG = 0.07   # pSD beyond the cell edge, as the kit cells draw it
NWELL_EDGE = 1.75         # NWell starts this far from each VSS edge
NWELL_OVERHANG = 0.24     # NWell beyond the cell edge, as the kit cells draw it


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Rails:
    """Rail centre lines (µm) and nets, bottom to top."""
    lines: tuple[tuple[float, str], ...] = ((0.0, "VSS"), (ROW_H, "VDD"), (CELL_H, "VSS"))


def _box(x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
    return kdb.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


def _layer(layout: kdb.Layout, name: str) -> int:
    layer, datatype = gds(name)
    return layout.layer(layer, datatype)


def _tap_contacts(width: float, y: float, rules: RuleTable) -> list[kdb.Box]:
    """One contact per site, centred in the site, on the rail centre line."""
    half = rules["Cnt_a"] / 2
    sites = round(width / SITE_W)
    return [_box((k + 0.5) * SITE_W - half, y - half, (k + 0.5) * SITE_W + half, y + half)
            for k in range(sites)]


def draw_frame(layout: kdb.Layout, cell: kdb.Cell, sites: int, rules: RuleTable) -> None:
    """Draw boundary, rails (with pins and labels), taps and NWell into ``cell``."""
    if sites < 1:
        raise TemplateError(f"{cell.name}: a cell is at least one site wide, not {sites}")
    w = sites * SITE_W
    shapes = lambda name: cell.shapes(_layer(layout, name))  # noqa: E731
    shapes("prBoundary.boundary").insert(_box(0, 0, w, CELL_H))
    for y, net in Rails().lines:
        rail = _box(0, y - RAIL_HALF, w, y + RAIL_HALF)
        shapes("Metal1").insert(rail)
        shapes("Metal1.pin").insert(rail)
        shapes("Metal1.text").insert(kdb.Text(net, kdb.Trans(round(w / 2 / DBU), round(y / DBU))))
        shapes("Activ").insert(_box(0, y - TAP_HALF, w, y + TAP_HALF))
        for c in _tap_contacts(w, y, rules):
            shapes("Cont").insert(c)
        if net == "VSS":
            shapes("pSD").insert(_box(-PSD_TAP_OVERHANG, y - PSD_TAP_HALF,
                                      w + PSD_TAP_OVERHANG, y + PSD_TAP_HALF))
    shapes("NWell").insert(_box(-NWELL_OVERHANG, NWELL_EDGE, w + NWELL_OVERHANG,
                                CELL_H - NWELL_EDGE))


def frame_gds(name: str, sites: int, rules: RuleTable, path) -> None:
    """A lone template frame, written to ``path`` (for the template's own DRC)."""
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    draw_frame(layout, cell, sites, rules)
    layout.write(str(path))
