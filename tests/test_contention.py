"""Even nodes: no pull-down current while the early precharge inputs hold the pull-up on."""
import re

import pytest

from netlist_damage import remove_devices_gated_by
from wuprefix.netlists.generate import netlist_text
from wuprefix.sizing import contention

pytestmark = pytest.mark.tools


@pytest.mark.parametrize("name", ["wp_oe_gg_even_1", "wp_oe_gp_even_1"])
@pytest.mark.parametrize("corner", contention.CORNERS)
def test_even_node_has_no_contention(tmp_path, name, corner):
    r = contention.measure(name, corner, tmp_path)
    assert r.passed
    assert r.pun_peak < 0.05 * r.keeper_peak


def test_odd_node_is_measured_and_conducts_when_led(tmp_path):
    """The measurement sees real contention where the scheme allows none by timing."""
    r = contention.measure("wp_oe_gg_odd_1", "typ", tmp_path)
    assert r.pun_peak > 0.5 * r.keeper_peak


def test_even_node_without_extra_nmos_fails(tmp_path):
    """Planted fault: the extra NMOS replaced by a wire (foot node tied to ground).

    Without the extra NMOS the pull-down current while the pull-up is on
    exceeds the keeper's peak at both corners (with the widths of sizing.json:
    typ 73 vs 50 µA, slow 42 vs 26 µA), a factor 10^4 above the intact node.
    """
    text = remove_devices_gated_by(netlist_text("wp_oe_gg_even_1"), {"GIX", "PIX"})
    text = re.sub(r"\bX_n0\b", "VSS", text)
    runs = [contention.measure("wp_oe_gg_even_1", k, tmp_path, netlist=text)
            for k in contention.CORNERS]
    intact = contention.measure("wp_oe_gg_even_1", "typ", tmp_path)
    assert not any(r.passed for r in runs)
    assert min(r.pun_peak for r in runs) > 1000 * intact.pun_peak


@pytest.mark.parametrize("corner", contention.CORNERS)
def test_sweep_reaches_the_64_bit_tree_lead_and_one_gate_delay(corner):
    t = contention.tree_lead(corner)
    assert 0 < t.lead_ps < t.gate_ps
    assert max(contention.LEADS_PS) >= t.needed_ps
