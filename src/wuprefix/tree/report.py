"""``make logic-report``: reports/logic.md from freshly built and simulated adders.

Every figure is recomputed here: netlists are rewritten, cell counts, depth
and precharge chain are read back from the netlists (``netcheck``), and the
simulations run again.
"""
from __future__ import annotations

import argparse
from pathlib import Path

from .. import kit
from ..cells import CELL_DRIVES, DRIVEN_FUNCTIONS, DRIVES, cell
from . import build, cellsim, drives, models, sim, static_ref
from .netcheck import Netlist, cell_counts, level_errors, variant_errors
from .trees import NAMES as TREE_NAMES

FUNCTION_NAMES = {"gg": "generate dots", "gp": "propagate dots", "p": "propagate cells",
                  "xor2": "sum XOR"}
STYLE_NAMES = {"dom": "domino", "d3l": "conventional D3L", "oe": "odd/even D3L",
               "static": "static reference (Yosys)"}


def _rule_checks(nl: Netlist) -> str:
    errs = level_errors(nl) + variant_errors(nl)
    return "PASS" if not errs else "FAIL: " + "; ".join(errs[:3])


def _evens(counts) -> int:
    return sum(k for c, k in counts.items() if "_even_" in c)


def _sim_text(r: sim.Result, n: int) -> str:
    kind = "exhaustive" if n <= 8 else "random + corner"
    return f"{'PASS' if r.ok else 'FAIL'} ({kind}: {r})"


def _dynamic_section(a: build.Adder, r: sim.Result) -> list[str]:
    text = a.netlist.read_text()
    nl, counts = Netlist(text), cell_counts(text)
    lines = [f"### {TREE_NAMES[a.tree]}, {STYLE_NAMES[a.kind]}, n = {a.n} "
             f"(`{a.netlist.name}`)", "",
             f"- dot-operator levels: {nl.levels()}",
             f"- precharge chain: {nl.precharge_chain()} dot level(s)"
             + (" (clock precharges every level at once)" if a.kind == "dom" else ""),
             f"- odd/even rule (precharge two dots back; extra NMOS exactly where the precharge "
             f"inputs fall first): {_rule_checks(nl)}; {_evens(counts)} even cells"
             if a.kind == "oe" else "- odd/even rule: not applicable",
             f"- simulation: {_sim_text(r, a.n)}",
             f"- cells: {sum(counts.values())} total", ""]
    lines += ["| cell | count |", "|---|---|"]
    lines += [f"| {c} | {k} |" for c, k in sorted(counts.items())]
    return lines + [""]


def _static_section(adders: list[build.Adder], results) -> list[str]:
    lines = ["## Static reference", "",
             f"Yosys `techmap -map +/choices/kogge-stone.v; techmap; abc -liberty <typ lib> "
             f"-dont_use <all but {', '.join(static_ref.ALLOWED)}> -script \"{static_ref.ABC_SCRIPT}\"`.",
             "Area is the sum of the Liberty cell areas (typ 1.20 V 25 C).",
             "The same flow with `-script \"+strash;dch,-f;map;topo\"` gives 9 a21o, 13 and2, "
             "14 xor2 at 8 bits and a netlist that fails this bench (ABC choices without an "
             "inverter in the library); see wuprefix/tree/static_ref.py.", "",
             "| n | a21o_1 | and2_1 | xor2_1 | area (um^2) | simulation |", "|---|---|---|---|---|---|"]
    for a in adders:
        ref = static_ref.summarize(a.netlist)
        c = [ref.counts.get(x, 0) for x in static_ref.ALLOWED]
        lines.append(f"| {a.n} | {c[0]} | {c[1]} | {c[2]} | {ref.area:.1f} | "
                     f"{_sim_text(results[a], a.n)} |")
    return lines + [""]


def _summary(adders: list[build.Adder], results) -> list[str]:
    lines = ["## Summary", "",
             "Precharge chain: dot levels a precharge wave ripples through (1 for domino: "
             "the clock).  Odd/even rule: `netcheck.level_errors` and `variant_errors` "
             "(`src/wuprefix/tree/PRECHARGE.md`).  Fights: PUN and PDN of one stage "
             "conducting together in the simulation (the cell models' contention monitor).",
             "", "| tree | style | n | cells | levels | precharge chain | even cells | "
             "odd/even rule | simulation | fights |", "|---|---|---|---|---|---|---|---|---|---|"]
    for a in adders:
        text = a.netlist.read_text()
        nl, counts, r = Netlist(text), cell_counts(text), results[a]
        rule = _rule_checks(nl).split(":")[0] if a.kind == "oe" else "—"
        lines.append(f"| {TREE_NAMES[a.tree]} | {STYLE_NAMES[a.kind]} | {a.n} | "
                     f"{sum(counts.values())} | {nl.levels()} | {nl.precharge_chain()} | "
                     f"{_evens(counts) if a.kind == 'oe' else '—'} | {rule} | "
                     f"{'PASS' if r.ok else 'FAIL'} | {r.fights} |")
    return lines + [""]


