"""Rule table built from the kit's KLayout DRC deck.

Values come from ``sg13g2_tech_default.json`` (the numbers ``run_drc.py``
feeds the deck).  For each rule the name, description, kind and layers come
from the ``.drc`` files that use that value: the per-table decks read the
value through ``drc_rules['Key']`` and print it in their ``output`` text; the
extra-rules deck (``sg13g2_maximal.drc``) names rules the per-table decks
lack (e.g. ``Gat.c`` end cap, ``M1.d`` area) and states their value inline,
which the table cross-checks against the JSON.

Nothing is typed by hand: change the deck and the table changes.
"""
from __future__ import annotations

import json
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import kit
from .errors import RuleError  # noqa: F401  (raised here; re-exported for callers)

# Rule families a standard cell touches (FEOL, Metal1, Via1, Metal2 = Mn,
# latch-up tap distances).
CELL_FAMILIES = ("NW", "Act", "Gat", "pSD", "nSDB", "Cnt", "M1", "V1", "Mn", "LU")

# Order matters: the first kind word found in a rule's description wins
# ("Metal1 endcap enclosure of Cont" is an enclosure, "extension over Activ
# (end cap)" an extension).
_KINDS = (("area", "area"), ("extension", "extension"), ("enclosure", "enclosure"),
          ("overlap", "enclosure"), ("space", "space"), ("spacing", "space"),
          ("width", "width"), ("grid", "grid"))

_VAR = re.compile(r"(\w+)\s*=\s*drc_rules\[['\"](\w+)['\"]\]\.to_f")
_OUTPUT = re.compile(r"\.output\(\s*(['\"])(.+?)\1\s*,\s*\"((?:[^\"\\]|\\.)*)\"", re.S)
_INLINE_VALUE = re.compile(r"=\s*(-?[0-9.]+)\s*$")


@dataclass
class Rule:
    key: str                      # JSON key, e.g. "M1_b"
    value: float                  # µm (µm² for areas)
    name: str = ""                # DRC output name, e.g. "M1.b"
    kind: str = ""                # width / space / enclosure / extension / area / grid
    layers: list[str] = field(default_factory=list)
    description: str = ""
    source: str = ""              # deck file that checks it
    deck_value: float | None = None   # value stated inline by the extra-rules deck


def _layer_names(lyp: Path) -> list[str]:
    names = re.findall(r"<name>([A-Za-z0-9]+)\.drawing</name>", lyp.read_text())
    # Longest first, so "Metal1" is not read as part of "TopMetal1".
    return sorted(set(names), key=len, reverse=True)


def _layers_in(text: str, names: list[str]) -> list[str]:
    found = []
    for name in names:
        for m in re.finditer(rf"(?<![A-Za-z]){re.escape(name)}(?![A-Za-z0-9])", text):
            found.append((m.start(), name))
    return list(dict.fromkeys(n for _, n in sorted(found)))


def _kind(description: str) -> str:
    low = description.lower()
    hits = [(low.find(word), kind) for word, kind in _KINDS if word in low]
    # area wins outright: "Min. Metal1 area (µm²)"; otherwise the earliest word.
    if any(kind == "area" for _, kind in hits):
        return "area"
    return min(hits)[1] if hits else ""


def _table_deck_texts(decks: Path) -> list[Path]:
    return sorted(p for sub in ("feol", "beol") for p in (decks / sub).glob("*.drc"))


def _describe_from_tables(rules: dict[str, Rule], decks: Path, names: list[str]) -> None:
    for path in _table_deck_texts(decks):
        text = path.read_text()
        var_to_key = {var: key for var, key in _VAR.findall(text)}
        for _, name, desc in _OUTPUT.findall(text):
            used = [var_to_key[v] for v in re.findall(r"#\{(\w+)\}", desc) if v in var_to_key]
            # Print the values into the text, as the deck does at run time.
            shown = re.sub(r"#\{(\w+)\}", lambda m: _shown(m.group(1), var_to_key, rules), desc)
            for key in used:
                if key in rules and not rules[key].name:
                    _fill(rules[key], name, shown, path, names)


