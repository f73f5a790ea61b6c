"""Liberty text from the characterisation record (``characterise.characterise``).

The groups are built and printed with ``liberty-parser`` (PyPI, the same
package parses the file back in the tests).  Every number is printed with
``SIG`` significant digits, so regeneration is byte-for-byte deterministic.
Liberty-parser has no comment groups, so everything a reader must know
(protocol, grid, vectors, netlist source) is in the file's header comment.
"""
from __future__ import annotations

from liberty.types import Attribute, EscapedString, Group

from .. import kit
from ..cells import Cell, DynamicStage, Net, Series, cell as lookup
from .views import TEMPLATE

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


# ------------------------------------------------------------------ header
PROTOCOL = """\
Precharge protocol of the dynamic cells (timed as combinational arcs, positive unate):
* Every evaluation starts from the precharged state: all data inputs low (complement
  pins AN, BN high), output low.  Outputs are non-inverting and only rise in an
  evaluation; they fall only by precharge.
* Domino (wp_dom_*): CLK low precharges; data must settle while CLK is low (footed) or
  rise while CLK is high.  Arcs: data rising -> output rising (CLK high), CLK rising ->
  output rising (evaluate), CLK falling -> output falling (precharge).  Data pins have
  no falling arc: a falling data input does not move the output.
* D3L and odd/even (wp_d3l_*, wp_oe_*): data-driven precharge.  Evaluate arcs: a
  pull-down input rising -> output rising.  Precharge arcs: a pull-up (precharge) input
  falling -> output falling, as the last of the pull-up's inputs.  Both edges are
  positive-unate combinational arcs.  Odd/even depth >= 3 nodes precharge from GIX, PIX
  (depth m-2), so their GIK, PIK, GKJ have only rising arcs.
* Complement pins (AN, BN) switch with their true pin (from wp_st_bufdual_1) and carry
  no arc: they are loads only (capacitance given).
* No setup/hold or pulse-width checks are modelled; the protocol is the user's to keep.

Side inputs of each arc (src/wuprefix/liberty/vectors.py, one table for this header,
the characterisation and the re-simulation check), one token per input: 0 / 1 held;
rise / fall the arc's pin; early = 1 in evaluation, fallen before the pin's edge; with =
1 in evaluation, falls with the pin over the same ramp.  At a precharge arc each side
input does what it does in the adder's precharge wave (unit-delay model over the 8- and
64-bit trees, src/wuprefix/liberty/wave.py): one that falls earlier has fallen, one that
falls at the same time has fallen or falls with the pin, one that falls later (an even
odd/even node's GIK, PIK, GKJ from depth m-1; domino data after CLK) holds 1.  Where an
arc has several legal states, each is simulated at every corner and the worst at this
corner (largest delay summed over three points of this corner's grid) is characterised;
the line says of how many (make arc-vectors, reports/arc_vectors.md).  It is the slowest
by that sum, not at every table point: at large input slews another legal state can be
slower (UNMET.md, lib-state-envelope).  An odd odd/even node never evaluates against its
pull-up: GIK and PIK are computed from its GIX, PIX, so one of those is high before GIK
or PIK rises (and GKJ moves G only while PIK is high); checked on the netlist of every
tree and width built (src/wuprefix/tree/netcheck.py, late_evaluation_errors), so
GIX = PIX = 0 is no legal state of an evaluation arc."""


def _arc_line(a: dict) -> str:
    tag = f" when {a['when']}" if a["when"] else ""
    worst = f"; worst of {a['legal']} legal states" if a["legal"] > 1 else ""
    vec = " ".join(f"{k}={v}" for k, v in a["vector"].items())
    return f"    {a['pin']}->{a['out']} {a['edge']} ({a['kind']}{tag}{worst}): {vec}"


def _header(data: dict, corner_name: str) -> str:
    corner = kit.CORNERS[corner_name]
    rec = data["corners"][corner_name]
    lines = [
        f"wuprefix cells at {corner.liberty} (ngspice, kit models section {corner.section}, "
        f"{corner.vdd} V, {corner.temp:g} C).",
        "Generated by `make lib` (src/wuprefix/liberty/); do not edit.",
        "",
        f"Grid: the kit's own {TEMPLATE} (sg13g2_stdcell_{corner.liberty}.lib), 7 slews x 7",
        "loads.  Delays 50 %->50 %, transitions 20 %-80 %, slew derate 1, as the kit.",
        "Energy (internal_power, pJ): supply energy over the measured edge, less C_load*VDD^2",
        "for a rising output.  Input capacitance: charge drawn by the pin's edge from the",
        "precharged state (middle slew and load) over VDD.  Leakage: supply power held in each",
        "legal state (when), cell_leakage_power their mean.",
        "",
        *PROTOCOL.splitlines(),
        "",
        "Per cell: netlist simulated, and each arc's side-input vector:",
    ]
    for name in sorted(rec["cells"]):
        cd = rec["cells"][name]
        lines.append(f"  {name}: {cd['source']}")
        for a in cd["arcs"]:
            lines.append(_arc_line(a))
    body = "\n".join(f" * {l}".rstrip() for l in lines)
    return f"/*\n{body}\n */\n"


# ------------------------------------------------------------------ library
def _library(data: dict, corner_name: str) -> Group:
    corner = kit.CORNERS[corner_name]
    rec = data["corners"][corner_name]
    slews, loads = rec["slews"], rec["loads"]
    lib = Group("library", [f"wuprefix_{corner.liberty}"])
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
    return _header(data, corner_name) + str(_library(data, corner_name)) + "\n"
