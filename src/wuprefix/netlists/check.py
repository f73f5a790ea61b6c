"""Structural checks of a written netlist against the cell's specification.

The netlist text is parsed back (so a damaged file is judged, not the
generator's intent) and checked for: ports, L, the skewed output inverter
(PMOS/NMOS = 4), the keeper, the odd/even node's extra NMOS, and that the
pull-down and pull-up networks conduct exactly when the catalogue says, for
every input combination (a switch-level check that catches swapped inputs).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from ..cells import Cell, DynamicStage, conducts
from .sizes import INV_RATIO

_SUBCKT = re.compile(r"^\.SUBCKT\s+(\S+)\s*\n((?:\+.*\n)*)", re.M | re.I)
_DEVICE = re.compile(r"^([xXmM]\S+)\s*\n\+\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\n\+\s*(\S+)\s*\n"
                     r"\+\s*w='([0-9.]+)u'\s+l='([0-9.]+)n'", re.M)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float     # µm
    l: float     # nm

    @property
    def kind(self) -> str:
        return "n" if "nmos" in self.model else "p"


def parse(text: str) -> tuple[str, list[str], list[Mos]]:
    m = _SUBCKT.search(text)
    if not m:
        raise NetlistError("no .SUBCKT in netlist")
    ports = " ".join(line[1:] for line in m.group(2).splitlines()).split()
    devs = [Mos(n, d, g, s, b, model, float(w), float(l))
            for n, d, g, s, b, model, w, l in _DEVICE.findall(text)]
    return m.group(1), ports, devs


def _connected(devs: list[Mos], start: str, goal: str, on) -> bool:
    seen, todo = {start}, [start]
    while todo:
        node = todo.pop()
        if node == goal:
            return True
        for dv in devs:
            if on(dv) and node in (dv.d, dv.s):
                other = dv.s if node == dv.d else dv.d
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
    return False


def _network_problems(c: Cell, st: DynamicStage, devs: list[Mos]) -> list[str]:
    """Switch-level: PDN (node to VSS) and PUN (VDD to node, keeper off)."""
    problems = []
    nets = [d for d in devs if d.g != st.out and d.d != st.out and d.s != st.out]
    for bits in itertools.product((0, 1), repeat=len(c.inputs)):
        v = dict(zip(c.inputs, bits))
        for kind, top, bottom, spec, on_level in (("n", st.node, "VSS", st.pdn, 1),
                                                  ("p", "VDD", st.node, st.pun, 0)):
            def on(dv, kind=kind, on_level=on_level):
                return dv.kind == kind and v.get(dv.g) == on_level
            got = _connected(nets, top, bottom, on)
            want = conducts(spec, lambda g: v[g] == on_level)
            if got != want:
                net = "pull-down" if kind == "n" else "pull-up"
                problems.append(f"{net} conducts={got} for {v}, spec says {want}")
                return problems
    return problems


def _stage_problems(c: Cell, st: DynamicStage, devs: list[Mos]) -> list[str]:
    problems = []
    inv_n = [d for d in devs if d.kind == "n" and d.g == st.node and d.d == st.out]
    inv_p = [d for d in devs if d.kind == "p" and d.g == st.node and d.d == st.out]
    if not inv_n or not inv_p:
        problems.append(f"output inverter {st.node}->{st.out} missing")
    else:
        # Wide devices come as parallel fingers: compare total widths.
        ratio = sum(d.w for d in inv_p) / sum(d.w for d in inv_n)
        if abs(ratio - INV_RATIO) > 1e-6:
            problems.append(f"output inverter PMOS/NMOS = {ratio:.3g}, not {INV_RATIO}")
    keeper = [d for d in devs if d.kind == "p" and d.g == st.out and d.d == st.node
              and d.s == "VDD"]
    if len(keeper) != 1:
        problems.append(f"keeper on {st.node} missing")
    if c.variant == "even":
        pdn_gates = {d.g for d in devs if d.kind == "n" and d.g != st.node}
        for pin in c.precharge_inputs:
            if pin not in pdn_gates:
                problems.append(f"even node: no extra NMOS driven by precharge input {pin}")
    return problems + _network_problems(c, st, devs)


def problems(c: Cell, text: str, expected_devices: int | None = None) -> list[str]:
    """Everything wrong with ``text`` as the netlist of cell ``c`` (empty = good)."""
    name, ports, devs = parse(text)
    out = []
    if name != c.name:
        out.append(f"subcircuit is {name}, expected {c.name}")
    if ports != list(c.ports):
        out.append(f"ports {ports}, expected {list(c.ports)}")
    if expected_devices is not None and len(devs) != expected_devices:
        out.append(f"{len(devs)} devices, expected {expected_devices}")
    for d in devs:
        if d.l != 130:
            out.append(f"{d.name}: L = {d.l} nm, not 130")
        if d.b != ("VSS" if d.kind == "n" else "VDD"):
            out.append(f"{d.name}: body on {d.b}")
    for st in c.stages:
        if isinstance(st, DynamicStage):
            out += _stage_problems(c, st, devs)
    return out
