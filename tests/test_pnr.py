"""Place and route (wuprefix.pnr): the checks' logic on small cases, then the
every-cell block routed by ORFS and signed off (tools)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from wuprefix.cells import CELLS, cell
from wuprefix.pnr import (allcells, damage, design, designs, flow, integrity, metrics, parity,
                          precharge, schematic)
from wuprefix.verify import layer

from conftest import MATRIX_ADDER

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
FILL = {"sg13g2_fill_1", "sg13g2_fill_2"}


@pytest.fixture
def small():
    return design.read(CASES / "pnr_small.v")


@pytest.fixture
def routed():
    return json.loads((CASES / "pnr_small_routed.json").read_text())


# ---- reading the generator's Verilog ---------------------------------------------
def test_design_reads_ports_bit_by_bit_and_nets(small):
    assert small.top == "small"
    assert small.ports == {"A": "input", "X[0]": "output", "X[1]": "output"}
    assert small.nets()["n"] == {("u1", "X"), ("u2", "A")}
    assert small.nets()["X[1]"] == {("", "X[1]"), ("u3", "X")}


@pytest.mark.parametrize("text,words", [
    ("module a (); endmodule module b (); endmodule", "expected one module, found 2"),
    ("module a (x); output x; assign x = 1; wp_st_buf_1 u (.A(x), .X(x)); endmodule",
     "'assign'"),
    ("module a (x); output x; endmodule", "no cell instances"),
])
def test_design_refuses_what_is_no_cell_netlist(text, words):
    with pytest.raises(design.DesignError, match=words):
        design.read_text(text, "case.v")


# ---- integrity --------------------------------------------------------------------
def test_intact_routed_design_passes(small, routed):
    assert integrity.compare(small, routed, FILL) == []


def test_removed_instance_is_caught(small, routed):
    del routed["insts"]["u3"]
    assert "instance u3 (wp_st_buf_1) removed" in integrity.compare(small, routed, FILL)


def test_resized_instance_is_caught(small, routed):
    routed["insts"]["u2"]["master"] = "wp_st_bufdual_1"
    assert integrity.compare(small, routed, FILL) == \
        ["instance u2 changed from wp_st_buf_1 to wp_st_bufdual_1"]


def test_inserted_buffer_is_caught(small, routed):
    """As ORFS's port buffering does: a buffer between a port and its driver."""
    routed["insts"]["u2"]["pins"]["X"] = "net_buf"
    routed["insts"]["output1"] = {"master": "sg13g2_buf_1", "pins": {"A": "net_buf",
                                                                     "X": "X[0]"}}
    assert integrity.compare(small, routed, FILL) == ["instance output1 (sg13g2_buf_1) added"]


def test_merged_nets_are_caught(small, routed):
    routed["insts"]["u3"]["pins"]["A"] = "n"
    problems = integrity.compare(small, routed, FILL)
    assert any(p.startswith("nets merged: u1/X, u2/A, u3/A") for p in problems), problems
    assert any("source net not kept whole: u1/XN, u3/A" in p for p in problems), problems


def test_fill_cell_with_a_signal_is_not_fill(small, routed):
    routed["insts"]["ufill"]["pins"] = {"A": "n"}
    assert integrity.compare(small, routed, FILL) == ["instance ufill (sg13g2_fill_1) added"]


def test_moved_port_is_caught(small, routed):
    routed["ports"]["X[1]"] = "X[0]"
    routed["insts"]["u3"]["pins"]["X"] = "X[0]"
    assert any(p.startswith("nets merged") for p in integrity.compare(small, routed, FILL))


# ---- row parity ----------------------------------------------------------------------
def test_cells_on_their_rails_pass(routed):
    assert parity.check(routed["rows"], routed["insts"]) == []


def _double(y: float, orient: str = "R0") -> dict:
    """A double-height project cell (wp_dom_g_1, DoubleSite) at ``y``."""
    return {"master": "wp_dom_g_1", "x": 10.0, "y": y, "orient": orient, "width": 2.4,
            "height": 7.56, "site": "DoubleSite", "type": "CORE", "pins": {}, "pin_xy": {}}


def test_double_height_cell_on_vss_rows_passes_in_either_orientation(routed):
    routed["insts"]["ud"] = _double(0.0)
    routed["insts"]["ud2"] = _double(7.56, "MX")
    assert parity.check(routed["rows"], routed["insts"]) == []


