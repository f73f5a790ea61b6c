"""Liberty text from the characterisation record (``characterise.characterise``).

The groups are built and printed with ``liberty-parser`` (PyPI, the same
package parses the file back in the tests).  Every number is printed with
``SIG`` significant digits, so regeneration is byte-for-byte deterministic.
Liberty-parser has no comment groups, so everything a reader must know
(protocol, grid, states, netlist source) is in the file's header comment
(``header``).  Each cell group carries its two digests (``digest``, ``seal``),
declared with Liberty's ``define``.
"""
from __future__ import annotations

from liberty.types import Attribute, EscapedString, Group

from .. import kit
from ..cells import Cell, DynamicStage, Net, Series, cell as lookup
from .header import header_text
from .seal import BLANK, CONTENT, INPUTS, seal

SIG = 5
DELAY_T = "delay_7x7"
POWER_T = "energy_7x7"


def num(x: float) -> str:
    s = f"{x:.{SIG}g}"
    return "0" if s in ("-0", "0") else s


def _row(xs) -> EscapedString:
    return EscapedString(", ".join(num(x) for x in xs))


def _attr(g: Group, name: str, value) -> None:
    g.attributes.append(Attribute(name, value))


def _table(kind: str, template: str, slews, loads, values) -> Group:
    g = Group(kind, [template])
    _attr(g, "index_1", [_row(slews)])
    _attr(g, "index_2", [_row(loads)])
    _attr(g, "values", [_row(r) for r in values])
    return g


# --------------------------------------------------------------- functions
def _expr(net: Net) -> str:
    if isinstance(net, str):
        return net
    op = "&" if isinstance(net, Series) else "|"
    parts = [_expr(p) for p in net.parts]
    return "(" + op.join(parts) + ")"


def function(c: Cell, out: str) -> str:
    """Dynamic: the output is high when the pull-down network conducts (non-inverting);
    static: sum of minterms of the catalogue's logic."""
    for st in c.stages:
        if isinstance(st, DynamicStage) and st.out == out:
            return _expr(st.pdn)
    terms = []
    for bits in range(2 ** len(c.inputs)):
        v = {p: (bits >> k) & 1 for k, p in enumerate(reversed(c.inputs))}
        if c.logic(v)[out]:
            terms.append("(" + "&".join(p if v[p] else f"!{p}" for p in c.inputs) + ")")
    return "|".join(terms) if terms else "0"


# ------------------------------------------------------------------ library
def _library(data: dict, corner_name: str) -> Group:
    corner = kit.CORNERS[corner_name]
    rec = data["corners"][corner_name]
    slews, loads = rec["slews"], rec["loads"]
    lib = Group("library", [f"wuprefix_{corner.liberty}"])
    for key in (INPUTS, CONTENT):
        _attr(lib, "define", [key, "cell", "string"])
    for name, value in (
            ("comment", EscapedString("wuprefix dynamic Kogge-Stone cells; see the header")),
            ("delay_model", "table_lookup"),
            ("current_unit", EscapedString("1uA")),
            ("leakage_power_unit", EscapedString("1pW")),
            ("pulling_resistance_unit", EscapedString("1kohm")),
            ("time_unit", EscapedString("1ns")), ("voltage_unit", EscapedString("1V")),
            ("default_cell_leakage_power", "0"), ("default_fanout_load", "1"),
            ("default_inout_pin_cap", "0"), ("default_input_pin_cap", "0"),
            ("default_output_pin_cap", "0"), ("default_max_transition", num(slews[-1])),
            ("default_max_capacitance", num(loads[-1])),
            ("input_threshold_pct_fall", "50"), ("input_threshold_pct_rise", "50"),
            ("output_threshold_pct_fall", "50"), ("output_threshold_pct_rise", "50"),
            ("slew_derate_from_library", "1"),
            ("slew_lower_threshold_pct_fall", "20"), ("slew_lower_threshold_pct_rise", "20"),
            ("slew_upper_threshold_pct_fall", "80"), ("slew_upper_threshold_pct_rise", "80"),
            ("nom_process", "1"), ("nom_temperature", num(corner.temp)),
            ("nom_voltage", num(corner.vdd))):
        _attr(lib, name, value)
        if name == "delay_model":
            _attr(lib, "capacitive_load_unit", ["1", "pf"])
    oc = Group("operating_conditions", [corner.liberty])
    _attr(oc, "process", "1")
    _attr(oc, "temperature", num(corner.temp))
    _attr(oc, "voltage", num(corner.vdd))
    lib.groups.append(oc)
    _attr(lib, "default_operating_conditions", corner.liberty)
    for kind, tname in (("lu_table_template", DELAY_T), ("power_lut_template", POWER_T)):
        t = Group(kind, [tname])
        _attr(t, "variable_1", "input_transition_time" if kind.startswith("power")
              else "input_net_transition")
        _attr(t, "variable_2", "total_output_net_capacitance")
        _attr(t, "index_1", [_row(slews)])
        _attr(t, "index_2", [_row(loads)])
        lib.groups.append(t)
    for name in sorted(rec["cells"]):
        lib.groups.append(_cell(lookup(name), rec["cells"][name], slews, loads))
    return lib


