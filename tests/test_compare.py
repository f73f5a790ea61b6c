"""The comparison (wuprefix.compare): its pieces on small cases, the committed
report traced to the committed results, and CI's reduced bench (tools):
the routed D3L and odd/even 8-bit adders at typ."""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest

from wuprefix import kit
from wuprefix.cells import cell
from wuprefix.compare import (bench, estimate, netlist, paper, probe, report, run, spef, tables,
                              trace, vectors, wireload)
from wuprefix.pnr import design
from test_pnr import cells_built  # noqa: F401  (fixture: the cells' GDS, built on a clean clone)

CASES = Path(__file__).parent / "cases"
REPORTS = kit.REPO / "reports"


# ---- SPEF and the merged netlist ----------------------------------------------------
def test_spef_reads_nets_with_names_mapped():
    s = spef.read(CASES / "compare_small.spef")
    assert s.design == "small" and set(s.nets) == {"A", "n", "nn", "X[0]", "X[1]"}
    assert ("u1:X", "O") in s.nets["n"].conns
    assert s.nets["A"].res == [("A", "A:5", 30.0), ("A:5", "u1:A", 20.0)]
    assert s.nets["A"].ground["A"] == pytest.approx(1e-15)


def test_spef_coupling_listed_under_both_nets_counts_once():
    s = spef.read(CASES / "compare_small.spef")
    assert s.couplings() == [("n:3", "nn:4", pytest.approx(0.5e-15))]


def test_spef_refuses_an_unreadable_line(tmp_path):
    bad = tmp_path / "bad.spef"
    bad.write_text((CASES / "compare_small.spef").read_text().replace("2 *1:5 0.001",
                                                                       "2 *1:5 0.001 x y"))
    with pytest.raises(spef.SpefError, match=r"bad.spef: net A: cannot read"):
        spef.read(bad)


def test_merged_netlist_joins_cells_at_the_spef_pins():
    d = design.read(CASES / "pnr_small.v")
    s = spef.read(CASES / "compare_small.spef")
    netlist.check_pins(d, s, "case")
    blk = netlist.Block(d, s, {m: f".subckt {m} A X XN VDD VSS\n.ends" if m.endswith("dual_1")
                               else f".subckt {m} A X VDD VSS\n.ends"
                               for m in ("wp_st_bufdual_1", "wp_st_buf_1")})
    text = blk.text()
    assert "Xu1 u1__A u1__X u1__XN VDD VSS wp_st_bufdual_1" in text
    assert re.search(r"^Cc\d+ n__3 nn__4 5e-16$", text, re.M)
    assert blk.net_nodes()["n"] == "u1__X" and blk.net_nodes()["A"] == "A"


def test_merged_netlist_refuses_a_pin_on_another_net():
    d = design.read(CASES / "pnr_small.v")
    text = (CASES / "compare_small.spef").read_text().replace("*I *7:A I", "*I *8:A I")
    with pytest.raises(netlist.NetlistError, match=r"u3.A on nn in the netlist, n in the SPEF"):
        netlist.check_pins(d, spef.parse(text, "case.spef"), "case")


# ---- vectors --------------------------------------------------------------------------
def test_delay_vectors_carry_through_every_bit_and_energy_set_is_large_enough():
    v = vectors.corner_vectors(8)
    assert (0xFF, 0x01) in v and (0x01, 0xFF) in v and (0xFF, 0x00) in v
    assert vectors.expected(8, 0xFF, 0x01) == {**{f"S[{i}]": 0 for i in range(8)}, "COUT": 1}
    assert len(vectors.energy_vectors(8)) >= 200 + len(v)
    pairs = vectors.static_pairs(8)
    assert all(a == c and b ^ d == 1 for (a, b), (c, d) in zip(pairs[::2], pairs[1::2]))


# ---- the paper's tables ----------------------------------------------------------------
def test_paper_tables_are_read_from_the_text_not_typed():
    t = paper.tables(CASES / "compare_paper_tables.txt")
    assert t["I"]["typ"]["d3l"]["pre"] == 1.5 and t["I"]["slow"]["dom"]["clock_share"] == 20
    n = paper.normalised_ii(t)["typ"]
    assert n["oe"]["eval"] == pytest.approx(1.1) and n["dom"]["energy"] == 1


def test_the_paper_itself_reads_at_every_corner():
    t = paper.tables()
    assert t is not None, f"paper not found at {paper.path()}"
    assert set(t["II"]) == {"typ", "slow", "fast"}
    assert all(set(t["II"][k]) == {"dom", "d3l", "oe"} for k in t["II"])


