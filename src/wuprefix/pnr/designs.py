"""ORFS design folders of the generated adders, from one template.

A design name says what it is: ``<tree><n>_<style>`` (``bk32_oe``, every cell
at drive 1, the default), ``<tree><n>_<style>_d<drive>`` (``ks8_oe_d2``, one
drive forced, ``make adder DRIVE=2``), ``<tree><n>_<style>_auto`` (drives chosen
by the generator, ``DRIVE=auto``), ``ks<n>_static`` (kit cells of drive 1)
or ``ks<n>_static_d2`` (the kit's drive-2 cells, ``static_ref.allowed``).  A design with a folder of its own under ``pnr/`` (the four
8-bit adders, the every-cell block) uses it; any other generated adder gets
``build/pnr/designs/<design>/`` written from ``pnr/adder/*.in``, with a die
grown to its cells and pins by the settings of ``pnr/adder/floorplan.mk``.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .. import kit
from ..tree import drives, static_ref
from ..tree.verilog import module_name
from ..tree.build import MATRIX_WIDTHS
from ..tree.prefix import STYLES
from ..tree.trees import TREES
from .design import read as read_design

PNR = kit.REPO / "pnr"
TEMPLATE = PNR / "adder"
GENERATED = kit.BUILD / "pnr" / "designs"
SITE_W, ROW_H = 0.48, 3.78          # CoreSite (FACTS: tech LEF)
_NAME = re.compile(r"^(ks|bk|hc)(\d+)_(dom|d3l|oe|static)(?:_(auto|d\d+))?$")


class DesignNameError(ValueError):
    pass


@dataclass(frozen=True)
class AdderName:
    tree: str
    n: int
    style: str                      # a style, or "static"
    drive: str | int = drives.DEFAULT  # the generator's DRIVE (tree.drives)

    @property
    def design(self) -> str:
        if self.style == "static":
            return module_name(self.n, "static", self.tree, static_ref.name_drive(self.drive))
        return module_name(self.n, self.style, self.tree, self.drive)


def parse_name(design: str) -> AdderName:
    m = _NAME.match(design)
    if not m:
        raise DesignNameError(f"'{design}' is no adder design name: want <tree><n>_<style>, "
                              f"tree in {', '.join(TREES)}, style in {', '.join(STYLES)}, "
                              "or ks<n>_static")
    tree, n, style = m.group(1), int(m.group(2)), m.group(3)
    if style == "static" and tree != "ks":
        raise DesignNameError(f"'{design}': the static reference is ks<n>_static")
    if m.group(4) is None:
        return AdderName(tree, n, style)
    if style == "static":
        return _static_name(design, n, m.group(4))
    try:
        name = AdderName(tree, n, style, drives.parse(m.group(4).removeprefix("d")))
    except drives.DriveError as err:
        raise DesignNameError(f"'{design}': {err}") from None
    if name.design != design:       # the default drive carries no suffix
        raise DesignNameError(f"'{design}': at the default drive the design is '{name.design}'")
    return name


def _static_name(design: str, n: int, drive: str) -> AdderName:
    """``ks<n>_static_d<k>``: a kit drive other than 1 (1 is ``ks<n>_static`` itself)."""
    try:
        d = static_ref.name_drive(drive.removeprefix("d"))
    except (drives.DriveError, static_ref.StaticDriveError) as err:
        raise DesignNameError(f"'{design}': {err}") from None
    if d == drives.DEFAULT:
        raise DesignNameError(f"'{design}': the static adder of drive 1 is ks{n}_static")
    return AdderName("ks", n, "static", d)


def matrix(widths=MATRIX_WIDTHS) -> list[str]:
    """The release matrix: every tree x width x style, and the static adder per width."""
    out = [AdderName(t, n, s).design for n in widths for t in TREES for s in STYLES]
    return out + [AdderName("ks", n, "static").design for n in widths]


def setting(path: Path, name: str) -> list[str]:
    """A value set in a make fragment (``export NAME = words``), as words."""
    text = path.read_text().replace("\\\n", " ")
    m = re.search(rf"^export\s+{name}\s*=\s*([^#\n]*)", text, re.M)
    if not m:
        raise KeyError(f"{path}: no setting {name}")
    return m.group(1).split()


def _pin_setting(name: str) -> float:
    m = re.search(rf"^set\s+{name}\s+([\d.]+)", (PNR / "pins.tcl").read_text(), re.M)
    if not m:
        raise KeyError(f"{PNR / 'pins.tcl'}: no 'set {name}'")
    return float(m.group(1))


def cell_areas() -> dict[str, float]:
    """Cell -> area (µm²): the kit's from its typical Liberty, the project's from
    their LEF views (what the placer places; a cell drawn since the Liberty was
    last characterised has its LEF already)."""
    return static_ref.cell_areas() | view_areas()


def view_areas(views: Path = kit.REPO / "views") -> dict[str, float]:
    """Area (µm²) of every MACRO of the project's LEF views, from its SIZE."""
    out = {}
    for lef in sorted(views.glob("wp_*/wp_*.lef")):
        for m in re.finditer(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                             lef.read_text(), re.S):
            out[m[1]] = float(m[2]) * float(m[3])
    return out


