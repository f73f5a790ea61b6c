"""Read a written comparison report back and trace every table figure.

For each corner table: every absolute figure must be the printed value of
the run's own result for its row and adder; every normalised figure must be
the ratio of the results' values to domino's and must also agree with the
ratio of the two printed absolute figures within their rounding; every
quoted paper figure must be the paper's.  Returns the problems found (an
empty list when every figure traces).
"""
from __future__ import annotations

import re

from . import paper, report
from .tables import NORM, ROWS, TITLE, ratio, value

_BY_TITLE = {v: k for k, v in TITLE.items()}
_CORNER = {v.split(" ", 1)[0]: k for k, v in report.CORNER_TITLE.items()}


def _tables(text: str):
    """(corner, header cells, rows of cells) of each corner section."""
    for m in re.finditer(r"^## (\w+) \(.*?\)\n\n((?:\|.*\n)+)", text, re.M):
        corner = _CORNER.get(m.group(1))
        if corner is None:
            continue
        lines = m.group(2).strip().splitlines()
        split = [[c.strip() for c in l.strip().strip("|").split("|")] for l in lines]
        yield corner, split[0], split[2:]


def _places(fmt: str) -> int:
    m = re.search(r"\.(\d+)f", fmt)
    return int(m.group(1)) if m else 0


def _ratio_bounds(a: float, d: float, fa: str) -> tuple[float, float]:
    da = 0.5 * 10 ** -_places(fa)
    lo = (a - da) / (d + da) if d + da else float("-inf")
    hi = (a + da) / (d - da) if d - da > 0 else float("inf")
    return lo, hi


def check(text: str, res: dict) -> list[str]:
    bad, seen = [], 0
    rows = {r.label.strip(): r for r in ROWS}
    t = paper.tables()
    for corner, head, body in _tables(text):
        for cells in body:
            row = rows.get(cells[0])
            if row is None:
                bad.append(f"{corner}: row '{cells[0]}' is not a row of the results")
                continue
            printed = dict(zip(head[1:], cells[1:]))
            for col, got in printed.items():
                where = f"{corner} / {row.label} / {col}"
                if col in _BY_TITLE:
                    want = report._fmt(row.fmt, value(res, row, _BY_TITLE[col], corner))
                    seen += 1
                elif col.endswith("/dom") and col[:-4] in _BY_TITLE:
                    style = _BY_TITLE[col[:-4]]
                    r = ratio(res, row, style, corner) if row.normalise else None
                    want = report._fmt(NORM, r) if row.normalise else ""
                    seen += 1
                    a, d = printed.get(col[:-4]), printed.get(TITLE["dom"])
                    if row.normalise and r is not None and a not in (None, "—") and \
                            d not in (None, "—"):
                        lo, hi = _ratio_bounds(float(a), float(d), row.fmt)
                        if not lo - 0.005 <= float(got) <= hi + 0.005:
                            bad.append(f"{where}: {got} does not follow from {a} / {d}")
                elif col.startswith("paper"):
                    tb, style, _ = next(p for p in report.PAPER_COLS if p[2] == col)
                    want = report._paper_cell(row, t, tb, style, corner)
                else:
                    bad.append(f"{where}: unknown column")
                    continue
                if got != want:
                    bad.append(f"{where}: printed {got!r}, the results give {want!r}")
    if not seen:
        bad.append("no corner table found in the report")
    return bad + _regenerated(text, res)


def _table_after(text: str, heading: str) -> list[str]:
    m = re.search(rf"^## {re.escape(heading)}.*?\n((?:\|[^\n]*\n)+)", text, re.M | re.S)
    return m.group(1).rstrip("\n").splitlines() if m else []


def _regenerated(text: str, res: dict) -> list[str]:
    """The chain and contention tables: printed exactly as the results give them."""
    bad = []
    for heading, make in (("64-bit critical path", report.chain_table),
                          ("Even-node contention", report.contention_table)):
        want = make(res)
        if not want[0].startswith("|"):
            continue
        got = _table_after(text, heading)
        if got != want:
            bad.append(f"table '{heading}' differs from the results: "
                       f"{next((g for g, w in zip(got, want) if g != w), 'length')}")
    return bad


