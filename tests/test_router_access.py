"""OpenROAD's pin access on the LEF views (verify/router_access.py)."""
from __future__ import annotations

import math

import pytest

from wuprefix import kit
from wuprefix.cells import CELLS
from wuprefix.layout import lef
from wuprefix.verify import router_access as ra


def test_placements_cover_every_phase():
    """Each cell: 7 x phases x 4 y phases x (R0, MX), no overlaps."""
    widths = {"a": 1440, "b": 2400}
    places = ra.placements(list(widths), widths)
    m2 = round(kit.tracks("Metal2")["x_pitch"] * 1000)
    m1 = round(kit.tracks("Metal1")["y_pitch"] * 1000)
    for name in widths:
        mine = [p for p in places if p.cell == name]
        phases = {(p.orient, p.x % m2, p.y % m1) for p in mine}
        assert len(mine) == len(phases) == 7 * 4 * 2
    for row in {p.y for p in places}:
        spans = sorted((p.x, p.x + widths[p.cell]) for p in places if p.y == row)
        assert all(a[1] <= b[0] for a, b in zip(spans, spans[1:]))
    assert math.gcd(*(p.x for p in places if p.x)) % 480 == 0


def test_parse_summary():
    log = "#stdCellGenAp = 12\n#stdCellValidViaAp          = 9\n#stdCellPinNoAp        = 1\n#stdCellPinCnt = 4\n"
    counts, _ = ra.parse(log)
    assert counts == {"stdCellGenAp": 12, "stdCellValidViaAp": 9, "stdCellPinNoAp": 1, "stdCellPinCnt": 4}
    assert not ra.Result(counts, [], 1, 0.0).ok


@pytest.mark.tools
def test_openroad_reaches_every_pin_of_every_cell(tmp_path):
    names = sorted(CELLS)
    assert all((lef.VIEWS / n / f"{n}.lef").exists() for n in names)
    res = ra.run(names, tmp_path)
    pins = sum(len(c.inputs + c.outputs) for c in CELLS.values()) * 56
    assert res.counts["stdCellPinCnt"] == pins, res.counts
    assert res.ok, (res.counts, res.no_access)
