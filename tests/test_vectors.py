"""Arc vectors (issue 11): one table (liberty/vectors.py) drives the
characterisation, the re-simulation check and the Liberty header at every
corner; each entry is a legal state of its arc as the adder's precharge wave
leaves it."""
import re

import pytest

from wuprefix import kit
from wuprefix.cells import CELLS
from wuprefix.liberty import check
from wuprefix.liberty.arcs import candidate_arcs, format_vector, parse_vector, timeline
from wuprefix.liberty.vectors import TABLE, cell_arcs, stale
from wuprefix.liberty.views import CORNER_NAMES, liberty_path
from wuprefix.liberty.wave import relations

NAMES = sorted(CELLS)
EVAL_INPUTS = ("GIK", "PIK", "GKJ", "PKJ")


def test_every_arc_has_a_legal_vector_in_the_table_at_every_corner():
    assert sorted(TABLE) == NAMES
    assert [b for n in NAMES for b in stale(CELLS[n])] == []


def test_a_missing_corner_or_an_illegal_vector_is_stale():
    c = CELLS["wp_oe_gg_odd_1"]
    legal, vectors = TABLE[c.name]["PIX_G_fall"]
    try:
        TABLE[c.name]["PIX_G_fall"] = (legal, {k: v for k, v in vectors.items() if k != "fast"})
        assert any("PIX_G_fall" in b and "corners" in b for b in stale(c))
        with pytest.raises(ValueError, match="no fast vector"):
            cell_arcs(c, "fast")
        held = vectors | {"slow": "GIK=1 PIK=with GKJ=early GIX=early PIX=fall"}
        TABLE[c.name]["PIX_G_fall"] = (legal, held)
        assert stale(c) == [f"{c.name} PIX_G_fall at slow: '{held['slow']}' is not a legal state"]
    finally:
        TABLE[c.name]["PIX_G_fall"] = (legal, vectors)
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
    for corner in CORNER_NAMES:
        for arc in cell_arcs(CELLS[name], corner):
            if arc.kind == "precharge":
                assert arc.vector["PIK"] == "1", (corner, arc.key)
                assert arc.vector.get("GIK", "1") == "1", (corner, arc.key)


@pytest.mark.parametrize("name", ["wp_oe_gg_odd_1", "wp_oe_gp_odd_1"])
def test_odd_node_precharge_arcs_never_hold_an_evaluation_input_high(name):
    """Held high it would fight the pull-up (wp_oe_gg_odd_1 never completes)."""
    for corner in CORNER_NAMES:
        for arc in cell_arcs(CELLS[name], corner):
            if arc.kind == "precharge":
                assert all(arc.vector[q] != "1" for q in EVAL_INPUTS if q in arc.vector), \
                    (corner, arc.key)


@pytest.mark.parametrize("name", ["wp_oe_gg_odd_1", "wp_oe_gp_odd_1"])
def test_odd_node_evaluation_arcs_never_start_against_the_pull_up(name):
    """No candidate or table state of an evaluation arc has GIX = PIX = 0 (the
    trees never allow it: tests/test_tree.py, late_evaluation_errors)."""
    c = CELLS[name]
    for arc, states in candidate_arcs(c):
        if arc.kind == "evaluate":
            assert all(any(s[p] == "1" for p in ("GIX", "PIX") if p in s) for s in states), arc.key


def test_timeline_follows_the_vector():
    c = CELLS["wp_oe_gg_even_1"]
    arc = next(a for a in cell_arcs(c, "typ") if a.key == "PIX_G_fall")
    tl = timeline(c, arc, 1e-9)
    before = tl.steps[-1][1]
    assert tl.steps[-1][0] < tl.t_meas
    for q, tok in arc.vector.items():
        want_before = {"0": 0, "1": 1, "early": 0, "with": 1, "fall": 1}[tok]
        want_after = {"0": 0, "1": 1, "early": 0, "with": 0, "fall": 0}[tok]
        assert (before[q], tl.final[q]) == (want_before, want_after), q
        assert (q in tl.moving) == (tok in ("with", "fall")), q


@pytest.mark.parametrize("name", NAMES)
def test_check_resimulates_the_table_vector(name):
    for corner in CORNER_NAMES:
        pick = check.choice(name, corner)
        want = TABLE[name][pick["arc"].key][1][corner]
        assert pick["arc"].vector == parse_vector(CELLS[name], want), corner


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_liberty_header_states_the_table_vectors(corner):
    text = liberty_path(kit.REPO / "views", corner).read_text()
    header = text[:text.index("*/")]
    for name in NAMES:
        block = header[header.index(f" *   {name}: "):]
        for arc, states in candidate_arcs(CELLS[name]):
            legal, vectors = TABLE[name][arc.key]
            vec = vectors[corner]
            tag = f" when {arc.when}" if arc.when else ""
            worst = f"; worst of {legal} legal states" if legal > 1 else ""
            line = f" *     {arc.pin}->{arc.out} {arc.edge} ({arc.kind}{tag}{worst}): {vec}\n"
            assert line in block, (name, line)


def test_vector_text_round_trips_and_bad_tokens_are_refused():
    c = CELLS["wp_oe_gg_odd_1"]
    for _, states in candidate_arcs(c):
        for s in states:
            assert parse_vector(c, format_vector(c, s)) == s
    with pytest.raises(ValueError, match="GIK"):
        parse_vector(c, "GIK=maybe PIK=0 GKJ=0 GIX=early PIX=fall")
    with pytest.raises(ValueError, match="one of"):
        parse_vector(c, "PIK=0 GKJ=0 GIX=early PIX=fall")


def test_header_line_format_is_what_the_writer_prints():
    """The writer's arc line, built from a record entry, as the header test reads it."""
    from wuprefix.liberty.write import _arc_line
    a = {"pin": "PIX", "out": "G", "edge": "fall", "kind": "precharge", "when": "",
         "legal": 3, "vector": {"GIK": "1", "PIX": "fall"}}
    assert re.fullmatch(r"    PIX->G fall \(precharge; worst of 3 legal states\): GIK=1 PIX=fall",
                        _arc_line(a))


def test_arc_vectors_report_quotes_the_table():
    """reports/arc_vectors.md (make arc-vectors) names, per arc with more than one
    legal state and per corner, the state TABLE holds ("= typ": typ's state)."""
    text = (kit.REPO / "reports" / "arc_vectors.md").read_text()
    rows = re.findall(r"^\| (wp_\w+) \| (\w+) \| (\d+) \| (\w+) \| ([^|]+?) \|", text, re.M)
    seen = set()
    for name, key, legal, corner, state in rows:
        count, vectors = TABLE[name][key]
        assert int(legal) == count, (name, key)
        want = vectors["typ"] if state == "= typ" else state
        assert vectors[corner] == want, (name, key, corner)
        seen.add((name, key, corner))
    assert seen == {(n, k, c) for n in TABLE for k, (count, _) in TABLE[n].items()
                    if count > 1 for c in CORNER_NAMES}
