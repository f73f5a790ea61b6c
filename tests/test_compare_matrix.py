"""The comparison row of any generated adder (wuprefix.compare --design, issue 15):
delay vectors checked per tree and width with planted faults, the matrix
section's writer and tracer on a small committed case, the store, the
Makefile hook, and (tools) one real row: bk16_oe, routed by make test's
reduced matrix adder, at typ with the delay vectors only (~2 min on 2 cores)."""
from __future__ import annotations

import copy
import json
import subprocess
from pathlib import Path

import pytest

from wuprefix import kit
from wuprefix.compare import matrix, matrix_report, sensitise, store, trace, vectors
from wuprefix.tree.netcheck import Netlist
from wuprefix.tree.prefix import STYLES
from wuprefix.tree.trees import TREES, build_tree
from wuprefix.tree.verilog import adder_verilog

CASES = Path(__file__).parent / "cases"
REPORTS = kit.REPO / "reports"


def _netlist(tree: str, n: int, style: str) -> Netlist:
    return Netlist(adder_verilog(build_tree(tree, n, style)))


# ---- delay vectors per tree and width ---------------------------------------------------
@pytest.mark.parametrize("tree", list(TREES))
@pytest.mark.parametrize("n", (8, 16, 32))
def test_delay_vectors_reach_every_dot_level_and_the_longest_precharge_chain(tree, n):
    for style in STYLES:
        nl = _netlist(tree, n, style)
        seq = vectors.corner_vectors(n)
        assert sensitise.problems(nl, n, seq) == [], (tree, n, style)
        c = sensitise.coverage(nl, n, seq)
        assert c["carry_levels"] == nl.levels() and c["precharge_levels"] == nl.precharge_chain()