def cell_area(netlist: Path) -> float:
    areas, d = cell_areas(), read_design(netlist)
    missing = sorted({i.cell for i in d.insts.values()} - areas.keys())
    if missing:
        raise KeyError(f"{netlist}: no Liberty area for {', '.join(missing)}")
    return sum(areas[i.cell] for i in d.insts.values())


def _up(x: float, step: float) -> float:
    return round(math.ceil(round(x / step, 6)) * step, 4)


def floorplan(area: float, inputs: int, outputs: int) -> tuple[str, str]:
    """(DIE_AREA, CORE_AREA) for ``area`` µm² of cells and the given pin counts."""
    fp = TEMPLATE / "floorplan.mk"
    util = float(setting(fp, "WP_UTILISATION")[0])
    min_w, min_h = map(float, setting(fp, "WP_MIN_CORE"))
    mx, my = map(float, setting(fp, "WP_CORE_MARGIN"))
    pin_margin = float(setting(fp, "WP_PIN_MARGIN")[0])
    y0 = _pin_setting("wp_y0")
    last_pin = y0 + max((inputs - 1) * _pin_setting("wp_in_step"),
                        (outputs - 1) * _pin_setting("wp_out_step"))
    h = max(min_h, math.sqrt(area / util), last_pin + pin_margin - 2 * my)
    rows = math.ceil(round(h / ROW_H, 6))
    h = (rows + rows % 2) * ROW_H                  # an even number of rows, as pnr/ks8_*
    w = _up(max(min_w, area / util / h), SITE_W)
    core = (mx, my, mx + w, my + h)
    die = (0, 0, core[2] + mx, core[3] + my)
    fmt = lambda box: " ".join(f"{v:.2f}" for v in box)
    return fmt(die), fmt(core)


def folder(design: str) -> Path:
    """The design's ORFS folder: its own under pnr/, else the generated one."""
    own = PNR / design
    return own if (own / "config.mk").exists() else GENERATED / design


def netlist(design: str) -> Path:
    return kit.BUILD / "adders" / f"{design}.v"


def generate(design: str) -> Path:
    """Write ``build/pnr/designs/<design>/`` (needs the netlist); returns the folder."""
    parse_name(design)
    src = netlist(design)
    if not src.exists():
        raise FileNotFoundError(f"{src}: netlist missing (run `make adder` or `make adders`)")
    d = read_design(src)
    ins = sum(1 for k in d.ports.values() if k == "input")
    ins -= sum(1 for p in d.ports if p in ("CLK", "RST_N"))   # bottom edge, pnr/pins.tcl
    outs = sum(1 for k in d.ports.values() if k == "output")
    die, core = floorplan(cell_area(src), ins, outs)
    out = GENERATED / design
    out.mkdir(parents=True, exist_ok=True)
    values = {"design": design, "die_area": die, "core_area": core}
    for name in ("config.mk", "constraint.sdc"):
        text = Template((TEMPLATE / f"{name}.in").read_text()).substitute(values)
        (out / name).write_text(text)
    return out
