"""Static reference: Yosys maps {COUT, S} = A + B onto three kit cells.

Kogge–Stone structure from Yosys's ``+/choices/kogge-stone.v`` techmap, then
ABC restricted to sg13g2_a21o_1, sg13g2_and2_1 and sg13g2_xor2_1 (every
other Liberty cell is passed as -dont_use).  The netlist has the same ports
as the dynamic adders, so the same bench checks it.

At a larger kit drive (``DRIVE=2``, the energy–delay front of ``make
front``) each of the three functions is the kit's cell of the largest drive
up to that one (``allowed``): the kit draws a21o and and2 at drives 1 and 2
and xor2 at drive 1 only, so ``ks<n>_static_d2`` holds a21o_2, and2_2 and
xor2_1, and no drive 4 exists (refused: it would repeat drive 2).  Drive 1
is the reference itself, ``ks<n>_static``.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit

ALLOWED = ("sg13g2_a21o_1", "sg13g2_and2_1", "sg13g2_xor2_1")
FUNCTIONS = tuple(c.removeprefix("sg13g2_").rsplit("_", 1)[0] for c in ALLOWED)
# No ``dch``: with only these three cells (no inverter in the library), Yosys
# 0.69's ABC after ``dch -f`` returns wrong netlists -- 8 bits with plain
# ``map`` (9 a21o, 13 and2, 14 xor2: bits 1-3 lose their propagate XOR), 16 bits
# and up even with ``map -a``.  The exhaustive bench and a Yosys SAT miter both
# show it; allowing sg13g2_inv_1 makes dch correct again.  Without dch every
# width maps correctly (8 bits: 11 a21o, 12 and2, 15 xor2).
ABC_SCRIPT = "+strash;map;topo"
_CELL = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", re.M)
_AREA = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*area\s*:\s*([\d.]+)", re.M)


@dataclass(frozen=True)
class StaticRef:
    netlist: Path
    counts: dict[str, int]
    area: float          # um^2, summed from the Liberty cell areas


def liberty() -> Path:
    return kit.stdcell_liberty(kit.CORNERS["typ"])


def cell_models() -> list[Path]:
    return kit.stdcell_verilog()


def _source(n: int, top: str) -> str:
    return (f"module {top} (A, B, S, COUT);\n  input [{n - 1}:0] A, B;\n"
            f"  output [{n - 1}:0] S;\n  output COUT;\n  assign {{COUT, S}} = A + B;\nendmodule\n")


class StaticDriveError(ValueError):
    pass


def kit_drives(cells: list[str] | None = None) -> dict[str, list[int]]:
    """Each function of ``FUNCTIONS`` -> the drives the kit's Liberty has."""
    cells = cells if cells is not None else _CELL.findall(liberty().read_text())
    out = {f: [] for f in FUNCTIONS}
    for c in cells:
        m = re.fullmatch(r"sg13g2_(\w+)_(\d+)", c)
        if m and m.group(1) in out:
            out[m.group(1)].append(int(m.group(2)))
    return {f: sorted(d) for f, d in out.items()}


def drives(cells: list[str] | None = None) -> list[int]:
    """The drives at which the static adder differs: each one where some function
    has a cell of its own (1 and 2 with the kit's Liberty)."""
    return sorted({d for ds in kit_drives(cells).values() for d in ds})


def name_drive(drive, cells: list[str] | None = None):
    """``DRIVE=`` of the static adder as its design name carries it: ``auto`` and 1
    are the reference (the default drive, no suffix), a larger drive of ``drives``
    is itself."""
    from . import drives as dyn
    drive = dyn.parse(drive)
    if drive in (dyn.AUTO, 1):
        return dyn.DEFAULT
    if drive not in drives(cells):
        have = kit_drives(cells)
        raise StaticDriveError(
            f"DRIVE={drive}: the kit has no {' / '.join(f'{f}_{drive}' for f in FUNCTIONS)} "
            f"(drives: {'; '.join(f'{f} {have[f]}' for f in FUNCTIONS)}); the static "
            f"adder's drives are {', '.join(map(str, drives(cells)))}")
    return drive


def allowed(drive=1, cells: list[str] | None = None) -> tuple[str, ...]:
    """The kit cells ABC may use at ``drive``: each function at its largest kit
    drive up to ``drive`` (``auto``: drive 1, the reference)."""
    from . import drives as dyn
    d = name_drive(drive, cells)
    have = kit_drives(cells)
    return tuple(f"sg13g2_{f}_{max(x for x in have[f] if x <= d)}" for f in FUNCTIONS)


def _script(src: Path, out: Path, top: str, drive=1) -> str:
    lib = liberty()
    cells = _CELL.findall(lib.read_text())
    keep = allowed(drive, cells)
    dont = " ".join(f"-dont_use {c}" for c in cells if c not in keep)
    return "; ".join([
        f"read_verilog {src}", f"hierarchy -top {top}", "proc",
        "techmap -map +/choices/kogge-stone.v", "techmap",
        f"abc -liberty {lib} {dont} -script {ABC_SCRIPT}", "opt_clean",
        f"write_verilog -noattr {out}"])


def cell_areas(lib: Path | None = None) -> dict[str, float]:
    """Cell -> area (µm²) of a Liberty file (default: the kit's, typical)."""
    return {c: float(a) for c, a in _AREA.findall((lib or liberty()).read_text())}


def synthesize(n: int, workdir: Path, top: str, drive=1) -> StaticRef:
    workdir.mkdir(parents=True, exist_ok=True)
    src, out = workdir / f"{top}_rtl.v", workdir / f"{top}.v"
    src.write_text(_source(n, top))
    env = kit.tool_env() | {"TMPDIR": "/tmp"}   # abc writes its temp files there
    proc = subprocess.run([kit.tool("yosys"), "-q", "-p", _script(src, out, top, drive)],
                          capture_output=True, text=True, env=env)
    if proc.returncode != 0:
        raise RuntimeError(f"yosys failed:\n{proc.stdout}\n{proc.stderr}")
    return summarize(out)


def summarize(netlist: Path) -> StaticRef:
    from .netcheck import cell_counts
    counts = dict(sorted(cell_counts(netlist.read_text()).items()))
    areas = cell_areas()
    return StaticRef(netlist, counts, round(sum(areas[c] * k for c, k in counts.items()), 4))
