"""``make arc-vectors``: write every arc's legal side-input states into
``vectors.TABLE`` (from the catalogue and the adders' precharge wave,
``arcs.candidate_arcs``; no simulation).  The committed table shows in a
diff when a catalogue or tree change alters the states a Liberty envelopes.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from ..cells import CELLS, cell as lookup
from .arcs import candidate_arcs, format_vector

VECTORS_PY = Path(__file__).with_name("vectors.py")
BLOCK = re.compile(r"(# --- TABLE \(generated\) ---\n).*?(# --- end TABLE ---)", re.S)


def table_source(names: list[str]) -> str:
    """The TABLE block: per cell and arc, its legal states, one a line."""
    lines = ["TABLE: dict[str, dict[str, tuple[str, ...]]] = {"]
    for name in names:
        c = lookup(name)
        lines.append(f"    {name!r}: {{")
        for arc, states in candidate_arcs(c):
            lines.append(f"        {arc.key!r}: (")
            lines += [f"            {format_vector(c, s)!r}," for s in states]
            lines.append("        ),")
        lines.append("    },")
    lines.append("}")
    return "\n".join(lines)


def write_table(names: list[str], path: Path = VECTORS_PY) -> None:
    text = path.read_text()
    if not BLOCK.search(text):
        raise RuntimeError(f"{path}: no '# --- TABLE (generated) ---' block")
    path.write_text(BLOCK.sub(lambda m: m.group(1) + table_source(names) + "\n" + m.group(2),
                              text))


def main(argv: list[str]) -> int:
    names = sorted(CELLS)
    write_table(names)
    arcs = [(n, a, s) for n in names for a, s in candidate_arcs(lookup(n))]
    many = [x for x in arcs if len(x[2]) > 1]
    print(f"{VECTORS_PY}: {len(arcs)} arcs of {len(names)} cells, {len(many)} with more than "
          f"one legal state ({sum(len(s) for _, _, s in many)} states)")
    return 0


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
