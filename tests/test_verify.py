"""Verification runners, tested on kit cells and on small GDS written here.

Kit-tool runs (DRC ~15 s, LVS ~5 s each) all start together in one
session fixture, so the whole file costs about one DRC run.
"""
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from wuprefix.layout import access_points
from wuprefix.verify import abut, access, drc, layer, lvs, stdcell_gds, xor

os.environ["PDK"] = "ihp-sg13g2"   # the shell's sky130A default must not reach the kit
CASES = Path(__file__).parent / "cases"
INV = "sg13g2_inv_1"
CDL = """* {name}: kit W/L
.SUBCKT {name} A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w={wn} l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ENDS
"""


def _kit() -> db.Layout:
    ly = db.Layout()
    ly.read(str(stdcell_gds()))
    return ly


def _new(dbu: float) -> db.Layout:
    ly = db.Layout()
    ly.dbu = dbu
    return ly


def write_kit_cell(path: Path, name: str = INV, shift: tuple[int, int] | None = None) -> Path:
    """A GDS holding one kit cell (optionally its shapes moved, boundary kept)."""
    kit = _kit()
    ly = _new(kit.dbu)
    c = ly.create_cell(name)
    c.copy_tree(kit.cell(name))
    if shift:
        bnd = ly.layer(layer("prBoundary.boundary"))
        for li in ly.layer_indexes():
            if li != bnd:
                c.shapes(li).transform(db.Trans(*shift))
    ly.write(str(path))
    return path