def test_double_height_cell_one_row_off_is_caught(routed):
    routed["insts"]["ud"] = _double(3.78)          # VSS edge on the VDD rail
    problems = parity.check(routed["rows"], routed["insts"])
    assert len(problems) == 1 and problems[0].startswith("ud (wp_dom_g_1, R0 at y=3.78)")
    assert "its VSS rail at y=3.78 lies on VDD rail" in problems[0]


def test_single_height_project_cell_unflipped_on_a_flipped_row_is_caught(routed):
    """The buffers sit on CoreSite rows as kit cells do: R0 on row 1 (MX, VDD at its
    bottom) puts their VSS rail on VDD."""
    routed["insts"]["u2"]["orient"] = "R0"
    problems = parity.check(routed["rows"], routed["insts"])
    assert len(problems) == 1 and problems[0].startswith("u2 (wp_st_buf_1, R0 at y=3.78)")
    assert "its VSS rail at y=3.78 lies on VDD rail" in problems[0]


def test_single_height_project_cell_one_row_off_is_caught(routed):
    routed["insts"]["u3"]["y"] = 3.78              # R0 on the flipped row 1
    assert len(parity.check(routed["rows"], routed["insts"])) == 1


def test_kit_cell_unflipped_on_a_flipped_row_is_caught(routed):
    routed["insts"]["ufill2"]["orient"] = "R0"   # row 1 is MX: VDD at its bottom
    assert len(parity.check(routed["rows"], routed["insts"])) == 1


def test_cell_off_the_rows_is_caught(routed):
    routed["insts"]["u2"]["y"] = 1.0
    assert "lies on no rail" in parity.check(routed["rows"], routed["insts"])[0]


def test_rows_that_disagree_are_refused(routed):
    routed["rows"][1]["orient"] = "R0"
    with pytest.raises(ValueError, match="rows disagree"):
        parity.check(routed["rows"], routed["insts"])


# ---- LVS reference --------------------------------------------------------------------
def test_schematic_is_assembled_from_the_netlist(small):
    text = schematic.assemble(small)
    ports = schematic.subckt_ports(text)
    assert ports["small"] == ["A", "X[0]", "X[1]", "VDD", "VSS"]
    assert ports["wp_st_buf_1"] == ["A", "X", "VDD", "VSS"]
    assert "sg13g2_dfrbp_1" in ports                      # the kit's CDL is in
    assert "Xu3 nn X[1] VDD VSS wp_st_buf_1" in text
    body = text.split(".SUBCKT wp_st_buf_1", 1)[1].split(".ENDS", 1)[0]
    assert "sg13_lv_nmos" in body and "\nmMN0" in body     # M-prefixed devices


def test_schematic_names_open_pins_and_refuses_unknown_cells(small):
    flop = design.read_text("module f (D, Q); input D; output Q;\n"
                            "  sg13g2_dfrbp_1 uff (.CLK(D), .D(D), .RESET_B(D), .Q(Q));\n"
                            "endmodule")
    assert "Xuff Q _open_uff_Q_N D D D VDD VSS sg13g2_dfrbp_1" in schematic.assemble(flop)
    bad = design.read_text("module f (D); input D;\n  sg13g2_nosuch_1 u (.A(D));\nendmodule")
    with pytest.raises(schematic.SchematicError, match="no subcircuit for sg13g2_nosuch_1"):
        schematic.assemble(bad)


def test_schematic_refuses_nets_that_differ_only_in_case():
    d = design.read_text("module f (A, X); input A; output X; wire n, N;\n"
                         "  wp_st_buf_1 u1 (.A(A), .X(n));\n  wp_st_buf_1 u2 (.A(n), .X(N));\n"
                         "  wp_st_buf_1 u3 (.A(N), .X(X));\nendmodule")
    with pytest.raises(schematic.SchematicError, match="differ only in case"):
        schematic.assemble(d)


# ---- router log, precharge wiring --------------------------------------------------------
def test_router_log_figures():
    r = metrics.route_log((FIXTURES / "drt_ks8_dom_excerpt.log").read_text())
    assert r.pin_access["stdCellPinCnt"] == 300 and r.pin_access["stdCellPinNoAp"] == 0
    assert r.violations == [21, 0]
    assert r.wirelength == 3210
    assert abs(sum(r.wirelength_by_layer.values()) - 3210) <= len(r.wirelength_by_layer)  # rounding
    assert r.vias == 578 == sum(r.vias_by_layer.values())
    assert r.antenna_nets == 0