def _drive_counts(a: build.Adder) -> str:
    counts = cell_counts(a.netlist.read_text())
    by = {d: sum(k for c, k in counts.items() if cell(c).function in DRIVEN_FUNCTIONS
                 and cell(c).drive == d) for d in DRIVES}
    return " / ".join(str(by[d]) for d in DRIVES)


def _drives_section(adders: list[build.Adder], uniform: list[build.Adder], results) -> list[str]:
    lines = ["## Drives", "",
             "Every adder above is built at drive 1, the default (the paper's sizing; "
             "`DRIVE=1|2|4` forces one drive on every cell that has it, a cell drawn only up to a "
             "smaller drive taking its largest). `DRIVE=auto` lets the generator "
             "(`wuprefix.tree.drives`) choose each cell's drive, as counted below: from the "
             "outputs back, a cell's load is its readers' input "
             "capacitance at the drives already chosen for them (`sizing.json`, `pin_fF`) plus "
             "its net's wire (length from span and fan-out, capacitance per µm and per pin, "
             "fitted on the routed 8-bit adders) plus the flip-flop D pin on an output; the "
             "smallest drive whose electrical effort load / input capacitance is at most "
             f"{drives.EFFORT:g} is taken (the largest when none is).  Cells with drives: "
             + "; ".join(f"{FUNCTION_NAMES[f]} {', '.join(map(str, ds))}"
                         for f, ds in CELL_DRIVES.items())
             + "; the buffers and generate cells stay at drive 1.  Not the default: drive 1 is "
             "the paper's sizing and the lowest energy–delay product of the 8-bit adders "
             "measured at each sizing (`reports/front.md`).", "",
             "| tree | style | n | dot, propagate and sum cells at drive 1 / 2 / 4 with `DRIVE=auto` |",
             "|---|---|---|---|"]
    for a in adders:
        lines.append(f"| {TREE_NAMES[a.tree]} | {STYLE_NAMES[a.kind]} | {a.n} | "
                     f"{_drive_counts(a)} |")
    lines += ["", "The 8-bit Kogge–Stone adders at each drive setting (all 65,536 pairs, "
              "contention monitor on):", "", "| style | DRIVE | cells at 1 / 2 / 4 | simulation "
              "| fights |", "|---|---|---|---|---|"]
    for a in uniform:
        r = results[a]
        lines.append(f"| {STYLE_NAMES[a.kind]} | {a.drive} | {_drive_counts(a)} | "
                     f"{_sim_text(r, a.n)} | {r.fights} |")
    return lines + [""]


def render(adders: list[build.Adder], results, cells: sim.Result,
           uniform: list[build.Adder] = (), auto: list[build.Adder] = ()) -> str:
    dynamic = [a for a in adders if a.kind != "static"]
    static = [a for a in adders if a.kind == "static"]
    head = ["# Logic: prefix adders (Kogge-Stone, Brent-Kung, Han-Carlson), gate level", "",
            "Generated by `make logic-report` (wuprefix.tree.report); do not edit.", "",
            "Each vector: precharge (A = B = 0, CLK low; outputs must read 0 with no X), "
            "then evaluate; {COUT, S} is compared with a + b computed by the bench. "
            "n = 8 runs all 65,536 pairs, wider adders run corner pairs plus 3,000 "
            "seeded random pairs.  Cell models come from the catalogue's networks "
            "(wuprefix.tree.models), each one unit of delay, with a contention monitor "
            "on every dynamic stage.", "",
            f"Cell models against the catalogue's logic functions: "
            f"{'PASS' if cells.ok else 'FAIL'} ({cells.vectors} checks, {cells.errors} wrong).", ""]
    body = _summary(dynamic, results) + _static_section(static, results)
    body += _drives_section(list(auto), list(uniform), results) + ["## Details", ""]
    for a in dynamic:
        body += _dynamic_section(a, results[a])
    return "\n".join(head + body)


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=kit.REPO / "reports" / "logic.md")
    ap.add_argument("--build", type=Path, default=kit.BUILD / "adders")
    args = ap.parse_args(argv)
    adders = build.write_all(args.build)
    folder = args.build / "drives"
    models.write(folder / build.MODELS)
    # What DRIVE=auto would choose for every adder (netlists only: the table
    # counts cells); the 8-bit ones are simulated with every forced drive.
    auto = [build.write_dynamic(a.n, a.kind, folder, a.tree, drives.AUTO)
            for a in adders if a.kind != "static"]
    # The 8-bit adders at every drive setting: the default ones are drive 1.
    ks8 = [a for a in adders if (a.tree, a.n) == ("ks", 8) and a.kind != "static"]
    others = [build.write_dynamic(8, a.kind, folder, "ks", d) for a in ks8
              for d in (*DRIVES, drives.AUTO) if d != drives.DEFAULT]
    uniform = sorted(ks8 + others, key=lambda a: (list(STYLE_NAMES).index(a.kind), str(a.drive)))
    results = build.simulate(adders + others, args.build / "sim", args.build / "vectors")
    cells = cellsim.simulate(args.build / build.MODELS, args.build / "sim" / "cells")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(adders, results, cells, uniform, auto))
    print(args.out)


if __name__ == "__main__":
    main()
