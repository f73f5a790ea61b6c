"""``reports/front.md``: the fronts' table, plot and the answer read off them.

Written from the front's entries alone (``reports/front.json``), every
figure through ``figures`` (the comparison's row definitions) and every
verdict through ``crossing``.
"""
from __future__ import annotations

from pathlib import Path

from ..compare.report import contention_table, corner_order
from ..compare.run import contention_failures
from ..compare.tables import TITLE
from ..tree import static_ref
from . import crossing, figures, sizings

HEAD = ("style", "sizing", "design", "cells by drive", "evaluation (ps)", "precharge (ps)",
        "energy per add (pJ)", "of which clock tree (pJ)", "E·D (pJ·ps)", "cell area (µm²)",
        "on the front")
CORNER_TITLE = {"typ": "typ (1.20 V, 25 °C)", "slow": "slow (1.08 V, 125 °C)",
                "fast": "fast (1.32 V, −40 °C)"}


def _table(head, rows) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"] + \
        ["| " + " | ".join(r) + " |" for r in rows]


def ordered(entries: dict[str, dict]) -> list[str]:
    """Style, then sizing in the order of ``sizings`` (unknown sizings last)."""
    known = sizings.all_designs()
    return sorted(entries, key=lambda d: (sizings.STYLES.index(entries[d]["style"]),
                                          known.index(d) if d in known else len(known), d))


def _drives(e: dict) -> str:
    return ", ".join(f"{n} at {k}" for k, n in e.get("drives", {}).items()) or "—"


def corner_table(entries: dict[str, dict], corner: str) -> list[str]:
    rows = []
    for style in sizings.STYLES:
        sub = {d: e for d, e in entries.items() if e["style"] == style}
        on = {p.design for p in crossing.front(figures.points(sub, corner))}
        for d in ordered(sub):
            e = sub[d]
            rows.append([TITLE[style], e.get("sizing", "—"), f"`{d}`", _drives(e)] +
                        [figures.fmt(c, figures.value(e, c, corner))
                         for c in ("eval", "pre", "energy", "clock", "ed", "cell_area")] +
                        ["yes" if d in on else "no"])
    return _table(HEAD, rows)


def _pt(p: crossing.Point) -> str:
    return f"{p.delay_ps:.0f} ps, {p.energy_pJ:.3f} pJ (`{p.design}`)"


def verdict_line(v: crossing.Verdict) -> str:
    p = v.point
    if v.kind == "unreached":
        return (f"at {_pt(p)} it is faster than every static sizing measured: no static "
                f"adder reaches that delay")
    word = "beats" if v.kind == "beats" else "loses to"
    return (f"at {_pt(p)} it {word} the static adder, whose least energy at that delay is "
            f"{_pt(v.static)}: static / dynamic energy {v.ratio:.2f}"
            + (f" ({100 * (1 - 1 / v.ratio):.0f} % less energy)" if v.kind == "beats" else ""))


def summary(vs: list[crossing.Verdict]) -> str:
    beats = [v for v in vs if v.kind == "beats"]
    if beats:
        best = max(beats, key=lambda v: v.ratio)
        return (f"beats the static adder in energy at {len(beats)} of {len(vs)} sizings, "
                f"from {min(v.point.delay_ps for v in beats):.0f} ps; at most by "
                f"{best.ratio:.2f}x at {best.point.delay_ps:.0f} ps (`{best.point.design}`)")
    lost = [v for v in vs if v.kind == "loses"]
    if not lost:
        return "is faster than every static sizing at every sizing (no energy to compare)"
    near = min(lost, key=lambda v: 1 / v.ratio)
    return (f"never beats the static adder in energy: at every delay it reaches, a static "
            f"sizing is as fast with less energy (closest: `{near.point.design}`, "
            f"{1 / near.ratio:.2f}x the static energy)")


def answer(entries: dict[str, dict], corner: str) -> list[str]:
    static = figures.points({d: e for d, e in entries.items() if e["style"] == "static"},
                            corner)
    lines = [f"### {CORNER_TITLE.get(corner, corner)}", ""]
    if not static:
        return lines + ["No static sizing measured at this corner.", ""]
    for style in ("dom", "d3l", "oe"):
        pts = figures.points({d: e for d, e in entries.items() if e["style"] == style}, corner)
        if not pts:
            continue
        vs = crossing.verdicts(pts, static)
        lines.append(f"- **{TITLE[style]}** {summary(vs)}:")
        lines += [f"  - {verdict_line(v)};" for v in vs]
    return lines + [""]


def fastest_table(entries: dict[str, dict], corner: str = "typ") -> list[str]:
    static = figures.points({d: e for d, e in entries.items() if e["style"] == "static"},
                            corner)
    if not static:
        return []
    s = crossing.fastest(static)
    rows = []
    for style in ("dom", "d3l", "oe"):
        pts = figures.points({d: e for d, e in entries.items() if e["style"] == style}, corner)
        if pts:
            f = crossing.fastest(pts)
            rows.append([TITLE[style], f"`{f.design}`", f"{f.delay_ps:.0f}", f"`{s.design}`",
                         f"{s.delay_ps:.0f}", f"{f.delay_ps / s.delay_ps:.2f}"])
    return _table(("style", "its fastest sizing", "evaluation (ps)", "static's fastest",
                   "evaluation (ps)", "style / static"), rows)


