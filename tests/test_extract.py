"""Extracted (Magic R+C) cells keep their truth tables at both corners."""
import os

import pytest

from wuprefix import kit
from wuprefix.layout.__main__ import STICKS, build_cell
from wuprefix.netlists.generate import netlist_text
from wuprefix.rules import RuleTable, build
from wuprefix.spice.bench import simulate
from wuprefix.verify import extract

pytestmark = pytest.mark.tools
NAMES = sorted(p.stem for p in STICKS.glob("*.stick"))


@pytest.fixture(scope="module")
def extracted():
    rules = RuleTable(build())
    for name in NAMES:
        build_cell(STICKS / f"{name}.stick", rules)
    return extract.run(NAMES, int(os.environ.get("JOBS", os.cpu_count() or 2)))


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("corner", sorted(kit.CORNERS))
def test_extracted_cell_keeps_its_truth_table(extracted, name, corner):
    rec = next(r for r in extracted["sims"] if r["cell"] == name and r["corner"] == corner)
    assert rec["failures"] == []


def test_extraction_carries_parasitics(extracted, tmp_path):
    """R and C are in the netlist, and they slow the cell down."""
    name = "wp_d3l_gg_1"
    text = (extract.OUT / name / f"{name}_rc.spice").read_text()
    assert sum(1 for l in text.splitlines() if l[:1] in "RC") > 10
    rec = next(r for r in extracted["sims"] if r["cell"] == name and r["corner"] == "typ")
    schematic = simulate(name, "typ", tmp_path, netlist=netlist_text(name))
    assert rec["eval_delay"] > 1.05 * schematic.eval_delay


def test_canonical_parasitics_do_not_depend_on_magics_order():
    from wuprefix.verify.extract import canonical
    head = "* x\n.subckt c A Y VDD\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
    one = head + "R0 A A.t0 15.4\nC0 A VDD 0.86f\nC1 Y A 0.04f\n.ends\n"
    two = head + "R0 A.t0 A 15.4\nC0 A Y 0.04f\nC1 VDD A 0.86f\n.ends\n"
    assert canonical(one) == canonical(two)
    assert "C0 A VDD 0.86f" in canonical(one) and "C1 A Y 0.04f" in canonical(one)
    assert canonical(one).count("\n") == one.count("\n")
