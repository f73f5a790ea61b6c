"""The energy–delay front's pure logic (``wuprefix.front``; ``make front`` itself
is not part of ``make test``): crossings on a planted case, the report and
plot written from a small committed case, the static adder's kit drives and
the design names of the front's sizings.  Fast: no simulation, no routing."""
import json
import re
import subprocess
from pathlib import Path

import pytest

from wuprefix import kit
from wuprefix.front import crossing, figures, plot, report, sizings
from wuprefix.pnr import designs
from wuprefix.tree import static_ref

CASE = Path(__file__).parent / "cases" / "front_small.json"
P = crossing.Point


def test_front_is_the_pareto_set_fastest_first():
    pts = [P("a", 700, 2.0), P("b", 800, 1.5), P("c", 850, 1.8), P("d", 900, 1.0)]
    assert [p.design for p in crossing.front(pts)] == ["a", "b", "d"]


def test_static_energy_at_a_delay_is_the_least_of_the_static_points_no_slower():
    static = [P("k1", 750, 1.6), P("k2", 720, 1.8)]
    assert crossing.static_at(719, static) is None
    assert crossing.static_at(720, static).design == "k2"
    assert crossing.static_at(749, static).design == "k2"
    assert crossing.static_at(751, static).design == "k1"


def test_planted_crossings():
    static = [P("k1", 750, 1.6), P("k2", 720, 1.8)]
    dyn = [P("slow_frugal", 800, 1.5), P("slow_costly", 900, 2.0), P("mid", 730, 1.7),
           P("fastest", 700, 1.9)]
    v = {x.point.design: x for x in crossing.verdicts(dyn, static)}
    assert [x.point.design for x in crossing.verdicts(dyn, static)] == \
        ["fastest", "mid", "slow_frugal", "slow_costly"]
    assert v["fastest"].kind == "unreached" and v["fastest"].ratio is None
    assert v["mid"].kind == "beats" and v["mid"].static.design == "k2"
    assert v["mid"].ratio == pytest.approx(1.8 / 1.7)
    assert v["slow_frugal"].kind == "beats" and v["slow_frugal"].static.design == "k1"
    assert v["slow_frugal"].ratio == pytest.approx(1.6 / 1.5)
    assert v["slow_costly"].kind == "loses" and v["slow_costly"].ratio == pytest.approx(0.8)
    # equal energy is no win
    assert crossing.judge(P("tie", 800, 1.6), static).kind == "loses"


def test_the_static_adder_has_the_kits_drives_1_and_2():
    cells = ["sg13g2_a21o_1", "sg13g2_a21o_2", "sg13g2_and2_1", "sg13g2_and2_2",
             "sg13g2_xor2_1", "sg13g2_inv_4"]
    assert static_ref.kit_drives(cells) == {"a21o": [1, 2], "and2": [1, 2], "xor2": [1]}
    assert static_ref.drives(cells) == [1, 2]
    assert static_ref.allowed(1, cells) == static_ref.ALLOWED == static_ref.allowed("auto", cells)
    assert static_ref.allowed(2, cells) == ("sg13g2_a21o_2", "sg13g2_and2_2", "sg13g2_xor2_1")
    with pytest.raises(static_ref.StaticDriveError, match="no a21o_4"):
        static_ref.allowed(4, cells)
    # the installed kit's Liberty says the same
    assert static_ref.drives() == [1, 2]


def test_the_fronts_design_names():
    names = sizings.all_designs()
    assert names[:4] == ["ks8_dom", "ks8_dom_auto", "ks8_dom_d2", "ks8_dom_d4"]
    assert names[-2:] == ["ks8_static", "ks8_static_d2"] and len(names) == 14
    assert designs.parse_name("ks8_static_d2") == designs.AdderName("ks", 8, "static", 2)
    assert designs.AdderName("ks", 8, "static", 1).design == "ks8_static"
    for bad in ("ks8_static_d1", "ks8_static_d4", "bk8_static_d2"):
        with pytest.raises(designs.DesignNameError):
            designs.parse_name(bad)
    assert [sizings.label(d) for d in ("ks8_oe", "ks8_oe_auto", "ks8_oe_d4", "ks8_static_d2")] == \
        ["drive 1", "auto (logical effort)", "drive 4", "kit drive 2"]


