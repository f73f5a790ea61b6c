"""Static reference: Yosys maps {COUT, S} = A + B onto three kit cells.

Kogge–Stone structure from Yosys's ``+/choices/kogge-stone.v`` techmap, then
ABC restricted to sg13g2_a21o_1, sg13g2_and2_1 and sg13g2_xor2_1 (every
other Liberty cell is passed as -dont_use).  The netlist has the same ports
as the dynamic adders, so the same bench checks it.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit

ALLOWED = ("sg13g2_a21o_1", "sg13g2_and2_1", "sg13g2_xor2_1")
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


def _script(src: Path, out: Path, top: str) -> str:
    lib = liberty()
    text = lib.read_text()
    dont = " ".join(f"-dont_use {c}" for c in _CELL.findall(text) if c not in ALLOWED)
    return "; ".join([
        f"read_verilog {src}", f"hierarchy -top {top}", "proc",
        "techmap -map +/choices/kogge-stone.v", "techmap",
        f"abc -liberty {lib} {dont} -script {ABC_SCRIPT}", "opt_clean",
        f"write_verilog -noattr {out}"])


def cell_areas(lib: Path | None = None) -> dict[str, float]:
    """Cell -> area (µm²) of a Liberty file (default: the kit's, typical)."""
    return {c: float(a) for c, a in _AREA.findall((lib or liberty()).read_text())}


def synthesize(n: int, workdir: Path, top: str) -> StaticRef:
    workdir.mkdir(parents=True, exist_ok=True)
    src, out = workdir / f"{top}_rtl.v", workdir / f"{top}.v"
    src.write_text(_source(n, top))
    env = kit.tool_env() | {"TMPDIR": "/tmp"}   # abc writes its temp files there
    proc = subprocess.run([kit.tool("yosys"), "-q", "-p", _script(src, out, top)],
                          capture_output=True, text=True, env=env)
    if proc.returncode != 0:
        raise RuntimeError(f"yosys failed:\n{proc.stdout}\n{proc.stderr}")
    return summarize(out)


def summarize(netlist: Path) -> StaticRef:
    from .netcheck import cell_counts
    counts = dict(sorted(cell_counts(netlist.read_text()).items()))
    areas = cell_areas()
    return StaticRef(netlist, counts, round(sum(areas[c] * k for c, k in counts.items()), 4))
