"""``make damage``: planted faults on copies of the final views, each of which
must be caught by the check named beside it; writes ``reports/damage.md``.

The damages are spread over cells of all three styles, each on a cell where
it means something: the input swap on a cell whose function is asymmetric in
the two inputs, the inner-node cut on a node between series transistors.
Both are asserted from the cell's own logic and netlist before planting.
Every (cell, check) pair that carries a damage also runs on the undamaged
copy as its control, which must pass.

Every damage is made at run time on a copy (``build/damage/``), never on the
views themselves.  The arc re-simulation runs on the extracted netlist
(``make extract``).  A damage that its check passes is a failure of the suite.
"""
from __future__ import annotations

import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from .. import kit
from ..cells import cell as lookup
from ..layout import template as T
from ..layout.compile import _y, compile_stick
from ..layout.layers import gds
from ..netlists.generate import write
from ..rules import RuleTable, build
from . import access, lefcheck
from .drc import run_drc
from .lvs import run_lvs

OUT = kit.BUILD / "damage"
STICKS = kit.REPO / "sticks"
VIEWS = kit.REPO / "views"


class DamageError(ValueError):
    """A damage planted where it cannot show what it is meant to show."""


@dataclass
class Outcome:
    damage: str
    cell: str
    check: str
    caught: bool
    detail: str
    seconds: float


def _layout(cell: str):
    return compile_stick(STICKS / f"{cell}.stick", RuleTable(build()))


def _replace(top: kdb.Cell, layer: int, keep: kdb.Region) -> None:
    top.shapes(layer).clear()
    top.shapes(layer).insert(keep)


def _spot(b, node, half_w: float) -> kdb.Box:
    half, col, row = node
    x, y = b.x(col), _y(half, row)
    return T._box(x - half_w, y - half_w, x + half_w, y + half_w)