def test_router_log_without_pin_access_is_refused():
    text = (FIXTURES / "drt_ks8_dom_excerpt.log").read_text().replace("#stdCellPinCnt", "#x")
    with pytest.raises(metrics.LogError, match="stdCellPinCnt"):
        metrics.route_log(text)


def test_rmst_is_the_manhattan_spanning_tree():
    assert precharge.rmst([(0, 0)]) == 0
    assert precharge.rmst([(0, 0), (3, 4)]) == 7
    assert precharge.rmst([(0, 0), (10, 0), (5, 1)]) == 6 + 6


def test_precharge_wiring_of_a_small_net(routed):
    routed["insts"]["u3"]["pins"] = {"A": "nn", "PIX": "n", "X": "X[1]"}
    routed["insts"]["u3"]["pin_xy"]["PIX"] = [5, 9]
    outs = {"wp_st_bufdual_1": ("X", "XN"), "wp_st_buf_1": ("X",)}
    p = precharge.measure(routed, outs)
    assert (p.nets, p.only, p.routed_um) == (1, 0, 3.0)
    # net n: driver (2,6), loads (5,6) and the precharge pin (5,9) -> adds 3 µm
    assert (p.rmst_with_um, p.rmst_without_um, p.added_um) == (6.0, 3.0, 3.0)


# ---- the every-cell block ---------------------------------------------------------------
def test_block_holds_every_library_cell_and_kit_flops():
    insts = allcells.instances()
    assert allcells.missing(insts) == []
    assert {i.cell for i in insts} == set(CELLS) | {allcells.FLOP}


def test_block_nets_have_one_driver_and_no_result_is_left_open():
    d = design.read_text(allcells.verilog())
    drivers, loads = {}, {}
    for inst in d.insts.values():
        outs = cell(inst.cell).outputs if inst.cell in CELLS else ("Q", "Q_N")
        for pin, net in inst.pins.items():
            (drivers if pin in outs else loads).setdefault(net, []).append(inst.name)
    assert all(len(v) == 1 for v in drivers.values())
    open_ = [n for n in drivers if n not in loads and n not in d.ports]
    assert open_ == []
    assert set(loads) - set(drivers) <= set(d.ports)


# ---- damage geometry on a small layout ------------------------------------------------
def _two_wires(tmp_path) -> Path:
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T")
    m3 = ly.layer(layer("Metal3.drawing"))
    for y, net in ((1000, "a"), (1480, "b")):
        sh = top.shapes(m3).insert(kdb.Path([kdb.Point(0, y), kdb.Point(20000, y)], 200))
        sh.set_property(damage.NET_PROPERTY, net)
    path = tmp_path / "two.gds"
    ly.write(str(path))
    return path


def test_cut_opens_the_longest_wire(tmp_path):
    out = tmp_path / "cut.gds"
    d = damage.damaged_copy(_two_wires(tmp_path), "T", "cut", out, {})
    ly = kdb.Layout()
    ly.read(str(out))
    metal = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(layer("Metal3.drawing"))))
    assert d.kind == "cut" and d.nets[0] in ("a", "b")
    assert metal.merged().count() == 3                      # one wire now in two pieces
    assert d.box[2] - d.box[0] == pytest.approx(damage.GAP)


def test_short_joins_wires_on_adjacent_tracks(tmp_path):
    out = tmp_path / "short.gds"
    pitch = {"Metal2.drawing": 0.42, "Metal3.drawing": 0.48}
    d = damage.damaged_copy(_two_wires(tmp_path), "T", "short", out, pitch)
    ly = kdb.Layout()
    ly.read(str(out))
    metal = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(layer("Metal3.drawing"))))
    assert d.nets == ("a", "b") and metal.merged().count() == 1


def test_short_needs_two_nets_side_by_side(tmp_path):
    with pytest.raises(damage.DamageError):
        damage.damaged_copy(_two_wires(tmp_path), "T", "short", tmp_path / "s.gds",
                            {"Metal2.drawing": 0.42, "Metal3.drawing": 0.42})


