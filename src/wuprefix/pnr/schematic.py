"""LVS reference of a routed design, assembled from what the layout must match:
the generator's Verilog (connectivity), the project cells' Hdl21 LVS
netlists (M-prefixed devices) and the kit's stdcell CDL.  Nothing is read
from the layout.  Supplies: every cell's VDD/VSS on the top's VDD/VSS (the
Verilog has no supply pins).
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from ..netlists.generate import netlist_text
from .design import Design

SUPPLIES = ("VDD", "VSS")
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:[^\n]*)(?:\n\+[^\n]*)*)", re.I | re.M)


class SchematicError(ValueError):
    pass


def subckt_ports(text: str) -> dict[str, list[str]]:
    """Port order of every ``.SUBCKT`` in a SPICE/CDL text (continuations joined)."""
    out = {}
    for name, rest in _SUBCKT.findall(text):
        words = rest.replace("\n+", " ").split()
        out[name] = [w for w in words if "=" not in w]
    return out


def _wrap(words: list[str], width: int = 100) -> str:
    lines, line = [], ""
    for w in words:
        if line and len(line) + len(w) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {w}" if line else w
    return "\n".join(lines + [line])


def _instance(inst, ports: list[str]) -> str:
    nets = []
    for p in ports:
        if p in SUPPLIES:
            nets.append(p)
        elif inst.pins.get(p):
            nets.append(inst.pins[p])
        else:
            nets.append(f"_open_{inst.name}_{p}")
    return _wrap([f"X{inst.name}", *nets, inst.cell])


def library(cells: set[str]) -> str:
    """Subcircuits of every cell used: kit CDL, then the project cells' LVS netlists."""
    parts = [kit.stdcell_cdl().read_text()]
    parts += [netlist_text(c, form="lvs") for c in sorted(cells) if c.startswith("wp_")]
    return "\n".join(parts)


def _distinct_in_spice(d: Design) -> None:
    """SPICE names are case-insensitive: nets differing only in case would merge."""
    seen: dict[str, str] = {}
    for net in [*d.ports, *d.nets()]:
        other = seen.setdefault(net.upper(), net)
        if other != net:
            raise SchematicError(f"{d.top}: nets {other} and {net} differ only in case; "
                                 "they would be one net in the SPICE schematic")


def assemble(d: Design) -> str:
    _distinct_in_spice(d)
    lib = library({i.cell for i in d.insts.values()})
    ports = subckt_ports(lib)
    missing = sorted({i.cell for i in d.insts.values()} - ports.keys())
    if missing:
        raise SchematicError(f"{d.top}: no subcircuit for {', '.join(missing)}")
    for inst in d.insts.values():
        unknown = set(inst.pins) - set(ports[inst.cell])
        if unknown:
            raise SchematicError(f"{d.top}: {inst.name} ({inst.cell}) has no pin "
                                 f"{', '.join(sorted(unknown))}")
    top = [_wrap([".SUBCKT", d.top, *d.ports, *SUPPLIES])]
    top += [_instance(i, ports[i.cell]) for i in d.insts.values()] + [".ENDS"]
    head = (f"* LVS reference of {d.top}: generator's Verilog + project cells' Hdl21 LVS "
            f"netlists + kit CDL (wuprefix.pnr.schematic)\n")
    return head + lib + "\n" + "\n".join(top) + "\n"


def write(d: Design, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(assemble(d))
    tmp.replace(path)
    return path
