"""LEF-vs-GDS check: a cell's LEF says what its layout holds.

For each ``<cell>.lef`` against ``<cell>.gds`` (coordinates shifted to the
prBoundary's lower-left corner, as the LEF's ORIGIN 0 0):

* SIZE equals the prBoundary's width and height, and the MACRO names the cell;
* SITE is the site of the cell's frame (``layout/template.py``, from its height):
  DoubleSite for double-height cells, the kit's CoreSite for single-height ones;
* every RECT of a pin's PORT on Metal1 lies inside that pin's Metal1 in the
  GDS: the merged Metal1 under the pin's label (``verify.pin_regions``, the
  rule the pin-access check uses), so a rectangle on another net, or off
  metal, fails; a port on any other layer fails;
* every GDS pin appears as a LEF pin, and every LEF pin is a GDS pin;
* DIRECTION and USE agree with the cell catalogue (``layout.lef._direction``);
* every OBS rectangle lies on the same layer's metal in the GDS.

``python -m wuprefix.verify.lefcheck [--views D] [--cells D] [cell...]`` exits 1
on any failure, each failure naming the LEF file and the pin.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..layout import lef as writer
from ..layout import template as T
from . import cell_box, layer_index, pin_regions, read_cell


class LefParseError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list[tuple[str, tuple[float, ...]]] = field(default_factory=list)   # (layer, x0 y0 x1 y1)


@dataclass
class Macro:
    name: str
    size: tuple[float, float] | None = None
    origin: tuple[float, float] = (0.0, 0.0)
    site: str = ""
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: list[tuple[str, tuple[float, ...]]] = field(default_factory=list)


def _statements(text: str) -> list[list[str]]:
    """LEF text -> statements (word lists); ``;`` ends one, END lines stand alone."""
    out: list[list[str]] = []
    cur: list[str] = []
    for raw in text.splitlines():
        line = raw.split("#", 1)[0]
        for word in line.replace(";", " ; ").split():
            if word == ";":
                if cur:
                    out.append(cur)
                cur = []
            else:
                cur.append(word)
        # Block openers/closers carry no ';' (MACRO x, PIN x, PORT, OBS, END x).
        if cur and cur[0] in ("MACRO", "PIN", "PORT", "OBS", "END", "SITE", "PROPERTYDEFINITIONS"):
            out.append(cur)
            cur = []
    if cur:
        out.append(cur)
    return out


def parse(path: Path) -> dict[str, Macro]:
    """The MACROs of a LEF file (the subset the project writes and checks)."""
    macros: dict[str, Macro] = {}
    macro: Macro | None = None
    pin: Pin | None = None
    in_port = in_obs = in_site = in_defs = False
    layer = ""

    def num(words, i):
        try:
            return float(words[i])
        except (IndexError, ValueError):
            raise LefParseError(f"{path}: bad number in '{' '.join(words)}'") from None

    for st in _statements(path.read_text()):
        key = st[0]
        if in_site or in_defs:        # SITE and PROPERTYDEFINITIONS blocks are skipped
            if key == "END":
                in_site = in_defs = False
            continue
        if key == "SITE" and macro is None:
            in_site = True
        elif key == "PROPERTYDEFINITIONS":
            in_defs = True
        elif key == "MACRO":
            macro = macros.setdefault(st[1], Macro(st[1]))
        elif macro is None:
            continue
        elif key == "SIZE":
            if len(st) != 4 or st[2] != "BY":
                raise LefParseError(f"{path}: bad SIZE in MACRO {macro.name}")
            macro.size = (num(st, 1), num(st, 3))
        elif key == "ORIGIN":
            macro.origin = (num(st, 1), num(st, 2))
        elif key == "SITE":
            macro.site = st[1]
        elif key == "PIN":
            pin = macro.pins.setdefault(st[1], Pin(st[1]))
        elif key == "DIRECTION" and pin:
            pin.direction = st[1]
        elif key == "USE" and pin:
            pin.use = st[1]
        elif key == "PORT":
            in_port, layer = True, ""
        elif key == "OBS":
            in_obs, layer = True, ""
        elif key == "LAYER":
            layer = st[1]
        elif key == "RECT":
            if not layer:
                raise LefParseError(f"{path}: RECT before LAYER in MACRO {macro.name}")
            box = tuple(num(st, i) for i in range(1, 5))
            if in_port and pin:
                pin.rects.append((layer, box))
            elif in_obs:
                macro.obs.append((layer, box))
            else:
                raise LefParseError(f"{path}: RECT outside PORT/OBS in MACRO {macro.name}")
        elif key == "END":
            if in_port:
                in_port = False
            elif in_obs:
                in_obs = False
            elif pin and len(st) > 1 and st[1] == pin.name:
                pin = None
            elif len(st) > 1 and st[1] == macro.name:
                macro = None
    return macros


def _box(b: tuple[float, ...], dbu: float) -> db.Box:
    return db.Box(*(round(v / dbu) for v in b))


def check(lef_path: Path, gds: Path, name: str) -> list[str]:
    """Failures of one cell's LEF against its GDS (empty list: clean)."""
    where = f"{lef_path}"
    try:
        macros = parse(lef_path)
    except LefParseError as err:
        return [str(err)]
    if name not in macros:
        return [f"{where}: no MACRO {name}"]
    m = macros[name]
    ly, cell = read_cell(gds, name)
    dbu = ly.dbu
    box = cell_box(ly, cell)
    shift = db.Vector(box.left, box.bottom)     # LEF (0,0) = prBoundary lower-left
    bad: list[str] = []
    if m.origin != (0.0, 0.0):
        bad.append(f"{where}: MACRO {name}: ORIGIN {m.origin}, expected 0 0")
    size = (box.width() * dbu, box.height() * dbu)
    if m.size is None or any(round(a / dbu) != round(b / dbu) for a, b in zip(m.size, size)):
        bad.append(f"{where}: MACRO {name}: SIZE {m.size} differs from the prBoundary "
                   f"{size[0]:.3f} x {size[1]:.3f} of {gds}")
    try:
        site = T.frame_of_height(size[1]).site
    except T.TemplateError as err:
        bad.append(f"{where}: MACRO {name}: {err}")
    else:
        if m.site != site:
            bad.append(f"{where}: MACRO {name}: SITE '{m.site}', expected {site} "
                       f"(the site of a {size[1]:.2f} µm cell)")
    found = pin_regions(ly, cell)
    for pname in sorted(set(found) - set(m.pins)):
        bad.append(f"{where}: pin {pname} of {gds} is missing from the LEF")
    for pname, pin in m.pins.items():
        if pname not in found:
            bad.append(f"{where}: pin {pname} is not a labelled pin of {gds}")
            continue
        try:
            want = writer._direction(name, pname)
        except writer.LefError as err:
            bad.append(f"{where}: pin {pname}: {err}")
        else:
            if (pin.direction, pin.use) != want:
                bad.append(f"{where}: pin {pname}: DIRECTION {pin.direction} USE {pin.use}, "
                           f"catalogue says {want[0]} {want[1]}")
        if not pin.rects:
            bad.append(f"{where}: pin {pname} has no PORT shape")
        metal = found[pname].moved(-shift)
        for layer, r in pin.rects:
            if layer != "Metal1":
                bad.append(f"{where}: pin {pname}: RECT {r} on {layer}, pins are on Metal1")
            elif not (db.Region(_box(r, dbu)) - metal).is_empty():
                bad.append(f"{where}: pin {pname}: RECT {' '.join(map(str, r))} is not inside "
                           f"the Metal1 of net {pname} in {gds}")
    lyp = {lef: gds_name for gds_name, lef in writer.OBS_LAYERS}
    for layer, r in m.obs:
        if layer not in lyp:
            bad.append(f"{where}: OBS RECT {r} on unexpected layer {layer}")
            continue
        metal = db.Region(cell.begin_shapes_rec(layer_index(ly, lyp[layer]))).merged().moved(-shift)
        if not (db.Region(_box(r, dbu)) - metal).is_empty():
            bad.append(f"{where}: OBS RECT {' '.join(map(str, r))} on {layer} is not on "
                       f"{layer} in {gds}")
    return bad


def check_views(views: Path, cells_dir: Path, names: list[str] | None = None) -> list[str]:
    if names is None:
        names = sorted(p.stem for p in cells_dir.glob("*.gds") if not p.stem.endswith(".tmp"))
    bad = []
    for name in names:
        lef_path = writer.cell_lef(views, name)
        if not lef_path.exists():
            bad.append(f"{lef_path}: missing (cell {name} has a GDS)")
            continue
        bad += check(lef_path, cells_dir / f"{name}.gds", name)
    return bad


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.verify.lefcheck",
                                 description="Check each cell's LEF against its GDS.")
    ap.add_argument("--views", type=Path, default=writer.VIEWS)
    ap.add_argument("--cells", type=Path, default=writer.CELLS_DIR)
    ap.add_argument("names", nargs="*")
    a = ap.parse_args(argv)
    bad = check_views(a.views, a.cells, a.names or None)
    for line in bad:
        print(line, file=sys.stderr)
    if bad:
        print(f"LEF CHECK FAILED: {len(bad)} problem(s)", file=sys.stderr)
        return 1
    print("LEF check: clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
