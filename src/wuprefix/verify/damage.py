"""``make damage``: planted faults on copies of the final views, each of which
must be caught by the check named beside it; writes ``reports/damage.md``.

Every damage is made at run time on a copy (``build/damage/``), never on the
views themselves.  The arc re-simulation runs on the extracted netlist
(``make extract``).  A damage that its check passes is a failure of the suite.
"""
from __future__ import annotations

import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from .. import kit
from ..layout import template as T
from ..layout.compile import _y, compile_stick
from ..layout.layers import gds
from ..netlists.generate import write
from ..rules import RuleTable, build
from . import access, lefcheck
from .drc import run_drc
from .lvs import run_lvs

OUT = kit.BUILD / "damage"
CELL = "wp_d3l_g_1"          # asymmetric: A drives the pull-up and the top NMOS, B the foot
STICK = kit.REPO / "sticks" / f"{CELL}.stick"
VIEWS = kit.REPO / "views"


@dataclass
class Outcome:
    damage: str
    check: str
    caught: bool
    detail: str
    seconds: float


def _layout():
    layout, top, b = compile_stick(STICK, RuleTable(build()))
    return layout, top, b


def _replace(top: kdb.Cell, layer: int, keep: kdb.Region) -> None:
    top.shapes(layer).clear()
    top.shapes(layer).insert(keep)


def _spot(b, node, half_w: float) -> kdb.Box:
    half, col, row = node
    x, y = b.x(col), _y(half, row)
    return T._box(x - half_w, y - half_w, x + half_w, y + half_w)


