"""``make lib``: characterise every catalogue cell in every legal state of
every arc, write one Liberty per corner (the envelope of the states) and
``reports/arc_vectors.md``."""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

from .. import kit
from ..cells import CELLS
from .arcs import ArcError
from .characterise import OUT, characterise
from .decks import DeckError
from .sources import SourceError, cell_netlist
from .statereport import REPORT, report
from .vectors import cell_arcs
from .views import CORNER_NAMES, liberty_path
from .write import liberty_text


def generate(views: Path, work: Path, workers: int, names: list[str] | None = None) -> dict:
    """Characterise ``names`` (default: every catalogue cell) and write one Liberty
    per corner into ``views``."""
    data = characterise(sorted(names or CELLS), CORNER_NAMES, workers, work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "characterised.json").write_text(json.dumps(data, indent=1))
    views.mkdir(parents=True, exist_ok=True)
    for k in CORNER_NAMES:
        liberty_path(views, k).write_text(liberty_text(data, k))
    return data


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="wuprefix.liberty.generate", description=__doc__.splitlines()[0])
    ap.add_argument("--views", type=Path, default=kit.REPO / "views")
    ap.add_argument("--work", type=Path, default=OUT)
    ap.add_argument("--report", type=Path, default=REPORT)
    args = ap.parse_args(argv[1:])
    try:
        for name in sorted(CELLS):
            cell_netlist(name)
            cell_arcs(CELLS[name])
        data = generate(args.views, args.work, int(os.environ.get("JOBS", os.cpu_count() or 2)))
    except (DeckError, SourceError, ArcError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    args.report.write_text(report(data))
    for k in CORNER_NAMES:
        print(liberty_path(args.views, k))
    n = len(data["corners"][CORNER_NAMES[0]]["cells"])
    print(f"{args.report}\n{n} cells, {len(CORNER_NAMES)} corners, {data['decks']} decks, "
          f"{data['seconds']} s")
    return 0


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
