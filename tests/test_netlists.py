"""Every cell's two netlist forms, checked as written text against the spec."""
import klayout.db as kdb
import pytest
from hdl21.prefix import µ

from netlist_damage import remove_devices_gated_by, swap_gates
from wuprefix.cells import CELLS, UnknownCellError, cell, leaves
from wuprefix.netlists.check import parse, problems
from wuprefix.netlists.generate import module, netlist_text, write
from wuprefix.netlists.sizes import Sizes, WidthUnitsError, microns

# Device lines per cell: the schematic's transistors, wide ones split into the
# parallel fingers the layout template holds (NMOS <= 0.90 µm, PMOS <= 0.98 µm).
# D3L pull-up PMOS are 1.00 µm (sizing.json), two fingers each in the 0.98 µm band.
DEVICES = {
    "wp_dom_gg_1": 9, "wp_dom_gp_1": 8, "wp_dom_g_1": 8, "wp_dom_p_1": 10,
    "wp_d3l_gg_1": 11, "wp_d3l_gp_1": 8, "wp_d3l_g_1": 8, "wp_d3l_p_1": 16,
    "wp_oe_g_1": 7, "wp_oe_p_1": 12, "wp_oe_gg_first_1": 9, "wp_oe_gp_first_1": 7,
    "wp_oe_gg_odd_1": 9, "wp_oe_gg_even_1": 11, "wp_oe_gp_odd_1": 7, "wp_oe_gp_even_1": 8,
    "wp_st_xor2_1": 10, "wp_st_buf_1": 4, "wp_st_bufdual_1": 4,
    # Buffers: the first stage stays 1x (buf) or scales (bufdual), the output stage
    # is one 0.74/0.98 µm finger pair per drive.
    "wp_st_buf_2": 6, "wp_st_buf_4": 10, "wp_st_bufdual_2": 8, "wp_st_bufdual_4": 16,
    "wp_dom_clkinv_1": 2, "wp_dom_clkinv_2": 4, "wp_dom_clkinv_4": 8, "wp_dom_clkinv_8": 15,
    # Drive 2: two pull-down copies, the pull-up copies (domino: one 0.3 µm PMOS; data-driven:
    # sizing.json's 2.6 / 1.95 µm in 0.98 µm fingers, a multiple of two: D3L four copies,
    # odd/even two), keeper, inverter 1 N + 3 P.
    "wp_dom_gg_2": 2 * 4 + 1 + 1 + 4, "wp_dom_gp_2": 2 * 3 + 1 + 1 + 4,
    "wp_dom_p_2": 2 * 5 + 1 + 1 + 4,
    "wp_d3l_gg_2": 2 * 3 + 4 * 2 + 1 + 4, "wp_d3l_gp_2": 2 * 2 + 4 + 1 + 4,
    "wp_d3l_p_2": 2 * 4 + 4 * 4 + 1 + 4,
    "wp_oe_gg_first_2": 2 * 3 + 2 * 2 + 1 + 4, "wp_oe_gp_first_2": 2 * 2 + 2 + 1 + 4,
    "wp_oe_gg_odd_2": 2 * 3 + 2 * 2 + 1 + 4, "wp_oe_gp_odd_2": 2 * 2 + 2 + 1 + 4,
    "wp_oe_gg_even_2": 2 * 5 + 2 * 2 + 1 + 4, "wp_oe_gp_even_2": 2 * 3 + 2 + 1 + 4,
    "wp_oe_p_2": 2 * 4 + 2 * 4 + 1 + 4,
    # The XOR at drives 2 and 4: every device as 2 and 4 fingers.
    "wp_st_xor2_2": 20, "wp_st_xor2_4": 40,
}


def test_catalogue_is_the_expected_library():
    assert set(CELLS) == set(DEVICES)