# ---------------------------------------------------------------- matrix section
def _matrix_tables(text: str):
    """(title, header cells, rows of cells) of each table in the matrix section."""
    from .matrix_report import HEADING
    at = text.find(HEADING)
    if at < 0:
        return
    for m in re.finditer(r"^### (.+?)\n\n((?:\|.*\n)+)(?:\n((?:\|.*\n)+))?", text[at:], re.M):
        for block in (m.group(2), m.group(3)):
            if block:
                split = [[c.strip() for c in l.strip().strip("|").split("|")]
                         for l in block.strip().splitlines()]
                yield m.group(1), split[0], split[2:]


def _matrix_cell(entries, design, col, corner, printed) -> str | None:
    """The problem with one printed cell of a corner table, or None."""
    from . import matrix_report as mr
    e = entries[design]
    info = {"tree": mr.TREE_NAMES[e["tree"]], "n": str(e["n"]), "style": TITLE[e["style"]]}
    absolute = dict(mr.ABSOLUTE)
    norm = {h: (label, ref) for h, label, ref in mr.NORMALISED}
    got = printed[col]
    if col in info:
        want = info[col]
    elif col in absolute:
        row = mr._ROW[absolute[col]]
        want = report._fmt(row.fmt, mr.value(entries, design, absolute[col], corner))
    elif col in norm:
        label, ref = norm[col]
        want = report._fmt(NORM, mr.ratio(entries, design, label, ref, corner))
        if want != got:
            return f"printed {got!r}, the results give {want!r}"
        return _matrix_ratio_follows(entries, design, label, ref, corner, got)
    else:
        return "unknown column"
    return None if got == want else f"printed {got!r}, the results give {want!r}"


def _matrix_ratio_follows(entries, design, label, ref, corner, got) -> str | None:
    """A normalised figure must follow from the two absolute figures as printed."""
    from . import matrix_report as mr
    fmt = mr._ROW[label].fmt
    a = mr.value(entries, design, label, corner)
    d = mr.value(entries, mr.reference(entries, design, ref), label, corner)
    if got == "—" or a is None or not d:
        return None
    pa, pd = float(report._fmt(fmt, a)), float(report._fmt(fmt, d))
    lo, hi = _ratio_bounds(pa, pd, fmt)
    return None if lo - 0.005 <= float(got) <= hi + 0.005 else \
        f"{got} does not follow from {pa} / {pd}"


def check_matrix(text: str, entries: dict) -> list[str]:
    """Every figure of the matrix section against ``entries`` (compare_matrix.json);
    the runs table must be exactly what the entries give.  No section and no
    entries: nothing to check."""
    from . import matrix_report as mr
    if mr.HEADING not in text:
        return ["compare_matrix.json holds entries but the report has no matrix section"] \
            if entries else []
    bad, seen, rows = [], set(), set()
    titles = {v: k for k, v in report.CORNER_TITLE.items()}
    for title, head, body in _matrix_tables(text):
        if title == "Runs":
            want = mr.runs_table(entries)
            got = ["| " + " | ".join(c) + " |" for c in [head] + body]
            if len(got) != len(want) - 1 or got != [want[0]] + want[2:]:
                bad.append("runs table differs from the results")
            continue
        corner = titles.get(title)
        if corner is None:
            bad.append(f"matrix: unknown table '{title}'")
            continue
        for cells in body:
            design = cells[0]
            if design not in entries or corner not in entries[design]["corners"]:
                bad.append(f"matrix {corner}: row '{design}' is not in the results")
                continue
            rows.add((design, corner, head[1]))
            printed = dict(zip(head[1:], cells[1:]))
            for col in printed:
                problem = _matrix_cell(entries, design, col, corner, printed)
                seen.add(col)
                if problem:
                    bad.append(f"matrix {corner} / {design} / {col}: {problem}")
    kinds = {"tree": "absolute", mr.NORMALISED[0][0]: "normalised"}
    want = {(d, k, h) for d, e in entries.items() for k in e["corners"] for h in kinds}
    bad += [f"matrix {k}: {d} has results but no row in the {kinds[h]} table"
            for d, k, h in sorted(want - rows)]
    return bad
