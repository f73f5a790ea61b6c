"""Figures read from the ORFS logs of one run (detailed router, stage times).

The detailed-route log prints pin-access counts once, then per optimisation
iteration the violation count, wirelength per layer and the up-via summary;
the last such block is the routed result.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

PIN_ACCESS = ("stdCellGenAp", "stdCellValidPlanarAp", "stdCellValidViaAp", "stdCellPinNoAp",
              "stdCellPinCnt")


class LogError(ValueError):
    pass


@dataclass
class RouteLog:
    pin_access: dict[str, int]
    violations: list[int]                     # per iteration, in order
    wirelength: int                           # µm
    wirelength_by_layer: dict[str, int] = field(default_factory=dict)
    vias: int = 0
    vias_by_layer: dict[str, int] = field(default_factory=dict)   # by the lower layer
    antenna_nets: int | None = None


def _last_block(text: str) -> str:
    starts = [m.start() for m in re.finditer(r"^Total wire length = ", text, re.M)]
    if not starts:
        raise LogError("no 'Total wire length' in the detailed-route log")
    return text[starts[-1]:]


def _via_table(block: str) -> dict[str, int]:
    m = re.search(r"Up-via summary \(total \d+\):\s*\n\s*\n-+\n(.*?)\n-+", block, re.S)
    if not m:
        raise LogError("no up-via summary in the detailed-route log")
    rows = (line.split() for line in m.group(1).splitlines() if line.strip())
    return {name: int(count) for name, count in rows}


def route_log(text: str) -> RouteLog:
    access = {}
    for key in PIN_ACCESS:
        m = re.search(rf"^#{key}\s*=\s*(\d+)", text, re.M)
        if not m:
            raise LogError(f"no #{key} in the detailed-route log")
        access[key] = int(m.group(1))
    viol = [int(v) for v in re.findall(r"Number of violations = (\d+)\.", text)]
    if not viol:
        raise LogError("no optimisation iteration in the detailed-route log")
    block = _last_block(text)
    total = int(re.search(r"Total wire length = (\d+) um", block).group(1))
    layers = {k: int(v) for k, v in re.findall(r"Total wire length on LAYER (\w+) = (\d+) um",
                                               block)}
    vias = int(re.search(r"Total number of vias = (\d+)", block).group(1))
    ant = re.search(r"Found (\d+) net violations", text)
    return RouteLog(access, viol, total, layers, vias, _via_table(block),
                    int(ant.group(1)) if ant else None)


def stage_seconds(text: str) -> dict[str, float]:
    """Elapsed seconds per ORFS step, from the table ``make finish`` prints last."""
    m = list(re.finditer(r"^Log\s+Elapsed/s", text, re.M))
    if not m:
        raise LogError("no stage-time table in the flow log")
    out = {}
    for line in text[m[-1].end():].splitlines()[1:]:
        words = line.split()
        if len(words) >= 2 and re.fullmatch(r"\d+", words[1]):
            out[words[0]] = float(words[1])
        elif words and words[0] != "Total" and not re.match(r"\d_", words[0]):
            break
    return out
