"""The netlist each cell is characterised on, and its area.

The Magic extraction (C with coupling, ``verify.extract.extracted_path``) where it
exists; otherwise (cells not laid out yet) the schematic netlist of the
same cell, and the Liberty says which was used.
"""
from __future__ import annotations


from .. import kit
from ..layout.__main__ import STICKS
from ..netlists.generate import netlist_text
from ..verify.extract import extracted_path

SOURCE_EXTRACTED = "extracted (Magic, C with coupling)"


class SourceError(RuntimeError):
    pass


def cell_netlist(name: str) -> tuple[str, str]:
    """(netlist text, source): the extraction; the schematic only for a cell that
    has no stick file (no layout) yet.  A laid-out cell without its extraction
    is an error, so a missing ``make extract`` never passes for a schematic run."""
    p = extracted_path(name)
    if p.exists():
        return p.read_text(), SOURCE_EXTRACTED
    if (STICKS / f"{name}.stick").exists():
        raise SourceError(f"{name} has a layout but no extracted netlist {p}; run make extract")
    return netlist_text(name), "schematic (no layout yet)"


def area(name: str) -> float | None:
    """Cell area (um^2) from the built GDS's prBoundary (the placement outline,
    as in the LEF's SIZE; wells and implants overhang it); None before layout."""
    gds = kit.BUILD / "cells" / f"{name}.gds"
    if not gds.exists():
        return None
    from ..verify import cell_box, read_cell
    ly, cell = read_cell(gds, name)
    box = cell_box(ly, cell)
    return round(box.width() * box.height() * ly.dbu ** 2, 4)
