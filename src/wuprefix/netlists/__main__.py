"""``make netlists``: write both netlist forms of every cell into build/netlists
and check each written file against the cell's specification."""
from __future__ import annotations

import sys

from .. import kit
from ..cells import CELLS, cell
from .check import problems
from .generate import write


def main(argv: list[str]) -> int:
    names = argv[1:] or sorted(CELLS)
    folder = kit.BUILD / "netlists"
    cells = [cell(n) for n in names]     # refuse unknown names before writing any
    bad = 0
    for name, c in zip(names, cells):
        paths = write(name, folder)
        for form, path in paths.items():
            found = problems(c, path.read_text())
            for p in found:
                print(f"{path}: {p}", file=sys.stderr)
            bad += bool(found)
    print(f"{len(names)} cells, 2 forms each, into {folder}; {bad} with problems")
    return 1 if bad else 0


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
