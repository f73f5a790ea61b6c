"""A structural Verilog netlist as the place-and-route checks see it.

One module, instances connected by port name, buses declared on the ports
(the form ``tree.verilog`` and Yosys ``write_verilog -noattr`` emit).  Ports
and nets are bit-blasted names: ``A[3]``.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..tree.netcheck import Instance, parse

_MODULE = re.compile(r"\bmodule\s+(\w+)")
_PORT = re.compile(r"^\s*(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*([^;]+);", re.M)


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    top: str
    ports: dict[str, str]              # bit name -> input/output/inout
    insts: dict[str, Instance]

    def nets(self) -> dict[str, set[tuple[str, str]]]:
        """Net -> its terminals: (instance, pin), and ("", port) for a port."""
        out: dict[str, set[tuple[str, str]]] = {p: {("", p)} for p in self.ports}
        for inst in self.insts.values():
            for pin, net in inst.pins.items():
                if net:
                    out.setdefault(net, set()).add((inst.name, pin))
        return out


def _ports(text: str, where: str) -> dict[str, str]:
    out = {}
    for kind, hi, lo, names in _PORT.findall(text):
        for name in (n.strip() for n in names.split(",")):
            if not re.fullmatch(r"\w+", name):
                raise DesignError(f"{where}: cannot read port declaration '{name}'")
            if hi:
                step = 1 if int(hi) >= int(lo) else -1
                for k in range(int(lo), int(hi) + step, step):
                    out[f"{name}[{k}]"] = kind
            else:
                out[name] = kind
    return out


def read_text(text: str, where: str = "<netlist>") -> Design:
    tops = _MODULE.findall(text)
    if len(tops) != 1:
        raise DesignError(f"{where}: expected one module, found {len(tops)}")
    if re.search(r"\bassign\b", text):
        raise DesignError(f"{where}: 'assign' statements are not a cell netlist")
    insts: dict[str, Instance] = {}
    for inst in parse(text):
        if inst.name in insts:
            raise DesignError(f"{where}: instance {inst.name} declared twice")
        insts[inst.name] = Instance(inst.cell, inst.name,
                                    {p: n.strip() for p, n in inst.pins.items()})
    if not insts:
        raise DesignError(f"{where}: no cell instances")
    return Design(tops[0], _ports(text, where), insts)


def read(path: Path) -> Design:
    path = Path(path)
    try:
        return read_text(path.read_text(), str(path))
    except FileNotFoundError:
        raise DesignError(f"{path}: netlist not found (run `make adders`)") from None
