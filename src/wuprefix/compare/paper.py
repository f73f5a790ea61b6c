"""The paper's Tables I and II, read from the seed text at report time.

Frustaci, Lanuzza, Zicari, Perri, Corsonello, "Designing High-Speed Adders
in Power-Constrained Environments", IEEE TCAS-II 56(2), Feb. 2009.  The
figures are not copied into the repository: they are read from the paper's
text (``../shared/seeds/`` beside the repository, or ``WUPREFIX_PAPER``)
when the report is written, and quoted there with the citation.  Table II
is given in absolute units; the report normalises it to domino, as Table I
is.  The paper's corners (TT 25 °C, SS 125 °C, FF -55 °C) are set beside
this study's typ, slow and fast.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from .. import kit

CITATION = ("F. Frustaci, M. Lanuzza, P. Zicari, S. Perri, P. Corsonello, \"Designing "
            "High-Speed Adders in Power-Constrained Environments\", IEEE Trans. Circuits "
            "Syst. II, vol. 56, no. 2, pp. 172-176, Feb. 2009")
SEED = "000_d5d955b37d17d045.txt"
CORNER = {"TT": "typ", "SS": "slow", "FF": "fast"}
STYLE = {"Domino": "dom", "D3L": "d3l", "New": "oe"}
# Column order of each table, as printed in the paper.
TABLE_I = ("pre", "eval", "energy", "clock_share", "ed")
TABLE_II = ("pre", "eval", "energy", "clock_energy", "ed", "leak", "clock_leak", "area")


class PaperError(ValueError):
    pass


def path() -> Path:
    return Path(os.environ.get("WUPREFIX_PAPER") or kit.REPO.parent / "shared" / "seeds" / SEED)


def _table(text: str, title: str, columns: tuple[str, ...], where: str) -> dict:
    m = re.search(rf"^TABLE {title}\s*$(.*?)(?=^TABLE |^Fig\. |\Z)", text, re.M | re.S)
    if not m:
        raise PaperError(f"{where}: no TABLE {title}")
    out: dict[str, dict[str, dict[str, float]]] = {}
    corner = None
    for line in m.group(1).splitlines():
        cells = line.split("\t")
        if len(cells) < 2 + len(columns) or cells[1].strip() not in STYLE:
            continue
        if cells[0].strip():
            corner = CORNER.get(cells[0].strip()[:2])
        if corner is None:
            raise PaperError(f"{where}: TABLE {title}: row without a corner: {line!r}")
        vals = [float(c.strip().rstrip("%")) for c in cells[2:2 + len(columns)]]
        out.setdefault(corner, {})[STYLE[cells[1].strip()]] = dict(zip(columns, vals))
    if not out:
        raise PaperError(f"{where}: TABLE {title}: no rows read")
    return out


def tables(source: Path | None = None) -> dict | None:
    """{"I": corner -> style -> figures, "II": ...}; None if the paper is not there."""
    source = source or path()
    if not source.exists():
        return None
    text = source.read_text()
    return {"I": _table(text, "I", TABLE_I, str(source)),
            "II": _table(text, "II", TABLE_II, str(source))}


def normalised_ii(t: dict) -> dict:
    """Table II divided by domino's figure, per corner (as Table I presents it)."""
    out = {}
    for corner, styles in t["II"].items():
        ref = styles["dom"]
        out[corner] = {s: {k: (v / ref[k] if ref[k] else None) for k, v in f.items()}
                       for s, f in styles.items()}
    return out
