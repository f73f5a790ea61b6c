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


def test_report_is_regenerated_from_the_views():
    rows = compare.compare()
    assert len(rows) == len(compare.PAIRS)
    assert compare.report(rows) == (kit.REPO / "reports" / "views.md").read_text()
    xor, kit_xor = rows[0]
    text = kit.stdcell_liberty(kit.CORNERS["typ"]).read_text()
    block = text[text.index("cell (sg13g2_xor2_1)"):]
    assert kit_xor.area == float(re.search(r"area : ([\d.]+);", block)[1])
