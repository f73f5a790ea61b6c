"""Read a routed design's SPEF (IEEE 1481, as OpenROAD's OpenRCX writes it).

Only what the comparison needs: per net its connections (ports and
instance pins), its resistors and its ground and coupling capacitors, with
every node named as the SPEF names it after the name map is applied
(``A[0]``, ``ubuf_a0:A``, ``a_1_n:10``).  A coupling capacitor is listed
under both of its nets; ``couplings`` gives each node pair once.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "OHM": 1.0, "KOHM": 1e3}


class SpefError(ValueError):
    pass


@dataclass
class Net:
    name: str
    total: float                                            # F, as the SPEF states it
    conns: list[tuple[str, str]] = field(default_factory=list)   # (node, I/O/B)
    ground: dict[str, float] = field(default_factory=dict)       # node -> F
    coupling: list[tuple[str, str, float]] = field(default_factory=list)
    res: list[tuple[str, str, float]] = field(default_factory=list)

    @property
    def wire_cap(self) -> float:
        """Ground plus coupling capacitance of the net (no pin capacitance)."""
        return sum(self.ground.values()) + sum(c for _, _, c in self.coupling)


@dataclass
class Spef:
    design: str
    nets: dict[str, Net]

    def couplings(self) -> list[tuple[str, str, float]]:
        seen: dict[tuple[str, str], float] = {}
        for net in self.nets.values():
            for a, b, c in net.coupling:
                key = (a, b) if a < b else (b, a)
                seen[key] = max(c, seen.get(key, 0.0))
        return [(a, b, c) for (a, b), c in sorted(seen.items()) if c > 0]


def _unit(text: str, key: str, where: str) -> float:
    m = re.search(rf"^\*{key}\s+([0-9.eE+-]+)\s+(\w+)", text, re.M)
    if not m or m.group(2).upper() not in _UNITS:
        raise SpefError(f"{where}: no usable *{key}")
    return float(m.group(1)) * _UNITS[m.group(2).upper()]


def parse(text: str, where: str = "<spef>") -> Spef:
    design = re.search(r'^\*DESIGN\s+"([^"]*)"', text, re.M)
    if not design:
        raise SpefError(f"{where}: no *DESIGN line")
    cu, ru = _unit(text, "C_UNIT", where), _unit(text, "R_UNIT", where)
    names: dict[str, str] = {}
    m = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b)", text,
                  re.M | re.S)
    if m:
        for line in m.group(1).splitlines():
            parts = line.split()
            if len(parts) == 2:
                names[parts[0]] = parts[1]

    def node(tok: str) -> str:
        head, sep, tail = tok.partition(":")
        return names.get(head, head) + sep + tail

    nets: dict[str, Net] = {}
    for block in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)\s*\n(.*?)^\*END", text, re.M | re.S):
        net = Net(node(block.group(1)), float(block.group(2)) * cu)
        section = ""
        for lineno, line in enumerate(block.group(3).splitlines()):
            parts = line.split()
            if not parts:
                continue
            if parts[0] in ("*CONN", "*CAP", "*RES"):
                section = parts[0]
            elif section == "*CONN" and parts[0] in ("*P", "*I"):
                net.conns.append((node(parts[1]), parts[2]))
            elif section == "*CAP" and len(parts) == 3:
                net.ground[node(parts[1])] = net.ground.get(node(parts[1]), 0.0) + \
                    float(parts[2]) * cu
            elif section == "*CAP" and len(parts) == 4:
                net.coupling.append((node(parts[1]), node(parts[2]), float(parts[3]) * cu))
            elif section == "*RES" and len(parts) == 4:
                net.res.append((node(parts[1]), node(parts[2]), float(parts[3]) * ru))
            elif section in ("*CAP", "*RES"):
                raise SpefError(f"{where}: net {net.name}: cannot read '{line.strip()}'")
        nets[net.name] = net
    if not nets:
        raise SpefError(f"{where}: no *D_NET")
    return Spef(design.group(1), nets)


def read(path: Path) -> Spef:
    path = Path(path)
    if not path.exists():
        raise SpefError(f"{path}: SPEF not found (run `make pnr`)")
    return parse(path.read_text(), str(path))