# ---- probes and the planted fault ------------------------------------------------------
def test_even_node_gets_its_own_pull_up_keeper_and_pull_down_supplies():
    text = (CASES / "compare_even_cell.spice").read_text()
    out = probe.split_supplies(text, cell("wp_oe_gg_even_1"))
    assert out.splitlines()[2].endswith("PIX G VDDPUN VDDK VSSPDN")
    assert "X8 a_721_510.t0 GIX.t0 VDDPUN VDD.t0" in out          # pull-up
    assert "X7 VDDK G.t2 a_338_100.t2" in out                      # keeper
    assert "X2 VSSPDN GIX.t0" in out and "X5 a_585_100.t1 PIX.t0 VSSPDN" in out
    assert "X9 G.t0 a_338_100.t4 VDD.t3" in out                    # output inverter stays
    assert "X1 G.t1 a_338_100.t4 VSS.t5" in out


def test_planted_fault_replaces_the_extra_nmos_by_a_wire():
    c = cell("wp_oe_gg_even_1")
    out = probe.remove_extra_nmos(probe.split_supplies(
        (CASES / "compare_even_cell.spice").read_text(), c), c)
    assert "RX2_fault VSSPDN a_585_100.t0 0.001" in out
    assert "RX5_fault a_585_100.t1 VSSPDN 0.001" in out
    assert not re.search(r"^X[25] ", out, re.M)


def test_probes_refuse_cells_they_do_not_fit():
    text = (CASES / "compare_even_cell.spice").read_text()
    with pytest.raises(probe.ProbeError, match="data-precharged"):
        probe.split_supplies(text, cell("wp_dom_gg_1"))
    with pytest.raises(probe.ProbeError, match="even node"):
        probe.remove_extra_nmos(text, cell("wp_oe_gg_odd_1"))


# ---- wire model --------------------------------------------------------------------------
def test_wire_model_columns_and_estimate():
    assert [wireload.column(n) for n in ("ugg_3_12", "up_4", "ubuf_b7", "us_2", "uclk_s1")] == \
        [12, 4, 7, 2, None]
    m = wireload.WireModel(10, 4, 11, 0.2e-15, 0.1e-15, 37, 0.4, 0.5, 0.9, 0.9, 100, 4)
    r, c = m.rc(32, 3)
    assert m.length(32, 3) == 10 + 4 * 32 + 22
    assert r == pytest.approx(74 + 0.4 * 160) and c == pytest.approx(0.8e-15 + 16e-15)


@pytest.mark.parametrize("style", ["dom", "d3l", "oe"])
def test_64_bit_chain_is_wired_from_its_own_style_cells(style):
    """The paper's experiment as make compare builds it (no simulation): every
    placed cell of the style, the domino chain clocked from its own tree."""
    from wuprefix.compare import chain64
    m = wireload.WireModel(10, 4, 11, 0.2e-15, 0.1e-15, 37, 0.4, 0.5, 0.9, 0.9, 100, 4)
    w = chain64.wired_chain(style, m)
    assert w.chain.style == style and w.chain.placed and w.wires
    assert {cell(p.cell).style for p in w.chain.placed if p.cell.startswith("wp_")
            and cell(p.cell).dynamic} == {style}
    assert bool(w.clock) == (style == "dom")


def test_estimated_wiring_is_a_pi_per_net_with_sinks_at_the_far_end():
    d = design.read(CASES / "pnr_small.v")
    m = wireload.WireModel(10, 4, 11, 0.2e-15, 0.1e-15, 37, 0.4, 0.5, 0.9, 0.9, 100, 4)
    s = estimate.wired(d, m)
    netlist.check_pins(d, s, "case")
    n = s.nets["n"]            # u1:X -> u2:A, columns unknown: span 0, fan-out 1
    r, c = m.rc(0, 1)
    assert n.ground == {"u1:X": pytest.approx(c / 2), "n:far": pytest.approx(c / 2)}
    assert n.res == [("u1:X", "n:far", pytest.approx(r)), ("n:far", "u2:A", estimate.SINK_R)]
    assert s.nets["A"].res[0][0] == "A" and s.nets["X[1]"].res[-1][2] == estimate.SINK_R
    blk = netlist.Block(d, s, {})
    assert blk.net_nodes() == {"A": "A", "n": "u1__X", "nn": "u1__XN", "X[0]": "u2__X",
                               "X[1]": "u3__X"}


