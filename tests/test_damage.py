"""The damage suite (verify/damage.py): every planted fault is caught by its
named check, and the same checks pass the undamaged cell."""
import pytest

from wuprefix.layout.__main__ import build_cell
from wuprefix.rules import RuleTable, build
from wuprefix.verify import damage, extract


@pytest.fixture(scope="module")
def outcomes():
    rules = RuleTable(build())
    build_cell(damage.STICK, rules)                   # the LEF check compares with the built GDS
    # The arc re-simulation of the Liberty damage runs on the extracted netlist.
    build_cell(damage.STICK.with_name(f"{damage.LIB_CELL}.stick"), rules)
    extract.extract(damage.LIB_CELL)
    return damage.run(2)


@pytest.mark.tools
def test_every_damage_is_caught_by_its_check(outcomes):
    hits = [o for o in outcomes if o.damage != damage.CONTROL]
    assert len(hits) == len(damage.DAMAGES) >= 6
    assert all(o.caught for o in hits), [o for o in hits if not o.caught]


@pytest.mark.tools
def test_checks_pass_the_undamaged_cell(outcomes):
    controls = [o for o in outcomes if o.damage == damage.CONTROL]
    assert {o.check for o in controls} == {c for _, _, c, _ in damage.DAMAGES}
    assert not any(o.caught for o in controls), controls


@pytest.mark.tools
def test_damage_names_the_right_rule_and_pin(outcomes):
    by = {o.damage: o for o in outcomes}
    assert "M1.b" in by["Metal1 spacing cut below M1.b"].detail
    assert by["pin A shrunk to its contact and boxed in"].detail.endswith(": A")
    assert "pin A" in by["LEF pin rectangle of A moved off its metal"].detail
