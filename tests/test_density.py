"""Issue 12's area targets on the committed LEF views (what the router places),
and the density columns of reports/layout.md."""
import pytest

from wuprefix import cells, kit
from wuprefix.layout import lef
from wuprefix.layout import template as T
from wuprefix.verify import library


@pytest.fixture(scope="module")
def areas():
    return {name: library.lef_areas((lef.VIEWS / name / f"{name}.lef").read_text())[name]
            for name in cells.CELLS}


def test_lef_areas_reads_every_macro():
    text = ("MACRO a\n  SIZE 0.48 BY 7.56 ;\nEND a\n"
            "MACRO b\n  CLASS CORE ;\n  SIZE 1.44 BY 3.78 ;\nEND b\n")
    assert library.lef_areas(text) == pytest.approx({"a": 0.48 * 7.56, "b": 1.44 * 3.78})


def test_library_area_within_target(areas):
    """Issue 12's target is for the library it was set on: the 23 drive-1 cells and
    clock inverters; the larger drives (issues 15, 16) come on top."""
    sticks = {p.stem for p in (kit.REPO / "sticks").glob("*.stick")}
    assert set(areas) == set(cells.CELLS) == sticks
    first = library.issue12_library()
    assert len(first) == 23 and set(first) <= set(areas)
    assert sum(areas[c] for c in first) <= library.LIBRARY_AREA_MAX, sum(areas[c] for c in first)


def test_kit_counterparts_at_most_twice_the_kit_cell(areas):
    kit_area = library.kit_areas()
    ratios = {c: areas[c] / kit_area[k] for c, k in cells.KIT_COUNTERPART.items()}
    # Every drive of the clock inverters and buffers is held against the kit cell of its drive.
    drives = ({f"wp_dom_clkinv_{d}" for d in cells.CLOCK_DRIVES}
              | {f"wp_st_{f}_{d}" for f in ("buf", "bufdual") for d in cells.BUF_DRIVES})
    assert drives <= set(ratios) <= set(areas)
    over = {c: round(r, 3) for c, r in ratios.items() if r > library.KIT_RATIO_MAX + 1e-9}
    assert not over, over


def test_layout_report_gives_sites_density_and_kit_ratio(monkeypatch):
    """One single-height cell of 3 sites, 2 transistors, beside sg13g2_inv_1 (1.44 x 3.78)."""
    from wuprefix.layout import compile as C
    monkeypatch.setattr(C, "cell_size", lambda name: (3 * T.SITE_W, T.ROW_H))
    res = {"cells": [{"cell": "wp_dom_clkinv_1", "drc": {"errors": 0}, "lvs": {"match": True},
                      "xor": [], "access": {"A": {"min": 4, "max": 9, "on_track_min": 0,
                                                  "ok": True}}}],
           "abutment": {"errors": 0, "by_rule": {}}, "seconds": 1.0}
    text = library.report(res)
    assert "| sites |" in text and "| per µm² |" in text and "| kit ratio |" in text
    area = 3 * T.SITE_W * T.ROW_H
    row = next(line for line in text.splitlines() if line.startswith("| wp_dom_clkinv_1 |"))
    cols = [c.strip() for c in row.strip("|").split("|")]
    assert cols[1] == "3" and cols[2] == "1.44 x 3.78" and cols[3] == f"{area:.2f}" and cols[4] == "2"
    assert cols[5] == f"{2 / area:.3f}" and cols[6] == "sg13g2_inv_1"
    assert cols[7] == f"{area / (1.44 * 3.78):.2f}"
    assert f"{area:.1f} µm² (target <= 600)" in text
    assert "the 23 cells of issue 12" in text