def _save(layout, cell: str, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


# ---------------------------------------------------- where a damage belongs
def swap_changes_function(cell: str, a: str, b: str) -> bool:
    """True if exchanging inputs a and b changes an output for some legal vector."""
    c = lookup(cell)
    return any(c.logic(v) != c.logic({**v, a: v[b], b: v[a]}) for v in c.vectors())


def series_node(b, net: str) -> bool:
    """True if ``net`` is an inner node of a series stack: no port, no gate,
    only source/drain terminals of at least two transistors of one polarity."""
    devs = [p.dev for p in b.placed if not p.pseudo]
    if net in b.cell.ports or any(d.g == net for d in devs):
        return False
    on = [d for d in devs if net in (d.d, d.s)]
    return len(on) >= 2 and len({d.model for d in on}) == 1


# ------------------------------------------------------------------ damages
def spacing_cut(cell: str, folder: Path) -> Path:
    """A Metal1 block 0.03 µm closer to the top rail than M1.b allows."""
    layout, top, b = _layout(cell)
    gap = b.geo.rules["M1_b"] - 0.03
    y1 = b.frame.height - T.RAIL_HALF - gap
    top.shapes(layout.layer(*gds("Metal1"))).insert(T._box(0.5, y1 - 0.4, 0.9, y1))
    return _save(layout, cell, folder)


def contact_removed(cell: str, folder: Path) -> Path:
    """The only contact of the output's NMOS drain removed."""
    layout, top, b = _layout(cell)
    out = lookup(cell).outputs[0]
    cont = layout.layer(*gds("Cont"))
    spot = kdb.Region(_spot(b, next(iter(b.terminals[out][0])), 0.01))
    _replace(top, cont, kdb.Region(top.shapes(cont)) - kdb.Region(top.shapes(cont)).interacting(spot))
    return _save(layout, cell, folder)


def _cut_metal1(layout, top: kdb.Cell, box: kdb.Box) -> None:
    m1 = layout.layer(*gds("Metal1"))
    _replace(top, m1, kdb.Region(top.shapes(m1)) - kdb.Region(box))


def inputs_swapped(cell: str, folder: Path, a: str, b: str) -> Path:
    """The labels of inputs a and b exchanged, where that changes the function."""
    if not swap_changes_function(cell, a, b):
        raise DamageError(f"{cell}: swapping {a} and {b} leaves its function unchanged")
    layout, top, _ = _layout(cell)
    for s in list(top.shapes(layout.layer(*gds("Metal1.text"))).each()):
        if s.text.string in (a, b):
            s.text = kdb.Text(b if s.text.string == a else a, s.text.trans)
    return _save(layout, cell, folder)


def inner_node_cut(cell: str, folder: Path, net: str) -> Path:
    """The Metal1 on one contact of a series-stack node cut away."""
    layout, top, b = _layout(cell)
    if not series_node(b, net):
        raise DamageError(f"{cell}: {net} is not an inner node of a series stack")
    terms = b.terminals.get(net, [])
    if len(terms) < 2:
        raise DamageError(f"{cell}: {net} has {len(terms)} contacted diffusion(s); "
                          "cutting one leaves nothing to disconnect")
    _cut_metal1(layout, top, _spot(b, sorted(terms[0])[0], b.geo.col / 2))
    return _save(layout, cell, folder)


def pin_boxed_in(cell: str, folder: Path, pin: str) -> Path:
    """A pin cut down to the Metal1 on one of its contacts and boxed in by other
    Metal1 at the minimum space: no Via1 with its enclosure fits."""
    layout, top, b = _layout(cell)
    m1, pin_layer = layout.layer(*gds("Metal1")), layout.layer(*gds("Metal1.pin"))
    mine = kdb.Region([T._box(*box) for box in b.metal[pin]]).merged()
    contact = next(c for c in kdb.Region(top.shapes(layout.layer(*gds("Cont")))).each()
                   if not mine.interacting(kdb.Region(c)).is_empty())
    stub = contact.bbox().enlarged(0, round(b.geo.endcap / T.DBU))
    inner = stub.enlarged(*(round(b.geo.rules["M1_b"] / T.DBU),) * 2)
    ring = kdb.Region(inner.enlarged(*(round(b.geo.m1 / T.DBU),) * 2)) - kdb.Region(inner)
    others = kdb.Region([T._box(*box) for net in b.cell.inputs + b.cell.outputs if net != pin
                         for box in b.metal[net]])
    ring -= others.sized(round(0.5 / T.DBU))     # leave the other pins' access as it was
    _replace(top, m1, (kdb.Region(top.shapes(m1)) - mine) + kdb.Region(stub) + ring)
    _replace(top, pin_layer, (kdb.Region(top.shapes(pin_layer)) - mine) + kdb.Region(stub))
    for t in list(top.shapes(layout.layer(*gds("Metal1.text"))).each()):
        if t.text.string == pin:            # the label follows the pin onto the stub
            t.text = kdb.Text(pin, kdb.Trans(stub.center().x, stub.center().y))
    return _save(layout, cell, folder)


def lef_pin_moved(cell: str, folder: Path, pin: str) -> Path:
    """One rectangle of the pin in the committed LEF moved a cell height up."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.lef"
    text = (VIEWS / cell / f"{cell}.lef").read_text()
    block = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", text, re.S)[0]
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block)
    x0, y0, x1, y1 = map(float, rect.groups())
    dy = float(re.search(r"SIZE [\d.]+ BY ([\d.]+) ;", text)[1])   # a whole cell height:
    # no metal of the pin can be there
    moved = f"RECT {x0:g} {y0 + dy:g} {x1:g} {y1 + dy:g} ;"
    path.write_text(text.replace(block, block.replace(rect[0], moved, 1)))
    return path


def _lib_committed(cell: str) -> Path:
    from ..liberty import check
    from ..liberty.views import liberty_path
    return liberty_path(VIEWS, check.choice(cell)["corner"])


def liberty_halved(cell: str, folder: Path) -> Path:
    """The delay table of the arc the re-simulation picks for the cell halved."""
    from ..liberty import check
    out = folder / "damaged.lib"
    check.halve(_lib_committed(cell), cell, out)
    return out


# ----------------------------------------------------------------- controls
def undamaged(cell: str, folder: Path) -> Path:
    """The cell as built: every check must pass it, or a catch proves nothing."""
    layout, _, _ = _layout(cell)
    return _save(layout, cell, folder)


def undamaged_lef(cell: str, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    return Path(shutil.copy(VIEWS / cell / f"{cell}.lef", folder / f"{cell}.lef"))


def undamaged_lib(cell: str, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    return Path(shutil.copy(_lib_committed(cell), folder / "committed.lib"))


# ------------------------------------------------------------------- checks
def _drc(path: Path, cell: str) -> tuple[bool, str]:
    r = run_drc(path, cell, path.parent / "drc")
    return r.errors > 0, f"{r.errors} DRC errors {r.by_rule}"


def _lvs(path: Path, cell: str) -> tuple[bool, str]:
    r = run_lvs(path, write(cell, path.parent)["lvs"], cell, path.parent / "lvs")
    return not r.match, "LVS match" if r.match else "LVS mismatch: " + "; ".join(
        line.strip() for line in r.detail.splitlines())


def _access(path: Path, cell: str) -> tuple[bool, str]:
    got = access.pin_access(path, cell)
    bad = sorted(p.name for p in got.values() if not p.ok)
    return bool(bad), f"pins short of access points: {', '.join(bad) or 'none'}"


def _lefcheck(path: Path, cell: str) -> tuple[bool, str]:
    bad = lefcheck.check(path, kit.BUILD / "cells" / f"{cell}.gds", cell)
    return bool(bad), bad[0] if bad else "LEF check clean"


def _arc(path: Path, cell: str) -> tuple[bool, str]:
    from ..liberty import check
    bad = check.recheck(path, cell, path.parent / "sim")
    return bool(bad), bad[0] if bad else f"{cell}: table within 10 % of re-simulation"


@dataclass(frozen=True)
class Check:
    name: str
    judge: Callable[[Path, str], tuple[bool, str]]
    control: Callable[[str, Path], Path]      # the undamaged copy it must pass


DRC = Check("kit DRC", _drc, undamaged)
LVS = Check("kit LVS", _lvs, undamaged)
ACCESS = Check("pin access", _access, undamaged)
LEF = Check("LEF-vs-GDS", _lefcheck, undamaged_lef)
ARC = Check("arc re-simulation", _arc, undamaged_lib)


@dataclass(frozen=True)
class Damage:
    what: str
    cell: str
    plant: Callable[..., Path]          # plant(cell, folder, **args) -> the damaged copy
    check: Check
    args: tuple = ()                    # (name, value) pairs for plant


CONTROL = "none (control)"
# Spread over the three styles: domino (dom), D3L (d3l), odd/even (oe).
DAMAGES = [
    Damage("Metal1 spacing cut below M1.b", "wp_d3l_p_1", spacing_cut, DRC),
    Damage("only contact of the output drain removed", "wp_oe_gp_odd_1", contact_removed, LVS),
    Damage("inputs GIK and GKJ swapped", "wp_d3l_gg_1", inputs_swapped, LVS,
           (("a", "GIK"), ("b", "GKJ"))),
    Damage("inputs GIK and GKJ swapped", "wp_oe_gg_odd_1", inputs_swapped, LVS,
           (("a", "GIK"), ("b", "GKJ"))),
    Damage("series-stack node X_n0 cut (Metal1 on one contact)", "wp_dom_gg_1",
           inner_node_cut, LVS, (("net", "X_n0"),)),
    Damage("series-stack node X_n0 cut (Metal1 on one contact)", "wp_oe_gg_even_1",
           inner_node_cut, LVS, (("net", "X_n0"),)),
    Damage("pin GIX shrunk to its contact and boxed in", "wp_oe_gg_even_1", pin_boxed_in,
           ACCESS, (("pin", "GIX"),)),
    Damage("LEF pin rectangle of B moved off its metal", "wp_dom_g_1", lef_pin_moved, LEF,
           (("pin", "B"),)),
    # The single-height frame (clock inverters): the same checks fail it.
    Damage("pin A shrunk to its contact and boxed in", "wp_dom_clkinv_4", pin_boxed_in,
           ACCESS, (("pin", "A"),)),
    Damage("LEF pin rectangle of Y moved off its metal", "wp_dom_clkinv_1", lef_pin_moved, LEF,
           (("pin", "Y"),)),
    Damage("Liberty delay table halved", "wp_oe_gg_odd_1", liberty_halved, ARC),
]
CONTROLS = [Damage(CONTROL, cell, check.control, check)
            for cell, check in dict.fromkeys((d.cell, d.check) for d in DAMAGES)]
ALL = DAMAGES + CONTROLS
CELLS = sorted({d.cell for d in DAMAGES})
LIB_CELLS = sorted({d.cell for d in DAMAGES if d.check is ARC})


def run_one(index: int) -> Outcome:
    d = ALL[index]
    folder = OUT / f"{index}_{d.cell}_{d.plant.__name__}_{d.check.judge.__name__.strip('_')}"
    shutil.rmtree(folder, ignore_errors=True)
    start = time.time()
    caught, detail = d.check.judge(d.plant(d.cell, folder, **dict(d.args)), d.cell)
    return Outcome(d.what, d.cell, d.check.name, caught, detail, round(time.time() - start, 1))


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
             "Written by `make damage` (`wuprefix.verify.damage`). Each damage is planted on a "
             "copy of one cell (its layout recompiled from its stick, its committed LEF, or the "
             "committed Liberty) and must be caught by the check named; a damage that passes is "
             "a failure. The damages are spread over the three styles (domino `wp_dom_*`, D3L "
             "`wp_d3l_*`, odd/even `wp_oe_*`), and the pin-access and LEF damages also on "
             "single-height cells (the clock inverters, frame single). The input swap is planted only where the code "
             "finds that the swap changes the cell's function (GIK and GKJ of a "
             "grouped-generate dot), the node cut only on a node that the cell's netlist shows "
             "between series transistors (no port, no gate). Each control runs the same check "
             "on the undamaged copy of the same cell, which must pass.", "",
             "| damage | cell | check | caught | what the check said | time (s) |",
             "|---|---|---|---|---|---|"]
    for o in outcomes:
        detail = o.detail.replace(str(kit.REPO) + "/", "").replace("|", "/")
        lines.append(f"| {o.damage} | `{o.cell}` | {o.check} | {_verdict(o)} | "
                     f"{detail[:200]} | {o.seconds} |")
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
        print(f"{_verdict(o)}: {o.damage} on {o.cell} ({o.check}): {o.detail}")
    return 0 if all(ok(o) for o in outcomes) else 1


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
