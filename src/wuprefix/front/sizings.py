"""The designs of the front: every style at each of its sizings (data).

A dynamic style's sizings are the generator's drives (``tree.drives``):
drive 1 everywhere (the default: the design of ``make pnr``,
``pnr/ks8_<style>/``), the logical-effort choice (``auto``), drive 2 and
drive 4 (the dots and propagate cells stay at drive 2, the largest the
catalogue draws; the sum XOR goes to 4).  The static
adder's are the kit's drives of a21o/and2/xor2 (``static_ref.drives``: 1
and 2; the kit has no drive 4 of them and no xor2 above drive 1).
"""
from __future__ import annotations

from collections import Counter

from ..cells import DRIVEN_FUNCTIONS, cell
from ..pnr import designs, flow
from ..pnr.design import read
from ..tree import drives, static_ref

N, TREE = 8, "ks"
STYLES = ("dom", "d3l", "oe", "static")
DYNAMIC_DRIVES = (1, drives.AUTO, 2, 4)
CORNERS = ("typ", "slow")
# The odd/even sizings' even-node contention (intact, and the planted fault)
# at every corner: the drive-2 even cells once exceeded their keeper at fast
# alone (UNMET.md ``drive2-even-contention``, issue 16).
CONTENTION_CORNERS = ("typ", "slow", "fast")


def style_designs(style: str) -> list[str]:
    if style == "static":
        return [designs.AdderName(TREE, N, "static", d).design for d in static_ref.drives()]
    return [designs.AdderName(TREE, N, style, d).design for d in DYNAMIC_DRIVES]


def all_designs() -> list[str]:
    return [d for s in STYLES for d in style_designs(s)]


def label(design: str) -> str:
    """The sizing as the report names it."""
    name = designs.parse_name(design)
    if name.style == "static":
        return f"kit drive {name.drive}"
    return "auto (logical effort)" if name.drive == drives.AUTO else f"drive {name.drive}"


def drive_counts(design: str) -> dict[str, int]:
    """Cells of each drive in the routed netlist: the dot operators and the sum XOR
    of the project's cells, every kit cell of the static adder."""
    out = Counter()
    for inst in read(flow.Run(design).netlist).insts.values():
        if inst.cell.startswith("wp_"):
            c = cell(inst.cell)
            if c.function in DRIVEN_FUNCTIONS:
                out[str(c.drive)] += 1
        else:
            out[inst.cell.rsplit("_", 1)[1]] += 1
    return dict(sorted(out.items(), key=lambda kv: int(kv[0])))
