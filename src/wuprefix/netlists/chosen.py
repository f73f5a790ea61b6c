"""The widths ``make size`` chose (``sizing.json``), read back into ``Sizes``.

``load_sizes(style)`` merges ``widths.common`` with the style's own section
(``dom.wclk_p``, ``d3l.wpre``, ``oe.wpre``); a field a style's cells never
use is set to the kit minimum, so a wrong pairing shows up as a
minimum-width device rather than silently borrowing another style's width.
Every width carries its unit, sits on the layout grid and is at least the
kit minimum, or the file is refused.
"""
from __future__ import annotations

import json
from decimal import Decimal
from pathlib import Path

import hdl21 as h
from hdl21.prefix import Prefix

from .. import kit
from ..cells import DRIVES
from ..errors import SizingError
from .sizes import INV_RATIO, Sizes

SIZING_JSON = kit.REPO / "sizing.json"
GRID = Decimal("0.005")       # layout grid (µm)
KIT_MIN = Decimal("0.15")     # the kit's minimum MOS width (µm)
UNIT = "um"


# ------------------------------------------------------------ width values
def um(value) -> h.Prefixed:
    """A width in µm as an hdl21 quantity (exact decimal, no float noise)."""
    return h.Prefixed(number=Decimal(str(value)), prefix=Prefix.MICRO)


def read_width(name: str, entry) -> Decimal:
    """A width from ``sizing.json``: {"value": x, "unit": "um"}, on the grid, >= kit minimum."""
    if not isinstance(entry, dict) or "value" not in entry or "unit" not in entry:
        raise SizingError(f"width '{name}' must be an object with 'value' and 'unit', got {entry!r}")
    if entry["unit"] != UNIT:
        raise SizingError(f"width '{name}' has unit {entry['unit']!r}; sizing.json widths are in "
                          f"{UNIT!r}")
    if isinstance(entry["value"], bool) or not isinstance(entry["value"], (int, float)):
        raise SizingError(f"width '{name}' value {entry['value']!r} is not a number")
    v = Decimal(str(entry["value"]))
    if v < KIT_MIN:
        raise SizingError(f"width '{name}' = {v} µm is below the kit minimum {KIT_MIN} µm")
    if v % GRID:
        raise SizingError(f"width '{name}' = {v} µm is not on the {GRID} µm grid")
    return v


def section(key: str, what: str, target: str, path: Path = SIZING_JSON):
    """One top-level section of ``sizing.json`` (``what`` names it in the error;
    ``target`` is the make target that writes it)."""
    try:
        return json.loads(Path(path).read_text())[key]
    except FileNotFoundError:
        raise SizingError(f"{path} not found: run `make size`") from None
    except KeyError:
        raise SizingError(f"{path}: no '{key}' ({what}); run `make {target}`") from None


def load_sizes(style: str, path: Path = SIZING_JSON) -> Sizes:
    """The widths for one style's cells (``dom``, ``d3l``, ``oe`` or ``st``)."""
    if style not in ("dom", "d3l", "oe", "st"):
        raise SizingError(f"unknown style '{style}'; use dom, d3l, oe or st")
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"{path} not found: run `make size`") from None
    widths = data.get("widths", {})
    common = {k: read_width(k, e) for k, e in widths.get("common", {}).items()}
    need = {"wn", "wkeep", "winv_n", "wst_n", "wst_p"}
    if need - common.keys():
        raise SizingError(f"{path}: widths.common lacks {sorted(need - common.keys())}")
    own = {k: read_width(f"{style}.{k}", e) for k, e in widths.get(style, {}).items()}
    want = {"dom": {"wclk_p"}, "d3l": {"wpre"}, "oe": {"wpre"}, "st": set()}[style]
    if want - own.keys():
        raise SizingError(f"{path}: widths.{style} lacks {sorted(want - own.keys())}")
    ratio = data.get("ratios", {}).get("inv_ratio", {}).get("value")
    if ratio != INV_RATIO:
        raise SizingError(f"{path}: inv_ratio {ratio} differs from the netlists' INV_RATIO "
                          f"{INV_RATIO}")
    fields = {k: um(v) for k, v in common.items() if k in need}
    fields["wclk_p"] = um(own.get("wclk_p", KIT_MIN))
    fields["wpre"] = um(own.get("wpre", KIT_MIN))
    for key in ("wpre", "wclk_p"):
        fields[f"{key}_drives"] = _drive_widths(own, key, key in want)
    return Sizes(**fields)


def _drive_widths(own: dict, key: str, used: bool) -> tuple:
    """((drive, width), ...) of the pull-up above drive 1 (``<key>_<drive>`` entries);
    the kit minimum at every drive for a pull-up the style never uses.  A drive
    whose entry is missing is left out: ``Sizes.scaled`` refuses it by name."""
    if not used:
        return tuple((d, um(KIT_MIN)) for d in DRIVES[1:])
    return tuple((d, um(own[f"{key}_{d}"])) for d in DRIVES[1:] if f"{key}_{d}" in own)
