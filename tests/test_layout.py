"""Stick parser and compiler (fast), and the kit's checks on every cell (tools)."""
import os
from pathlib import Path

import klayout.db as kdb
import pytest

from wuprefix import kit
from wuprefix.cells import BUF_DRIVES, CELLS, CLOCK_DRIVES
from wuprefix.layout import pins, template as T
from wuprefix.layout.__main__ import STICKS, build_cell
from wuprefix.layout.compile import LayoutError, compile_stick
from wuprefix.layout.layers import gds
from wuprefix.layout.stick import StickError, parse
from wuprefix.rules import RuleTable, build
from wuprefix.verify import library

CASES = Path(__file__).parent / "cases"
STICK_FILES = sorted(STICKS.glob("*.stick"))


@pytest.fixture(scope="module")
def rules():
    return RuleTable(build())


# ---- parser: a malformed file names its file and line ---------------------------
@pytest.mark.parametrize("case,line,words", [
    ("stick_even_tokens", 2, "has 4 tokens"),
    ("stick_no_cell", 2, "expected 'cell <name>' first"),
    ("stick_gate_on_break", 2, "gate 'A' (token 2) needs diffusion on both sides"),
    ("stick_unknown_row", 2, "unknown statement 'lower.x'"),
    ("stick_duplicate_row", 3, "given twice (first on line 2)"),
    ("stick_rise_supply", 2, "expected 'rise <net>' (a signal net)"),
    ("stick_frame_unknown", 2, "expected one 'frame <double | single>' line"),
    ("stick_single_upper_row", 4, "row 'upper.p' in a single-height cell (frame single, line 2)"),
    ("stick_single_rise", 5, "'rise A' in a single-height cell"),
])
def test_malformed_stick_names_file_and_line(case, line, words):
    path = CASES / f"{case}.stick"
    with pytest.raises(StickError) as err:
        parse(path)
    assert str(err.value).startswith(f"{path}:{line}: ")
    assert words in str(err.value)


@pytest.mark.parametrize("case,words", [
    ("stick_bad_pin", ":4: 'Q' is not a port of wp_d3l_g_1"),
    ("stick_wrong_device", ":2: no unplaced nMOS with gate B between X and X_n0"),
    ("stick_missing_device", "devices of wp_d3l_g_1 not placed: mMP4"),
    ("stick_rise_blocked", ":4: no gate of B can rise"),
])
def test_stick_must_match_the_netlist(rules, case, words):
    with pytest.raises(StickError, match=words.replace("(", r"\(")):
        compile_stick(CASES / f"{case}.stick", rules)


def test_missing_stick_file_is_named(rules, tmp_path):
    with pytest.raises(StickError, match=f"{tmp_path}/none.stick: cannot read"):
        compile_stick(tmp_path / "none.stick", rules)


# ---- compiler: template and sizes ---------------------------------------------------
@pytest.mark.parametrize("path", STICK_FILES, ids=lambda p: p.stem)
def test_cell_compiles_on_the_template(rules, path):
    layout, top, b = compile_stick(path, rules)
    box = top.dbbox_per_layer(layout.layer(*gds("prBoundary.boundary")))
    assert box.height() == pytest.approx(T.FRAMES[parse(path).frame].height)
    assert round(box.width() / T.SITE_W, 6) == round(box.width() / T.SITE_W)
    rails = kdb.Region(top.shapes(layout.layer(*gds("Metal1")))) & kdb.Region(
        T._box(0, -0.22, box.width(), 0.22))
    assert rails.area() == pytest.approx(box.width() * 0.44 / T.DBU ** 2, rel=1e-6)
    for pin in b.cell.inputs + b.cell.outputs:      # the compiler shaped every pin for access
        assert pins.access_of(b, pin).ok, pin


SINGLE = sorted(p.stem for p in STICK_FILES if parse(p).frame == "single")


def test_one_and_two_stage_static_cells_are_single_height():
    """The clock inverters and buffers fill one row: they take the kit's CoreSite frame."""
    static_one_row = sorted(n for n, c in CELLS.items()
                            if c.function in ("clkinv", "buf", "bufdual"))
    assert len(static_one_row) == len(CLOCK_DRIVES) + 2 * len(BUF_DRIVES)
    assert SINGLE == static_one_row


def test_every_half_of_every_cell_carries_transistors(rules):
    """UNMET row devices-both-halves (issue 12): no cell has an empty half.  A
    double-height cell places transistors in both halves; a single-height cell
    has one half (3.78 µm) and transistors in it."""
    for path in STICK_FILES:
        _, _, b = compile_stick(path, rules)
        halves = {p.half for p in b.placed if not p.pseudo}
        want = {"lower", "upper"} if b.frame.rows == 2 else {"lower"}
        assert halves == want, (path.stem, sorted(halves))
        assert b.frame.height == pytest.approx(b.frame.rows * T.ROW_H)


