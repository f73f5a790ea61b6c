"""Prefix trees (Kogge–Stone, Brent–Kung, Han–Carlson) and their netlists:
structure, levels, the odd/even precharge rule, planted tree faults."""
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
from wuprefix.tree.netcheck import (Netlist, cell_counts, late_evaluation_errors, level_errors,
                                     variant_errors)
from wuprefix.tree.prefix import STYLES, Signal, Tree, TreeError, needs_p, variant
from wuprefix.tree.trees import TREES, build_tree
from wuprefix.tree.verilog import adder_verilog

WIDTHS = range(8, 65)


def _netlist(n: int, style: str, kind: str = "ks") -> Netlist:
    return Netlist(adder_verilog(build_tree(kind, n, style)))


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


@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("n", [2, 3, 5, 8, 13, 16, 32, 64])
def test_tree_carries_match_integer_addition(kind, n):
    tree, rng = build_tree(kind, n, "oe"), random.Random(n)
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


@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("n", [8, 16, 32, 64, 37])
def test_odd_even_precharge_comes_from_two_dots_back(kind, n):
    nl = _netlist(n, "oe", kind)
    assert level_errors(nl) == []
    assert variant_errors(nl) == []
    assert {cell(i.cell).variant for i in nl.dots()} == {"first", "odd", "even"}


def _column(tree: Tree, column: int) -> list:
    return sorted((nd for nd in tree.nodes if nd.column == column), key=lambda x: x.depth)


@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("n", [8, 16, 32, 21])
def test_precharge_source_is_two_dots_back_and_parity_is_the_position(kind, n):
    """Written out again from each column's list of dots: position j takes the
    column's signal at position j - 2 (g_i, p_i for j <= 2); even j is the
    even variant, whatever the depth."""
    tree = build_tree(kind, n, "oe")
    for i in range(n):
        col = [Signal(i, 0, i)] + [nd.out for nd in _column(tree, i)]
        for j, nd in enumerate(_column(tree, i), 1):
            assert nd.precharge == col[max(j - 2, 0)], (kind, n, nd)
            want = "first" if j == 1 else "even" if j % 2 == 0 else "odd"
            assert variant(tree, nd, "gg") == want, (kind, n, nd)


@pytest.mark.parametrize("kind", TREES)
def test_gg_and_gp_of_a_node_get_the_same_variant(kind):
    """The gp rule (PDN off once either operand falls) could differ from gg's;
    on every gp cell the trees build, it does not."""
    for n in range(2, 70):
        tree = build_tree(kind, n, "oe")
        need = needs_p(tree)
        for nd in tree.nodes:
            if nd.out in need and not nd.first:
                assert variant(tree, nd, "gg") == variant(tree, nd, "gp"), (kind, n, nd)


@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("n", [8, 16, 32, 64])
def test_odd_even_chain_is_half_the_longest_column(kind, n):
    tree = build_tree(kind, n, "oe")
    longest = max(len(_column(tree, i)) for i in range(n))
    assert _netlist(n, "oe", kind).precharge_chain() == math.ceil(longest / 2)
    assert _netlist(n, "d3l", kind).precharge_chain() == longest


def test_depth_and_position_differ_in_brent_kung():
    """BK column 5 of 8 bits: dots at depths 1 and 3; the second is even."""
    tree = build_tree("bk", 8, "oe")
    col = _column(tree, 5)
    assert [nd.depth for nd in col] == [1, 3]
    assert variant(tree, col[1], "gg") == "even"
    assert col[1].precharge == Signal(5, 0, 5)


def _with_node(tree: Tree, victim, bad) -> Tree:
    return replace(tree, nodes=tuple(bad if nd is victim else nd for nd in tree.nodes))


def _deepest_non_first(tree: Tree, want_even: bool | None = None):
    """The deepest non-first dot (of the highest column), optionally of one parity."""
    nodes = [nd for nd in tree.nodes if not nd.first and
             (want_even is None or (variant(tree, nd, "gg") == "even") == want_even)]
    return max(nodes, key=lambda nd: (nd.depth, nd.column))