@pytest.mark.parametrize("tree", list(TREES))
def test_planted_fault_a_carry_stopped_midway_is_caught(tree):
    """The carry vectors with the middle bit's propagate cleared: the carry no
    longer runs through all bits; and without the set's other vectors, D3L's
    longest precharge chain is no longer rippled either."""
    n = 16
    ones, mid = (1 << n) - 1, 1 << (n // 2)
    carries = ((ones, 1), (1, ones), (ones >> 1, 1))
    stopped = [(a & ~mid, b & ~mid) for a, b in carries]
    faulty = [v for v in vectors.corner_vectors(n) if v not in carries] + stopped
    for style in STYLES:
        bad = sensitise.problems(_netlist(tree, n, style), n, faulty)
        assert bad == ["no vector carries from bit 0 through all bits"], (tree, style, bad)
    bad = sensitise.problems(_netlist(tree, n, "d3l"), n, [(0, 0)] + stopped)
    assert any("precharge ripple exercised is 3" in b and "chain 4" in b for b in bad), bad


def test_levels_of_single_vectors_on_the_8_bit_d3l_adder():
    nl = _netlist("ks", 8, "d3l")        # 3 dot levels, precharge chain 3
    quiet = sensitise.Levels(nl, 8, 0, 0)
    assert quiet.evaluation_depth() == 0 and quiet.precharge_depth() == 0
    # every p high, no generate: the P nets rise, up to depth 2 (P_7,0 is not built)
    prop = sensitise.Levels(nl, 8, 0xFF, 0)
    assert prop.evaluation_depth() == 2 and prop.precharge_depth() == 2
    # the top bit's generate alone: column 7's G chain (GIK) through all 3 levels
    top = sensitise.Levels(nl, 8, 0x80, 0x80)
    assert top.evaluation_depth() == 3 and top.precharge_depth() == 3
    assert sensitise.problems(nl, 8, [(0xFF, 0), (0x80, 0x80)]) == \
        ["no vector carries from bit 0 through all bits"]
    assert sensitise.carries_through_all_bits(8, 0xFF, 1)
    assert not sensitise.carries_through_all_bits(8, 0xFF, 0xFF)


# ---- the matrix section: writer and tracer on the committed case ------------------------
@pytest.fixture
def case() -> dict:
    return json.loads((CASES / "compare_matrix_small.json").read_text())


def _section(entries) -> str:
    return matrix_report.replace_section("# report\n\n## typ (x)\n\nkept\n",
                                         matrix_report.section(entries, {}))


def test_matrix_section_traces_and_normalises_to_domino_and_static(case):
    text = _section(case)
    assert trace.check_matrix(text, case) == []
    assert text.startswith("# report\n\n## typ (x)\n\nkept\n\n" + matrix_report.HEADING)
    row = next(l for l in text.splitlines() if l.startswith("| ks16_oe | 0.88 "))
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[1:4] == ["0.88", "1.93", "0.66"]       # eval, pre, energy /dom (typ)
    assert cells[7] == "0.93"                            # eval /static
    bk = next(l for l in text.splitlines() if l.startswith("| bk16_oe | —"))
    assert bk.count("—") == 6                           # no bk16_dom row: no /dom figure


def test_matrix_tracer_catches_a_typed_figure_a_wrong_ratio_and_a_missing_row(case):
    text = _section(case)
    typed = text.replace("| ks16_oe | Kogge-Stone | 16 | odd/even | 1150 |",
                         "| ks16_oe | Kogge-Stone | 16 | odd/even | 1100 |", 1)
    assert any("printed '1100'" in p for p in trace.check_matrix(typed, case))
    ratio = text.replace("| ks16_oe | 0.88 |", "| ks16_oe | 0.90 |", 1)
    assert any("ks16_oe / evaluation /dom" in p for p in trace.check_matrix(ratio, case))
    gone = "\n".join(l for l in text.splitlines() if not l.startswith("| bk16_oe | Brent"))
    gone += "\n"
    assert any("bk16_oe has results but no row" in p for p in trace.check_matrix(gone, case))
    other = copy.deepcopy(case)
    other["ks16_oe"]["corners"]["typ"]["energy"]["per_add_J"]["VDD"] *= 1.01
    assert trace.check_matrix(text, other)              # the same text no longer traces
    other = copy.deepcopy(case)
    other["ks16_oe"]["digest"]["spef"] = "ffffffffffff"
    assert "runs table differs from the results" in trace.check_matrix(text, other)


def test_matrix_tracer_refuses_a_row_without_results_and_a_section_without_rows(case):
    text = _section(case)
    extra = copy.deepcopy(case)
    del extra["bk16_oe"]
    assert any("'bk16_oe' is not in the results" in p for p in trace.check_matrix(text, extra))
    assert trace.check_matrix(text, {}) != []
    assert trace.check_matrix("# report\n", case) != []
    assert trace.check_matrix("# report\n", {}) == []


def test_section_is_replaced_in_place_and_removed_without_rows(case):
    once = _section(case)
    twice = matrix_report.replace_section(once, matrix_report.section(case, {}))
    assert twice == once
    assert matrix_report.replace_section(once, matrix_report.section({}, {})) == \
        "# report\n\n## typ (x)\n\nkept\n"


# ---- the store -------------------------------------------------------------------------
def test_store_merges_entries_and_names_a_broken_file(tmp_path, case):
    path = tmp_path / "rows.json"
    store.update({"ks16_oe": case["ks16_oe"]}, path)
    store.update({"bk16_oe": case["bk16_oe"]}, path)
    assert set(store.load(path)) == {"ks16_oe", "bk16_oe"}
    assert not list(tmp_path.glob(".rows.json.*"))       # nothing half-written left
    path.write_text('{\n "ks16_oe": \n')
    with pytest.raises(store.StoreError, match=r"rows.json:3: not JSON"):
        store.load(path)


def test_a_row_whose_digests_are_not_those_of_the_build_here_is_stale(case):
    """hc32_d3l is not built by make test (not built here); if a matrix run built
    it, the case's made-up digests differ from its files."""
    why = store.stale("hc32_d3l", case["ks16_oe"])
    assert why is not None and ("not built here" in why or "changed since its run" in why)


def test_committed_matrix_section_traces_to_the_committed_rows():
    entries = store.load()
    assert trace.check_matrix((REPORTS / "compare.md").read_text(), entries) == []


def test_committed_matrix_has_a_row_of_every_design_at_every_corner_with_no_failure():
    """The release matrix measured (issue 15; UNMET adders-16-32 and make-adder): each
    tree x n in {8, 16, 32} x style and the static adder per width, at typ, slow and
    fast, every output right, odd/even contention passed and its fault caught, each
    phase longer than the row's evaluation."""
    from wuprefix.pnr import designs
    entries = store.load()
    assert sorted(entries) == sorted(designs.matrix())
    for d, e in entries.items():
        assert set(e["corners"]) == set(matrix.CORNERS), d
        assert matrix.failures(e) == [], d
        if e["style"] == "oe":
            assert "typ" in e["contention"], d
        for k, c in e["corners"].items():
            assert c["delay"]["eval"]["s"] < e["setup"][k]["phase_s"], (d, k)


# ---- the hook of make adder ------------------------------------------------------------
def test_make_adder_ends_with_the_comparison_row_of_the_adder_it_built():
    def dry(*args):
        out = subprocess.run(["make", "-n", "--no-print-directory", *args], cwd=kit.REPO,
                             capture_output=True, text=True, check=True).stdout
        return out.splitlines()
    lines = dry("adder", "N=16", "TREE=bk", "STYLE=oe")
    assert "-m wuprefix.compare --design bk16_oe" in lines[-1]
    assert "--design ks32_static" in dry("adder", "N=32", "TREE=hc", "STYLE=static")[-1]
    m = dry("matrix")
    assert any("-m wuprefix.compare --matrix" in l for l in m)


def test_row_plan_states_fewer_random_vectors_above_8_bits():
    plan = matrix.RowPlan()
    assert plan.random_for(8) == vectors.RANDOM
    assert plan.random_for(16) < vectors.RANDOM and plan.random_for(32) <= plan.random_for(16)
    assert plan.corners == ("typ", "slow", "fast")


# ---- tools: one real row ----------------------------------------------------------------
@pytest.fixture(scope="module")
def real_row(matrix_adder, tmp_path_factory):
    """bk16_oe (routed by the session's reduced matrix adder) at typ, delay vectors
    only, no contention decks; stored in a temporary file, section written there."""
    from wuprefix.pnr.design import read
    from wuprefix.pnr import flow
    from wuprefix.verify import extract
    failures, _ = matrix_adder
    assert failures == []
    for m in sorted({i.cell for i in read(flow.Run("bk16_oe").netlist).insts.values()}):
        extract.extract(m)
    folder = tmp_path_factory.mktemp("matrix")
    plan = matrix.RowPlan(corners=("typ",), random=0, chunks=1, contention=())
    entries = matrix.run_designs(["bk16_oe"], plan, 2, folder / "rows.json")
    text = matrix_report.rewrite(folder / "compare.md", store.load(folder / "rows.json"), {})
    return entries["bk16_oe"], text, store.load(folder / "rows.json")


@pytest.mark.tools
def test_real_row_outputs_are_the_sums_and_precharge_is_within_evaluation(real_row):
    e, _, _ = real_row
    assert matrix.failures(e) == []
    d = e["corners"]["typ"]["delay"]
    assert 0 < d["pre"]["s"] <= d["eval"]["s"], (d["pre"]["s"], d["eval"]["s"])
    assert e["coverage"]["carry_levels"] == e["coverage"]["dot_levels"] == 6
    assert e["coverage"]["precharge_levels"] == e["coverage"]["precharge_chain"] == 2
    assert e["corners"]["typ"]["energy"]["adds"] == len(vectors.corner_vectors(16))


@pytest.mark.tools
def test_real_row_is_current_and_its_section_traces(real_row):
    e, text, entries = real_row
    assert store.stale("bk16_oe", e) is None
    summary = json.loads((kit.BUILD / "pnr" / "bk16_oe" / "summary.json").read_text())
    assert e["area"]["cell_um2"] == summary["cell_um2"]
    assert trace.check_matrix(text, entries) == []
