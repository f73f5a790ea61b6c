"""The generator's drive choice (tree/drives.py) and DRIVE= (fast: no simulation)."""
import pytest

from wuprefix.cells import CELLS, DRIVEN_FUNCTIONS, DRIVES, cell
from wuprefix.pnr import designs
from wuprefix.spice.kitlib import flop_load
from wuprefix.tree import drives
from wuprefix.tree.kogge_stone import kogge_stone
from wuprefix.tree.netcheck import Netlist, level_errors, variant_errors
from wuprefix.tree.trees import TREES, build_tree
from wuprefix.tree.verilog import adder_verilog, instances, module_name


def test_drive_option_is_auto_or_a_catalogue_drive():
    assert drives.parse(None) == drives.parse("") == drives.DEFAULT == 1
    assert drives.parse("AUTO") == drives.parse("auto") == drives.AUTO
    assert [drives.parse(str(d)) for d in DRIVES] == list(DRIVES)
    for bad in ("3", "8", "two"):
        with pytest.raises(drives.DriveError, match=f"DRIVE={bad}: use auto or one of 1, 2, 4"):
            drives.parse(bad)


def test_a_forced_drive_names_the_design():
    assert module_name(8, "oe") == module_name(8, "oe", "ks", 1) == "ks8_oe"
    assert module_name(8, "oe", "ks", 2) == "ks8_oe_d2"
    assert module_name(8, "oe", "ks", "auto") == "ks8_oe_auto"
    assert designs.parse_name("ks8_oe_d2") == designs.AdderName("ks", 8, "oe", 2)
    assert designs.parse_name("ks8_oe_d2").design == "ks8_oe_d2"
    assert designs.parse_name("ks8_oe_auto") == designs.AdderName("ks", 8, "oe", drives.AUTO)
    assert designs.parse_name("bk16_d3l") == designs.AdderName("bk", 16, "d3l", 1)
    for bad in ("ks8_oe_d3", "ks8_oe_d1", "ks8_static_auto", "ks8_static_d4"):
        with pytest.raises(designs.DesignNameError):
            designs.parse_name(bad)


@pytest.mark.parametrize("drive", DRIVES)
@pytest.mark.parametrize("style", ["dom", "d3l", "oe"])
def test_uniform_drive_puts_every_driven_cell_at_that_drive(style, drive):
    for inst in instances(kogge_stone(16, style), drive=drive):
        c = cell(inst.cell)
        if c.function in DRIVEN_FUNCTIONS:
            # the drive asked for, or the largest the catalogue draws below it
            want = max(d for d in DRIVES if d <= drive and c.with_drive(d) in CELLS)
            assert c.drive == want, inst.name
        elif c.function != "clkinv":
            assert c.drive == 1, inst.name


def test_auto_keeps_every_effort_at_most_four_or_takes_the_largest_drive():
    insts = instances(kogge_stone(32, "oe"), drive=1)
    caps = drives.pin_caps()
    effort = drives.by_effort(insts, caps, flop_load("typ") * 1e15)
    assert effort, "no instance had a choice"
    readers = drives._readers(insts)
    for inst in insts:
        if inst.name not in effort:
            continue
        largest = max(drives.drives_of(inst.cell))
        h = drives.load_fF(inst, readers, caps, flop_load("typ") * 1e15) / \
            drives.input_fF(inst.cell, caps)
        assert h == pytest.approx(effort[inst.name])
        assert h <= drives.EFFORT or cell(inst.cell).drive == largest, inst.name
        # and no smaller drive would have done
        smaller = [d for d in drives.drives_of(inst.cell) if d < cell(inst.cell).drive]
        for d in smaller:
            h_d = drives.load_fF(inst, readers, caps, flop_load("typ") * 1e15) / \
                drives.input_fF(drives.at_drive(inst.cell, d), caps)
            assert h_d > drives.EFFORT, (inst.name, d)


def test_auto_uses_larger_drives_where_the_fan_out_is():
    """Kogge-Stone: the low columns' G nets feed many readers, the last level only sums."""
    insts = {i.name: i for i in instances(kogge_stone(32, "d3l"), drive=drives.AUTO)}
    counts = {d: sum(1 for i in insts.values() if cell(i.cell).drive == d
                     and cell(i.cell).function in ("gg", "gp")) for d in DRIVES}
    assert counts[1] > 0 and counts[2] + counts[4] > 0, counts
    assert cell(insts["us_31"].cell).drive == 1          # the sum XOR drives one flop


def test_wire_estimate_grows_with_span_and_fan_out():
    w = drives.WIRE
    assert w.cap_fF(0, 1) < w.cap_fF(4, 1) < w.cap_fF(4, 3)


def test_missing_pin_capacitances_are_named(tmp_path):
    bad = tmp_path / "sizing.json"
    bad.write_text('{"widths": {}}')
    with pytest.raises(drives.DriveError, match="no 'pin_fF'.*make size-drives"):
        drives.pin_caps(bad)


@pytest.mark.parametrize("kind", TREES)
@pytest.mark.parametrize("drive", [drives.AUTO, *DRIVES])
def test_every_drive_setting_keeps_the_tree_and_its_precharge_rule(kind, drive):
    for style in ("d3l", "oe"):
        nl = Netlist(adder_verilog(build_tree(kind, 16, style), drive))
        assert nl.levels() == build_tree(kind, 16, style).levels
        if style == "oe":
            assert level_errors(nl) + variant_errors(nl) == []
