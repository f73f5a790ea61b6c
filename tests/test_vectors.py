"""Arc states (issue 11): one table (liberty/vectors.py) drives the
characterisation, the re-simulation check and the Liberty header; it holds
exactly the legal states of every arc as the adder's precharge wave leaves
them (all of them are enveloped: none may be pruned)."""
import re

import pytest

from wuprefix import kit
from wuprefix.cells import CELLS
from wuprefix.liberty import check
from wuprefix.liberty.arcs import ArcError, candidate_arcs, format_vector, parse_vector, timeline
from wuprefix.liberty.header import arc_lines
from wuprefix.liberty.vectors import TABLE, cell_arcs, stale
from wuprefix.liberty.views import CORNER_NAMES, liberty_path
from wuprefix.liberty.wave import relations

NAMES = sorted(CELLS)
EVAL_INPUTS = ("GIK", "PIK", "GKJ", "PKJ")


def test_table_holds_exactly_the_legal_states_of_every_arc():
    assert sorted(TABLE) == NAMES
    assert [b for n in NAMES for b in stale(CELLS[n])] == []


def test_a_pruned_or_illegal_state_is_stale_and_refused():
    c = CELLS["wp_oe_gg_odd_1"]
    states = TABLE[c.name]["PIX_G_fall"]
    try:
        TABLE[c.name]["PIX_G_fall"] = states[1:]
        assert any("PIX_G_fall" in b and f"missing ['{states[0]}']" in b for b in stale(c))
        with pytest.raises(ArcError, match="stale"):
            cell_arcs(c)
        held = "GIK=1 PIK=with GKJ=early GIX=early PIX=fall"
        TABLE[c.name]["PIX_G_fall"] = states + (held,)
        assert any(f"not legal ['{held}']" in b for b in stale(c))
    finally:
        TABLE[c.name]["PIX_G_fall"] = states
    assert stale(c) == []


@pytest.mark.parametrize("name", ["wp_oe_gg_even_1", "wp_oe_gp_even_1"])
def test_even_node_evaluation_inputs_fall_a_level_after_its_precharge_inputs(name):
    rel = relations(name)
    for (pin, side), seen in rel.items():
        if side in ("GIK", "PIK", "PKJ"):
            assert seen == {"later"}, (pin, side)


@pytest.mark.parametrize("name", ["wp_oe_gg_odd_1", "wp_oe_gp_odd_1"])
def test_odd_node_evaluation_inputs_fall_with_its_precharge_inputs(name):
    for (pin, side), seen in relations(name).items():
        if side in ("GIK", "PIK", "PKJ"):
            assert seen == {"same"}, (pin, side)


@pytest.mark.parametrize("name", [n for n in NAMES if n.startswith("wp_oe_gg_even")
                                  or n.startswith("wp_oe_gp_even")])
def test_even_node_precharge_arcs_hold_the_evaluation_inputs_high(name):
    """GIK, PIK fall a level after the precharge inputs: in every state they hold
    their evaluation value (never early or with), and the states include both high."""
    for arc in cell_arcs(CELLS[name]):
        if arc.kind == "precharge":
            for state in arc.states:
                assert {state[q] for q in ("GIK", "PIK") if q in state} <= {"0", "1"}, \
                    (arc.key, state)
            assert any(s["PIK"] == "1" and s.get("GIK", "1") == "1" for s in arc.states), arc.key


@pytest.mark.parametrize("name", ["wp_oe_gg_odd_1", "wp_oe_gp_odd_1"])
def test_odd_node_precharge_arcs_never_hold_an_evaluation_input_high(name):
    """Held high it would fight the pull-up (wp_oe_gg_odd_1 never completes)."""
    for arc in cell_arcs(CELLS[name]):
        if arc.kind == "precharge":
            for state in arc.states:
                assert all(state[q] != "1" for q in EVAL_INPUTS if q in state), (arc.key, state)


