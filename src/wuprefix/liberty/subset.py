"""What ``make test`` regenerates of the Liberty files, and how the rest is held.

``make lib`` characterises every cell in every legal state (tens of minutes on
two cores, growing with the catalogue).  CI's reduced form:

* every cell group of every corner carries digests of its inputs and of its
  own text (``digest``, ``seal``); CI recomputes them for every cell, so a
  cell whose netlist, area, catalogue entry, arc states, corner, grid,
  characterisation code or kit models changed since ``make lib``, or whose
  group was edited, fails without being simulated;
* a fixed subset (``SUBSET``) covering every style, every odd/even variant
  and every arc type (kind, one or several legal states, conditional or
  not) present in the catalogue is characterised again, and each committed
  file is rebuilt from the current header (``header``, no simulation), the
  fresh library preamble and subset groups, and the committed groups of the
  other cells: it must equal the committed file byte for byte
  (``expected_text``).  ``uncovered`` names any type a new cell brings that
  the subset lacks.
"""
from __future__ import annotations

from ..cells import CELLS
from .header import header_text
from .seal import body_start, cell_bodies
from .vectors import cell_arcs

SUBSET = ("wp_d3l_gg_1", "wp_d3l_p_1", "wp_dom_clkinv_1", "wp_dom_g_1", "wp_dom_p_1",
          "wp_oe_g_1", "wp_oe_gg_first_1", "wp_oe_gp_even_1", "wp_oe_gp_odd_1",
          "wp_st_buf_1", "wp_st_xor2_1")


def types(name: str) -> set[tuple]:
    """The cell's style and variant, and per arc: style, kind, several states, conditional."""
    c = CELLS[name]
    return {("cell", c.style, c.variant)} | {
        ("arc", c.style, a.kind, len(a.states) > 1, bool(a.when)) for a in cell_arcs(c)}


def uncovered(names=None, subset=SUBSET) -> list[tuple]:
    """Types present among ``names`` (default: the catalogue) and absent from the subset."""
    have = set().union(*(types(n) for n in subset))
    return sorted(set().union(*(types(n) for n in (names or CELLS))) - have)


def cell_groups(text: str) -> dict[str, tuple[int, int]]:
    """Span of every whole ``cell (name) { ... }`` group, from its line's start."""
    return {n: (text.rfind("\n", 0, a) + 1, b + 1) for n, (a, b) in cell_bodies(text).items()}


def expected_text(committed: str, fresh: str, names: list[str], corner_name: str) -> str:
    """The file as it must be: the current header of ``names``, the preamble and
    groups of ``fresh`` (a Liberty of the regenerated subset), and the committed
    group of every other cell.  A cell with no committed group is left out (the
    digest check names it)."""
    got, new = cell_groups(committed), cell_groups(fresh)
    order = sorted(new.values())
    preamble = fresh[body_start(fresh):order[0][0]]
    between = fresh[order[0][1]:order[1][0]] if len(order) > 1 else "\n"
    groups = [fresh[slice(*new[n])] if n in new else committed[slice(*got[n])]
              for n in sorted(names) if n in new or n in got]
    return header_text(names, corner_name) + preamble + between.join(groups) + \
        fresh[order[-1][1]:]


def first_difference(a: str, b: str) -> str:
    """Where two texts first differ (line number and both lines), or ""."""
    for k, (x, y) in enumerate(zip(a.splitlines(), b.splitlines()), 1):
        if x != y:
            return f"line {k}: committed {x.strip()[:100]!r}, expected {y.strip()[:100]!r}"
    if a != b:
        return f"lengths differ: committed {len(a)} characters, expected {len(b)}"
    return ""
