"""LEF views (issue 6): committed = regenerated, LEF-vs-GDS check, its damages, OpenROAD.

The cells are compiled afresh from their stick files into a temporary folder
(about 2 s), so the comparison does not depend on an old ``build/cells``.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wuprefix import kit
from wuprefix.layout import lef
from wuprefix.layout.__main__ import STICKS
from wuprefix.layout.compile import compile_stick
from wuprefix.rules import RuleTable, build
from wuprefix.verify import lefcheck

os.environ["PDK"] = "ihp-sg13g2"
STICK_FILES = sorted(STICKS.glob("*.stick"))
NAMES = [p.stem for p in STICK_FILES]
DAMAGED = "wp_dom_g_1"
SINGLE = "wp_st_buf_1"          # a single-height cell (frame single)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """(cells folder with fresh GDS, views folder generated from them)."""
    d = tmp_path_factory.mktemp("lef")
    cells = d / "cells"
    cells.mkdir()
    rules = RuleTable(build())
    for p in STICK_FILES:
        layout, top, _ = compile_stick(p, rules)
        layout.write(str(cells / f"{top.name}.gds"))
    views = d / "views"
    lef.write_views(cells, views)
    return cells, views


def _lef_files(root: Path) -> dict[str, bytes]:
    return {str(p.relative_to(root)): p.read_bytes() for p in sorted(root.rglob("*.lef"))}


def test_committed_views_equal_regenerated(fresh):
    _, views = fresh
    new, old = _lef_files(views), _lef_files(lef.VIEWS)
    assert len(new) == len(NAMES) + 1 >= 21
    assert sorted(new) == sorted(old), "views/ holds a different set of LEF files: run make lef"
    changed = [k for k in new if new[k] != old[k]]
    assert changed == [], f"stale committed LEF (run make lef): {changed}"


def test_generation_is_deterministic(fresh, tmp_path):
    cells, views = fresh
    lef.write_views(cells, tmp_path)
    assert _lef_files(tmp_path) == _lef_files(views)


def test_lefcheck_passes_for_every_cell(fresh):
    cells, views = fresh
    assert lefcheck.check_views(views, cells) == []
    # ...and it looked at every cell's pins: each macro has all catalogue ports.
    from wuprefix.cells import CELLS
    for name in NAMES:
        macro = lefcheck.parse(lef.cell_lef(views, name))[name]
        assert sorted(macro.pins) == sorted(CELLS[name].ports)
        assert all(p.rects for p in macro.pins.values())


def test_macro_header_and_pin_uses(fresh):
    _, views = fresh
    text = lef.cell_lef(views, DAMAGED).read_text()
    m = lefcheck.parse(lef.cell_lef(views, DAMAGED))[DAMAGED]
    assert m.site == "DoubleSite" and m.size[1] == pytest.approx(7.56)
    assert round(m.size[0] / 0.48, 6) == int(round(m.size[0] / 0.48))
    assert "SYMMETRY X Y ;" in text and "CLASS CORE ;" in text
    assert (m.pins["CLK"].direction, m.pins["CLK"].use) == ("INPUT", "CLOCK")
    assert (m.pins["G"].direction, m.pins["G"].use) == ("OUTPUT", "SIGNAL")
    assert (m.pins["VDD"].use, m.pins["VSS"].use) == ("POWER", "GROUND")
    # VSS has both edge rails, full width.
    full = [r for _, r in m.pins["VSS"].rects if r[0] == 0 and r[2] == pytest.approx(m.size[0])]
    assert sorted(round((r[1] + r[3]) / 2, 3) for r in full) == [0.0, 7.56]
    site = (views / lef.SITES_FILE).read_text()
    assert re.search(r"SITE DoubleSite\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0.48 BY 7.56 ;", site)


def test_single_height_macro_sits_on_the_kit_core_site(fresh):
    """One kit row: SITE CoreSite (the kit's), 3.78 high, VSS rail at 0 and VDD at 3.78,
    as the kit's sg13g2_buf_1 declares them."""
    _, views = fresh
    m = lefcheck.parse(lef.cell_lef(views, SINGLE))[SINGLE]
    kit_buf = lefcheck.parse(kit.stdcell_lef())["sg13g2_buf_1"]
    assert m.site == kit_buf.site == "CoreSite"
    assert m.size[1] == pytest.approx(kit_buf.size[1]) == pytest.approx(3.78)
    for pin, y in (("VSS", 0.0), ("VDD", 3.78)):
        full = [r for _, r in m.pins[pin].rects if r[0] == 0 and r[2] == pytest.approx(m.size[0])]
        assert [round((r[1] + r[3]) / 2, 3) for r in full] == [y], pin
    assert "SITE CoreSite" not in (views / lef.SITES_FILE).read_text()   # the kit defines it


def test_site_of_the_wrong_frame_fails(fresh, tmp_path):
    """A single-height cell declared on DoubleSite (or the reverse) is caught."""
    cells, views = fresh
    out = tmp_path / "views"
    for name, good, wrong in ((SINGLE, "CoreSite", "DoubleSite"), (DAMAGED, "DoubleSite", "CoreSite")):
        shutil.copytree(views / name, out / name)
        path = lef.cell_lef(out, name)
        path.write_text(path.read_text().replace(f"SITE {good} ;", f"SITE {wrong} ;"))
        bad = lefcheck.check(path, cells / f"{name}.gds", name)
        assert len(bad) == 1 and f"SITE '{wrong}', expected {good}" in bad[0], bad


# ---- damages: a copy of one LEF, edited ----------------------------------------
def _copy(views: Path, tmp: Path) -> Path:
    out = tmp / "views"
    shutil.copytree(views / DAMAGED, out / DAMAGED)
    return lef.cell_lef(out, DAMAGED)


def test_pin_rect_moved_off_its_shape_fails(fresh, tmp_path):
    cells, views = fresh
    path = _copy(views, tmp_path)
    text = path.read_text()
    block = re.search(r"  PIN A\n.*?  END A\n", text, re.S)[0]
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block)
    x0, y0, x1, y1 = map(float, rect.groups())
    # Up by the height of all of A's metal plus 0.1 um: clear of A, whatever its pads.
    ys = [v for _, r in lefcheck.parse(path)[DAMAGED].pins["A"].rects for v in (r[1], r[3])]
    dy = round(max(ys) - min(ys) + 0.1, 3)
    moved = f"RECT {x0:g} {y0 + dy:g} {x1:g} {y1 + dy:g} ;"
    path.write_text(text.replace(block, block.replace(rect[0], moved, 1)))
    bad = lefcheck.check(path, cells / f"{DAMAGED}.gds", DAMAGED)
    assert bad, "a pin rectangle off its metal passed the LEF check"
    assert any(str(path) in b and "pin A:" in b and "not inside" in b for b in bad), bad
    assert lefcheck.check_views(path.parents[1], cells, [DAMAGED]) == bad