def _grid_values(points: list[dict], key: str, scale: float, slews, loads) -> list[list[float]]:
    table = {(p["i"], p["j"]): p[key] * scale for p in points}
    return [[table[(i, j)] for j in range(len(loads))] for i in range(len(slews))]


def _cell(c: Cell, cd: dict, slews, loads) -> Group:
    g = Group("cell", [c.name])
    _attr(g, INPUTS, EscapedString(cd["digest"]))
    _attr(g, CONTENT, EscapedString(BLANK))
    if cd.get("area") is not None:
        _attr(g, "area", num(cd["area"]))
    leak = cd["leakage"]
    _attr(g, "cell_leakage_power", num(sum(l["power"] for l in leak) / len(leak) * 1e12))
    for l in leak:
        lp = Group("leakage_power", [])
        _attr(lp, "value", num(l["power"] * 1e12))
        _attr(lp, "when", EscapedString(l["when"]))
        g.groups.append(lp)
    for pin in c.inputs:
        p = Group("pin", [pin])
        cap = cd["caps"][pin]
        _attr(p, "direction", EscapedString("input"))
        _attr(p, "max_transition", num(slews[-1]))
        _attr(p, "capacitance", num((cap["rise"] + cap["fall"]) / 2 * 1e12))
        _attr(p, "rise_capacitance", num(cap["rise"] * 1e12))
        _attr(p, "fall_capacitance", num(cap["fall"] * 1e12))
        g.groups.append(p)
    for out in c.outputs:
        p = Group("pin", [out])
        _attr(p, "direction", EscapedString("output"))
        _attr(p, "function", EscapedString(function(c, out)))
        _attr(p, "max_capacitance", num(loads[-1]))
        groups: dict[tuple, list[dict]] = {}
        for a in cd["arcs"]:
            if a["out"] == out:
                groups.setdefault((a["pin"], a["when"], a["sense"]), []).append(a)
        for (rel, when, sense), arcs in groups.items():
            t = Group("timing", [])
            _attr(t, "related_pin", EscapedString(rel))
            if when:
                _attr(t, "sdf_cond", EscapedString(_sdf(when)))
            _attr(t, "timing_sense", sense)
            _attr(t, "timing_type", "combinational")
            if when:
                _attr(t, "when", EscapedString(when))
            for a in sorted(arcs, key=lambda a: a["edge"] != "rise"):
                e = a["edge"]
                t.groups.append(_table(f"cell_{e}", DELAY_T, slews, loads,
                                       _grid_values(a["points"], "delay", 1e9, slews, loads)))
                t.groups.append(_table(f"{e}_transition", DELAY_T, slews, loads,
                                       _grid_values(a["points"], "transition", 1e9, slews, loads)))
            p.groups.append(t)
        for (rel, when, sense), arcs in groups.items():
            ip = Group("internal_power", [])
            _attr(ip, "related_pin", EscapedString(rel))
            if when:
                _attr(ip, "when", EscapedString(when))
            for a in sorted(arcs, key=lambda a: a["edge"] != "rise"):
                ip.groups.append(_table(f"{a['edge']}_power", POWER_T, slews, loads,
                                        _grid_values(a["points"], "energy", 1e12, slews, loads)))
            p.groups.append(ip)
        g.groups.append(p)
    return g


def _sdf(when: str) -> str:
    terms = []
    for t in when.split("&"):
        terms.append(f"({t[1:]} == 1'b0)" if t.startswith("!") else f"({t} == 1'b1)")
    return " && ".join(terms)


def liberty_text(data: dict, corner_name: str) -> str:
    """Header, then the library with every cell group sealed."""
    names = sorted(data["corners"][corner_name]["cells"])
    return header_text(names, corner_name) + seal(str(_library(data, corner_name))) + "\n"
