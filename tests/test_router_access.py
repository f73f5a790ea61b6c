"""OpenROAD's pin access on the LEF views (verify/router_access.py)."""
from __future__ import annotations

import math

import pytest

from wuprefix import kit
from wuprefix.cells import CELLS
from wuprefix.layout import lef
from wuprefix.verify import lefcheck, router_access as ra


def test_placements_cover_every_phase():
    """Each cell: 7 x phases x its height's y phases (4 for double, 8 for single
    height) x (R0, MX); no overlaps; a double-height cell on even kit rows only."""
    widths = {"a": 1440, "b": 2400, "c": 1920}
    heights = {"a": 7560, "b": 3780, "c": 7560}
    places = ra.placements(list(widths), widths, heights)
    m2 = round(kit.tracks("Metal2")["x_pitch"] * 1000)
    m1 = round(kit.tracks("Metal1")["y_pitch"] * 1000)
    for name, y_phases in (("a", 4), ("b", 8), ("c", 4)):
        mine = [p for p in places if p.cell == name]
        phases = {(p.orient, p.x % m2, p.y % m1) for p in mine}
        assert len(mine) == len(phases) == 7 * y_phases * 2
        assert all(p.y % heights[name] == 0 for p in mine)
    for p in places:
        for q in places:
            if p is q or p.y + heights[p.cell] <= q.y or q.y + heights[q.cell] <= p.y:
                continue
            assert p.y == q.y and p.cell == q.cell          # rows are a cell's own
            assert p.x + widths[p.cell] <= q.x or q.x + widths[q.cell] <= p.x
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
    heights = {n: lefcheck.parse(lef.VIEWS / n / f"{n}.lef")[n].size[1] for n in names}
    assert set(heights.values()) == {3.78, 7.56}          # both frames in the run
    placed = {n: 7 * 2 * (8 if heights[n] == 3.78 else 4) for n in names}
    pins = sum(len(CELLS[n].inputs + CELLS[n].outputs) * placed[n] for n in names)
    assert res.counts["stdCellPinCnt"] == pins, res.counts
    assert res.ok, (res.counts, res.no_access)