def test_every_design_has_an_orfs_folder():
    for name in (*flow.ADDERS, flow.BLOCK):
        folder = flow.PNR / name
        assert (folder / "config.mk").exists() and (folder / "constraint.sdc").exists()
        assert f"DESIGN_NAME = {name}" in (folder / "config.mk").read_text()
    assert "sg13g2_decap_4" not in flow.flow_setting("FILL_CELLS")


# ---- generated design folders ------------------------------------------------------------
def test_design_names_say_what_they_are():
    assert designs.parse_name("bk32_oe") == designs.AdderName("bk", 32, "oe")
    assert designs.parse_name("ks16_static").style == "static"
    for bad in ("bk32_static", "xx8_oe", "ks8_cmos", "wp_allcells"):
        with pytest.raises(designs.DesignNameError, match=bad):
            designs.parse_name(bad)


def test_matrix_is_every_tree_width_and_style_and_a_static_adder_per_width():
    m = designs.matrix()
    assert len(m) == 3 * 3 * 3 + 3 and len(set(m)) == len(m)
    assert {"ks8_oe", "bk16_d3l", "hc32_dom", "ks32_static"} <= set(m)


def _size(box: str) -> tuple[float, float]:
    x0, y0, x1, y1 = map(float, box.split())
    return x1 - x0, y1 - y0


def test_floorplan_grows_with_cells_and_pins_on_the_site_grid():
    small = designs.floorplan(3000, 16, 9)
    big = designs.floorplan(20000, 64, 33)
    assert _size(small[1]) == pytest.approx((106.56, 105.84))     # the 8-bit core
    w, h = _size(big[1])
    assert w * h * 0.30 >= 20000 * 0.999
    rows = h / designs.ROW_H
    assert rows == pytest.approx(round(rows)) and round(rows) % 2 == 0
    assert w / designs.SITE_W == pytest.approx(round(w / designs.SITE_W))
    # the 64 input pins of pnr/pins.tcl (24 um + 4.32 um a pin) fit with margin
    assert _size(big[0])[1] >= 24.0 + 63 * 4.32 + 24.0


def test_generated_folder_includes_the_shared_flow_and_its_die(tmp_path, monkeypatch):
    monkeypatch.setattr(designs, "GENERATED", tmp_path)
    monkeypatch.setattr(designs, "netlist", lambda d: CASES / "pnr_small.v")
    monkeypatch.setattr(designs, "cell_area", lambda path: 9000.0)
    out = designs.generate("hc16_d3l")
    text = (out / "config.mk").read_text()
    assert "export DESIGN_NAME = hc16_d3l" in text
    assert "$(WUPREFIX_BUILD)/adders/hc16_d3l.v" in text
    assert "include $(WUPREFIX_REPO)/pnr/flow.mk" in text
    die = designs.setting(out / "config.mk", "DIE_AREA")
    assert float(die[3]) > 143.64                      # grown past the 8-bit die
    assert "create_clock -name vclk" in (out / "constraint.sdc").read_text()


def test_adder_refuses_a_width_below_two_before_any_run(capsys):
    from wuprefix.pnr import adder
    with pytest.raises(SystemExit) as stop:
        adder.main(["--tree", "bk", "--n", "0", "--style", "oe"])
    assert stop.value.code == 2 and "--n 0" in capsys.readouterr().err
    assert not designs.netlist("bk0_oe").exists()


def test_own_folders_win_over_generated_ones():
    assert designs.folder("ks8_oe") == flow.PNR / "ks8_oe"
    assert designs.folder("bk16_oe") == designs.GENERATED / "bk16_oe"


# ---- tools: the every-cell block through ORFS, signed off --------------------------------
@pytest.fixture(scope="module")
def cells_built(cells_gds):
    """The cells' GDS (ORFS's ADDITIONAL_GDS), built here on a clean clone (conftest)."""
    return cells_gds


@pytest.fixture(scope="module")
def block(cells_built):
    from wuprefix.pnr import signoff
    return signoff.check(flow.BLOCK, cores=2, with_damage=True)


@pytest.mark.tools
def test_block_routes_and_signs_off(block):
    assert block["failures"] == []
    assert block["integrity"] == [] and block["parity"] == []
    assert block["route"]["violations"][-1] == 0
    assert block["route"]["pin_access"]["stdCellPinNoAp"] == 0
    assert block["drc_errors"] == 0 and block["lvs_match"]