# The larger drives: the drive-1 cell's networks as copies (netlists.generate).
LARGER = ["wp_dom_gg_2", "wp_dom_gp_2", "wp_dom_p_2", "wp_d3l_gg_2", "wp_d3l_gp_2",
          "wp_d3l_p_2", "wp_oe_gg_first_2", "wp_oe_gp_first_2", "wp_oe_gg_odd_2",
          "wp_oe_gp_odd_2", "wp_oe_gg_even_2", "wp_oe_gp_even_2", "wp_oe_p_2", "wp_st_xor2_2",
          "wp_st_xor2_4"]


def _totals(name: str) -> dict[tuple[str, str], float]:
    """Total width per (polarity, gate) of a cell's netlist (µm)."""
    out: dict[tuple[str, str], float] = {}
    for d in parse(netlist_text(name))[2]:
        out[(d.kind, d.g)] = out.get((d.kind, d.g), 0.0) + d.w
    return out


@pytest.mark.parametrize("name", LARGER)
def test_a_larger_drive_scales_pull_down_inverter_and_keeper(name):
    """Drive d: every pull-down gate d times its drive-1 width (the equal-path rule at
    d x wn), the inverter d times with its skew, the keeper d times the drive-1
    (minimum) keeper, the pull-up the width sizing.json measured for that drive."""
    import json
    from wuprefix.netlists.chosen import SIZING_JSON
    c = cell(name)
    one, mine = _totals(c.with_drive(1)), _totals(name)
    d = c.drive
    assert problems(c, netlist_text(name), len(parse(netlist_text(name))[2])) == []
    if not c.dynamic:
        assert mine == pytest.approx({k: d * w for k, w in one.items()}, abs=0.011)
        return
    out = c.outputs[0]
    pun = {g for g, _ in leaves(c.stages[0].pun)}
    for (kind, g), w in one.items():
        if kind == "n":                          # pull-down gates and the inverter NMOS
            assert mine[(kind, g)] == pytest.approx(d * w), g
    assert mine[("p", "X")] == pytest.approx(d * one[("p", "X")])       # inverter PMOS
    assert mine[("p", out)] == pytest.approx(d * 0.15)                 # keeper
    sizing = json.loads(SIZING_JSON.read_text())["widths"][c.style]
    key = "wclk_p" if c.clocked else "wpre"
    for g in pun:                                 # each pull-up device's total width
        assert mine[("p", g)] == pytest.approx(sizing[f"{key}_{d}"]["value"], abs=0.021), g


@pytest.mark.parametrize("name", sorted(CELLS))
@pytest.mark.parametrize("form", ["sim", "lvs"])
def test_netlist_matches_spec(name, form):
    text = netlist_text(name, form=form)
    assert problems(cell(name), text, DEVICES[name]) == []
    prefix = "x" if form == "sim" else "m"
    _, _, devs = parse(text)
    assert devs and all(d.name.startswith(prefix) for d in devs)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_klayout_reads_lvs_form_as_mos_devices(name, tmp_path):
    """The kit's KLayout LVS needs real MOS devices, not subcircuit calls."""
    path = write(name, tmp_path)["lvs"]
    nl = kdb.Netlist()
    nl.read(str(path), kdb.NetlistSpiceReader())
    circuit = nl.circuit_by_name(name.upper())
    devices = list(circuit.each_device())
    assert len(devices) == DEVICES[name]
    assert {d.device_class().name for d in devices} <= {"SG13_LV_NMOS", "SG13_LV_PMOS"}
    assert all(isinstance(d.device_class(), kdb.DeviceClassMOS4Transistor) for d in devices)


def test_dynamic_cells_have_keeper_and_skewed_inverter():
    dyn = [c for c in CELLS.values() if c.dynamic]
    assert len(dyn) == 16 + 13      # drive 1; the ten dots and three propagate cells at 2
    for c in dyn:
        _, _, devs = parse(netlist_text(c))
        keeper = [d for d in devs if d.kind == "p" and d.g == c.outputs[0] and d.d == "X"]
        assert len(keeper) == 1 and keeper[0].w == pytest.approx(0.15 * c.drive)
        inv = {"n": 0.0, "p": 0.0}
        for d in devs:
            if d.g == "X" and d.d == c.outputs[0]:
                inv[d.kind] += d.w
        assert inv["p"] == pytest.approx(4 * inv["n"])


