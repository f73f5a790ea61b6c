"""OpenSTA on a routed adder at one corner, with OpenROAD's extracted SPEF.

Netlist: the generator's Verilog (the integrity check has shown the routed
design is the same netlist; its net names are the SPEF's).  Liberty: the
kit's stdcells and the project's cells at the corner.  Constraints as in the
design's constraint.sdc (virtual clock, inputs at 0), plus every input driven
by a kit ``sg13g2_buf_1`` and every output loaded by the kit flip-flop's D pin.
The SPEF is OpenRCX's (one extraction, the platform's rules) at both corners.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..spice.kitlib import flop_load

LIBS = {"typ": "views/wuprefix_typ_1p20V_25C.lib", "slow": "views/wuprefix_slow_1p08V_125C.lib"}
DRIVER = "sg13g2_buf_1"


class StaError(RuntimeError):
    pass


@dataclass
class CriticalPath:
    corner: str
    arrival_ns: float
    startpoint: str
    endpoint: str
    cells: list[str]


def script(netlist: Path, top: str, spef: Path, corner: str) -> str:
    c = kit.CORNERS[corner]
    load_pf = flop_load(corner) * 1e12
    return "\n".join([
        f"read_liberty {kit.stdcell_liberty(c)}",
        f"read_liberty {kit.REPO / LIBS[corner]}",
        f"read_verilog {netlist}", f"link_design {top}",
        f"read_spef {spef}",
        "create_clock -name vclk -period 10",
        "set_input_delay 0 -clock vclk [all_inputs]",
        "set_output_delay 0 -clock vclk [all_outputs]",
        f"set_driving_cell -lib_cell {DRIVER} [all_inputs]",
        f"set_load {load_pf:.6g} [all_outputs]",
        "report_checks -path_delay max -fields {input_pins} -digits 4",
        "report_parasitic_annotation",
        "exit", ""])


def parse(report: str, corner: str) -> CriticalPath:
    arrival = re.search(r"^\s*([0-9.]+)\s+data arrival time", report, re.M)
    start = re.search(r"^Startpoint: (\S+)", report, re.M)
    end = re.search(r"^Endpoint: (\S+)", report, re.M)
    if not (arrival and start and end):
        raise StaError(f"no path in the OpenSTA report:\n{report[-2000:]}")
    stages = re.findall(r"\s(\S+)/\w+ \((\w+)\)\s*$", report[start.start():arrival.start()],
                        re.M)
    cells = [c for k, (inst, c) in enumerate(stages) if k == 0 or stages[k - 1][0] != inst]
    return CriticalPath(corner, float(arrival.group(1)), start.group(1), end.group(1), cells)


def unannotated(report: str) -> int:
    """Drivers without (or with partial) parasitics: must be 0 with the SPEF read."""
    found = re.findall(r"Found (\d+) (?:partially )?unannotated drivers", report)
    if len(found) != 2:
        raise StaError("no parasitic annotation report in the OpenSTA log")
    return sum(int(n) for n in found)


def run(netlist: Path, top: str, spef: Path, corner: str, folder: Path) -> tuple[CriticalPath, str]:
    folder.mkdir(parents=True, exist_ok=True)
    tcl = folder / f"sta_{corner}.tcl"
    tcl.write_text(script(netlist, top, spef, corner))
    proc = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)],
                          capture_output=True, text=True, timeout=300)
    report = proc.stdout + proc.stderr
    (folder / f"sta_{corner}.log").write_text(report)
    if proc.returncode != 0 or re.search(r"^Error", report, re.M):
        raise StaError(f"OpenSTA failed on {top} ({corner}); see {folder}/sta_{corner}.log")
    return parse(report, corner), report
