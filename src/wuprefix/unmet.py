"""The one list of figures not yet met (``UNMET.md``): read it, and gate a release on it.

``python -m wuprefix.unmet gate [UNMET.md]`` exits 0 only when the table holds
no row; otherwise it names every row and exits 1 (``make release`` runs it
before it tags or packages anything).  ``count`` prints the number of rows.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .errors import UnmetFormatError

COLUMNS = ("id", "what", "required", "measured", "where measured", "issue")
DEFAULT = Path(__file__).resolve().parents[2] / "UNMET.md"
_CELL_SPLIT = re.compile(r"(?<!\\)\|")
_ID = re.compile(r"[a-z0-9][a-z0-9-]*")


@dataclass(frozen=True)
class Row:
    id: str
    what: str
    required: str
    measured: str
    where: str
    issue: str
    line: int


def _cells(line: str) -> list[str]:
    return [c.strip() for c in _CELL_SPLIT.split(line.strip().strip("|"))]


def rows(path: Path) -> list[Row]:
    """The rows of the file's one table, checked: known header, full rows, unique ids."""
    lines = Path(path).read_text().splitlines()
    table = [(no, line) for no, line in enumerate(lines, 1) if line.lstrip().startswith("|")]
    if len(table) < 2:
        raise UnmetFormatError(f"{path}: no table with the columns {' | '.join(COLUMNS)}")
    (head_no, head), (sep_no, sep) = table[0], table[1]
    if tuple(c.lower() for c in _cells(head)) != COLUMNS:
        raise UnmetFormatError(f"{path}:{head_no}: table header must be | {' | '.join(COLUMNS)} |")
    if not all(re.fullmatch(r":?-{3,}:?", c) for c in _cells(sep)) or len(_cells(sep)) != len(COLUMNS):
        raise UnmetFormatError(f"{path}:{sep_no}: second table line must be the separator")
    if table[-1][0] - head_no != len(table) - 1:
        raise UnmetFormatError(f"{path}: more than one table, or a gap inside the table")
    out: list[Row] = []
    for no, line in table[2:]:
        cells = _cells(line)
        if len(cells) != len(COLUMNS):
            raise UnmetFormatError(f"{path}:{no}: {len(cells)} cells, expected {len(COLUMNS)}")
        if not _ID.fullmatch(cells[0]):
            raise UnmetFormatError(f"{path}:{no}: id '{cells[0]}' must be lower-case words and dashes")
        if any(not c for c in cells):
            raise UnmetFormatError(f"{path}:{no}: row '{cells[0]}' has an empty cell")
        if cells[0] in {r.id for r in out}:
            raise UnmetFormatError(f"{path}:{no}: id '{cells[0]}' appears twice")
        out.append(Row(*cells, line=no))
    return out


def _short(text: str, width: int = 80) -> str:
    return text if len(text) <= width else text[:width].rsplit(" ", 1)[0] + " …"


def gate(path: Path) -> tuple[bool, str]:
    """(release allowed, message naming every row that blocks it)."""
    held = rows(path)
    if not held:
        return True, f"{path}: no row; release allowed"
    names = "\n".join(f"  {r.id} (issue {r.issue}): {_short(r.what)}" for r in held)
    return False, (f"release refused: {path} holds {len(held)} row(s) not yet met:\n{names}\n"
                   "A row leaves the list only in the commit that makes its check pass.")


def main(argv: list[str]) -> int:
    if len(argv) < 2 or argv[1] not in ("gate", "count"):
        print("usage: python -m wuprefix.unmet gate|count [UNMET.md]", file=sys.stderr)
        return 2
    path = Path(argv[2]) if len(argv) > 2 else DEFAULT
    if argv[1] == "count":
        print(len(rows(path)))
        return 0
    allowed, message = gate(path)
    print(message, file=sys.stdout if allowed else sys.stderr)
    return 0 if allowed else 1


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
