"""A routed adder as one ngspice netlist: cells as laid out, wires as routed.

* Project cells: their Magic extraction (``make extract``: capacitance with
  coupling kept, ``verify.extract.extracted_path``), the netlists the
  Liberty and the extracted truth tables are made from.
* Kit cells: the kit's own transistor netlists (``sg13g2_stdcell.spice``,
  copied into ``build/compare/kit/`` at run time; the kit ships no
  extracted netlist of its cells).
* Wires: OpenROAD's SPEF of the routed design (OpenRCX with the platform's
  rules): every resistor, ground and coupling capacitor, joined to the
  cells at the instance-pin nodes the SPEF names.

Instances and their connections come from the generator's Verilog, which
``make pnr`` has shown to be the routed design (integrity check, kit LVS on
the merged GDS); every instance pin the SPEF names is checked against it.
Supplies: each instance's VDD/VSS pins go to the node its supply map names
(the domino clock tree on its own source, so its energy is measured apart);
the power grid's own resistance is left out.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..pnr.design import Design
from ..tree.netcheck import Instance
from ..verify.extract import extracted_path
from .spef import Spef

SUPPLY_PINS = ("VDD", "VSS")
OUT = kit.BUILD / "compare"


class NetlistError(ValueError):
    pass


def node(name: str) -> str:
    """An ngspice node for a SPEF/Verilog name: ``A[0]`` -> ``A_0_``, ``u1:A`` -> ``u1__A``."""
    return re.sub(r"\W", "_", name.replace(":", "__"))


def subckt_ports(text: str, name: str, where: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)\n(?!\+)", text, re.I | re.M | re.S)
    if not m:
        raise NetlistError(f"{where}: no .subckt {name}")
    return [t for t in m.group(1).split() if t != "+"]


def extracted_cell(name: str) -> Path:
    path = extracted_path(name)
    if not path.exists():
        raise NetlistError(f"{path}: no extracted netlist of {name} (run `make extract`)")
    return path


def kit_spice() -> Path:
    path = kit.pdk_root() / f"libs.ref/{kit.STDCELL_LIB}/spice/{kit.STDCELL_LIB}.spice"
    if not path.exists():
        raise kit.KitError(f"kit file missing: {path}")
    return path


def kit_subckt(name: str, folder: Path) -> str:
    """One kit cell's subcircuit, from the kit's SPICE copied into ``folder``."""
    copy = folder / "kit" / kit_spice().name
    if not copy.exists():
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_spice(), copy)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", copy.read_text(),
                  re.I | re.M | re.S)
    if not m:
        raise NetlistError(f"{copy}: no .subckt {name}")
    return m.group(0)


def cell_text(master: str, folder: Path) -> str:
    if master.startswith("wp_"):
        # Magic marks some capacitors "**FLOATING"; ngspice rejects the line with it.
        return extracted_cell(master).read_text().replace("**FLOATING", "")
    return kit_subckt(master, folder)


@dataclass
class Block:
    """A routed adder ready to simulate."""
    design: Design
    spef: Spef
    subckts: dict[str, str]                        # master -> subcircuit text
    supply: dict[str, tuple[str, str]] = field(default_factory=dict)   # inst -> (vdd, vss)
    # Extra pins of a probed instance's subcircuit (split supplies): inst -> {pin: node}
    supply_ports: dict[str, dict[str, str]] = field(default_factory=dict)

    def pin_node(self, inst: str, pin: str) -> str:
        return node(f"{inst}:{pin}")

    def net_nodes(self) -> dict[str, str]:
        """Verilog net -> the node of its driver pin or port (where to probe it)."""
        out = {}
        for name, net in self.spef.nets.items():
            drivers = [n for n, d in net.conns if d in ("O", "B") and ":" in n] or \
                      [n for n, d in net.conns if d == "I" and ":" not in n]
            if drivers:
                out[name] = node(drivers[0])
        return out

    def text(self) -> str:
        lines = ["* cells"]
        lines += [self.subckts[m] for m in sorted(self.subckts)]
        lines.append("* instances")
        for name, inst in sorted(self.design.insts.items()):
            ports = subckt_ports(self.subckts[inst.cell], inst.cell, inst.cell)
            vdd, vss = self.supply.get(name, ("VDD", "VSS"))
            conn = []
            for p in ports:
                if p in SUPPLY_PINS or p.upper() in SUPPLY_PINS:
                    conn.append(vdd if p.upper() == "VDD" else vss)
                elif p in self.supply_ports.get(name, {}):
                    conn.append(self.supply_ports[name][p])
                else:
                    conn.append(self.pin_node(name, p))
            lines.append(f"X{name} {' '.join(conn)} {inst.cell}")
        lines.append("* routed wiring (SPEF)")
        k = 0
        for net in self.spef.nets.values():
            for a, b, r in net.res:
                lines.append(f"Rw{k} {node(a)} {node(b)} {r:.6g}")
                k += 1
            for a, c in net.ground.items():
                if c > 0:
                    lines.append(f"Cw{k} {node(a)} 0 {c:.6g}")
                    k += 1
        for a, b, c in self.spef.couplings():
            lines.append(f"Cc{k} {node(a)} {node(b)} {c:.6g}")
            k += 1
        return "\n".join(lines) + "\n"


def check_pins(design: Design, spef: Spef, where: str) -> None:
    """Every instance pin the SPEF names exists in the Verilog on the same net."""
    for net in spef.nets.values():
        for name, _ in net.conns:
            if ":" not in name:
                if name not in design.ports:
                    raise NetlistError(f"{where}: SPEF port {name} is not a port of {design.top}")
                continue
            inst, pin = name.split(":", 1)
            if inst not in design.insts:
                raise NetlistError(f"{where}: SPEF instance {inst} not in the netlist")
            got = design.insts[inst].pins.get(pin)
            if got != net.name:
                raise NetlistError(f"{where}: {inst}.{pin} on {got} in the netlist, "
                                   f"{net.name} in the SPEF")
    names = {}
    for n in [node(x) for net in spef.nets.values() for x, _ in net.conns]:
        if n.lower() in names and names[n.lower()] != n:
            raise NetlistError(f"{where}: nodes {n} and {names[n.lower()]} collide in SPICE")
        names[n.lower()] = n


def block(design: Design, spef: Spef, folder: Path, where: str) -> Block:
    check_pins(design, spef, where)
    masters = sorted({i.cell for i in design.insts.values()})
    return Block(design, spef, {m: cell_text(m, folder) for m in masters})


def rename_cells(design: Design, names: dict[str, str]) -> Design:
    """A copy of the design with the named instances on another master (probe copies)."""
    insts = {n: Instance(names[n], i.name, i.pins) if n in names else i
             for n, i in design.insts.items()}
    return Design(design.top, design.ports, insts)


_W = re.compile(r"^[XM]\S*\s.*?\bsg13_lv_[np]mos\b.*?\bw=([0-9.]+)([unp]?)", re.I | re.M)
_SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}


def device_width_um(text: str) -> float:
    """Total transistor width (µm) of the devices in a subcircuit's text."""
    return sum(float(v) * _SCALE[u.lower()] for v, u in _W.findall(text))


def block_width_um(blk: Block, only=None) -> float:
    """Total transistor width of the block's instances (``only``: a master filter)."""
    per = {m: device_width_um(t) for m, t in blk.subckts.items()}
    return sum(per[i.cell] for i in blk.design.insts.values() if only is None or only(i.cell))