def write_standin(path: Path) -> Path:
    """Double-height stand-in: inv_1 R0 at y=0 and inv_1 MX on top (VSS at 0 and 7.56)."""
    kit = _kit()
    ly = _new(kit.dbu)
    inv = ly.create_cell(INV)
    inv.copy_tree(kit.cell(INV))
    top = ly.create_cell("standin")
    h = inv.bbox_per_layer(ly.layer(layer("prBoundary.boundary"))).height()
    top.insert(db.CellInstArray(inv.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(inv.cell_index(), db.Trans(db.Trans.M0, 0, 2 * h)))
    ly.write(str(path))
    return path


@pytest.fixture(scope="session")
def tool_runs(tmp_path_factory):
    """Every kit-tool run of this file, started in parallel."""
    d = tmp_path_factory.mktemp("verify")
    inv = write_kit_cell(d / "inv.gds")
    # Double-height stand-ins and kit buf_1 as a single-height project cell.
    buf = write_kit_cell(d / "buf.gds", "sg13g2_buf_1")
    standin = [(write_standin(d / "standin.gds"), "standin")] * 2 + [(buf, "sg13g2_buf_1")] * 2
    clean = abut.build(standin, d / "abut/abut_array.gds")
    gapped = abut.build(standin, d / "gap/abut_array.gds", gap=0.1)
    (d / "good.cdl").write_text(CDL.format(name=INV, wn="740n"))
    (d / "bad.cdl").write_text(CDL.format(name=INV, wn="600n"))
    jobs = {
        "drc_inv": lambda: drc.run_drc(inv, INV, d / "drc_inv"),
        "drc_abut": lambda: drc.run_drc(clean, abut.TOP, d / "abut"),
        "drc_gap": lambda: drc.run_drc(gapped, abut.TOP, d / "gap"),
        "drc_nocell": lambda: _caught(drc.run_drc, inv, "no_such_cell", d / "drc_nocell"),
        "lvs_good": lambda: lvs.run_lvs(inv, d / "good.cdl", INV, d / "lvs_good"),
        "lvs_bad": lambda: lvs.run_lvs(inv, d / "bad.cdl", INV, d / "lvs_bad"),
    }
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {k: pool.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


def _caught(f, *args):
    try:
        return f(*args)
    except Exception as err:       # the test inspects the error type
        return err


# --- DRC ---------------------------------------------------------------

@pytest.mark.tools
def test_drc_kit_cell_clean(tool_runs):
    r = tool_runs["drc_inv"]
    assert r.errors == 0 and r.by_rule == {}
    assert r.report.exists() and (r.report.parent / "run_drc.log").exists()


@pytest.mark.tools
def test_drc_crash_is_an_error_not_clean(tool_runs):
    err = tool_runs["drc_nocell"]
    assert isinstance(err, drc.DrcError)
    # the message carries the kit script's own log (CI keeps no build folder)
    assert "--- run_drc.log" in str(err)


# --- abutment ----------------------------------------------------------

@pytest.mark.tools
def test_abutment_array_of_standin_is_clean(tool_runs):
    r = tool_runs["drc_abut"]
    assert r.errors == 0, drc.summary(r)


@pytest.mark.tools
def test_abutment_gap_gives_space_violations(tool_runs):
    r = tool_runs["drc_gap"]
    assert r.by_rule.get("Act.b", 0) > 0 and r.by_rule.get("M1.b", 0) > 0, drc.summary(r)


def test_abutment_array_shares_rails(tmp_path):
    """Every single-height half-row (kit cells and single-height project cells) sits
    with VSS on an even multiple of 3.78 (rails shared); double-height cells start
    on one; single-height project cells abut the double-height ones beside them
    and sit over and under them."""
    single = write_kit_cell(tmp_path / "inv.gds", "sg13g2_buf_1")
    gds = abut.build([(write_standin(tmp_path / "s.gds"), "standin"), (single, "sg13g2_buf_1")],
                     tmp_path / "a.gds")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(abut.TOP)
    bnd = ly.layer(layer("prBoundary.boundary"))
    rows, doubles, project = {}, [], []
    for inst in top.each_inst():
        box = inst.cell.bbox_per_layer(bnd).transformed(inst.trans)
        if inst.cell.name == "standin":
            doubles.append(box)
            continue
        rows.setdefault(box.bottom, set()).add(inst.trans.is_mirror())
        if inst.cell.name == "sg13g2_buf_1":
            project.append(box)
    h = 3780
    assert sorted(rows) == [-h, 0, h, 2 * h, 3 * h, 4 * h]
    for y, mirrors in rows.items():
        assert mirrors == {(y // h) % 2 == 1}, y
    assert sorted(b.bottom for b in doubles) == [0, 2 * h]
    assert sorted(b.bottom for b in project) == [-h, 0, h, 2 * h, 3 * h, 4 * h]
    right = max(b.right for b in doubles)
    assert sum(b.left == right for b in project) == 4          # beside the double-height cells
    assert {b.left for b in project if b.bottom in (-h, 4 * h)} == {0}   # under and over them


def test_abutment_rejects_other_heights(tmp_path):
    ly = _new(0.001)
    c = ly.create_cell("tall")
    c.shapes(ly.layer(layer("prBoundary.boundary"))).insert(db.Box(0, 0, 1440, 5000))
    ly.write(str(tmp_path / "tall.gds"))
    with pytest.raises(ValueError, match=r"tall: height 5000 dbu, expected single \(3780\) or double"):
        abut.build([(tmp_path / "tall.gds", "tall")], tmp_path / "a.gds")


# --- LVS ---------------------------------------------------------------

@pytest.mark.tools
def test_lvs_kit_cell_matches(tool_runs):
    r = tool_runs["lvs_good"]
    assert r.match, r.detail


@pytest.mark.tools
def test_lvs_wrong_width_does_not_match(tool_runs):
    r = tool_runs["lvs_bad"]
    assert not r.match
    assert "NoMatch" in r.detail or "Mismatch" in r.detail


def test_lvs_missing_database_is_no_match(tmp_path):
    assert lvs.judge(tmp_path / "none.lvsdb", lvs.MATCH_LINE) == (False, "no none.lvsdb written")


# --- XOR ---------------------------------------------------------------

def test_xor_kit_cell_equals_itself(tmp_path):
    copies = xor.kit_copies(write_kit_cell(tmp_path / "inv.gds"), INV)
    assert xor.Copy(INV, "whole", "R0") in copies


def test_xor_shifted_copy_is_distinct(tmp_path):
    gds = write_kit_cell(tmp_path / "inv.gds", shift=(10, 0))
    assert xor.kit_copies(gds, INV) == []


def test_xor_double_height_halves(tmp_path):
    copies = xor.kit_copies(write_standin(tmp_path / "s.gds"), "standin")
    assert {(c.kit_cell, c.part) for c in copies} == {(INV, "lower half"), (INV, "upper half")}


# --- pin access --------------------------------------------------------

def write_pins(path: Path) -> tuple[Path, dict]:
    case = json.loads((CASES / "verify_access_pins.json").read_text())
    ly = _new(0.001)
    c = ly.create_cell("pins")
    um = lambda v: round(v / ly.dbu)  # noqa: E731
    c.shapes(ly.layer(layer("prBoundary.boundary"))).insert(db.Box(0, 0, um(case["cell_width"]), um(7.56)))
    metal = ly.layer(layer("Metal1.drawing"))
    for p in case["pins"]:
        box = db.Box(*(um(v) for v in p["box"]))
        c.shapes(metal).insert(box)
        if p["pin"]:
            c.shapes(ly.layer(layer("Metal1.pin"))).insert(box)
        c.shapes(ly.layer(layer("Metal1.text"))).insert(db.Text(p["name"], db.Trans(box.center())))
        if "ring" in p:
            inner = box.enlarged(um(p["ring"]), um(p["ring"]))
            c.shapes(metal).insert(db.Region(inner.enlarged(um(0.16), um(0.16))) - db.Region(inner))
    ly.write(str(path))
    return path, case


def test_access_cases(tmp_path):
    gds, case = write_pins(tmp_path / "pins.gds")
    got = access.pin_access(gds, "pins")
    for p in case["pins"]:
        r = got.get(p["name"])
        if p["expect"] == "absent":
            assert r is None
        elif p["expect"] == "pass":
            assert r.ok and r.min >= access.NEED, r
        else:
            assert not r.ok and r.max == 0, r


def test_access_phases_from_flow_files():
    g = access.grid(0.001)
    assert (g.via, g.enc, g.endcap) == (190, 10, 50)
    assert access_points.x_phases(g) == [0, 60, 120, 180, 240, 300, 360]   # k*0.48 mod 0.42
    assert access_points.y_phases(g, 7560) == [0, 120, 240, 360]           # m*7.56 mod 0.48


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21o_1"])
def test_access_kit_controls_pass(tmp_path, name):
    """The kit's own thin pins, which OpenROAD reaches, pass; supplies are not counted."""
    got = access.pin_access(write_kit_cell(tmp_path / f"{name}.gds", name), name)
    assert "VDD" not in got and "VSS" not in got and got
    assert all(p.ok for p in got.values()), got


def test_access_kit_inverter_reached_off_track(tmp_path):
    """inv_1's A (0.315 x 0.33 um) is missed by every Metal2 track in some placements:
    only the router's off-track points (half-track, pin centre) reach it there."""
    a = access.pin_access(write_kit_cell(tmp_path / "inv.gds"), INV)["A"]
    assert a.on_track_min == 0 and a.ok


def test_access_damage_pin_shrunk_and_boxed_in(tmp_path):
    """Damage: inv_1's A cut down to the Metal1 on its gate contact and boxed in by
    other Metal1 at the minimum space: no legal via, the check fails."""
    path = write_kit_cell(tmp_path / "inv.gds")
    ly = db.Layout()
    ly.read(str(path))
    c = ly.cell(INV)
    metal, pin = ly.layer(layer("Metal1.drawing")), ly.layer(layer("Metal1.pin"))
    a_pin = db.Region(c.shapes(pin)).interacting(db.Region(db.Box(470, 1670, 490, 1690)))
    stub = db.Box(395, 1555, 555, 1815)                  # on A's gate contact (395..555, 1605..1765)
    rest = db.Region(c.shapes(metal)) - a_pin
    inner = stub.enlarged(180, 180)
    ring = db.Region(inner.enlarged(160, 160)) - db.Region(inner)   # joins Y's metal on the right
    for li, keep in ((metal, rest + db.Region(stub) + ring), (pin, db.Region(c.shapes(pin)) - a_pin + db.Region(stub))):
        c.shapes(li).clear()
        c.shapes(li).insert(keep.merged())
    ly.write(str(path))
    got = access.pin_access(path, INV)
    assert not got["A"].ok and got["A"].max == 0, got["A"]
    assert got["Y"].ok


# --- command lines -----------------------------------------------------

def test_cli_exit_codes(tmp_path, capsys):
    standin = str(write_standin(tmp_path / "s.gds"))
    shifted = str(write_kit_cell(tmp_path / "inv.gds", shift=(10, 0)))
    pins, _ = write_pins(tmp_path / "pins.gds")
    assert xor.main([standin, "standin"]) == 1
    assert xor.main([shifted, INV]) == 0
    assert access.main([str(pins), "pins"]) == 1
    assert "XOR FAILED" in capsys.readouterr().err


# ---- a KLayout crash inside the kit deck: run again once, never read as clean -------------
def _fake_deck(monkeypatch, outcomes):
    """run_drc with the deck replaced by ``outcomes``: per run, 'crash', 'fail' or 'report'."""
    runs = []

    def run_once(cmd, log_path):
        what = outcomes[len(runs)]
        runs.append(what)
        top = next(a for a in cmd if a.startswith("--topcell=")).split("=", 1)[1]
        gds = Path(next(a for a in cmd if a.startswith("--path=")).split("=", 1)[1])
        if what == "report":
            rdb_ = drc.rdb.ReportDatabase("drc")
            rdb_.create_category("M1.b")
            rdb_.save(str(log_path.parent / f"{gds.stem}_{top}_full.lyrdb"))
        log_path.write_text("Rule M1.b: 0 error(s)\n" + (
            "Signal number: 11\nCrash log written to /root/.klayout/klayout_crash.log\n"
            if what == "crash" else "ERROR: no such topcell\n" if what == "fail" else ""))
        return {"crash": 1, "fail": 1, "report": 0}[what]
    monkeypatch.setattr(drc, "_run_once", run_once)
    monkeypatch.setattr(drc, "python_exe", lambda: "python")
    monkeypatch.setattr(drc, "drc_script", lambda: Path("run_drc.py"))
    return runs


def test_drc_after_a_klayout_crash_runs_the_deck_again(monkeypatch, tmp_path):
    runs = _fake_deck(monkeypatch, ["crash", "report"])
    r = drc.run_drc(tmp_path / "x.gds", "X", tmp_path / "d")
    assert runs == ["crash", "report"] and r.errors == 0
    assert drc.crashed((tmp_path / "d" / "run_drc.crash1.log").read_text())


def test_drc_crashing_twice_is_an_error(monkeypatch, tmp_path):
    runs = _fake_deck(monkeypatch, ["crash", "crash", "report"])
    with pytest.raises(drc.DrcError, match="wrote no x_X_full.lyrdb"):
        drc.run_drc(tmp_path / "x.gds", "X", tmp_path / "d")
    assert runs == ["crash", "crash"]


def test_drc_failing_without_a_crash_is_not_run_again(monkeypatch, tmp_path):
    runs = _fake_deck(monkeypatch, ["fail", "report"])
    with pytest.raises(drc.DrcError):
        drc.run_drc(tmp_path / "x.gds", "X", tmp_path / "d")
    assert runs == ["fail"]
