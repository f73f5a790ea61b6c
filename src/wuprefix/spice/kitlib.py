"""Read figures from the kit's Liberty files (not typed in by hand)."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .. import kit

FLOP = "sg13g2_dfrbp_1"
FLOP_PIN = "D"

_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class LibertyError(ValueError):
    pass


def group_span(text: str, kind: str, name: str, start: int = 0) -> tuple[int, int]:
    """Span (body start, body end) of ``kind (name) { ... }``."""
    m = re.compile(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{").search(text, start)
    if not m:
        raise LibertyError(f"no {kind} ({name}) group")
    depth = 1
    for brace in re.finditer(r"[{}]", text[m.end():]):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return m.end(), m.end() + brace.start()
    raise LibertyError(f"{kind} ({name}) group is not closed")


def pin_capacitance(path: Path, cell: str, pin: str) -> float:
    """Input capacitance of ``cell``/``pin`` in farads."""
    text = path.read_text()
    unit = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)", text)
    if not unit or unit.group(2).lower() not in _UNITS:
        raise LibertyError(f"{path}: no usable capacitive_load_unit")
    try:
        c0, c1 = group_span(text, "cell", cell)
        p0, p1 = group_span(text[:c1], "pin", pin, c0)
    except LibertyError as err:
        raise LibertyError(f"{path}: {err}") from None
    cap = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", text[p0:p1])
    if not cap:
        raise LibertyError(f"{path}: cell {cell} pin {pin} has no capacitance")
    return float(cap.group(1)) * float(unit.group(1)) * _UNITS[unit.group(2).lower()]


@lru_cache(maxsize=None)
def flop_load(corner_name: str) -> float:
    """The output load of every bench: the D pin of the kit's flip-flop."""
    corner = kit.CORNERS[corner_name]
    return pin_capacitance(kit.stdcell_liberty(corner), FLOP, FLOP_PIN)
