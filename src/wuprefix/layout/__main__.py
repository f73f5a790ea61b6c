"""``make cells``: compile every ``sticks/<cell>.stick`` into ``build/cells/<cell>.gds``
with its LVS reference ``<cell>.cdl`` beside it.  A cell that fails leaves no
GDS behind (written to a temporary name, renamed when whole)."""
from __future__ import annotations

import sys
from pathlib import Path

from .. import kit
from ..netlists.generate import write
from ..rules import RuleTable, build
from .compile import LayoutError, compile_stick
from .stick import StickError

STICKS = kit.REPO / "sticks"
CELLS_DIR = kit.BUILD / "cells"


def stick_paths(names: list[str]) -> list[Path]:
    if not names:
        return sorted(STICKS.glob("*.stick"))
    paths = [STICKS / f"{n}.stick" for n in names]
    for p in paths:
        if not p.exists():
            raise StickError(f"{p}: no stick file for cell '{p.stem}'")
    return paths


def build_cell(path: Path, rules: RuleTable) -> tuple[float, float]:
    """Compile one stick; the cell's width and height (µm)."""
    layout, top, b = compile_stick(path, rules)
    CELLS_DIR.mkdir(parents=True, exist_ok=True)
    out = CELLS_DIR / f"{top.name}.gds"
    tmp = out.with_name(f"{top.name}.tmp.gds")
    layout.write(str(tmp))
    tmp.replace(out)
    write(top.name, CELLS_DIR)
    return b.width, b.frame.height


def main(argv: list[str]) -> int:
    rules = RuleTable(build())
    failed = 0
    for path in stick_paths(argv[1:]):
        try:
            width, height = build_cell(path, rules)
            print(f"{path.stem}: {width:.2f} x {height:.2f} um")
        except (StickError, LayoutError) as err:
            print(f"error: {err}", file=sys.stderr)
            (CELLS_DIR / f"{path.stem}.gds").unlink(missing_ok=True)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
