"""Stick-diagram files: parser and validation.  Grammar: ``sticks/FORMAT.md``.

A malformed file fails with ``StickError`` naming the file, the line and
what was expected; nothing is compiled from a file that does not parse.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .template import FRAMES as TEMPLATES

ROWS = ("lower.n", "lower.p", "upper.n", "upper.p")
FRAMES = tuple(TEMPLATES)       # the templates' names; a stick without 'frame' is double
EMPTY = "."
POLY_ONLY = "^"          # a gate token '^net': poly of net crosses the row, no transistor
_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class StickError(ValueError):
    pass


@dataclass
class Stick:
    path: Path
    cell: str = ""
    rows: dict[str, list[str]] = field(default_factory=dict)
    row_lines: dict[str, int] = field(default_factory=dict)
    pins: dict[str, int] = field(default_factory=dict)     # pin -> line
    rises: dict[str, int] = field(default_factory=dict)    # net routed through the upper half -> line
    frame: str = "double"                                  # the template (layout/template.py)
    frame_line: int = 0                                    # its 'frame' line (0: not given)

    @property
    def columns(self) -> int:
        return max((len(t) for t in self.rows.values()), default=0)

    def token(self, row: str, col: int) -> str:
        tokens = self.rows.get(row, [])
        return tokens[col] if col < len(tokens) else EMPTY


def _fail(path: Path, line: int, msg: str):
    raise StickError(f"{path}:{line}: {msg}")


def parse(path: Path) -> Stick:
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise StickError(f"{path}: cannot read stick file ({err.strerror})") from None
    st = Stick(Path(path))
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, _, rest = line.partition(" ")
        key, words = key.rstrip(":"), rest.split()
        if not st.cell and key != "cell":
            _fail(path, no, f"expected 'cell <name>' first, found '{key}'")
        _statement(st, no, key, words)
    _whole(st)
    return st


def _statement(st: Stick, no: int, key: str, words: list[str]) -> None:
    if key == "cell":
        if st.cell or len(words) != 1 or not _NAME.match(words[0]):
            _fail(st.path, no, "expected one 'cell <name>' line")
        st.cell = words[0]
    elif key in ROWS:
        if key in st.rows:
            _fail(st.path, no, f"row '{key}' given twice (first on line {st.row_lines[key]})")
        _row(st, no, key, words)
    elif key == "pin":
        if len(words) != 1 or not _NAME.match(words[0]):
            _fail(st.path, no, "expected 'pin <net>'")
        st.pins[words[0]] = no
    elif key == "frame":
        if st.frame_line or len(words) != 1 or words[0] not in FRAMES:
            _fail(st.path, no, f"expected one 'frame <{' | '.join(FRAMES)}>' line")
        st.frame, st.frame_line = words[0], no
    elif key == "rise":
        if len(words) != 1 or not _NAME.match(words[0]) or words[0] in ("VDD", "VSS"):
            _fail(st.path, no, "expected 'rise <net>' (a signal net)")
        st.rises[words[0]] = no
    else:
        _fail(st.path, no, f"unknown statement '{key}'; expected cell, frame, pin, rise or one of "
                            f"{', '.join(ROWS)}")


def _row(st: Stick, no: int, key: str, words: list[str]) -> None:
    if not words:
        _fail(st.path, no, f"row '{key}' is empty")
    if len(words) % 2 == 0:
        _fail(st.path, no, f"row '{key}' has {len(words)} tokens; a row alternates "
                            "diffusion and gate and starts and ends on diffusion (odd count)")
    for k, w in enumerate(words):
        bare = w[1:] if w.startswith(POLY_ONLY) and k % 2 else w
        if w != EMPTY and not _NAME.match(bare):
            _fail(st.path, no, f"token {k + 1} '{w}' is not a net name, '.' or (gates) '^net'")
    for k in range(1, len(words), 2):
        ends = (words[k - 1], words[k + 1])
        if words[k] not in (EMPTY,) and not words[k].startswith(POLY_ONLY) and EMPTY in ends:
            _fail(st.path, no, f"gate '{words[k]}' (token {k + 1}) needs diffusion on both sides")
    st.rows[key] = words
    st.row_lines[key] = no


def _whole(st: Stick) -> None:
    if not st.cell:
        _fail(st.path, 1, "no 'cell <name>' line")
    if not st.rows:
        _fail(st.path, 1, "no diffusion rows")
    if st.frame == "single":
        # One row: no upper half to draw devices in or to route through.
        for key in ("upper.n", "upper.p"):
            if key in st.rows:
                _fail(st.path, st.row_lines[key], f"row '{key}' in a single-height cell "
                                                  f"(frame single, line {st.frame_line}) has no upper half")
        for net, no in st.rises.items():
            _fail(st.path, no, f"'rise {net}' in a single-height cell (frame single, line "
                               f"{st.frame_line}): there is no upper half to rise to")
    for row in ROWS:
        if row not in st.rows:
            st.rows[row] = [EMPTY]
