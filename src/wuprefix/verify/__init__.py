"""Verification runners: DRC, LVS, XOR against kit cells, pin access, abutment.

This module holds the few kit look-ups the runners share.  They build on
``kit.pdk_root()`` (kit.py has no accessor for these files yet); ORFS files
come from ``$FLOW_HOME``.  Layer numbers, the site width and the routing
tracks are read from the kit / flow files, never typed in.
"""
from __future__ import annotations

import os
import re
import sys
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from .. import kit

STDCELL_LIB = "sg13g2_stdcell"


def klayout_tech() -> Path:
    return kit.pdk_root() / "libs.tech/klayout/tech"


def _need(path: Path) -> Path:
    if not path.exists():
        raise kit.KitError(f"kit file missing: {path} (kit at PDK_ROOT={os.environ.get('PDK_ROOT')})")
    return path


def drc_script() -> Path:
    return _need(klayout_tech() / "drc/run_drc.py")


def lvs_script() -> Path:
    return _need(klayout_tech() / "lvs/run_lvs.py")


def stdcell_gds() -> Path:
    return _need(kit.pdk_root() / f"libs.ref/{STDCELL_LIB}/gds/{STDCELL_LIB}.gds")


def stdcell_lef() -> Path:
    return _need(kit.pdk_root() / f"libs.ref/{STDCELL_LIB}/lef/{STDCELL_LIB}.lef")


def tracks_file() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise kit.KitError("FLOW_HOME is not set: it must name the ORFS flow folder (make_tracks.tcl)")
    return _need(Path(home) / "platforms/ihp-sg13g2/make_tracks.tcl")


def python_exe() -> str:
    # The kit scripts import klayout.db and call the klayout binary; the
    # kit's own interpreter is $PYTHON_EXE, the venv also has klayout.db.
    return os.environ.get("PYTHON_EXE") or sys.executable


def tool_env() -> dict[str, str]:
    return kit.tool_env()


@lru_cache(maxsize=None)
def _lyp_layers() -> dict[str, tuple[int, int]]:
    out = {}
    for props in ET.parse(kit.layer_properties()).getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source") or ""
        m = re.match(r"\s*(\d+)/(\d+)", src)
        if name and m:
            out[name] = (int(m[1]), int(m[2]))
    return out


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


@lru_cache(maxsize=None)
def site_size() -> tuple[float, float]:
    """(width, height) of the kit's CoreSite in µm, from its stdcell LEF."""
    text = stdcell_lef().read_text()
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise kit.KitError(f"no CoreSite SIZE in {stdcell_lef()}")
    return float(m[1]), float(m[2])


@lru_cache(maxsize=None)
def tracks(metal: str) -> dict[str, float]:
    """ORFS routing tracks of one layer: x_offset, x_pitch, y_offset, y_pitch (µm)."""
    for line in tracks_file().read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == "make_tracks" and words[1] == metal:
            opts = dict(zip(words[2::2], words[3::2]))
            return {k.lstrip("-"): float(v) for k, v in opts.items()}
    raise kit.KitError(f"no make_tracks line for {metal} in {tracks_file()}")


def read_cell(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"{gds}: no cell '{top}'")
    return ly, ly.cell(top)