def _fault_one_precharge(n: int, depth: int) -> tuple[Tree, str]:
    """Copy of the odd/even KS tree with one node's precharge taken from depth m-1."""
    tree = kogge_stone(n, "oe")
    victim = next(nd for nd in tree.nodes if nd.depth == depth and nd.column == n - 1)
    bad = replace(victim, precharge=tree.column_at(victim.column, depth - 1))
    return _with_node(tree, victim, bad), f"{depth}_{n - 1}"


@pytest.mark.parametrize("depth", [2, 3, 4, 5, 6])
def test_planted_fault_precharge_from_m_minus_1_is_caught(depth):
    tree, tag = _fault_one_precharge(64, depth)
    errors = level_errors(Netlist(adder_verilog(tree)))
    assert errors, "level check missed a precharge input from depth m-1"
    assert all(tag in e for e in errors)
    assert any(f"1 dot(s) back" in e and f"(depth {depth - 1}), want 2 dots back" in e
               for e in errors)


@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("n", [8, 16, 32])
def test_planted_fault_precharge_from_one_dot_back_is_caught_in_every_tree(kind, n):
    """The "m - 1" feed of any tree: the node's precharge is its own upper operand."""
    tree = build_tree(kind, n, "oe")
    victim = _deepest_non_first(tree)
    faulty = _with_node(tree, victim, replace(victim, precharge=victim.upper))
    errors = level_errors(Netlist(adder_verilog(faulty)))
    tag = f"u\\w+_{victim.depth}_{victim.column} "
    assert errors and all(re.match(tag, e) for e in errors), errors
    assert all("1 dot(s) back" in e for e in errors)


@pytest.mark.parametrize("kind", TREES)
def test_level_check_rejects_precharge_from_another_column(kind):
    tree = build_tree(kind, 16, "oe")
    victim = _deepest_non_first(tree)
    others = [Signal(i, 0, i) for i in range(16)] + [nd.out for nd in tree.nodes]
    other = next(s for s in others if s.column != victim.column
                 and s.depth == victim.precharge.depth)
    faulty = _with_node(tree, victim, replace(victim, precharge=other))
    errors = level_errors(Netlist(adder_verilog(faulty)))
    tag = f"{victim.depth}_{victim.column}"
    assert errors and all(tag in e and "not upstream" in e for e in errors)


def _swap_variant(text: str, inst: str, old: str, new: str) -> str:
    faulty, count = re.subn(rf"\b{old} {inst} ", f"{new} {inst} ", text)
    assert count == 1, f"{old} {inst} not found once"
    return faulty


@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("n", [8, 16, 32])
def test_planted_fault_even_node_without_extra_nmos_is_caught(kind, n):
    tree = build_tree(kind, n, "oe")
    victim = _deepest_non_first(tree, want_even=True)
    inst = f"ugg_{victim.depth}_{victim.column}"
    text = _swap_variant(adder_verilog(tree, 1), inst, "wp_oe_gg_even_1", "wp_oe_gg_odd_1")
    errors = variant_errors(Netlist(text))
    assert len(errors) == 1 and errors[0].startswith(inst) and "want the even" in errors[0]


@pytest.mark.parametrize("kind", TREES)
def test_an_unneeded_extra_nmos_is_caught(kind):
    tree = build_tree(kind, 16, "oe")
    victim = _deepest_non_first(tree, want_even=False)
    inst = f"ugg_{victim.depth}_{victim.column}"
    text = _swap_variant(adder_verilog(tree, 1), inst, "wp_oe_gg_odd_1", "wp_oe_gg_even_1")
    errors = variant_errors(Netlist(text))
    assert len(errors) == 1 and errors[0].startswith(inst) and "want the odd" in errors[0]


def test_first_node_cell_off_the_first_dot_is_caught():
    tree = build_tree("bk", 16, "oe")
    victim = _deepest_non_first(tree, want_even=False)
    inst = f"ugg_{victim.depth}_{victim.column}"
    text = re.sub(rf"wp_oe_gg_odd_1 {inst} \((.*), \.GIX\(\w+\), \.PIX\(\w+\)",
                  rf"wp_oe_gg_first_1 {inst} (\1", adder_verilog(tree, 1))
    errors = level_errors(Netlist(text))
    assert errors and all(e.startswith(f"{inst}: first-node cell on dot") for e in errors)


