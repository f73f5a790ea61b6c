"""Gate-level simulation of every adder in Icarus, plus planted faults.

One session fixture builds all netlists in a temporary folder (Kogge–Stone
8-64 bits, Brent–Kung and Han–Carlson 8-32, three styles, static reference)
and runs every bench in parallel (separate vvp processes); the tests then
assert on the parsed summaries, contention monitor included.  Planted
faults per tree: G_ik/G_kj swapped (sum wrong), an even node built without
its extra NMOS (sum right, PUN/PDN fights).  Kogge–Stone's run on all 65,536
8-bit pairs; the other trees' on the 8-bit corner + random file, which is
enough to show them caught.  Random/corner vector files go to tests/cases/.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from wuprefix.cells import DRIVES
from wuprefix.tree import build, cellsim, drives, models, sim
from wuprefix.tree.build import Adder
from wuprefix.tree.netcheck import Netlist, variant_errors
from wuprefix.tree.prefix import STYLES
from wuprefix.tree.trees import TREES

pytestmark = pytest.mark.tools   # runs Icarus and Yosys

CASES = Path(__file__).parent / "cases"
WIDTHS = (8, 16, 32, 64)
# Dot operator whose G_ik/G_kj the fault swaps: the last dot of column 6,
# which makes c_7 (ugg_3_6 in Kogge–Stone).
SWAP_COLUMN = 6


def _swap_target(text: str) -> str:
    dots = re.findall(rf"\b(ugg_(\d+)_{SWAP_COLUMN}) ", text)
    return max(dots, key=lambda d: int(d[1]))[0]


def _swap_gik_gkj(text: str, inst: str) -> str:
    """Exchange the nets on GIK and GKJ of one instance (a planted wiring fault)."""
    pattern = re.compile(rf"^(.*\b{inst} \(.*)\.GIK\((\w+)\)(.*)\.GKJ\((\w+)\)(.*)$", re.M)
    faulty, count = pattern.subn(r"\1.GIK(\4)\3.GKJ(\2)\5", text)
    assert count == 1, f"instance {inst} not found once"
    return faulty


def _copy(a: Adder, folder: Path, text: str, tag: str) -> Adder:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{a.top}_{tag}.v"
    path.write_text(text)
    (folder / build.MODELS).write_text((a.netlist.parent / build.MODELS).read_text())
    return Adder(a.n, a.kind, path, a.tree)


def _without_extra_nmos(text: str) -> tuple[str, str]:
    """The deepest even gg node built with the odd cell of its drive (no extra NMOS)."""
    evens = re.findall(r"wp_oe_gg_even_(\d) (ugg_(\d+)_(\d+)) ", text)
    drive, inst, _, _ = max(evens, key=lambda e: (int(e[2]), int(e[3])))
    return re.sub(rf"wp_oe_gg_even_{drive} {inst} ", f"wp_oe_gg_odd_{drive} {inst} ", text), inst


def _faulty(root: Path) -> list[tuple[tuple[str, str, str], Adder, str]]:
    """Planted faults on 8-bit copies: ((tree, style, fault), adder, instance)."""
    models.write(root / build.MODELS)
    out = []
    for tree in TREES:
        for style in STYLES:
            a = build.write_dynamic(8, style, root, tree)
            text = a.netlist.read_text()
            inst = _swap_target(text)
            out.append(((tree, style, "swap"),
                        _copy(a, root / "f", _swap_gik_gkj(text, inst), "swap"), inst))
            if style == "oe":
                bad, inst = _without_extra_nmos(text)
                out.append(((tree, style, "nmos"), _copy(a, root / "f", bad, "nmos"), inst))
    return out


SETTINGS = (*DRIVES, drives.AUTO)


def _uniform(root: Path) -> list[Adder]:
    """The 8-bit Kogge–Stone adders of every style at every drive setting but the
    default (the default adders are those)."""
    models.write(root / build.MODELS)
    return [build.write_dynamic(8, s, root, "ks", d) for s in STYLES for d in SETTINGS
            if d != drives.DEFAULT]


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """Every adder (at the default drive), the 8-bit adders at every other drive
    setting, and every planted fault, in one pool of benches."""
    root = tmp_path_factory.mktemp("adders")
    adders = build.write_all(root / "good", WIDTHS)
    uniform = _uniform(root / "drives")
    faulty = _faulty(root / "faulty")
    random8 = sim.write_vectors(8, CASES / "tree_vectors_8.txt")
    # KS faults on all 65,536 pairs, as before; the other trees' on the 8-bit file.
    files = {a: (None if key[0] == "ks" else random8) for key, a, _ in faulty}
    results = build.simulate(adders + uniform + [a for _, a, _ in faulty], root / "sim", CASES,
                             files=files)
    return ({(a.tree, a.n, a.kind): results[a] for a in adders} |
            {("ks", 8, a.kind, a.drive): results[a] for a in uniform} |
            {("ks", 8, a.kind, drives.DEFAULT): results[a] for a in adders
             if (a.tree, a.n) == ("ks", 8) and a.kind != "static"},
            {key: (a, inst, results[a]) for key, a, inst in faulty})


@pytest.fixture(scope="session")
def runs(simulated):
    return simulated[0]


@pytest.fixture(scope="session")
def faults(simulated):
    """(tree, style, fault) -> (Adder, instance, Result) for the planted faults."""
    return simulated[1]


CASES_ALL = [(t, n, k) for t, n in build.tree_widths(WIDTHS) for k in STYLES] + \
            [("ks", n, "static") for n in WIDTHS]


@pytest.mark.parametrize("tree,n,kind", [c for c in CASES_ALL if c[1] == 8])
def test_8bit_exhaustive(runs, tree, n, kind):
    r = runs[(tree, n, kind)]
    assert r.vectors == 1 << 16
    assert r.ok, f"{tree} {kind}: {r}\n{r.log[-1500:]}"
    assert r.fights == (None if kind == "static" else 0)   # kit cells carry no monitor


@pytest.mark.parametrize("drive", SETTINGS)
@pytest.mark.parametrize("kind", STYLES)
def test_8bit_exhaustive_at_each_drive_setting(runs, kind, drive):
    r = runs[("ks", 8, kind, drive)]
    assert r.vectors == 1 << 16
    assert r.ok and r.fights == 0, f"ks8 {kind} DRIVE={drive}: {r}\n{r.log[-1500:]}"


@pytest.mark.parametrize("tree,n,kind", [c for c in CASES_ALL if c[1] > 8])
def test_wide_random_and_corners(runs, tree, n, kind):
    r = runs[(tree, n, kind)]
    lines = (CASES / f"tree_vectors_{n}.txt").read_text().splitlines()
    assert len(lines) > 3000 and r.vectors == len(lines)
    assert r.ok, f"{tree} {kind} n={n}: {r}\n{r.log[-1500:]}"
    assert r.fights == (None if kind == "static" else 0)   # kit cells carry no monitor


@pytest.mark.parametrize("tree", TREES)
@pytest.mark.parametrize("style", STYLES)
def test_planted_fault_swapped_gik_gkj_fails(faults, tree, style):
    a, inst, r = faults[(tree, style, "swap")]
    assert r.vectors == (1 << 16 if tree == "ks" else len(sim.corner_pairs(8)) + 3000)
    assert not r.ok and r.errors + r.xs > 0, f"{a.top}: swapped GIK/GKJ on {inst} unnoticed: {r}"


@pytest.mark.parametrize("tree", TREES)
def test_planted_fault_even_node_without_extra_nmos_fights(faults, tree):
    """The sum stays right; the contention monitor and the variant check see it."""
    a, inst, r = faults[(tree, "oe", "nmos")]
    assert r.errors == 0 and r.fights > 0, f"{a.top}: {inst} without extra NMOS: {r}"
    assert f"FIGHT tb.dut.{inst}.n_X" in r.log
    assert [e.split()[0] for e in variant_errors(Netlist(a.netlist.read_text()))] == [inst]


def test_swap_helper_changes_exactly_that_instance():
    text = "  wp_d3l_gg_1 ugg_3_6 (.GIK(G2_6), .PIK(P2_6), .GKJ(G2_2), .G(G3_6));\n"
    assert _swap_target(text) == "ugg_3_6"
    assert _swap_gik_gkj(text, "ugg_3_6") == \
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