def runs_table(entries: dict[str, dict]) -> list[str]:
    rows = [[f"`{d}`", f"{entries[d]['area']['core_um2']:.0f}", ", ".join(entries[d]["corners"]),
             f"{entries[d]['vectors']['energy']} ({entries[d]['plan']['random']} random + "
             f"{len(entries[d]['vectors']['delay'])} delay)",
             f"{entries[d]['ngspice_s']:.0f}", f"{entries[d]['wall_s']:.0f} "
             f"({entries[d]['jobs']} jobs)",
             " / ".join(entries[d]["digest"][k] for k in ("netlist", "spef", "cells"))]
            for d in ordered(entries)]
    return _table(("design", "core (µm²)", "corners", "energy vectors", "ngspice (s)", "wall (s)",
                   "digest netlist / SPEF / cells"), rows)


def contention(entries: dict[str, dict]) -> list[str]:
    """The odd/even sizings' even nodes against their keepers, per corner."""
    lines = ["## Even-node contention of the odd/even sizings", "",
             "Each odd/even sizing as routed, every even node's pull-up, keeper and pull-down "
             "on supplies of their own (`compare.contention`, the comparison's check: delay "
             "vectors and 16 random ones, each with its precharge): the peak current through "
             "pull-up and pull-down at once against the node's keeper peak, and a copy "
             "without the extra NMOS (the planted fault), which must exceed it.", ""]
    for d in ordered({d: e for d, e in entries.items() if e["style"] == "oe"}):
        e = entries[d]
        bad = contention_failures(e["contention"], f"`{d}` ")
        at = corner_order(e["contention"])
        verdict = "; ".join(bad) if bad else (
            f"every even node at or below its keeper at {', '.join(at)}, the "
            "planted fault caught" if e["contention"] else "not run")
        lines += [f"`{d}` ({e.get('sizing', '—')}; {_drives(e)}): {verdict}.", ""]
        lines += contention_table({"contention": e["contention"]}) + [""]
    return lines


def method(entries: dict[str, dict]) -> list[str]:
    kit = static_ref.kit_drives()
    return [
        "Each point is one 8-bit Kogge–Stone adder routed and signed off by `make adder`'s "
        "steps (gate-level checks, ORFS, integrity, kit DRC and LVS) and simulated in ngspice "
        "by the comparison's row benches (`python -m wuprefix.compare --design`'s "
        "`compare.matrix`): its cells' extracted netlists and the routed SPEF, the "
        "comparison's stimulus, flip-flop loads, protocol and thresholds.  Evaluation delay: "
        "the slowest output over the delay vectors (checked on the netlist to reach every dot "
        "level and ripple the longest precharge chain); precharge delay: the last 50 % "
        "crossing of any net a dynamic cell drives after the precharge edge (dynamic styles "
        "only; thresholds as in `compare.md`'s *How it was measured*); energy per add: every supply "
        "(logic, domino clock tree, input drivers) over the random and delay vectors, each "
        "with its precharge; E·D: energy per add times evaluation delay.",
        "",
        "Sizings: a dynamic style at drive 1 on every dot operator and sum XOR (`_d1`), by "
        "logical effort (`DRIVE=auto`, the design of `make pnr`, routed in `pnr/ks8_<style>/`'s "
        "fixed die), at drive 2 (`_d2`) and at drive 4 (`_d4`: the dots and propagate cells "
        "stay at drive 2, the largest drawn; the sum XOR at 4); the input buffers and the "
        "generate cells stay at drive 1 (`tree.drives`).  The forced drives' design folders are "
        "generated (`pnr/adder/`), the others are `pnr/ks8_*`; every 8-bit design has the same "
        "die and core (the generated die's minimum, `pnr/adder/floorplan.mk`, is "
        "`pnr/flow.mk`'s: core areas in the runs table).  The static adder: Yosys's Kogge–Stone "
        "mapped by ABC onto the kit's a21o, and2 and xor2 of one drive (`tree.static_ref`); "
        "the kit has "
        + "; ".join(f"{f} at {', '.join(map(str, d))}" for f, d in kit.items())
        + ", so its sizings are kit drive 1 (`ks8_static`, the reference) and kit drive 2 "
        "(a21o_2, and2_2, xor2_1); no drive 4 exists.  'Cells by drive': the dynamic "
        "adders' dot operators and sum XORs at each drive, the static adder's cells.",
        "",
        "A style's front is its Pareto set (no other sizing of the style both faster and "
        "lower in energy).  The static adder's energy at a delay is the least energy of a "
        "static sizing no slower than it (measured sizings only, no interpolation); a "
        "dynamic sizing beats it in energy when its own energy is lower (`front.crossing`).",
        ""]


def write(entries: dict[str, dict], out: Path, png_name: str,
          corners=sizings.CORNERS) -> str:
    lines = ["# Energy–delay fronts: the 8-bit adder by style and sizing", "",
             "Written by `make front` (`python -m wuprefix.front`) from `front.json` beside "
             "this file.", ""]
    lines += method(entries)
    for k in corners:
        lines += [f"## Figures at {CORNER_TITLE.get(k, k)}", ""] + corner_table(entries, k) + [""]
    lines += ["## Energy against delay", "", f"![energy per add against evaluation delay]"
              f"({png_name})", "", "## The answer, read off the fronts", ""]
    for k in corners:
        lines += answer(entries, k)
    lines += ["### Fastest evaluation per style against the static adder's fastest, typ", ""]
    lines += fastest_table(entries, "typ") + [""] + contention(entries)
    lines += ["## Runs", ""] + runs_table(entries)
    lines += ["", "ngspice: the design's jobs' own run times added up; wall: from the start of "
              "the batch its row was simulated in (every design of a batch shares one pool of "
              "ngspice processes) to its last job.", ""]
    text = "\n".join(lines)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text
