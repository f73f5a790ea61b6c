"""reports/views.md (liberty/compare.py): project cells against kit cells."""
import re

import numpy as np
import pytest

from wuprefix import kit
from wuprefix.liberty import compare
from wuprefix.verify import lefcheck


def test_bilinear_is_exact_on_grid_points_and_refuses_to_extrapolate():
    xs, ys = np.array([0.1, 0.2]), np.array([1.0, 3.0])
    vals = np.array([[1.0, 3.0], [2.0, 6.0]])
    assert compare.bilinear(xs, ys, vals, 0.2, 3.0) == 6.0
    assert compare.bilinear(xs, ys, vals, 0.15, 2.0) == pytest.approx((2.0 + 4.0) / 2)
    with pytest.raises(ValueError, match="outside the table"):
        compare.bilinear(xs, ys, vals, 0.3, 2.0)


def test_liberty_area_is_the_lef_size():
    lib = compare._lib(compare.project_lib())
    for lef in sorted((kit.REPO / "views").glob("wp_*/*.lef")):
        macro = lefcheck.parse(lef)[lef.stem]
        w, h = macro.size
        assert float(lib.get_group("cell", lef.stem)["area"]) == pytest.approx(w * h, abs=1e-3)


def test_report_is_regenerated_from_the_views_at_every_corner():
    by_corner = {k: compare.compare(k) for k in compare.CORNER_NAMES}
    assert set(by_corner) == {"typ", "slow", "fast"}
    assert all(len(rows) == len(compare.PAIRS) for rows in by_corner.values())
    text = (kit.REPO / "reports" / "views.md").read_text()
    assert compare.report(by_corner, compare.drive_rows("typ")) == text
    assert "## Drives 1, 2 and 4 (typ)" in text
    for k in by_corner:
        assert f"## {kit.CORNERS[k].liberty}" in text
    xor, kit_xor = by_corner["typ"][0]
    kit_text = kit.stdcell_liberty(kit.CORNERS["typ"]).read_text()
    block = kit_text[kit_text.index("cell (sg13g2_xor2_1)"):]
    assert kit_xor.area == float(re.search(r"area : ([\d.]+);", block)[1])


def test_fast_corner_is_faster_than_slow_for_every_pair():
    fast, slow = compare.compare("fast"), compare.compare("slow")
    for (a, _), (b, _) in zip(fast, slow):
        assert a.rise < b.rise and a.fall < b.fall, a.cell
