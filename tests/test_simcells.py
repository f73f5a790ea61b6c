"""ngspice truth table of every cell at every corner, under its protocol."""
import os

import pytest

from netlist_damage import swap_gates
from wuprefix import kit
from wuprefix.cells import CELLS
from wuprefix.netlists.generate import netlist_text
from wuprefix.spice import simcells
from wuprefix.spice.bench import simulate

pytestmark = pytest.mark.tools


@pytest.fixture(scope="module")
def results():
    """All cells and corners, run in parallel once."""
    return simcells.run(sorted(CELLS), int(os.environ.get("JOBS", os.cpu_count() or 2)))


@pytest.mark.parametrize("name", sorted(CELLS))
@pytest.mark.parametrize("corner", sorted(kit.CORNERS))
def test_truth_table(results, name, corner):
    rec = next(r for r in results["truth"] if r["cell"] == name and r["corner"] == corner)
    assert rec["failures"] == []
    assert rec["vectors"] == len(CELLS[name].vectors()) >= 2
    assert 0 < rec["eval_delay"] < 1e-9
    if CELLS[name].dynamic:
        assert 0 < rec["pre_delay"] < 1e-9


def test_corners_are_ordered_slow_typ_fast(results):
    by = {(r["cell"], r["corner"]): r["eval_delay"] for r in results["truth"]}
    assert all(by[(n, "slow")] > by[(n, "typ")] > by[(n, "fast")] for n in CELLS)


@pytest.mark.parametrize("name", [n for n, c in CELLS.items() if c.function == "p"])
@pytest.mark.parametrize("corner", sorted(kit.CORNERS))
def test_propagate_cell_ends_low_for_every_skew(results, name, corner):
    rec = next(r for r in results["skew"] if r["cell"] == name and r["corner"] == corner)
    ok, window = simcells.skew_verdict(rec)
    assert ok
    if CELLS[name].clocked:
        # Footed domino: data settles while CLK is low, so no glitch at any skew.
        assert all(p["peak"] < 0.2 * kit.CORNERS[corner].vdd for p in rec["points"])
    else:
        assert window is not None and window >= 20


@pytest.mark.parametrize("name,a,b", [("wp_d3l_gg_1", "GIK", "GKJ"),
                                      ("wp_oe_gg_even_1", "GIK", "PIK"),
                                      ("wp_st_xor2_1", "A", "AN")])
def test_swapped_input_fails_the_truth_table(tmp_path, name, a, b):
    damaged = swap_gates(netlist_text(name), a, b)
    assert simulate(name, "typ", tmp_path, netlist=damaged).failures