# ------------------------------------------------ evaluation against the pull-up
@pytest.mark.parametrize("kind", TREES)
def test_no_cell_evaluates_against_its_pull_up_in_any_tree(kind):
    """An odd odd/even node's GIK, PIK rise only after its GIX or PIX has (they are
    computed from them), so its evaluation arcs never start with GIX = PIX = 0:
    the Liberty characterises no such state (liberty/vectors.py, issue 11).
    Every width 2..69 (the 8-64-bit adders and any make adder N=), every style."""
    odd = 0
    for n in range(2, 70):
        for style in STYLES:
            nl = _netlist(n, style, kind)
            assert late_evaluation_errors(nl) == [], (kind, n, style)
            odd += sum(cell(i.cell).variant == "odd" for i in nl.insts)
    assert odd > 0


def _rewire(text: str, inst: str, pins: dict[str, str]) -> str:
    """The netlist with some pins of one instance on other nets."""
    line = next(l for l in text.splitlines() if re.search(rf"\b{inst} \(", l))
    faulty = line
    for pin, net in pins.items():
        faulty = re.sub(rf"\.{pin}\(\w+\)", f".{pin}({net})", faulty)
    assert faulty != line
    return text.replace(line, faulty)


def _is(cell: str, name: str) -> bool:
    """``cell`` is ``name`` (``wp_oe_gg_odd``) at any drive (the generator picks it)."""
    return re.fullmatch(rf"{name}_\d+", cell) is not None


def _deepest(nl: Netlist, name: str, lower: str):
    """The deepest instance of ``name`` (any drive) whose lower operand is a dot's output."""
    return max((i for i in nl.insts if _is(i.cell, name)
                and len(nl.column_chain(i.pins[lower], "PIK")) >= 2),
               key=lambda i: (nl.cell_depth(i), i.name))


def _caught(text: str, victim, name: str, pins: dict[str, str]) -> None:
    assert late_evaluation_errors(Netlist(text)) == []
    errors = late_evaluation_errors(Netlist(_rewire(text, victim.name, pins)))
    assert len(errors) == 1 and errors[0].startswith(f"{victim.name} ({name})"), errors
    assert "can rise first" in errors[0]


@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("n", [16, 32])
def test_planted_fault_odd_gg_precharged_from_the_lower_operand_column_is_caught(kind, n):
    """GIX, PIX two dots back in the lower operand's column (operands mixed up):
    the dot driving GIK does not read them, so GIK can rise with the pull-up on.
    (Three dots back in its own column would not do: the even dot driving GIK
    then has them on its extra NMOS, and the check, rightly, passes it.)"""
    text = adder_verilog(build_tree(kind, n, "oe"))
    nl = Netlist(text)
    victim = _deepest(nl, "wp_oe_gg_odd", "GKJ")
    _caught(text, victim, victim.cell,
            {pin: nl.column_chain(victim.pins["GKJ"], ev)[1]
             for pin, ev in (("GIX", "GIK"), ("PIX", "PIK"))})


@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("n", [16, 32])
def test_planted_fault_odd_gp_precharged_from_the_g_net_is_caught(kind, n):
    """PIX on G two dots back instead of P (G and P mixed up): neither dot driving
    PIK, PKJ reads it, so P can evaluate with the pull-up on.  (The lower
    operand's column would not do for gp: its series PDN needs PKJ too, whose
    dot then reads PIX.)"""
    text = adder_verilog(build_tree(kind, n, "oe"))
    nl = Netlist(text)
    victim = _deepest(nl, "wp_oe_gp_odd", "PKJ")
    g = next(i.pins["GIX"] for i in nl.insts
             if _is(i.cell, "wp_oe_gg_odd") and i.pins["PIX"] == victim.pins["PIX"])
    _caught(text, victim, victim.cell, {"PIX": g})


# ------------------------------------------------------------ BK and HC shapes
@pytest.mark.parametrize("L", [3, 4, 5, 6])
def test_brent_kung_and_han_carlson_sizes(L):
    n = 2 ** L
    bk, hc = build_tree("bk", n, "d3l"), build_tree("hc", n, "d3l")
    assert len(bk.nodes) == 2 * n - 2 - L and bk.levels == 2 * L - 2
    assert len(hc.nodes) == n // 2 * L and hc.levels == L + 1
    assert max(len(_column(bk, i)) for i in range(n)) == L