def _save(layout, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.gds"
    layout.write(str(path))
    return path


# ------------------------------------------------------------------ damages
def spacing_cut(folder: Path) -> Path:
    """A Metal1 block 0.03 µm closer to the top VSS rail than M1.b allows."""
    layout, top, b = _layout()
    gap = b.geo.rules["M1_b"] - 0.03
    y1 = T.CELL_H - T.RAIL_HALF - gap
    top.shapes(layout.layer(*gds("Metal1"))).insert(T._box(0.5, y1 - 0.4, 0.9, y1))
    return _save(layout, folder)


def contact_removed(folder: Path) -> Path:
    """The only contact of the output G's NMOS drain removed."""
    layout, top, b = _layout()
    cont = layout.layer(*gds("Cont"))
    spot = kdb.Region(_spot(b, next(iter(b.terminals["G"][0])), 0.01))
    _replace(top, cont, kdb.Region(top.shapes(cont)) - kdb.Region(top.shapes(cont)).interacting(spot))
    return _save(layout, folder)


def inputs_swapped(folder: Path) -> Path:
    """The labels of inputs A and B exchanged."""
    layout, top, _ = _layout()
    for s in list(top.shapes(layout.layer(*gds("Metal1.text"))).each()):
        if s.text.string in ("A", "B"):
            s.text = kdb.Text("B" if s.text.string == "A" else "A", s.text.trans)
    return _save(layout, folder)


def inner_node_cut(folder: Path) -> Path:
    """The Metal1 on one contact of the dynamic node X cut away."""
    layout, top, b = _layout()
    m1 = layout.layer(*gds("Metal1"))
    node = sorted(next(t for t in b.terminals["X"]))[0]
    cut = kdb.Region(_spot(b, node, b.geo.col / 2))
    _replace(top, m1, kdb.Region(top.shapes(m1)) - cut)
    return _save(layout, folder)


def pin_boxed_in(folder: Path) -> Path:
    """Input A cut down to the Metal1 on one of its gate contacts and boxed in by
    other Metal1 at the minimum space: no Via1 with its enclosure fits."""
    layout, top, b = _layout()
    m1, pin = layout.layer(*gds("Metal1")), layout.layer(*gds("Metal1.pin"))
    a = kdb.Region([T._box(*box) for box in b.metal["A"]]).merged()
    contact = next(c for c in kdb.Region(top.shapes(layout.layer(*gds("Cont")))).each()
                   if not a.interacting(kdb.Region(c)).is_empty())
    stub = contact.bbox().enlarged(0, round(b.geo.endcap / T.DBU))
    inner = stub.enlarged(*(round(b.geo.rules["M1_b"] / T.DBU),) * 2)
    ring = kdb.Region(inner.enlarged(*(round(b.geo.m1 / T.DBU),) * 2)) - kdb.Region(inner)
    others = kdb.Region([T._box(*box) for net in b.cell.inputs + b.cell.outputs if net != "A"
                         for box in b.metal[net]])
    ring -= others.sized(round(0.5 / T.DBU))     # leave the other pins' access as it was
    _replace(top, m1, (kdb.Region(top.shapes(m1)) - a) + kdb.Region(stub) + ring)
    _replace(top, pin, (kdb.Region(top.shapes(pin)) - a) + kdb.Region(stub))
    for t in list(top.shapes(layout.layer(*gds("Metal1.text"))).each()):
        if t.text.string == "A":            # the label follows the pin onto the stub
            t.text = kdb.Text("A", kdb.Trans(stub.center().x, stub.center().y))
    return _save(layout, folder)


def undamaged(folder: Path) -> Path:
    """The cell as built: every check must pass it, or a catch proves nothing."""
    layout, _, _ = _layout()
    return _save(layout, folder)


def undamaged_lef(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.lef"
    shutil.copy(VIEWS / CELL / f"{CELL}.lef", path)
    return path


LIB_CELL = "wp_d3l_gg_1"


def _lib_committed() -> Path:
    from ..spice import arccheck, characterise
    return characterise.liberty_path(VIEWS, arccheck.choice(LIB_CELL)["corner"])


def liberty_halved(folder: Path) -> Path:
    """The delay table of the arc the re-simulation picks for wp_d3l_gg_1 halved."""
    from ..spice import arccheck
    out = folder / "damaged.lib"
    arccheck.halve(_lib_committed(), LIB_CELL, out)
    return out


def undamaged_lib(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    return Path(shutil.copy(_lib_committed(), folder / "committed.lib"))


def lef_pin_moved(folder: Path) -> Path:
    """One rectangle of pin A in the committed LEF moved up, clear of A's metal."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.lef"
    text = (VIEWS / CELL / f"{CELL}.lef").read_text()
    block = re.search(r"  PIN A\n.*?  END A\n", text, re.S)[0]
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block)
    x0, y0, x1, y1 = map(float, rect.groups())
    dy = T.CELL_H             # a whole cell height: no metal of A can be there
    moved = f"RECT {x0:g} {y0 + dy:g} {x1:g} {y1 + dy:g} ;"
    path.write_text(text.replace(block, block.replace(rect[0], moved, 1)))
    return path


# ------------------------------------------------------------------- checks
def _drc(path: Path) -> tuple[bool, str]:
    r = run_drc(path, CELL, path.parent / "drc")
    return r.errors > 0, f"{r.errors} DRC errors {r.by_rule}"


def _lvs(path: Path) -> tuple[bool, str]:
    r = run_lvs(path, write(CELL, path.parent)["lvs"], CELL, path.parent / "lvs")
    return not r.match, "LVS match" if r.match else "LVS mismatch"


def _access(path: Path) -> tuple[bool, str]:
    got = access.pin_access(path, CELL)
    bad = sorted(p.name for p in got.values() if not p.ok)
    return bool(bad), f"pins short of access points: {', '.join(bad) or 'none'}"


def _lefcheck(path: Path) -> tuple[bool, str]:
    bad = lefcheck.check(path, kit.BUILD / "cells" / f"{CELL}.gds", CELL)
    return bool(bad), bad[0] if bad else "LEF check clean"


def _arc(path: Path) -> tuple[bool, str]:
    from ..spice import arccheck
    bad = arccheck.recheck(path, LIB_CELL, path.parent / "sim")
    return bool(bad), bad[0] if bad else f"{LIB_CELL}: table within 10 % of re-simulation"


DAMAGES: list[tuple[str, Callable[[Path], Path], str, Callable[[Path], tuple[bool, str]]]] = [
    ("Metal1 spacing cut below M1.b", spacing_cut, "kit DRC", _drc),
    ("only contact of the output drain removed", contact_removed, "kit LVS", _lvs),
    ("inputs A and B swapped", inputs_swapped, "kit LVS", _lvs),
    ("inner node X cut (Metal1 on one contact)", inner_node_cut, "kit LVS", _lvs),
    ("pin A shrunk to its contact and boxed in", pin_boxed_in, "pin access", _access),
    ("LEF pin rectangle of A moved off its metal", lef_pin_moved, "LEF-vs-GDS", _lefcheck),
    (f"Liberty delay table of {LIB_CELL} halved", liberty_halved, "arc re-simulation", _arc),
]


CONTROL = "none (control)"
# The controls: the same checks on the undamaged cell and LEF must pass.
CONTROLS = [(CONTROL, undamaged, "kit DRC", _drc),
            (CONTROL, undamaged, "kit LVS", _lvs),
            (CONTROL, undamaged, "pin access", _access),
            (CONTROL, undamaged_lef, "LEF-vs-GDS", _lefcheck),
            (CONTROL, undamaged_lib, "arc re-simulation", _arc)]
ALL = DAMAGES + CONTROLS


def run_one(index: int) -> Outcome:
    name, make, check, judge = ALL[index]
    folder = OUT / f"{index}_{make.__name__}_{judge.__name__.strip('_')}"
    shutil.rmtree(folder, ignore_errors=True)
    start = time.time()
    caught, detail = judge(make(folder))
    return Outcome(name, check, caught, detail, round(time.time() - start, 1))


def run(jobs: int = 2) -> list[Outcome]:
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(run_one, range(len(ALL))))


def ok(o: Outcome) -> bool:
    return o.caught != (o.damage == CONTROL)


def _verdict(o: Outcome) -> str:
    if o.damage == CONTROL:
        return "clean" if not o.caught else "**FAILS ITS CONTROL**"
    return "yes" if o.caught else "**NO**"


def report(outcomes: list[Outcome], seconds: float) -> str:
    lines = ["# Damage suite", "",
             f"Written by `make damage` (`wuprefix.verify.damage`). Each damage is planted on a "
             f"copy of `{CELL}` (its layout recompiled from its stick, or its committed LEF) or "
             f"of the committed Liberty (`{LIB_CELL}`), and must be caught by the check named; "
             "a damage that passes is a failure. Each control runs the same check on the "
             "undamaged copy, which must pass.", "",
             "| damage | check | caught | what the check said | time (s) |",
             "|---|---|---|---|---|"]
    for o in outcomes:
        detail = o.detail.replace(str(kit.REPO) + "/", "").replace("|", "/")
        lines.append(f"| {o.damage} | {o.check} | {_verdict(o)} | {detail[:160]} | {o.seconds} |")
    hits = [o for o in outcomes if o.damage != CONTROL]
    lines += ["", f"{sum(o.caught for o in hits)} of {len(hits)} damages caught; "
              f"{sum(not o.caught for o in outcomes if o.damage == CONTROL)} of "
              f"{len(outcomes) - len(hits)} controls clean; whole run {seconds:.0f} s.", ""]
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    import os
    start = time.time()
    outcomes = run(int(os.environ.get("JOBS", os.cpu_count() or 2)))
    (kit.REPO / "reports" / "damage.md").write_text(report(outcomes, time.time() - start))
    for o in outcomes:
        print(f"{_verdict(o)}: {o.damage} ({o.check}): {o.detail}")
    return 0 if all(ok(o) for o in outcomes) else 1


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
