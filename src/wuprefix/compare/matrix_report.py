"""The matrix section of ``reports/compare.md``: one row per routed (tree, n, style).

Written from ``reports/compare_matrix.json`` (``store``) alone, at the end of
the report, below the 8-bit sections, which it leaves as they are.  Per
corner, a table of absolute figures and a table normalised to the same tree
and width's domino adder and to the static reference of the width
(``ks<n>_static``); then one table of what each row's run was (vectors,
coverage of the delay set, contention, run time, digests).  Every figure is
printed through the row definitions of ``tables`` from the entry's own
results; ``trace.check_matrix`` reads it back.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..tree.trees import NAMES as TREE_NAMES
from .report import CORNER_TITLE, _fmt, corner_order
from .tables import NORM, ROWS, TITLE

HEADING = "## Matrix of adders: every routed generated adder"
STYLE_ORDER = ("dom", "d3l", "oe", "static")
TREE_ORDER = ("ks", "bk", "hc")
_ROW = {r.label.strip(): r for r in ROWS}
# Absolute columns: header -> the 8-bit table's row it prints.
ABSOLUTE = (("evaluation (ps)", "evaluation delay (ps)"),
            ("precharge (ps)", "precharge delay (ps)"),
            ("energy per add (pJ)", "energy per add (pJ)"),
            ("of which clock tree (pJ)", "of which clock tree (pJ)"),
            ("E·D (pJ·ps)", "E·D (pJ·ps)"),
            ("leakage low (µA)", "leakage, outputs low (µA)"),
            ("leakage high (µA)", "leakage, outputs high (µA)"),
            ("cell area (µm²)", "cell area (µm²)"),
            ("core area (µm²)", "routed core area (µm²)"))
# Normalised columns: header -> (row, reference: "dom" same tree and n, "static" same n).
NORMALISED = tuple((f"{h.split(' (')[0]} /{ref}", label, ref)
                   for ref, cols in (("dom", (0, 1, 2, 4, 5, 7)), ("static", (0, 2, 4, 7)))
                   for h, label in (ABSOLUTE[i] for i in cols))
RUNS_HEAD = ("design", "energy vectors", "carry levels / dot levels",
             "precharge ripple / chain", "contention (intact; fault)", "phase (ns)",
             "ngspice (s)", "wall (s)", "digest netlist / SPEF / cells")


def order(entries: dict[str, dict]) -> list[str]:
    def key(d):
        e = entries[d]
        return (e["n"], TREE_ORDER.index(e["tree"]), STYLE_ORDER.index(e["style"]))
    return sorted(entries, key=key)


def corner_entry(e: dict, corner: str) -> dict | None:
    """The entry at one corner in the shape the 8-bit rows read (with its area)."""
    c = e["corners"].get(corner)
    return None if c is None else dict(c, area=e["area"])


def value(entries: dict, design: str, label: str, corner: str) -> float | None:
    e = entries.get(design)
    c = None if e is None else corner_entry(e, corner)
    return None if c is None else _ROW[label].get(c, e["style"])


def reference(entries: dict, design: str, ref: str) -> str:
    e = entries[design]
    return f"ks{e['n']}_static" if ref == "static" else f"{e['tree']}{e['n']}_dom"


def ratio(entries: dict, design: str, label: str, ref: str, corner: str) -> float | None:
    v = value(entries, design, label, corner)
    r = value(entries, reference(entries, design, ref), label, corner)
    return None if v is None or not r else v / r


def _table(head, rows) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"] + \
        ["| " + " | ".join(r) + " |" for r in rows]


def absolute_table(entries: dict, corner: str) -> list[str]:
    rows = []
    for d in order(entries):
        e = entries[d]
        if corner not in e["corners"]:
            continue
        rows.append([d, TREE_NAMES[e["tree"]], str(e["n"]), TITLE[e["style"]]] +
                    [_fmt(_ROW[label].fmt, value(entries, d, label, corner))
                     for _, label in ABSOLUTE])
    return _table(["design", "tree", "n", "style"] + [h for h, _ in ABSOLUTE], rows)


def normalised_table(entries: dict, corner: str) -> list[str]:
    rows = [[d] + [_fmt(NORM, ratio(entries, d, label, ref, corner))
                   for _, label, ref in NORMALISED]
            for d in order(entries) if corner in entries[d]["corners"]]
    return _table(["design"] + [h for h, _, _ in NORMALISED], rows)


def _contention(e: dict) -> str:
    c = e.get("contention", {})
    if not c:
        return "—"
    return ", ".join(f"{k}: {'pass' if v['intact']['passed'] else 'FAILS'}; "
                     f"{'caught' if not v['fault']['passed'] else 'NOT caught'}"
                     for k, v in c.items())


def _phases(e: dict) -> str:
    """Each corner's phase length as the row ran it (``bench.phase_s``)."""
    setup = e.get("setup", {})
    return ", ".join(f"{k} {setup[k]['phase_s'] * 1e9:.3g}" for k in corner_order(setup))