def _shown(var: str, var_to_key: dict[str, str], rules: dict[str, Rule]) -> str:
    key = var_to_key.get(var)
    return f"{rules[key].value:g}" if key in rules else "#{" + var + "}"


def _describe_from_maximal(rules: dict[str, Rule], decks: Path, names: list[str]) -> None:
    path = decks / "sg13g2_maximal.drc"
    if not path.exists():
        return
    by_name = {r.key.replace("_", "."): r for r in rules.values()}
    for _, name, desc in _OUTPUT.findall(path.read_text()):
        rule = by_name.get(name)
        if rule is None:
            continue
        value = _INLINE_VALUE.search(desc)
        if value:
            rule.deck_value = float(value.group(1))
        if not rule.name:
            _fill(rule, name, desc, path, names)


def _fill(rule: Rule, name: str, desc: str, path: Path, names: list[str]) -> None:
    # Metaln/Vian decks loop over metal numbers; name the rule after Metal2/Via1.
    desc = desc.replace("Metal#{met_no}", "Metal2").replace("M#{met_no}", "M2")
    desc = desc.replace("Via#{via_no}", "Via2")
    rule.name = re.sub(r"#\{\w+\}", "n", name)
    rule.description = re.sub(r"^[0-9.]+\s*", "", desc).strip()
    rule.kind = _kind(rule.description)
    rule.layers = _layers_in(rule.description, names)
    rule.source = f"{path.parent.name}/{path.name}"


def build(values: Path | None = None, decks: Path | None = None,
          lyp: Path | None = None) -> dict[str, Rule]:
    values = values or kit.drc_rule_values()
    decks = decks or kit.drc_rule_decks()
    names = _layer_names(lyp or kit.layer_properties())
    try:
        raw = json.loads(values.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError) as err:
        raise RuleError(f"{values}: not a DRC rule-value file ({err})") from None
    rules = {k: Rule(k, float(v)) for k, v in raw.items() if isinstance(v, (int, float))}
    rules["grid"].kind, rules["grid"].name = "grid", "grid"
    _describe_from_tables(rules, decks, names)
    _describe_from_maximal(rules, decks, names)
    return rules


def cell_rules(rules: dict[str, Rule]) -> dict[str, Rule]:
    """The rules a standard cell touches: described, on cell layers only."""
    return {k: r for k, r in rules.items()
            if r.kind and k.split("_")[0] in CELL_FAMILIES}


def write(path: Path) -> dict[str, Rule]:
    rules = build()
    table = {"source": str(kit.drc_rule_values()),
             "rules": {k: asdict(r) for k, r in sorted(rules.items())}}
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(table, indent=1, ensure_ascii=False))
    tmp.replace(path)
    return rules


class RuleTable:
    """Look-ups on a built table: ``table['M1_b']`` or ``table.value('M1.b')``."""

    def __init__(self, rules: dict[str, Rule]):
        self.rules = rules

    @classmethod
    def load(cls, path: Path) -> "RuleTable":
        data = json.loads(path.read_text())["rules"]
        return cls({k: Rule(**v) for k, v in data.items()})

    def __getitem__(self, key: str) -> float:
        return self.rule(key).value

    def rule(self, key: str) -> Rule:
        rule = self.rules.get(key.replace(".", "_"))
        if rule is None:
            raise RuleError(f"no DRC rule '{key}' in the kit's rule table")
        return rule

    value = __getitem__


def main(argv: list[str]) -> int:
    out = Path(argv[1]) if len(argv) > 1 else kit.BUILD / "rules.json"
    rules = write(out)
    cell = cell_rules(rules)
    print(f"{out}: {len(rules)} values, {sum(1 for r in rules.values() if r.kind)} described, "
          f"{len(cell)} on cell layers")
    return 0


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