def test_pin_rect_on_another_net_fails(fresh, tmp_path):
    """A's rectangle swapped for one of G's: metal, but the wrong net."""
    cells, views = fresh
    path = _copy(views, tmp_path)
    text = path.read_text()
    a = re.search(r"  PIN A\n.*?  END A\n", text, re.S)[0]
    g = re.search(r"  PIN G\n.*?  END G\n", text, re.S)[0]
    g_rect = re.search(r"RECT [^;]*;", g)[0]
    path.write_text(text.replace(a, re.sub(r"RECT [^;]*;", g_rect, a, count=1)))
    bad = lefcheck.check(path, cells / f"{DAMAGED}.gds", DAMAGED)
    assert any("pin A:" in b and "net A" in b for b in bad), bad


def test_size_edited_fails(fresh, tmp_path):
    cells, views = fresh
    path = _copy(views, tmp_path)
    text = path.read_text()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    path.write_text(text.replace(size[0], f"SIZE {float(size[1]) + 0.48:g} BY {size[2]} ;"))
    bad = lefcheck.check(path, cells / f"{DAMAGED}.gds", DAMAGED)
    assert len(bad) == 1 and str(path) in bad[0] and "SIZE" in bad[0], bad


def test_missing_pin_fails(fresh, tmp_path):
    cells, views = fresh
    path = _copy(views, tmp_path)
    text = path.read_text()
    block = re.search(r"  PIN B\n.*?  END B\n", text, re.S)[0]
    path.write_text(text.replace(block, ""))
    bad = lefcheck.check(path, cells / f"{DAMAGED}.gds", DAMAGED)
    assert len(bad) == 1 and "pin B" in bad[0] and "missing" in bad[0], bad


# ---- OpenROAD reads the kit's and the project's LEFs cleanly --------------------
@pytest.mark.tools
def test_openroad_reads_all_lefs(tmp_path):
    lef_dir = kit.stdcell_lef().parent
    views = lef.VIEWS
    cells = sorted(views.glob("*/*.lef"))
    assert len(cells) == len(NAMES)
    reads = [lef_dir / "sg13g2_tech.lef", kit.stdcell_lef(), views / lef.SITES_FILE, *cells]
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_lef {p}\n" for p in reads) + """
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    set s [$m getSite]
    if {$s != "NULL" && [string match wp_* [$m getName]]} {
      puts "MASTER [$m getName] [$m getWidth] [$m getHeight] [llength [$m getMTerms]] [$s getName]"
    }
  }
}
""")
    exe = os.environ.get("OPENROAD_EXE", "openroad")
    run = subprocess.run([exe, "-exit", "-no_init", "-no_splash", str(script)],
                         capture_output=True, text=True, timeout=300, cwd=tmp_path)
    log = run.stdout + run.stderr
    (tmp_path / "openroad.log").write_text(log)
    assert run.returncode == 0, log
    assert not re.search(r"\b(WARNING|ERROR)\b", log), log
    assert len(re.findall(r"\[INFO ODB-0227\] LEF file", log)) == len(reads)
    masters = {w[1]: w[2:] for w in (l.split() for l in log.splitlines()) if w[:1] == ["MASTER"]}
    assert sorted(masters) == sorted(NAMES)
    for name, (w, h, nterms, site) in masters.items():
        m = lefcheck.parse(views / name / f"{name}.lef")[name]
        assert (int(w), int(h)) == (round(m.size[0] * 1000), round(m.size[1] * 1000))
        assert int(nterms) == len(m.pins)
        assert site == ("CoreSite" if int(h) == 3780 else "DoubleSite"), name
    assert {w[1] for w in masters.values()} == {"3780", "7560"}   # both frames in the library
