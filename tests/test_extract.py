"""Extracted cells (Magic, C with coupling) keep their truth tables at every corner, and
the netlist characterised holds the dynamic node's coupling capacitors."""
import os
from pathlib import Path

import pytest

from wuprefix import kit
from wuprefix.cells import CELLS, DynamicStage
from wuprefix.liberty.sources import SOURCE_EXTRACTED, cell_netlist
from wuprefix.layout.__main__ import STICKS, build_cell
from wuprefix.netlists.generate import netlist_text
from wuprefix.rules import RuleTable, build
from wuprefix.spice.bench import simulate
from wuprefix.verify import extract

pytestmark = pytest.mark.tools
NAMES = sorted(p.stem for p in STICKS.glob("*.stick"))
CASES = Path(__file__).parent / "cases"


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
    """Capacitances are in the netlist, and they slow the cell down."""
    name = "wp_d3l_gg_1"
    text = extract.extracted_path(name).read_text()
    assert sum(1 for l in text.splitlines() if l[:1] == "C") > 10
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


# ---- coupling capacitance kept on the dynamic node -----------------------------
DYNAMIC = [n for n in NAMES if CELLS[n].dynamic]


def missing_couplings(netlist: str, out: str, inputs: tuple[str, ...]) -> list[str]:
    """Neighbours of the dynamic node X with no capacitor to X: the output, and
    every input gating a device with a terminal on X."""
    x = extract.dynamic_node(netlist, out, inputs)
    near = {out} | {g for d, g, s, b in extract._devices(netlist)
                    if x in (d, s) and g in inputs}
    caps = extract.couplings(netlist, x)
    return sorted(n for n in near if caps.get(n, 0.0) <= 0.0)


@pytest.mark.parametrize("name", DYNAMIC)
def test_netlist_characterised_keeps_couplings_of_the_dynamic_node(extracted, name):
    netlist, source = cell_netlist(name)
    assert source == SOURCE_EXTRACTED
    out = next(s.out for s in CELLS[name].stages if isinstance(s, DynamicStage))
    assert missing_couplings(netlist, out, CELLS[name].inputs) == []


def test_even_node_couplings_are_the_ones_that_slow_its_precharge(extracted):
    """The even node's largest signal couplings in the dense layout (issue 12):
    X-G 0.29, X-PIK 0.21, X-GKJ 0.20 fF, each above 0.15 fF.  (The pad layout
    of issue 11 had X-PIX 0.72 and X-GIK 0.86 fF; the dense cells keep PIX and
    GIK away from X.)"""
    netlist, _ = cell_netlist("wp_oe_gg_even_1")
    x = extract.dynamic_node(netlist, "G", CELLS["wp_oe_gg_even_1"].inputs)
    caps = extract.couplings(netlist, x)
    assert all(caps[n] > 0.15e-15 for n in ("G", "PIK", "GKJ")), caps


def test_grounded_extraction_is_caught():
    """Control: a netlist whose capacitances all go to VSS (what extresist writes)."""
    text = (CASES / "extract_grounded_dynamic.spice").read_text()
    assert extract.dynamic_node(text, "G", ("A", "B")) == "x"
    assert extract.couplings(text, "x") == {"VSS": pytest.approx(2.1e-15)}
    assert missing_couplings(text, "G", ("A", "B")) == ["A", "G"]
