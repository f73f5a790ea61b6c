"""Verification runners: DRC, LVS, XOR against kit cells, pin access, abutment.

This module holds the few look-ups the runners share; kit and flow paths come
from ``kit.py`` and layer numbers from ``layout.layers`` (the kit's lyp).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import kit

# Kit and flow paths live in kit.py; re-exported for the runners.
from ..kit import (drc_script, lvs_script, python_exe, site_size, stdcell_gds,  # noqa: E402,F401
                   stdcell_lef, tool_env, tracks, tracks_file)
from ..layout.layers import table as _lyp_layers  # noqa: E402


def layer(name: str) -> db.LayerInfo:
    """``layer('Metal1.pin')`` -> LayerInfo(8, 2), from the kit's sg13g2.lyp."""
    try:
        num, dt = _lyp_layers()[name]
    except KeyError:
        raise kit.KitError(f"layer '{name}' not in {kit.layer_properties()}") from None
    return db.LayerInfo(num, dt)


def layer_index(ly: db.Layout, name: str) -> int:
    return ly.layer(layer(name))


def cell_box(ly: db.Layout, cell: db.Cell) -> db.Box:
    """Cell outline from prBoundary (boundary purpose, 189/4), in dbu."""
    box = cell.dbbox_per_layer(layer_index(ly, "prBoundary.boundary"))
    if box.empty():
        raise ValueError(f"cell {cell.name}: no prBoundary.boundary shape")
    return box.to_itype(ly.dbu)


def read_cell(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"{gds}: no cell '{top}'")
    return ly, ly.cell(top)


# Pin labels: texts on these layers that sit on a Metal1.pin shape.
LABEL_LAYERS = ("Metal1.text", "Metal1.label")


def pin_regions(ly: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    """Pin name -> its Metal1 (merged drawing polygons under the pin label).

    A pin is the merged Metal1.drawing polygon(s) under a text on Metal1.text
    or Metal1.label that lies on a Metal1.pin shape; texts with the same name
    form one pin.  Shared by the pin-access check and the LEF writer/checker.
    """
    metal = db.Region(cell.begin_shapes_rec(layer_index(ly, "Metal1.drawing"))).merged()
    pin = db.Region(cell.begin_shapes_rec(layer_index(ly, "Metal1.pin"))).merged()
    out: dict[str, db.Region] = {}
    for lname in LABEL_LAYERS:
        for text in db.Texts(cell.begin_shapes_rec(layer_index(ly, lname))).each():
            spot = db.Region(text.bbox().enlarged(1, 1))
            if pin.interacting(spot).is_empty():
                continue          # a text off the pin purpose is no pin label
            out.setdefault(text.string, db.Region()).insert(metal.interacting(spot))
    return {n: r.merged() for n, r in out.items()}
