"""Kogge–Stone trees and their netlists: structure, levels, precharge wiring."""
from __future__ import annotations

import json
import math
import random
import re
from dataclasses import replace
from pathlib import Path

import pytest

from wuprefix.cells import cell
from wuprefix.tree import clock
from wuprefix.tree.kogge_stone import kogge_stone
from wuprefix.tree.netcheck import Netlist, cell_counts, level_errors
from wuprefix.tree.prefix import STYLES, Signal, Tree
from wuprefix.tree.verilog import adder_verilog

WIDTHS = range(8, 65)


def _netlist(n: int, style: str) -> Netlist:
    return Netlist(adder_verilog(kogge_stone(n, style)))


# ------------------------------------------------------------------ the tree
@pytest.mark.parametrize("n", WIDTHS)
def test_level_count_is_ceil_log2(n):
    want = math.ceil(math.log2(n))
    assert kogge_stone(n, "d3l").levels == want
    assert _netlist(n, "oe").levels() == want   # recomputed from the netlist's wiring


def _evaluate(tree: Tree, a: int, b: int) -> dict[Signal, tuple[int, int]]:
    """(G, P) of every signal, straight from the tree's connections."""
    gp = {Signal(i, 0, i): (a >> i & b >> i & 1, (a ^ b) >> i & 1) for i in range(tree.n)}
    for nd in sorted(tree.nodes, key=lambda x: x.depth):
        (gik, pik), (gkj, pkj) = gp[nd.upper], gp[nd.lower]
        gp[nd.out] = (gik | pik & gkj, pik & pkj)
    return gp


@pytest.mark.parametrize("n", [8, 13, 16, 32, 64])
def test_tree_carries_match_integer_addition(n):
    tree, rng = kogge_stone(n, "oe"), random.Random(n)
    for _ in range(200):
        a, b = rng.getrandbits(n), rng.getrandbits(n)
        gp = _evaluate(tree, a, b)
        carries = [gp[tree.carry(i)][0] for i in range(n)]
        want = [((a & (1 << i + 1) - 1) + (b & (1 << i + 1) - 1)) >> i + 1 & 1 for i in range(n)]
        assert carries == want, (a, b)


def test_node_indices_follow_paper_formulas():
    """k = i - 2^(m-1) + 1, j = i - 2^m + 1 or 0, written out again here."""
    for nd in kogge_stone(64, "d3l").nodes:
        i, m = nd.column, nd.depth
        assert nd.upper.low == i - 2 ** (m - 1) + 1
        assert nd.lower.column == i - 2 ** (m - 1)
        assert nd.out.low == (i - 2 ** m + 1 if i > 2 ** m - 1 else 0)


# ------------------------------------------------------------ precharge wiring
@pytest.mark.parametrize("style,want", [("d3l", 6), ("oe", 3), ("dom", 1)])
def test_precharge_chain_at_64_bits(style, want):
    assert _netlist(64, style).precharge_chain() == want


@pytest.mark.parametrize("n", [8, 16, 32, 64, 37])
def test_odd_even_precharge_comes_from_two_levels_up(n):
    nl = _netlist(n, "oe")
    assert level_errors(nl) == []
    assert {cell(i.cell).variant for i in nl.dots()} == {"first", "odd", "even"}


def test_variants_follow_depth_parity():
    nl = _netlist(64, "oe")
    for inst in nl.dots():
        m, var = nl.cell_depth(inst), cell(inst.cell).variant
        assert var == ("first" if m == 1 else "odd" if m % 2 else "even"), inst.name


def _fault_one_precharge(n: int, depth: int) -> tuple[Tree, str]:
    """Copy of the odd/even tree with one node's precharge taken from depth m-1."""
    tree = kogge_stone(n, "oe")
    victim = next(nd for nd in tree.nodes if nd.depth == depth and nd.column == n - 1)
    bad = replace(victim, precharge=tree.column_at(victim.column, depth - 1))
    nodes = tuple(bad if nd is victim else nd for nd in tree.nodes)
    return replace(tree, nodes=nodes), f"{depth}_{n - 1}"


@pytest.mark.parametrize("depth", [2, 3, 4, 5, 6])
def test_planted_fault_precharge_from_m_minus_1_is_caught(depth):
    tree, tag = _fault_one_precharge(64, depth)
    errors = level_errors(Netlist(adder_verilog(tree)))
    assert errors, "level check missed a precharge input from depth m-1"
    assert all(tag in e for e in errors)
    assert any(f"at depth {depth - 1}, want {depth - 2}" in e for e in errors)


def test_level_check_rejects_precharge_from_another_column():
    tree = kogge_stone(16, "oe")
    victim = next(nd for nd in tree.nodes if nd.depth == 3 and nd.column == 15)
    bad = replace(victim, precharge=tree.column_at(14, 1))   # right depth, wrong column
    nodes = tuple(bad if nd is victim else nd for nd in tree.nodes)
    errors = level_errors(Netlist(adder_verilog(replace(tree, nodes=nodes))))
    assert errors and all("3_15" in e and "not upstream" in e for e in errors)