def test_estimate_refuses_a_missing_model_and_a_kit_cell(tmp_path):
    with pytest.raises(estimate.EstimateError, match=r"missing.json: no full comparison"):
        estimate.committed_model(tmp_path / "missing.json")
    text = (CASES / "pnr_small.v").read_text().replace("wp_st_buf_1 u3", "sg13g2_buf_1 u3")
    d = design.read_text(text, "case.v")
    with pytest.raises(estimate.EstimateError, match=r"u3 is a sg13g2_buf_1"):
        estimate.connections(d)


def test_committed_wire_model_is_recorded():
    m = estimate.committed_model()
    assert m.nets >= 10 and m.c_um > 0 and m.r_um > 0


# ---- every table figure traces to the results ---------------------------------------------
def _fake_results() -> dict:
    res = {"adders": {}, "area": {}}
    for k, s in enumerate(tables.STYLES):
        res["area"][s] = {"cell_um2": 1000.0 + 100 * k, "core_um2": 11278.0}
        e = {"delay": {"eval": {"s": (1.0 + 0.1 * k) * 1e-9}, "pre": {"s": (0.9 + 0.1 * k) * 1e-9},
                       "out_pre": {"s": 1.1e-9}},
             "energy": {"per_add_J": {"VDD": (1.5 + 0.11 * k) * 1e-12,
                                      "VDDCLK": 0.5e-12 if s == "dom" else 0.0,
                                      "VDDDRV": 0.1e-12 if s == "static" else 0.0}},
             "leakage": {st: {"VDD": (1 + k) * 1e-6, "VDDCLK": 0.0, "VDDDRV": 0.0}
                         for st in ("low", "high")}}
        if s == "static":
            del e["delay"]["pre"], e["delay"]["out_pre"]
        res["adders"][s] = {"typ": e}
    return res


def _table_text(res):
    return "## typ (x)\n\n" + "\n".join(report.corner_table(res, "typ", None)) + "\n"


def test_trace_accepts_the_writers_table():
    res = _fake_results()
    assert trace.check(_table_text(res), res) == []


def test_trace_catches_a_typed_figure_and_a_wrong_ratio():
    res = _fake_results()
    text = _table_text(res)
    typed = text.replace("| evaluation delay (ps) | 1000 |", "| evaluation delay (ps) | 990 |")
    assert any("printed '990'" in p for p in trace.check(typed, res))
    ratio = text.replace("| 1.20 |", "| 1.25 |", 1)
    problems = trace.check(ratio, res)
    assert any("1.25" in p for p in problems), problems
    other = copy.deepcopy(res)
    other["adders"]["oe"]["typ"]["energy"]["per_add_J"]["VDD"] *= 1.01
    assert trace.check(text, other)          # the same report no longer traces


def test_trace_refuses_an_extra_row():
    res = _fake_results()
    text = _table_text(res).rstrip("\n") + "\n| speed of light | 3 | 3 | 3 | 3 |\n"
    assert any("not a row of the results" in p for p in trace.check(text, res))


def test_trace_catches_an_edited_chain_table():
    res = _fake_results()
    res["chain64"] = {s: {"typ": {"eval_delay": (2 + k / 10) * 1e-9, "pre_delay": 1.5e-9,
                                  "last_pre": "G5_31", "per_depth": {"1": 1e-9, "2": 1.2e-9},
                                  "chain_cells": 17, "clock_cells": 0}}
                      for k, s in enumerate(("dom", "d3l", "oe"))}
    text = _table_text(res) + "\n## 64-bit critical path\n\n" + \
        "\n".join(report.chain_table(res)) + "\n"
    assert trace.check(text, res) == []
    edited = text.replace("| 2100 |", "| 2000 |")
    assert any("64-bit critical path" in p for p in trace.check(edited, res))


# ---- the committed report ----------------------------------------------------------------
@pytest.fixture(scope="module")
def committed():
    return json.loads((REPORTS / "compare.json").read_text())


def test_committed_report_traces_to_its_results(committed):
    assert trace.check((REPORTS / "compare.md").read_text(), committed) == []


def test_committed_results_are_a_full_run(committed):
    assert committed["plan"]["name"] == "full"
    assert set(committed["adders"]) == {"dom", "d3l", "oe", "static"}
    for by in committed["adders"].values():
        assert set(by) == {"typ", "slow", "fast"}
        for e in by.values():
            assert e["energy"]["adds"] >= 200 + len(vectors.corner_vectors(8))
            assert e["delay"]["failures"] == [] and e["energy"]["failures"] == []
    assert set(committed["chain64"]) == {"dom", "d3l", "oe"}
    assert (REPORTS / "compare_energy_delay.png").exists()


