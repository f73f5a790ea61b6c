"""The damage suite (verify/damage.py): every planted fault is caught by its
named check, the same checks pass the undamaged cells, and each damage sits
on a cell where it shows what it is meant to show."""
import pytest

from wuprefix.layout.__main__ import build_cell
from wuprefix.rules import RuleTable, build
from wuprefix.verify import damage, extract


# ------------------------------------------------------ placement (pure logic)
def test_damages_cover_all_three_styles():
    styles = {d.cell.split("_")[1] for d in damage.DAMAGES}
    assert styles == {"dom", "d3l", "oe"}
    assert len({d.cell for d in damage.DAMAGES}) >= 5


def test_every_damaged_cell_and_check_has_its_control():
    pairs = {(d.cell, d.check) for d in damage.DAMAGES}
    controls = {(c.cell, c.check) for c in damage.CONTROLS}
    assert pairs == controls and len(controls) == len(damage.CONTROLS)


def test_swap_is_planted_only_where_it_changes_the_function():
    swaps = [d for d in damage.DAMAGES if d.plant.__name__ == "inputs_swapped"]
    assert swaps
    for d in swaps:
        args = dict(d.args)
        assert damage.swap_changes_function(d.cell, args["a"], args["b"]), d.cell
    # The old placement: A and B of the AND cell are interchangeable.
    assert not damage.swap_changes_function("wp_d3l_g_1", "A", "B")


def test_swap_refuses_a_symmetric_cell(tmp_path):
    with pytest.raises(damage.DamageError, match="leaves its function unchanged"):
        damage.inputs_swapped("wp_d3l_g_1", tmp_path, "A", "B")


def test_node_cut_is_inside_a_series_stack(tmp_path):
    _, _, b = damage._layout("wp_dom_gg_1")
    assert damage.series_node(b, "X_n0")            # between GKJ/GIK and the clocked foot
    assert not damage.series_node(b, "X")           # the dynamic node drives gates
    assert not damage.series_node(b, "GIK")         # a port
    with pytest.raises(damage.DamageError, match="not an inner node"):
        damage.inner_node_cut("wp_dom_gg_1", tmp_path, "X")
    cuts = [d for d in damage.DAMAGES if d.plant.__name__ == "inner_node_cut"]
    assert {d.cell.split("_")[1] for d in cuts} >= {"dom", "oe"}


# --------------------------------------------------------- the suite (tools)
@pytest.fixture(scope="module")
def outcomes():
    rules = RuleTable(build())
    for name in damage.CELLS:                    # the LEF check compares with the built GDS
        build_cell(damage.STICKS / f"{name}.stick", rules)
    for name in damage.LIB_CELLS:                # the arc re-simulation runs on the extraction
        extract.extract(name)
    return damage.run(2)


@pytest.mark.tools
def test_every_damage_is_caught_by_its_check(outcomes):
    hits = [o for o in outcomes if o.damage != damage.CONTROL]
    assert len(hits) == len(damage.DAMAGES) >= 11
    assert all(o.caught for o in hits), [o for o in hits if not o.caught]


@pytest.mark.tools
def test_checks_pass_the_undamaged_cells(outcomes):
    controls = [o for o in outcomes if o.damage == damage.CONTROL]
    assert {(o.cell, o.check) for o in controls} == \
        {(d.cell, d.check.name) for d in damage.DAMAGES}
    assert not any(o.caught for o in controls), controls


@pytest.mark.tools
def test_damage_names_the_right_rule_net_and_pin(outcomes):
    by = {(o.damage, o.cell): o.detail for o in outcomes}
    assert "M1.b" in by["Metal1 spacing cut below M1.b", "wp_d3l_p_1"]
    for cell in ("wp_d3l_gg_1", "wp_oe_gg_odd_1"):
        said = by["inputs GIK and GKJ swapped", cell]
        assert "layout net GIK paired with schematic net GKJ" in said, said
    for cell in ("wp_dom_gg_1", "wp_oe_gg_even_1"):
        said = by["series-stack node X_n0 cut (Metal1 on one contact)", cell]
        assert f"circuit {cell}: NoMatch" in said, said
    assert by["pin GIX shrunk to its contact and boxed in", "wp_oe_gg_even_1"].endswith(": GIX")
    assert "pin B" in by["LEF pin rectangle of B moved off its metal", "wp_dom_g_1"]
    # ...and on single-height cells (frame single)
    assert by["pin A shrunk to its contact and boxed in", "wp_dom_clkinv_4"].endswith(": A")
    assert "pin Y" in by["LEF pin rectangle of Y moved off its metal", "wp_dom_clkinv_1"]
