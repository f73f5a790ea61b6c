"""Pin pads (layout/pads.py): sizes derived from the access rule, stick rewriting."""
from pathlib import Path

import pytest

from wuprefix import rules
from wuprefix.layout import pads, template as T
from wuprefix.layout.compile import ROWS_LOWER
from wuprefix.layout.stick import parse

TABLE = rules.RuleTable(rules.build())
C1 = ROWS_LOWER["c1"]


def test_pad_rows_fit_between_rails_and_keep_metal1_space():
    low, high = pads.pad_rows(TABLE, C1).values()
    assert low[0] >= T.ROW_H + T.RAIL_HALF + TABLE["M1_b"] - 1e-9
    assert high[0] - low[1] >= TABLE["M1_b"] - 1e-9
    assert high[1] <= T.CELL_H - T.RAIL_HALF - TABLE["M1_b"] + 1e-9


@pytest.mark.parametrize("row", ["low", "high"])
@pytest.mark.parametrize("x", [0.97, 1.0, 2.345])
def test_pad_via_range_covers_every_phase(row, x):
    x0, y0, x1, y1 = pads.pad_box(x, row, TABLE, C1)
    hx = TABLE["V1_a"] / 2 + TABLE["V1_c"]
    hy = TABLE["V1_a"] / 2 + TABLE["V1_c1"]
    # via-centre range: one M2 track in each of the 7 x phases (step 0.06) ...
    xs = [round(x0 + hx + k * 0.06, 6) for k in range(7)]
    assert xs[-1] <= x1 - hx + 1e-9 and round(xs[0] / 0.06, 6) % 1 == 0
    # ... two M1 tracks (0.48 apart) in each of the 4 y phases (step 0.12), R0 and MX
    for y_lo in (y0 + hy, T.CELL_H - (y1 - hy)):
        assert round(y_lo / 0.12, 6) % 1 == 0
        assert (y1 - hy) - (y0 + hy) >= 0.48 + 0.36 - 1e-9


def test_escape_rises_free_gates_and_appends_columns(tmp_path):
    st_path = tmp_path / "s.stick"
    st_path.write_text("cell wp_d3l_gg_1\n"
                       "lower.n: VSS GIK X PIK X_n0 GKJ VSS X G\n"
                       "lower.p: VDD GIK X_p0 PIK X G VDD X G X VDD\n")
    st = parse(st_path)
    gates = {}
    for row, tokens in st.rows.items():
        for k in range(1, len(tokens), 2):
            gates.setdefault(tokens[k], []).append((row, k))
    cols = pads.escape(st, ["GIK", "PIK", "GKJ", "G"], gates)
    assert cols["GIK"] == 1 and cols["PIK"] == 3 and cols["G"] == 5   # gates rise in place
    assert st.token("upper.p", 1) == "^GIK"
    k = cols["GKJ"]                                                   # GKJ's column is taken by G
    assert k > 10 and st.token("lower.p", k) == st.token("upper.p", k) == "^GKJ"
    assert st.token("lower.p", k - 1) == st.token("lower.p", k + 1) == "."
    left = parse(st_path)
    cols = pads.escape(left, ["GIK", "PIK", "GKJ", "G"], gates, frozenset({"GKJ"}))
    assert cols["GKJ"] == 1 and cols["GIK"] == 5
    assert all(len(t) % 2 for t in left.rows.values())


def test_no_room_for_a_pad_names_the_pin():
    with pytest.raises(pads.PadError, match="pin pad of A"):
        pads.place({"A": 1}, 3, lambda k: 0.5 + 0.34 * k, TABLE, C1, lambda net, box: True)


def test_track_grid_is_read_from_the_flow_and_kit():
    g = pads.track_grid()
    assert (g.x_step, g.y_step) == (0.06, 0.12)        # gcd(0.48, 0.42), gcd(7.56, 0.48)
    assert (g.x_span, g.y_span) == (0.36, 0.84)