def runs_table(entries: dict) -> list[str]:
    rows = []
    for d in order(entries):
        e = entries[d]
        cov = e["coverage"]
        carry = f"{cov['carry_levels']} / {cov['dot_levels']}" if "dot_levels" in cov else \
            "carry from bit 0 through all bits"
        pre = f"{cov['precharge_levels']} / {cov['precharge_chain']}" \
            if "precharge_chain" in cov else "—"
        rows.append([d, f"{e['vectors']['energy']} ({e['plan']['random']} random + "
                        f"{len(e['vectors']['delay'])} delay)", carry, pre, _contention(e),
                     _phases(e), f"{e['ngspice_s']:.0f}",
                     f"{e['wall_s']:.0f} ({e['jobs']} jobs)",
                     " / ".join(e["digest"][k] for k in ("netlist", "spef", "cells"))])
    return _table(RUNS_HEAD, rows)


def section(entries: dict, stale: dict[str, str] | None = None) -> list[str]:
    """The section's lines; ``stale``: design -> why its row is stale (at writing)."""
    if not entries:               # no row stored: no section
        return []
    lines = [HEADING, ""]
    corners = [k for k in CORNER_TITLE if any(k in e["corners"] for e in entries.values())]
    lines += [
        "Written from `compare_matrix.json` beside this file: one entry per routed design, "
        "stored by `make adder` and `make matrix` (`python -m wuprefix.compare --design`). "
        "Each design is its routed layout simulated in ngspice with its cells' extracted "
        "parasitics and its SPEF, with the benches, stimulus, loads, protocol and thresholds "
        "of the 8-bit comparison (*How it was measured*, above). Delay vectors: the 8-bit set "
        "at the design's width, checked on its netlist to carry from bit 0 through all bits "
        "through every dot level and to ripple its longest precharge chain (*runs* table). "
        "Energy per add over the stated vectors (seeded random plus the delay vectors), each "
        "with its precharge; fewer random vectors than the 8-bit run's at 16 and 32 bits, "
        "for cost. Phases: the 8-bit comparison's up to 16 bits, half a base phase longer "
        "per doubling above (`bench.phase_s`); each row's in the *runs* table. Normalised "
        "columns: /dom to the domino adder of the same tree and width, "
        "/static to the static reference (kit cells, Yosys Kogge–Stone) of the width; "
        "— where the reference has no row.", ""]
    for k in corners:
        lines += [f"### {CORNER_TITLE[k]}", ""] + absolute_table(entries, k) + [""]
        lines += normalised_table(entries, k) + [""]
    lines += ["### Runs", ""] + runs_table(entries) + [""]
    if stale is not None:
        lines += ["Rows stale when this section was written (netlist, SPEF or cells changed "
                  "since their run, or not built here): " +
                  (", ".join(f"{d} ({why})" for d, why in sorted(stale.items()))
                   if stale else "none") + ".", ""]
    return lines


def replace_section(text: str, lines: list[str]) -> str:
    """``text`` with its matrix section (heading to the end) replaced by ``lines``."""
    head = re.search(rf"^{re.escape(HEADING)}\s*$", text, re.M)
    body = (text[:head.start()] if head else text).rstrip("\n") + "\n"
    return body + ("\n" + "\n".join(lines).rstrip("\n") + "\n" if lines else "")


def rewrite(report: Path, entries: dict, stale: dict[str, str] | None = None) -> str:
    text = replace_section(report.read_text() if report.exists() else "",
                           section(entries, stale))
    tmp = report.with_name(f".{report.name}.tmp")
    tmp.write_text(text)
    tmp.replace(report)
    return text
