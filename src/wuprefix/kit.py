"""Every path into the IHP SG13G2 kit and every environment setting, in one place.

Other modules ask this one; none builds a kit path itself.  A missing kit or
file fails with ``KitError`` naming the path and the variable that led to it.
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import KitError  # noqa: F401  (raised here; re-exported for callers)

PDK_NAME = "ihp-sg13g2"
REPO = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("WUPREFIX_BUILD", REPO / "build"))


@dataclass(frozen=True)
class Corner:
    """A simulation corner: ngspice model section, supply and temperature.

    ``liberty`` is the kit's name for the same corner, used to read its
    standard-cell Liberty (e.g. for the flip-flop load).
    """
    name: str
    section: str
    vdd: float
    temp: float
    liberty: str


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0, "typ_1p20V_25C"),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0, "fast_1p32V_m40C"),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / PDK_NAME
    if not kit.is_dir():
        raise KitError(f"kit not found: {kit} (from PDK_ROOT={root})")
    return kit


def _need(path: Path) -> Path:
    if not path.exists():
        raise KitError(f"kit file missing: {path} (kit at PDK_ROOT={os.environ.get('PDK_ROOT')})")
    return path


def drc_rule_decks() -> Path:
    return _need(pdk_root() / "libs.tech/klayout/tech/drc/rule_decks")


def drc_rule_values() -> Path:
    return _need(drc_rule_decks() / "sg13g2_tech_default.json")


def layer_properties() -> Path:
    return _need(pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp")


def spiceinit() -> Path:
    return _need(pdk_root() / "libs.tech/ngspice/.spiceinit")


def ngspice_models() -> Path:
    return _need(pdk_root() / "libs.tech/ngspice/models")


def lv_model_files() -> list[Path]:
    """What an ngspice run of the 1.2 V devices reads from the kit: the .spiceinit,
    the lv corner and model libraries and the PSP compact-model binaries."""
    models, osdi = ngspice_models(), pdk_root() / "libs.tech/ngspice/osdi"
    files = [spiceinit(), _need(models / "cornerMOSlv.lib"),
             *sorted(models.glob("sg13g2_moslv_*.lib")), *sorted(osdi.glob("psp103*.osdi"))]
    return [_need(f) for f in files]


def stdcell_liberty(corner: Corner) -> Path:
    return _need(pdk_root() / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner.liberty}.lib")


STDCELL_LIB = "sg13g2_stdcell"


def klayout_tech() -> Path:
    return _need(pdk_root() / "libs.tech/klayout/tech")


def drc_script() -> Path:
    return _need(klayout_tech() / "drc/run_drc.py")


def lvs_script() -> Path:
    return _need(klayout_tech() / "lvs/run_lvs.py")


def stdcell_gds() -> Path:
    return _need(pdk_root() / f"libs.ref/{STDCELL_LIB}/gds/{STDCELL_LIB}.gds")


def stdcell_lef() -> Path:
    return _need(pdk_root() / f"libs.ref/{STDCELL_LIB}/lef/{STDCELL_LIB}.lef")


def flow_home() -> Path:
    """OpenROAD-flow-scripts: the folder holding its Makefile and platforms."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise KitError("FLOW_HOME is not set: it must name the ORFS flow folder")
    return _need(Path(home) / "Makefile").parent


def tracks_file() -> Path:
    """ORFS routing tracks of the platform (make_tracks.tcl)."""
    return _need(flow_home() / "platforms/ihp-sg13g2/make_tracks.tcl")


def magicrc() -> Path:
    return _need(pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc")


def python_exe() -> str:
    # The kit's run_drc.py/run_lvs.py run under $PYTHON_EXE; the venv also has klayout.db.
    import sys
    return os.environ.get("PYTHON_EXE") or sys.executable


def stdcell_cdl() -> Path:
    """The kit's transistor netlists of its standard cells (LVS reference)."""
    return _need(pdk_root() / f"libs.ref/{STDCELL_LIB}/cdl/{STDCELL_LIB}.cdl")


def stdcell_verilog() -> list[Path]:
    folder = pdk_root() / "libs.ref/sg13g2_stdcell/verilog"
    return [_need(folder / "sg13g2_stdcell.v"), _need(folder / "sg13g2_udp.v")]


@lru_cache(maxsize=None)
def site_size() -> tuple[float, float]:
    """(width, height) of the kit's CoreSite in µm, from its stdcell LEF."""
    text = stdcell_lef().read_text()
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise KitError(f"no CoreSite SIZE in {stdcell_lef()}")
    return float(m[1]), float(m[2])


@lru_cache(maxsize=None)
def tracks(metal: str) -> dict[str, float]:
    """ORFS routing tracks of one layer: x_offset, x_pitch, y_offset, y_pitch (µm)."""
    for line in tracks_file().read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == "make_tracks" and words[1] == metal:
            opts = dict(zip(words[2::2], words[3::2]))
            return {k.lstrip("-"): float(v) for k, v in opts.items()}
    raise KitError(f"no make_tracks line for {metal} in {tracks_file()}")


def tool_env() -> dict[str, str]:
    """Environment for ngspice and the kit's scripts.

    The shell's default PDK=sky130A breaks the OSDI model loading, so PDK is
    always forced to this kit.
    """
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["PDK"] = PDK_NAME
    # ngspice's OpenMP threads spin while waiting; two ngspice runs on two
    # cores then take 16 s instead of 0.25 s (measured).  Passive waiting fixes it.
    env["OMP_NUM_THREADS"] = "1"
    env["OMP_WAIT_POLICY"] = "passive"
    return env


def tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise KitError(f"tool not on PATH: {name}")
    return found
