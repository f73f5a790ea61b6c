"""Extracted cells rewired for current probes, and the planted even-node fault.

``split_supplies`` gives a dynamic cell's extracted netlist (Magic's
``X d g s b model`` device lines) three supply pins of its own, so a bench
can measure each device group's current through its own source:

* ``VDDPUN``: the rail terminal of every PMOS gated by a precharge input
  (the data-driven pull-up);
* ``VDDK``: the rail terminal of the keeper (the PMOS gated by the output
  whose drain or source is the dynamic node);
* ``VSSPDN``: the rail terminal of every NMOS gated by a cell input (the
  pull-down network's foot).

Only the named devices' rail terminals move; the rest of the cell stays on
its extracted VDD/VSS network.  ``remove_extra_nmos`` is the planted fault
of an even node: the extra NMOS gated by the precharge inputs replaced by a
wire, so the pull-down no longer opens when the pull-up turns on.
"""
from __future__ import annotations

import re

from ..cells import Cell, DynamicStage

SPLIT_PINS = ("VDDPUN", "VDDK", "VSSPDN")
_DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$",
                     re.M)


class ProbeError(ValueError):
    pass


def base(node: str) -> str:
    """Magic's terminal node ``PIX.t0`` / ``VDD.n3`` belongs to net ``PIX`` / ``VDD``."""
    return node.split(".", 1)[0]


def _dynamic_node(text: str, c: Cell) -> str:
    """The dynamic node: drain/source of the keeper (PMOS gated by the output) that
    is not on the rail."""
    out = next(s for s in c.stages if isinstance(s, DynamicStage)).out
    for m in _DEVICE.finditer(text):
        d, g, s = m.group(2, 3, 4)
        if m.group(6).endswith("pmos") and base(g) == out:
            for t in (d, s):
                if base(t) not in ("VDD", out):
                    return base(t)
    raise ProbeError(f"{c.name}: no keeper (PMOS gated by {out}) in the extracted netlist")


def _rename(text: str, c: Cell, suffix: str) -> str:
    head = re.compile(rf"^\.subckt\s+{re.escape(c.name)}\s", re.I | re.M)
    if not head.search(text):
        raise ProbeError(f"{c.name}: no .subckt line")
    return head.sub(f".subckt {c.name}{suffix} ", text, count=1)


def split_supplies(text: str, c: Cell, suffix: str = "__probe") -> str:
    """A copy of the subcircuit, named ``<cell><suffix>``, with the three supply pins."""
    if not c.dynamic or not c.precharge_inputs:
        raise ProbeError(f"{c.name}: supply split is for data-precharged dynamic cells")
    xnode = _dynamic_node(text, c)
    out = next(s for s in c.stages if isinstance(s, DynamicStage)).out
    moved = {k: 0 for k in SPLIT_PINS}

    def one(m: re.Match) -> str:
        name, d, g, s, b, model, rest = m.groups()
        pmos = model.endswith("pmos")
        rail = "VDD" if pmos else "VSS"
        gate = base(g)
        if pmos and gate in c.precharge_inputs:
            pin = "VDDPUN"
        elif pmos and gate == out and xnode in (base(d), base(s)):
            pin = "VDDK"
        elif not pmos and gate in c.inputs:
            pin = "VSSPDN"
        else:
            return m.group(0)
        if base(d) == rail:
            d = pin
        elif base(s) == rail:
            s = pin
        else:
            return m.group(0)
        moved[pin] += 1
        return f"{name} {d} {g} {s} {b} {model}{rest}"

    text = _DEVICE.sub(one, text)
    missing = [k for k, v in moved.items() if not v]
    if missing:
        raise ProbeError(f"{c.name}: no device found for {', '.join(missing)}")
    text = _rename(text, c, suffix)
    return re.sub(rf"^(\.subckt\s+{re.escape(c.name + suffix)}\s+[^\n]*)", r"\1 " +
                  " ".join(SPLIT_PINS), text, count=1, flags=re.M)


def remove_extra_nmos(text: str, c: Cell) -> str:
    """Planted fault: every NMOS gated by a precharge input replaced by a wire."""
    if c.variant != "even":
        raise ProbeError(f"{c.name}: the extra NMOS is an even node's")
    hits = 0

    def one(m: re.Match) -> str:
        nonlocal hits
        name, d, g, s, _b, model, _rest = m.groups()
        if model.endswith("nmos") and base(g) in c.precharge_inputs:
            hits += 1
            return f"R{name}_fault {d} {s} 0.001"
        return m.group(0)

    text = _DEVICE.sub(one, text)
    if not hits:
        raise ProbeError(f"{c.name}: no NMOS gated by {', '.join(c.precharge_inputs)}")
    return text
