"""The input buffers' stage widths at drives 1, 2, 4 beside the kit's buffers,
for ``reports/sizing.md``.

The buffers are not swept: they are static CMOS sized as the kit sizes its
buffers.  Both sides are read, not typed in: the project's widths from the
generator's netlists, the kit's from its CDL.
"""
from __future__ import annotations

import re
from functools import lru_cache

from .. import kit
from ..cells import BUF_DRIVES, KIT_COUNTERPART
from ..netlists.check import parse
from ..netlists.generate import netlist_text

FUNCTIONS = ("buf", "bufdual")
_SCALE = {"n": 1e-3, "u": 1.0}      # CDL width suffix -> µm


Stages = dict[str, dict[str, tuple[float, int]]]   # output net -> kind -> (µm, fingers)


def _add(stages: dict, net: str, kind: str, width: float, fingers: int) -> None:
    w, k = stages.setdefault(net, {}).get(kind, (0.0, 0))
    stages[net][kind] = (round(w + width, 3), k + fingers)


def project_stages(name: str) -> Stages:
    """Each stage by its output net: NMOS and PMOS width (fingers summed) and fingers."""
    out: Stages = {}
    for d in parse(netlist_text(name, form="lvs"))[2]:
        _add(out, d.s if d.d in ("VDD", "VSS") else d.d, d.kind, d.w, 1)
    return out


@lru_cache(maxsize=None)
def _kit_cdl() -> str:
    return kit.stdcell_cdl().read_text()


def kit_stages(kit_cell: str) -> Stages:
    """The kit buffer's stages from its CDL: output ``X`` and the internal net (as XN)."""
    body = re.search(rf"^\.SUBCKT {kit_cell} .*?^\.ENDS", _kit_cdl(), re.M | re.S)
    if not body:
        raise ValueError(f"{kit.stdcell_cdl()}: no subcircuit {kit_cell}")
    out: Stages = {}
    for d, kind, w, unit, ng in re.findall(
            r"^M\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s+sg13_lv_([np])mos\b.*?\bw=([\d.]+)([nu])\b"
            r".*?\bng=(\d+)", body.group(), re.M):
        _add(out, "X" if d == "X" else "XN", kind, float(w) * _SCALE[unit], int(ng))
    return out


def fan_out(stages: Stages) -> float:
    """Output-stage gate width over first-stage gate width (NMOS + PMOS)."""
    gate = lambda net: sum(w for w, _ in stages[net].values())  # noqa: E731
    return gate("X") / gate("XN")


def _cols(stages: Stages) -> list[str]:
    return [" / ".join(f"{stages[net][k][0]:.2f} ({stages[net][k][1]})" for k in "np")
            for net in ("XN", "X")]


def section() -> list[str]:
    out = ["## Input buffers (drives 1, 2, 4)", "",
           "Not swept: static CMOS, every finger at `wst_n` / `wst_p` (one finger pair = "
           "1x). `wp_st_buf_<d>` keeps its first stage (A → XN) at 1x and puts the drive in "
           "its output stage (XN → X), the kit's pattern: `sg13g2_buf_2`/`_4` grow the first "
           "stage far less than the output stage (widths below, from the kit's CDL); at "
           "drive 4 a 1x first stage makes the stage fan-out larger than the kit's, a 2x one "
           "would make it smaller and double the input. `wp_st_bufdual_<d>` scales both stages: XN is an output too, feeding "
           "the propagate cells' complement inputs with a load like X's, and X's delay "
           "contains XN's, so a 1x XN stage would slow both outputs; the price is an input "
           "*d* times `wp_st_bufdual_1`'s. Widths in µm, fingers summed: NMOS (fingers) / "
           "PMOS (fingers); stage fan-out = output-stage gate width over first-stage gate width.",
           "", "| cell | first stage → XN | output stage → X | stage fan-out | kit cell | "
           "kit first stage | kit output stage | kit fan-out |", "|---|---|---|---|---|---|---|---|"]
    for f in FUNCTIONS:
        for d in BUF_DRIVES:
            name = f"wp_st_{f}_{d}"
            mine, theirs = project_stages(name), kit_stages(KIT_COUNTERPART[name])
            out.append(f"| `{name}` | " + " | ".join(_cols(mine)) + f" | {fan_out(mine):.2f} | "
                       f"`{KIT_COUNTERPART[name]}` | " + " | ".join(_cols(theirs)) +
                       f" | {fan_out(theirs):.2f} |")
    return out + [""]