@pytest.mark.parametrize("name", ["wp_oe_gg_odd_1", "wp_oe_gp_odd_1"])
def test_odd_node_evaluation_arcs_never_start_against_the_pull_up(name):
    """No candidate or table state of an evaluation arc has GIX = PIX = 0 (the
    trees never allow it: tests/test_tree.py, late_evaluation_errors)."""
    c = CELLS[name]
    for arc, states in candidate_arcs(c):
        if arc.kind == "evaluate":
            assert all(any(s[p] == "1" for p in ("GIX", "PIX") if p in s) for s in states), arc.key


def test_timeline_follows_every_state():
    c = CELLS["wp_oe_gg_even_1"]
    arc = next(a for a in cell_arcs(c) if a.key == "PIX_G_fall")
    assert len(arc.states) > 1
    for state in arc.states:
        tl = timeline(c, arc.at(state), 1e-9)
        before = tl.steps[-1][1]
        assert tl.steps[-1][0] < tl.t_meas
        for q, tok in state.items():
            want_before = {"0": 0, "1": 1, "early": 0, "with": 1, "fall": 1}[tok]
            want_after = {"0": 0, "1": 1, "early": 0, "with": 0, "fall": 0}[tok]
            assert (before[q], tl.final[q]) == (want_before, want_after), (state, q)
            assert (q in tl.moving) == (tok in ("with", "fall")), (state, q)


@pytest.mark.parametrize("name", NAMES)
def test_check_resimulates_every_legal_state_of_its_arc(name):
    for corner in CORNER_NAMES:
        pick = check.choice(name, corner)
        want = [parse_vector(CELLS[name], t) for t in TABLE[name][pick["arc"].key]]
        assert pick["arc"].states == want, corner


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_liberty_header_states_every_arc_and_its_states(corner):
    text = liberty_path(kit.REPO / "views", corner).read_text()
    header = text[:text.index("*/")]
    for name in NAMES:
        block = header[header.index(f" *   {name}: "):]
        for arc in cell_arcs(CELLS[name]):
            lines = "".join(f" * {line}\n" for line in arc_lines(CELLS[name], arc))
            assert lines in block, (name, lines)


def test_vector_text_round_trips_and_bad_tokens_are_refused():
    c = CELLS["wp_oe_gg_odd_1"]
    for _, states in candidate_arcs(c):
        for s in states:
            assert parse_vector(c, format_vector(c, s)) == s
    with pytest.raises(ValueError, match="GIK"):
        parse_vector(c, "GIK=maybe PIK=0 GKJ=0 GIX=early PIX=fall")
    with pytest.raises(ValueError, match="one of"):
        parse_vector(c, "PIK=0 GKJ=0 GIX=early PIX=fall")


def test_header_lines_of_an_arc_list_every_state():
    c = CELLS["wp_oe_gp_odd_1"]
    arc = next(a for a in cell_arcs(c) if a.key == "PIX_P_fall")
    lines = arc_lines(c, arc)
    assert lines[0] == "    PIX->P fall (precharge; envelope of 4 legal states):"
    assert lines[1:] == [f"      {format_vector(c, s)}" for s in arc.states]
    one = next(a for a in cell_arcs(c) if a.key == "PIK_P_rise")
    assert arc_lines(c, one) == ["    PIK->P rise (evaluate): PIK=rise PKJ=1 PIX=1"]


def test_arc_vectors_report_names_the_table_states():
    """reports/arc_vectors.md (make lib) has a row per arc with more than one legal
    state and per corner; the states it names are the table's."""
    text = (kit.REPO / "reports" / "arc_vectors.md").read_text()
    rows = re.findall(r"^\| (wp_\w+) \| (\w+) \| (\d+) \| (\w+) \| (\d+) \| ([^|(]+?) \(\d+\) "
                      r"\| ([^|]+?) \|", text, re.M)
    seen = set()
    for name, key, legal, corner, somewhere, most, best in rows:
        states = TABLE[name][key]
        assert int(legal) == len(states) and 1 <= int(somewhere) <= len(states), (name, key)
        assert most in states and best in states, (name, key, corner)
        seen.add((name, key, corner))
    assert seen == {(n, k, c) for n in TABLE for k, states in TABLE[n].items()
                    if len(states) > 1 for c in CORNER_NAMES}