@pytest.mark.tools
def test_block_holds_every_cell_and_kit_cells_beside_them(block):
    dump = json.loads((flow.Run(flow.BLOCK).work / "6_final.json").read_text())
    masters = {i["master"] for i in dump["insts"].values()}
    assert set(CELLS) | {allcells.FLOP} <= masters
    assert block["abutments"] > 0


@pytest.mark.tools
def test_damaged_copies_fail_drc_and_lvs(block):
    found = {d["kind"]: d for d in block["damage"]}
    assert found["cut"]["drc_errors"] > 0 and not found["cut"]["lvs_match"]
    assert not found["short"]["lvs_match"]


@pytest.mark.tools
def test_a_flow_that_changes_the_netlist_is_caught(cells_built):
    """ORFS with its port buffering on (DONT_BUFFER_PORTS=0), to placement."""
    run, _ = flow.orfs(flow.BLOCK, 2, target="place", variant="buffered",
                       overrides={"DONT_BUFFER_PORTS": "0"})
    dump = flow.dump(run, "3_place.odb")
    src = design.read(run.netlist)
    problems = integrity.compare(src, dump, set(flow.flow_setting("FILL_CELLS")))
    # ORFS names its port buffers inputN/outputN; the buffer cell is the resizer's
    # pick among the libraries' buffers (wp_st_buf_1 since drives 2 and 4 exist,
    # sg13g2_buf_* before), so it is matched as a buffer of either library.
    port_buffer = re.compile(r"instance (input|output)\d+ \((sg13g2|wp_st)_buf_\d+\) added")
    added = [p for p in problems if port_buffer.fullmatch(p)]
    assert added, problems          # port buffers found as added instances


# ---- tools: one new tree at 16 bits through `make adder`'s steps, signed off -------------
REDUCED = MATRIX_ADDER  # make test's reduced form of the release matrix (issue 15)


@pytest.fixture(scope="module")
def reduced(matrix_adder):
    """Routed once a session (conftest), shared with test_compare_matrix's row."""
    return matrix_adder


@pytest.mark.tools
def test_reduced_matrix_adder_routes_and_signs_off(reduced):
    failures, s = reduced
    assert failures == [] and s["failures"] == []
    assert s["integrity"] == [] and s["parity"] == []
    assert s["route"]["violations"][-1] == 0 and s["route"]["pin_access"]["stdCellPinNoAp"] == 0
    assert s["drc_errors"] == 0 and s["lvs_match"]
    assert all(p["unannotated"] == 0 for p in s["sta"].values())


@pytest.mark.tools
def test_reduced_adder_ran_in_its_generated_folder_with_a_grown_die(reduced):
    _, s = reduced
    assert flow.Run(REDUCED).config == designs.GENERATED / REDUCED / "config.mk"
    die = designs.setting(flow.Run(REDUCED).config, "DIE_AREA")
    assert float(die[3]) > 143.64                      # the 8-bit die would not hold its pins
    assert s["instances"] == len(design.read(designs.netlist(REDUCED)).insts)


def test_orfs_runs_without_a_parent_makes_job_server(monkeypatch, tmp_path):
    """Under `make -j4 front` ORFS inherited the job server and stopped ("No rule to
    make target ... 2_1_floorplan.sdc"): the flow gets no make flags of its caller."""
    seen = {}

    class Done:
        returncode = 0

    def fake_run(cmd, env, **kw):
        seen.update(env)
        return Done()
    monkeypatch.setattr(flow, "_inputs", lambda run: None)
    monkeypatch.setattr(flow.kit, "BUILD", tmp_path)
    monkeypatch.setattr(flow.subprocess, "run", fake_run)
    for k, v in (("MAKEFLAGS", "-j4 --jobserver-auth=fifo:/tmp/x"), ("MFLAGS", "-j4"),
                 ("MAKELEVEL", "1"), ("MAKEOVERRIDES", "ADDER_CORES=2")):
        monkeypatch.setenv(k, v)
    flow.orfs("ks8_dom", 2, target="floorplan")
    assert seen and not set(flow.MAKE_ENV) & set(seen)
    assert seen["WUPREFIX_BUILD"] == str(tmp_path)