@pytest.mark.parametrize("name", SINGLE)
def test_single_height_cell_has_the_kit_cross_section(rules, name):
    """Against sg13g2_inv_1 (FACTS.md): prBoundary 0..3.78, VSS rail -0.22..0.22 and
    VDD 3.56..4.00, ptap Activ -0.15..0.15 under pSD -0.18..0.18, ntap Activ
    3.63..3.93, NWell 1.75..4.17, PMOS-band pSD 1.76..3.60; nothing above the row."""
    layout, top, b = compile_stick(STICKS / f"{name}.stick", rules)
    w = b.width
    region = lambda layer: kdb.Region(top.shapes(layout.layer(*gds(layer)))).merged()  # noqa: E731
    box = lambda *v: kdb.Region(T._box(*v))  # noqa: E731
    assert top.dbbox_per_layer(layout.layer(*gds("prBoundary.boundary"))).height() == pytest.approx(3.78)
    m1 = region("Metal1")
    for y0, y1 in ((-0.22, 0.22), (3.56, 4.0)):
        assert (box(0, y0, w, y1) - m1).is_empty()
    assert m1.bbox().top == round(4.0 / T.DBU) and m1.bbox().bottom == round(-0.22 / T.DBU)
    activ = region("Activ")
    assert (box(0, -0.15, w, 0.15) - activ).is_empty() and (box(0, 3.63, w, 3.93) - activ).is_empty()
    nwell = region("NWell").bbox()
    assert (nwell.bottom, nwell.top) == (round(1.75 / T.DBU), round(4.17 / T.DBU))
    psd = region("pSD")
    assert (box(0, -0.18, w, 0.18) - psd).is_empty() and (box(0, 1.76, w, 3.6) - psd).is_empty()
    assert psd.bbox().top == round(3.6 / T.DBU)
    labels = {t.string: t.y * T.DBU for t in kdb.Texts(top.shapes(layout.layer(*gds("Metal1.text")))).each()
              if t.string in ("VDD", "VSS")}
    assert labels == {"VSS": 0.0, "VDD": pytest.approx(3.78)}


def test_gate_column_point_shifts_to_clear_one_side(rules):
    """col 0.255 < M1 width + space 0.34: a gate-column point beside another net's
    point is legal only shifted away from it (by 0.34 - 0.255)."""
    _, _, b = compile_stick(STICKS / "wp_dom_clkinv_1.stick", rules)
    b.used, b.shifts = {("lower", 0, "c0"): "X"}, {}
    assert b.geo.shift == pytest.approx(b.geo.clear - b.geo.col)
    assert not b.fits("Y", ("lower", 1, "c0"), -1)
    assert b.fits("Y", ("lower", 1, "c0"), 1)
    assert b.fits("Y", ("lower", 1, "c1"), -1)          # another row: free


def test_riser_beside_diffusion_widens_its_column_pair(rules):
    """wp_st_xor2_1's N riser (upper.p column 5) sits beside the VDD diffusion (4):
    that pair moves apart until the poly keeps Gat.d from the Activ."""
    _, _, b = compile_stick(STICKS / "wp_st_xor2_1.stick", rules)
    r = rules
    wide = r["Cnt_a"] / 2 + r["Cnt_c"] + r["Gat_d"] + r["Gat_a"] / 2
    assert b.xs[5] - b.xs[4] == pytest.approx(wide)
    assert b.xs[1] - b.xs[0] == pytest.approx(b.geo.col)


def test_resizing_redraws_the_layout(rules):
    from hdl21.prefix import µ
    from wuprefix.netlists.sizes import Sizes
    path = STICKS / "wp_d3l_gp_1.stick"
    def activ_area(sizes):
        layout, cell, _ = compile_stick(path, rules, sizes)
        return kdb.Region(cell.shapes(layout.layer(*gds("Activ")))).area()
    # wp_d3l_gp_1's stick draws its pull-up as two fingers, as sizing.json's 1.00 µm needs.
    assert activ_area(Sizes(wpre=1.9 * µ)) > activ_area(None)


def test_row_pitch_is_checked_against_the_rules(rules, monkeypatch):
    from wuprefix.layout import compile as C
    monkeypatch.setitem(C.ROWS_LOWER, "c1", C.ROWS_LOWER["c0"] + 0.3)
    with pytest.raises(LayoutError, match="closer than"):
        compile_stick(STICKS / "wp_d3l_g_1.stick", rules)


# ---- the kit's checks on every cell, and damaged copies -------------------------
@pytest.fixture(scope="module")
def checked(rules):
    names = [build_cell(p, rules) and p.stem for p in STICK_FILES]
    return library.run(names, library.CHECKS, int(os.environ.get("JOBS", os.cpu_count() or 2)))


@pytest.mark.tools
def test_every_cell_is_drc_and_lvs_clean_and_not_a_kit_copy(checked):
    assert len(checked["cells"]) == len(STICK_FILES) >= 20
    assert library.failures(checked) == []
    for rec in checked["cells"]:
        assert rec["drc"]["errors"] == 0 and rec["lvs"]["match"] and rec["xor"] == []


@pytest.mark.tools
def test_abutment_with_kit_cells_is_clean(checked):
    assert checked["abutment"] == {"errors": 0, "by_rule": {}}


# ---- planted faults: tests/test_damage.py (verify/damage.py) ---------------------


def test_layout_does_not_depend_on_hash_seed():
    """Routing ties are broken in a fixed order: same shapes in every process."""
    import subprocess
    import sys
    code = ("import hashlib; from pathlib import Path; from wuprefix.layout.compile import compile_stick;"
            "from wuprefix.rules import RuleTable, build; r = RuleTable(build()); h = hashlib.sha256()\n"
            "for p in sorted(Path('sticks').glob('*.stick')):\n"
            "    ly, top, b = compile_stick(p, r)\n"
            "    for li in ly.layer_indexes():\n"
            "        h.update(''.join(sorted(str(x) for x in top.shapes(li).each())).encode())\n"
            "print(h.hexdigest())")
    digests = {subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                              cwd=kit.REPO, env={**os.environ, "PYTHONHASHSEED": seed,
                                                 "PYTHONPATH": str(kit.REPO / "src")}).stdout
               for seed in ("1", "2")}
    assert len(digests) == 1