def test_even_node_has_extra_nmos_and_odd_does_not():
    def gates(name):
        return {d.g for d in parse(netlist_text(name))[2] if d.kind == "n"}
    assert {"GIX", "PIX"} <= gates("wp_oe_gg_even_1")
    assert not {"GIX", "PIX"} & gates("wp_oe_gg_odd_1")
    assert "PIX" in gates("wp_oe_gp_even_1") and "PIX" not in gates("wp_oe_gp_odd_1")


def test_domino_has_clocked_precharge_and_foot():
    _, _, devs = parse(netlist_text("wp_dom_gg_1"))
    clk = {(d.kind, frozenset((d.d, d.s))) for d in devs if d.g == "CLK"}
    assert clk == {("n", frozenset(("X_n0", "VSS"))), ("p", frozenset(("VDD", "X")))}


def test_series_devices_are_widened_to_one_reference_path():
    wn = microns(Sizes().wn)
    widths = {g: k * wn for g, k in leaves(cell("wp_dom_gg_1").stages[0].pdn)}
    assert widths == pytest.approx({"GIK": 2 * wn, "PIK": 3 * wn, "GKJ": 3 * wn, "CLK": 3 * wn})
    _, _, devs = parse(netlist_text("wp_dom_gg_1"))
    total = {}
    for d in devs:
        if d.kind == "n" and d.g != "X":
            total[d.g] = total.get(d.g, 0) + d.w
    assert total == pytest.approx(widths)


def test_wide_devices_become_equal_fingers():
    _, _, devs = parse(netlist_text("wp_dom_clkinv_8"))
    n = [d.w for d in devs if d.kind == "n"]
    assert len(n) == 7 and sum(n) == pytest.approx(8 * 0.74, abs=0.02) and max(n) <= 0.90


def test_resizing_redraws_the_netlist():
    _, _, devs = parse(netlist_text("wp_d3l_gp_1", Sizes(wpre=1.4 * µ)))
    assert [d.w for d in devs if d.g == "PIK" and d.kind == "p"] == pytest.approx([0.7, 0.7])


# ---- planted faults: a damaged copy must fail --------------------------------
def test_even_node_without_extra_nmos_fails():
    text = remove_devices_gated_by(netlist_text("wp_oe_gg_even_1"), {"GIX", "PIX"})
    found = problems(cell("wp_oe_gg_even_1"), text, DEVICES["wp_oe_gg_even_1"])
    assert any("no extra NMOS driven by precharge input GIX" in p for p in found)
    assert any("9 devices, expected 11" in p for p in found)


@pytest.mark.parametrize("name,a,b", [("wp_d3l_gg_1", "GIK", "GKJ"),
                                      ("wp_dom_p_1", "AN", "BN"),
                                      ("wp_oe_gg_odd_1", "GIX", "GIK")])
def test_swapped_inputs_fail(name, a, b):
    found = problems(cell(name), swap_gates(netlist_text(name), a, b))
    assert any("conducts" in p for p in found), found


def test_wrong_inverter_ratio_fails():
    text = netlist_text("wp_d3l_g_1").replace("w='0.6u'", "w='0.45u'")
    assert any("PMOS/NMOS = 3" in p for p in problems(cell("wp_d3l_g_1"), text))


# ---- bad input ----------------------------------------------------------------
def test_width_without_units_is_refused():
    with pytest.raises(WidthUnitsError, match="width 'wn' = 0.3 has no units"):
        Sizes(wn=0.3)


def test_width_out_of_range_is_refused():
    with pytest.raises(WidthUnitsError, match="outside"):
        Sizes(wpre=3 * µ * 1e6)


def test_unknown_cell_is_refused():
    with pytest.raises(UnknownCellError, match="unknown cell 'wp_dom_xx_1'; known cells: wp_d3l_g_1"):
        module("wp_dom_xx_1")