# ------------------------------------------------------------ netlist sanity
@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("n", [8, 64])
def test_every_read_net_is_driven_and_every_output_read(n, style):
    nl = _netlist(n, style)
    reads = {net for i in nl.insts for p, net in i.pins.items()
             if p in cell(i.cell).inputs}
    primary = {"CLK"} | {f"{bus}[{i}]" for bus in "AB" for i in range(n)}
    assert reads - set(nl.driver) - primary == set()
    ports = {f"S[{i}]" for i in range(n)} | {"COUT"}
    assert set(nl.driver) - reads - ports == set()   # no dangling gp (or any) outputs


def test_gp_cells_only_where_p_is_read():
    """KS: P of a column is read only while the column continues, so the last
    node of each column (the one reaching bit 0) has no gp cell."""
    tree = kogge_stone(64, "d3l")
    counts = cell_counts(adder_verilog(tree))
    columns_with_dots = 63
    assert counts["wp_d3l_gg_1"] == len(tree.nodes)
    assert counts["wp_d3l_gp_1"] == len(tree.nodes) - columns_with_dots


def test_netlist_uses_only_catalogue_cells_and_ports():
    for style in STYLES:
        for inst in Netlist(adder_verilog(kogge_stone(16, style))).insts:
            c = cell(inst.cell)
            assert set(inst.pins) == set(c.inputs + c.outputs), inst.name


# ------------------------------------------------------------ domino clock
@pytest.mark.parametrize("n", [8, 64])
def test_domino_clock_is_four_inverting_stages(n):
    text = adder_verilog(kogge_stone(n, "dom"))
    nl = Netlist(text)
    for inst in nl.insts:
        c = cell(inst.cell)
        if "CLK" in c.inputs and c.function != "clkinv":
            net, stages = inst.pins["CLK"], 0
            while net != "CLK":
                drv = nl.driver[net]
                assert cell(drv.cell).function == "clkinv", inst.name
                net, stages = drv.pins["A"], stages + 1
            assert stages == 4, inst.name          # four inversions keep CLK's polarity
    assert re.search(r"module ks\d+_dom \(CLK,", text)


@pytest.mark.parametrize("n", [8, 64])
def test_clock_tree_is_the_eq4_table_of_make_size(n):
    """tree/clock.py builds what reports/sizing.md tabulates (sizing.json)."""
    record = json.loads((Path(__file__).parents[1] / "sizing.json").read_text())["clock_tree"][str(n)]
    nl = Netlist(adder_verilog(kogge_stone(n, "dom")))
    # A bank's cells each drive their own net: y itself (one cell) or y_<k>.
    bank = lambda y: sorted((cell(i.cell).drive for i in nl.insts
                             if re.fullmatch(re.escape(y) + r"(_\d+)?", i.pins.get("Y", ""))),
                            reverse=True)
    assert bank("clk_s2") == record["stage2_drive"]
    for m, lv in record["levels"].items():
        assert bank(f"clkb_l{m}") == lv["stage3_drive"]
        assert bank(f"clk_l{m}") == lv["stage4_drive"]


@pytest.mark.parametrize("n", [8, 16, 32, 64])
def test_every_net_has_one_driver(n):
    """No shorted outputs in the clock tree (a flow's resizer stops on them)."""
    for style in STYLES:
        drivers: dict[str, list[str]] = {}
        for inst in Netlist(adder_verilog(kogge_stone(n, style))).insts:
            for pin in cell(inst.cell).outputs:
                drivers.setdefault(inst.pins[pin], []).append(inst.name)
        shared = {net: d for net, d in drivers.items() if len(d) > 1}
        assert not shared, (style, n, shared)


def test_split_balances_load_per_unit_drive():
    nets = clock.split([(f"c{k}", 1.0) for k in range(9)], [("y_0", 2), ("y_1", 1)])
    held = {y: sum(1 for v in nets.values() if v == y) for y in ("y_0", "y_1")}
    assert held == {"y_0": 6, "y_1": 3}
    assert set(nets) == {f"c{k}" for k in range(9)}


def test_split_needs_an_output():
    with pytest.raises(clock.ClockError):
        clock.split([("c", 1.0)], [])


def test_eq4_with_six_equal_levels_is_the_papers_form():
    caps = {clock.UNIT: 3.0, "wp_dom_gg_1": 1.5}
    s = clock.eq4({m: {"wp_dom_gg_1": 40} for m in range(6)}, caps)
    c1, c2 = 3.0, s.drive2 * 3.0
    c3 = s.levels[0][1] * c1
    c4 = s.levels[0][2] * c1
    cl = s.levels[0][0]
    f = c2 / c1
    for ratio in (6 * c3 / c2, c4 / c3, cl / c4):
        assert ratio == pytest.approx(f)


def test_eq4_needs_every_clock_pin_capacitance():
    with pytest.raises(clock.ClockError, match="wp_dom_p_1"):
        clock.eq4({0: {"wp_dom_p_1": 8}}, {clock.UNIT: 3.0})