@pytest.mark.parametrize("args,design", [
    ("STYLE=oe", "ks8_oe"), ("STYLE=oe DRIVE=1", "ks8_oe"), ("STYLE=oe DRIVE=2", "ks8_oe_d2"),
    ("STYLE=oe DRIVE=auto", "ks8_oe_auto"), ("STYLE=static DRIVE=auto", "ks8_static"),
    ("STYLE=static", "ks8_static"), ("STYLE=static DRIVE=1", "ks8_static"),
    ("STYLE=static DRIVE=2", "ks8_static_d2")])
def test_make_adder_compares_the_design_it_routed(args, design):
    """mk/adder.mk's ADDER_DESIGN names what wuprefix.pnr.adder routes."""
    mk = kit.REPO / "mk" / "adder.mk"
    out = subprocess.run(["make", "-s", "-f", "-", "show", "N=8", "TREE=ks", *args.split()],
                         input=f"include {mk}\nshow: ; @echo $(ADDER_DESIGN)\n",
                         capture_output=True, text=True, check=True).stdout.strip()
    assert out == design
    name = designs.parse_name(design)
    assert designs.AdderName(name.tree, 8, name.style, args.split("DRIVE=")[-1]
                             if "DRIVE=" in args else 1).design == design


def _entries():
    return json.loads(CASE.read_text())


def test_report_tables_and_answer_from_the_small_case(tmp_path):
    entries = _entries()
    text = report.write(entries, tmp_path / "front.md", "front.png")
    rows = [l for l in text.splitlines() if l.startswith("| ")]
    # every table figure is the entry's own, through the comparison's row definitions
    for k in ("typ", "slow"):
        section = text.split(f"## Figures at {report.CORNER_TITLE[k]}")[1].split("## ")[0]
        for d, e in entries.items():
            row = next(l for l in section.splitlines() if f"`{d}`" in l)
            cells = [c.strip() for c in row.strip("|").split("|")]
            assert cells[4:10] == [figures.fmt(c, figures.value(e, c, k)) for c in
                                   ("eval", "pre", "energy", "clock", "ed", "cell_area")]
    assert any("`ks8_oe_d1`" in r and "| 800 | 700 | 1.500 |" in r for r in rows)
    assert any("`ks8_static`" in r and "| 750 | — | 1.600 |" in r for r in rows)
    typ = text.split("### typ")[1].split("### ")[0]
    assert re.search(r"at 800 ps, 1\.500 pJ \(`ks8_oe_d1`\) it beats .*ks8_static`\): "
                     r"static / dynamic energy 1\.07", typ)
    assert "at 700 ps, 1.900 pJ (`ks8_oe_d2`) it is faster than every static sizing" in typ
    assert "at 900 ps, 2.000 pJ (`ks8_dom_d1`) it loses to" in typ
    assert "**domino** beats the static adder in energy at 1 of 3 sizings, from 730 ps" in typ
    fastest = text.split("### Fastest")[1]
    assert "| odd/even | `ks8_oe_d2` | 700 | `ks8_static_d2` | 720 | 0.97 |" in fastest
    assert "| domino | `ks8_dom_d2` | 730 | `ks8_static_d2` | 720 | 1.01 |" in fastest


def _node(through_uA, keeper_uA, cell="wp_oe_gg_even_2"):
    return {"cell": cell, "through_A": through_uA * 1e-6, "keeper_A": keeper_uA * 1e-6,
            "at_s": 1e-9, "passed": through_uA <= keeper_uA}


def _run(nodes):
    return {"nodes": nodes, "passed": all(n["passed"] for n in nodes.values())}