def test_committed_contention_passes_intact_and_catches_the_fault(committed):
    for k, c in committed["contention"].items():
        assert c["intact"]["passed"], k
        assert not c["fault"]["passed"], k


def test_committed_chain_shows_the_six_against_three_level_precharge_chain(committed):
    """Odd/even's precharge front climbs the 64-bit chain about twice as fast per level."""
    for k in ("typ", "slow", "fast"):
        d3l, oe = committed["chain64"]["d3l"][k], committed["chain64"]["oe"][k]
        assert oe["pre_delay"] < d3l["pre_delay"], k
        step = {}
        for s, r in (("d3l", d3l), ("oe", oe)):
            per = {int(x): v for x, v in r["per_depth"].items()}
            step[s] = (per[5] - per[1]) / 4
        assert step["oe"] < 0.6 * step["d3l"], (k, step)


def test_committed_data_precharged_adders_precharge_within_their_evaluation(committed):
    """The issue's figure: the data-precharged adders are ready again (last
    dynamic net low) no later than they evaluate, routed, at every corner."""
    for s in ("d3l", "oe"):
        for k, e in committed["adders"][s].items():
            d = e["delay"]
            assert d["pre"]["s"] <= d["eval"]["s"], (s, k, d["pre"]["s"], d["eval"]["s"])


def test_committed_areas_are_those_of_the_pnr_report(committed):
    assert committed["area"] == tables.pnr_areas()


# ---- tools: CI's reduced bench on the D3L and odd/even 8-bit adders ----------------------
@pytest.fixture(scope="module")
def reduced(tmp_path_factory, cells_built):
    """The generator's netlists with wires of the committed model (``estimate``)."""
    from wuprefix.pnr import flow
    from wuprefix.tree.build import write_dynamic
    from wuprefix.verify import extract
    (kit.BUILD / "adders").mkdir(parents=True, exist_ok=True)
    for s in run.REDUCED.styles:
        if not flow.Run(run.design_of(s)).netlist.exists():
            write_dynamic(8, s, kit.BUILD / "adders")
    masters = {i.cell for s in run.REDUCED.styles
               for i in design.read(flow.Run(run.design_of(s)).netlist).insts.values()}
    for m in sorted(masters):
        extract.extract(m)
    res = run.run(run.REDUCED, 2)
    res["area"] = tables.pnr_areas()
    out = tmp_path_factory.mktemp("compare") / "reduced.md"
    text = report.write(res, out, "none.png", json.loads((kit.REPO / "sizing.json").read_text()))
    return res, text


@pytest.mark.tools
def test_reduced_bench_outputs_are_the_sums(reduced):
    res, _ = reduced
    assert run.failures(res) == []
    assert res["plan"]["wiring"] == "estimated"
    for s in ("d3l", "oe"):
        d = res["adders"][s]["typ"]["delay"]
        assert len(d["vectors"]) == len(vectors.corner_vectors(8))
        assert 0 < d["pre"]["s"] < bench.PHASE["typ"] and 0 < d["eval"]["s"] < bench.PHASE["typ"]
        assert d["pre"]["s"] <= d["eval"]["s"], (s, d["pre"]["s"], d["eval"]["s"])


@pytest.mark.tools
def test_reduced_bench_report_traces_to_its_own_run(reduced):
    res, text = reduced
    assert trace.check(text, res) == []
    assert "not routed" in text


def test_phases_are_the_base_ones_up_to_16_bits_and_longer_above():
    for k, base in bench.PHASE.items():
        assert bench.phase_s(k, 8) == bench.phase_s(k, 16) == base
        assert bench.phase_s(k, 32) == pytest.approx(1.5 * base)
        assert bench.phase_s(k, 64) == pytest.approx(2 * base)
        sch = bench.static_schedule(32, [(1, 2)], k)
        assert sch.phase == pytest.approx(1.5 * base)


def test_watchdog_grows_with_instances_and_phases_only_above_an_8_bit_adders():
    from types import SimpleNamespace as NS
    blk = lambda n: NS(design=NS(insts=dict.fromkeys(range(n))))
    sch = lambda n: NS(phases=[None] * n)
    assert bench.watchdog_s(blk(10), sch(20)) == bench.TIMEOUT_S
    assert bench.watchdog_s(blk(70), sch(100)) == bench.TIMEOUT_S
    assert bench.watchdog_s(blk(280), sch(50)) == pytest.approx(4 * bench.TIMEOUT_S)
    assert bench.watchdog_s(blk(70), sch(250)) == pytest.approx(2.5 * bench.TIMEOUT_S)