def _pairs(tree: Tree) -> set[tuple[int, int]]:
    return {(nd.column, nd.lower.column) for nd in tree.nodes}


@pytest.mark.parametrize("n", [8, 13, 16, 32])
def test_brent_kung_follows_its_formulas(n):
    """Up-sweep: (i+1) mod 2^l = 0 joins i - 2^(l-1); down-sweep: (i+1) mod 2^l
    = 2^(l-1), i >= 2^l, joins i - 2^(l-1); written out again here."""
    L = math.ceil(math.log2(n))
    want = {(i, i - 2 ** (l - 1)) for l in range(1, L + 1) for i in range(n)
            if (i + 1) % 2 ** l == 0}
    want |= {(i, i - 2 ** (l - 1)) for l in range(1, L) for i in range(2 ** l, n)
             if (i + 1) % 2 ** l == 2 ** (l - 1)}
    assert _pairs(build_tree("bk", n, "d3l")) == want


@pytest.mark.parametrize("n", [8, 13, 16, 32])
def test_han_carlson_follows_its_formulas(n):
    """Odd columns: Kogge–Stone joins i - 2^(l-1) while the group has not reached
    bit 0; even columns i >= 2: one join with i - 1."""
    L = math.ceil(math.log2(n))
    want = {(i, i - 2 ** (l - 1)) for l in range(1, L + 1) for i in range(1, n, 2)
            if i - 2 ** (l - 1) >= 0}
    want |= {(i, i - 1) for i in range(2, n, 2)}
    assert _pairs(build_tree("hc", n, "d3l")) == want


def test_unknown_tree_is_refused():
    with pytest.raises(ValueError, match="unknown tree 'xx'; use one of ks, bk, hc"):
        build_tree("xx", 8, "oe")


# ------------------------------------------------------------ netlist sanity
@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("n", [8, 32, 64])
def test_every_read_net_is_driven_and_every_output_read(kind, n, style):
    nl = _netlist(n, style, kind)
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
    counts = cell_counts(adder_verilog(tree, 1))
    columns_with_dots = 63
    assert counts["wp_d3l_gg_1"] == len(tree.nodes)
    assert counts["wp_d3l_gp_1"] == len(tree.nodes) - columns_with_dots


@pytest.mark.parametrize("kind", TREES)
def test_netlist_uses_only_catalogue_cells_and_ports(kind):
    for style in STYLES:
        for inst in Netlist(adder_verilog(build_tree(kind, 16, style))).insts:
            c = cell(inst.cell)
            assert set(inst.pins) == set(c.inputs + c.outputs), inst.name


# ------------------------------------------------------------ domino clock
@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("n", [8, 64])
def test_domino_clock_is_four_inverting_stages(kind, n):
    text = adder_verilog(build_tree(kind, n, "dom"))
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
    assert re.search(rf"module {kind}{n}_dom \(CLK,", text)


@pytest.mark.parametrize("n", [8, 64])
def test_clock_tree_is_the_eq4_table_of_make_size(n):
    """tree/clock.py builds what reports/sizing.md tabulates (sizing.json)."""
    record = json.loads((Path(__file__).parents[1] / "sizing.json").read_text())["clock_tree"][str(n)]
    nl = Netlist(adder_verilog(kogge_stone(n, "dom"), 1))     # the table is the drive-1 adder's
    # A bank's cells each drive their own net: y itself (one cell) or y_<k>.
    bank = lambda y: sorted((cell(i.cell).drive for i in nl.insts
                             if re.fullmatch(re.escape(y) + r"(_\d+)?", i.pins.get("Y", ""))),
                            reverse=True)
    assert bank("clk_s2") == record["stage2_drive"]
    for m, lv in record["levels"].items():
        assert bank(f"clkb_l{m}") == lv["stage3_drive"]
        assert bank(f"clk_l{m}") == lv["stage4_drive"]


@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("n", [8, 16, 32, 64])
def test_every_net_has_one_driver(kind, n):
    """No shorted outputs in the clock tree (a flow's resizer stops on them)."""
    for style in STYLES:
        drivers: dict[str, list[str]] = {}
        for inst in Netlist(adder_verilog(build_tree(kind, n, style))).insts:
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
