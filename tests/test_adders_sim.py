"""Gate-level simulation of every adder in Icarus, plus planted faults.

One session fixture builds all netlists in a temporary folder and runs every
bench in parallel (separate vvp processes); the tests then assert on the
parsed summaries.  Random/corner vector files go to tests/cases/.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from wuprefix.tree import build, cellsim, models, sim
from wuprefix.tree.build import Adder
from wuprefix.tree.prefix import STYLES

pytestmark = pytest.mark.tools   # runs Icarus and Yosys

CASES = Path(__file__).parent / "cases"
WIDTHS = (8, 16, 32, 64)
# Dot operator whose G_ik/G_kj the fault swaps: column 6 at depth 3 makes c_7.
SWAP = "ugg_3_6"


def _swap_gik_gkj(text: str, inst: str) -> str:
    """Exchange the nets on GIK and GKJ of one instance (a planted wiring fault)."""
    pattern = re.compile(rf"^(.*\b{inst} \(.*)\.GIK\((\w+)\)(.*)\.GKJ\((\w+)\)(.*)$", re.M)
    faulty, count = pattern.subn(r"\1.GIK(\4)\3.GKJ(\2)\5", text)
    assert count == 1, f"instance {inst} not found once"
    return faulty


def _faulty_copies(adders: list[Adder], folder: Path) -> list[Adder]:
    folder.mkdir(parents=True, exist_ok=True)
    out = []
    for a in adders:
        if a.n == 8 and a.kind != "static":
            path = folder / a.netlist.name
            path.write_text(_swap_gik_gkj(a.netlist.read_text(), SWAP))
            (folder / build.MODELS).write_text((a.netlist.parent / build.MODELS).read_text())
            out.append(Adder(a.n, a.kind, path))
    return out


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("adders")
    adders = build.write_all(root / "good", WIDTHS)
    faulty = _faulty_copies(adders, root / "faulty")
    results = build.simulate(adders + faulty, root / "sim", CASES)
    return {(a.n, a.kind, a in faulty): r for a, r in results.items()}


@pytest.mark.parametrize("kind", build.KINDS)
def test_8bit_exhaustive(runs, kind):
    r = runs[(8, kind, False)]
    assert r.vectors == 1 << 16
    assert r.ok, f"{kind}: {r}\n{r.log[-1500:]}"


@pytest.mark.parametrize("kind", build.KINDS)
@pytest.mark.parametrize("n", [16, 32, 64])
def test_wide_random_and_corners(runs, n, kind):
    r = runs[(n, kind, False)]
    lines = (CASES / f"tree_vectors_{n}.txt").read_text().splitlines()
    assert len(lines) > 3000 and r.vectors == len(lines)
    assert r.ok, f"{kind} n={n}: {r}\n{r.log[-1500:]}"


@pytest.mark.parametrize("kind", STYLES)
def test_planted_fault_swapped_gik_gkj_fails_exhaustive(runs, kind):
    r = runs[(8, kind, True)]
    assert r.vectors == 1 << 16
    assert not r.ok and r.errors + r.xs > 0, f"swapped GIK/GKJ on {SWAP} went unnoticed: {r}"


def test_swap_helper_changes_exactly_that_instance():
    text = "  wp_d3l_gg_1 ugg_3_6 (.GIK(G2_6), .PIK(P2_6), .GKJ(G2_2), .G(G3_6));\n"
    assert _swap_gik_gkj(text, SWAP) == \
        "  wp_d3l_gg_1 ugg_3_6 (.GIK(G2_2), .PIK(P2_6), .GKJ(G2_6), .G(G3_6));\n"


def test_cell_models_match_catalogue_logic(tmp_path):
    r = cellsim.simulate(models.write(tmp_path / "wp_cells.v"), tmp_path)
    assert r.vectors > 200 and r.errors == 0, r.log[-2000:]


def test_bench_counts_a_wrong_sum(tmp_path):
    """The bench itself must flag a wrong adder (one that drops the carry-in of bit 1)."""
    dut = tmp_path / "bad.v"
    dut.write_text("module bad (A, B, S, COUT); input [7:0] A, B; output [7:0] S; output COUT;\n"
                   "  assign {COUT, S} = A + B + (A[0] & B[0] ? -9'd2 : 9'd0) ;\nendmodule\n")
    r = sim.simulate([dut], "bad", 8, False, tmp_path)
    assert r.vectors == 1 << 16 and r.errors == 1 << 14