def test_contention_section_names_the_worst_node_and_a_node_over_its_keeper(tmp_path):
    entries = _entries()
    fault = _run({"u1": _node(90, 60), "u2": _node(10, 60)})
    entries["ks8_oe_d1"]["contention"] = {
        k: {"intact": _run({"u1": _node(20, 60), "u2": _node(30, 60)}), "fault": fault}
        for k in sizings.CONTENTION_CORNERS}
    entries["ks8_oe_d2"]["contention"] = {
        "typ": {"intact": _run({"u1": _node(40, 42), "u2": _node(10, 42)}), "fault": fault},
        "fast": {"intact": _run({"u1": _node(71, 63), "u2": _node(10, 63)}), "fault": fault}}
    text = report.write(entries, tmp_path / "front.md", "front.png")
    section = text.split("## Even-node contention")[1].split("## Runs")[0]
    assert "`ks8_oe_d1` (" in section and \
        "every even node at or below its keeper at typ, slow, fast, the planted fault caught" \
        in section
    d2 = next(l for l in section.splitlines() if l.startswith("`ks8_oe_d2` ("))
    assert d2.endswith("`ks8_oe_d2` contention fast: an even node of the intact adder "
                       "exceeds its keeper.")
    assert "| fast | as routed | 2 | u1 (wp_oe_gg_even_2) | 71.00 | 63.00 | 1 | fails |" in section
    assert "| typ | as routed | 2 | u1 (wp_oe_gg_even_2) | 40.00 | 42.00 | 0 | pass |" in section
    assert "| typ | no extra NMOS | 2 | u1 (wp_oe_gg_even_2) | 90.00 | 60.00 | 1 | caught |" \
        in section
    assert "`ks8_dom" not in section and "`ks8_static" not in section


def test_front_rows_lacking_a_contention_corner_are_simulated_again(monkeypatch):
    from wuprefix.front import rows
    monkeypatch.setattr(rows.store, "stale", lambda d, e: None)
    entries = _entries()
    entries["ks8_oe_d1"]["contention"] = {"typ": {}}
    need = rows.todo(["ks8_oe_d1", "ks8_dom_d1"], entries, sizings.CORNERS,
                     sizings.CONTENTION_CORNERS)
    assert need == {"ks8_oe_d1": "no contention at slow, fast"}


def test_a_style_that_never_wins_is_said_so():
    static = [P("k1", 750, 1.6)]
    line = report.summary(crossing.verdicts([P("x", 800, 2.0), P("y", 760, 3.2)], static))
    assert line.startswith("never beats the static adder in energy") and "`x`, 1.25x" in line


def test_plot_is_a_small_png(tmp_path):
    png = plot.energy_delay(_entries(), tmp_path / "front.png")
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and 5_000 < len(data) < 150_000


def test_committed_front_has_three_sizings_per_style_and_its_report_is_written_from_it(tmp_path):
    """reports/front.json (make front's measured rows): every dynamic style at three
    sizings or more and the static adder at every kit drive, each at typ and slow
    with every output right; reports/front.md is what the writer makes of it."""
    from wuprefix.compare import matrix
    entries = json.loads((kit.REPO / "reports" / "front.json").read_text())
    for style in ("dom", "d3l", "oe"):
        mine = [d for d, e in entries.items() if e["style"] == style]
        assert len(mine) >= 3, (style, mine)
    assert sorted(d for d, e in entries.items() if e["style"] == "static") == \
        sorted(sizings.style_designs("static"))
    for d, e in entries.items():
        assert set(sizings.CORNERS) <= set(e["corners"]), d
        assert matrix.failures(e) == [], d          # outputs, and contention verdicts
        assert e["sizing"] == sizings.label(d)
    # UNMET drive2-even-contention's check: every odd/even sizing, the ones with
    # drive-2 even cells among them, has every even node at or below its keeper
    # at every corner (and its planted fault caught: matrix.failures above).
    oe = {d: e for d, e in entries.items() if e["style"] == "oe"}
    for d, e in oe.items():
        assert set(e["contention"]) == set(sizings.CONTENTION_CORNERS), d
    evens2 = [d for d in oe if any(n["cell"].startswith("wp_oe_") and n["cell"].endswith("_2")
                                   for n in oe[d]["contention"]["fast"]["intact"]["nodes"].values())]
    assert len(evens2) >= 2, evens2
    text = report.write(entries, tmp_path / "front.md", "front_energy_delay.png")
    assert text == (kit.REPO / "reports" / "front.md").read_text()
