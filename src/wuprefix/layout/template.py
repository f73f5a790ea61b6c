"""The cell templates (frames): boundary, rails, wells and taps.

Two frames, width a whole number of 0.48 µm sites in both:

* **double** (7.56 µm, two kit rows, site ``DoubleSite``): VSS rails on both
  outer edges, VDD on the shared middle rail; the NWell spans both PMOS
  bands across the middle rail.  For the dynamic cells, whose devices fill
  both halves.
* **single** (3.78 µm, one kit row, the kit's own ``CoreSite``): the lower
  half alone, VSS below and VDD above, as the kit's single-height cells
  (``sg13g2_inv_1``: FACTS.md "Kit cell cross-section"); the NWell ends
  past the VDD rail's ntap as the kit's does.  For one- and two-stage static
  cells (clock inverters, buffers), which fill one row.

Rails are 0.44 µm wide and centred on their edges, as the kit's cells draw
them, so kit cells abut above and below (mirrored) and beside.  Rail taps
sit as in the kit cells: ptap Activ under pSD beneath each VSS rail, ntap
Activ in the NWell beneath the VDD rail.

These figures are the template's own (heights, sites, rails, tap and well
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
CELL_H = 2 * ROW_H        # the double frame's height
SITE_NAME = "DoubleSite"  # the double frame's site (views/wuprefix_sites.lef)
KIT_SITE = "CoreSite"     # the kit's single-row site (its stdcell LEF)
RAIL_HALF = 0.22          # rail Metal1 half-width (0.44 wide)
TAP_HALF = 0.15           # tap Activ half-height
PSD_TAP_HALF = 0.18       # pSD half-height over the ptap
PSD_TAP_OVERHANG = 0.07   # pSD beyond the cell edge, as the kit cells draw it
NWELL_EDGE = 1.75         # NWell starts this far from each VSS edge
NWELL_OVERHANG = 0.24     # NWell beyond the cell edge, as the kit cells draw it


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Frame:
    """One template: its name in a stick (``frame <name>``), height, LEF site,
    rail centre lines (µm, net) bottom to top, and NWell y range (µm)."""
    name: str
    height: float
    site: str
    rails: tuple[tuple[float, str], ...]
    nwell: tuple[float, float]

    @property
    def rows(self) -> int:
        return round(self.height / ROW_H)


DOUBLE = Frame("double", CELL_H, SITE_NAME, ((0.0, "VSS"), (ROW_H, "VDD"), (CELL_H, "VSS")),
               (NWELL_EDGE, CELL_H - NWELL_EDGE))
# The kit's NWell ends NWELL_OVERHANG past the ntap (sg13g2_inv_1: 4.17 µm).
SINGLE = Frame("single", ROW_H, KIT_SITE, ((0.0, "VSS"), (ROW_H, "VDD")),
               (NWELL_EDGE, ROW_H + TAP_HALF + NWELL_OVERHANG))
FRAMES = {f.name: f for f in (DOUBLE, SINGLE)}


def frame_of_height(height: float) -> Frame:
    """The frame of a cell outline's height (µm)."""
    for f in FRAMES.values():
        if abs(f.height - height) < 1e-6:
            return f
    raise TemplateError(f"no frame of height {height:g} µm (frames: "
                        + ", ".join(f"{f.name} {f.height:g}" for f in FRAMES.values()) + ")")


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


def draw_frame(layout: kdb.Layout, cell: kdb.Cell, sites: int, rules: RuleTable,
               frame: Frame = DOUBLE) -> None:
    """Draw boundary, rails (with pins and labels), taps and NWell into ``cell``."""
    if sites < 1:
        raise TemplateError(f"{cell.name}: a cell is at least one site wide, not {sites}")
    w = sites * SITE_W
    shapes = lambda name: cell.shapes(_layer(layout, name))  # noqa: E731
    shapes("prBoundary.boundary").insert(_box(0, 0, w, frame.height))
    for y, net in frame.rails:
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
    shapes("NWell").insert(_box(-NWELL_OVERHANG, frame.nwell[0], w + NWELL_OVERHANG,
                                frame.nwell[1]))


def frame_gds(name: str, sites: int, rules: RuleTable, path, frame: Frame = DOUBLE) -> None:
    """A lone template frame, written to ``path`` (for the template's own DRC)."""
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    draw_frame(layout, cell, sites, rules, frame)
    layout.write(str(path))
