"""The rule table is read from the kit's DRC deck, not typed in."""
import json
import shutil

import pytest

from wuprefix import kit, rules

# Values from the SG13G2 design rule manual, as the deck states them.
EXPECTED = {
    "grid": (0.005, "grid", []),
    "Gat_a": (0.13, "width", ["GatPoly"]),
    "Gat_b": (0.18, "space", ["GatPoly"]),
    "Gat_c": (0.18, "extension", ["GatPoly", "Activ"]),
    "Gat_d": (0.07, "space", ["GatPoly", "Activ"]),
    "Act_a": (0.15, "width", ["Activ"]),
    "Act_b": (0.21, "space", ["Activ"]),
    "Cnt_a": (0.16, "width", ["Cont"]),
    "Cnt_b": (0.18, "space", ["Cont"]),
    "Cnt_c": (0.07, "enclosure", ["Activ", "Cont"]),
    "Cnt_f": (0.11, "space", ["Cont", "Activ", "GatPoly"]),
    "M1_a": (0.16, "width", ["Metal1"]),
    "M1_b": (0.18, "space", ["Metal1"]),
    "M1_d": (0.09, "area", ["Metal1"]),
    "V1_a": (0.19, "width", ["Via1"]),
    "V1_c1": (0.05, "enclosure", ["Metal1", "Via1"]),
    "Mn_a": (0.20, "width", ["Metal2"]),
    "Mn_b": (0.21, "space", ["Metal2"]),
    "NW_a": (0.62, "width", ["NWell"]),
    "pSD_c": (0.18, "enclosure", ["pSD", "Activ", "NWell"]),
}


@pytest.fixture(scope="module")
def table():
    return rules.build()


@pytest.mark.parametrize("key", sorted(EXPECTED))
def test_rule_value_kind_layers(table, key):
    value, kind, layers = EXPECTED[key]
    rule = table[key]
    assert rule.value == pytest.approx(value)
    assert rule.kind == kind
    assert rule.layers == layers


def test_extra_deck_states_same_values_as_json(table):
    """The extra-rules deck prints values inline; they must agree with the JSON."""
    cell = rules.cell_rules(table)
    checked = [r for r in cell.values() if r.deck_value is not None]
    assert len(checked) >= 10
    for r in checked:
        assert r.deck_value == pytest.approx(r.value), r.key


def test_every_cell_rule_has_a_source(table):
    cell = rules.cell_rules(table)
    for needed in ("Act_a", "Gat_c", "Cnt_g2", "M1_c1", "V1_c", "Mn_a", "NW_c", "pSD_c"):
        assert needed in cell
    for r in cell.values():
        assert r.source.endswith(".drc") and r.name and r.kind


def test_changing_the_deck_changes_the_table(tmp_path):
    copy = tmp_path / "rules.json"
    data = json.loads(kit.drc_rule_values().read_text())
    data["drc_rules"]["M1_b"] = 0.2
    copy.write_text(json.dumps(data))
    assert rules.build(values=copy)["M1_b"].value == 0.2


def test_changing_a_deck_file_changes_the_description(tmp_path):
    decks = tmp_path / "rule_decks"
    shutil.copytree(kit.drc_rule_decks(), decks)
    f = decks / "beol" / "5_16_metal1.drc"
    f.write_text(f.read_text().replace("Min. Metal1 space or notch", "Min. Metal1 width XX"))
    assert rules.build(decks=decks)["M1_b"].kind == "width"


def test_written_table_loads_and_looks_up(tmp_path):
    out = tmp_path / "rules.json"
    rules.write(out)
    t = rules.RuleTable.load(out)
    assert t["Cnt_a"] == 0.16 and t.value("M1.b") == 0.18
    with pytest.raises(rules.RuleError, match="no DRC rule 'Foo.x'"):
        t.value("Foo.x")


def test_missing_kit_is_a_clear_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=f"kit not found: {tmp_path}/ihp-sg13g2"):
        rules.build()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_malformed_value_file_names_the_file(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    with pytest.raises(rules.RuleError, match=str(bad)):
        rules.build(values=bad)
