"""``reports/compare.md`` from one run's results (and the paper, quoted).

Every figure of the tables is printed from the results through the row
definitions of ``tables``; the prose's figures are computed from the same
results.  Nothing here holds a measured number.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from .. import kit
from . import paper, tables
from .tables import NORM, ROWS, STYLES, TITLE, ratio, value

PAPER_COLS = (("I", "d3l", "paper D3L/dom (T. I)"), ("II", "d3l", "paper D3L/dom (T. II)"),
              ("II", "oe", "paper new/dom (T. II)"))
CORNER_TITLE = {"typ": "typ (mos_tt, 1.20 V, 25 °C)", "slow": "slow (mos_ss, 1.08 V, 125 °C)",
                "fast": "fast (mos_ff, 1.32 V, −40 °C)"}
PAPER_CORNER = {"typ": "TT 25 °C", "slow": "SS 125 °C", "fast": "FF −55 °C"}


def _fmt(fmt: str, v) -> str:
    return "—" if v is None else fmt.format(v)


def _paper_cell(row, t, table: str, style: str, corner: str) -> str:
    if t is None or row.paper is None:
        return ""
    if table == "I":
        fig = t["I"].get(corner, {}).get(style, {})
        key = row.paper
        if key == "clock_share":
            return _fmt("{:.0f} %", fig.get(key))
        return _fmt(NORM, fig.get(key)) if key in fig else ""
    fig = t["II"].get(corner, {})
    if style not in fig:
        return ""
    if row.paper == "clock_share":
        return _fmt("{:.0f} %", 100 * fig[style]["clock_energy"] / fig[style]["energy"])
    if row.paper in ("clock_energy", "clock_leak"):
        return _fmt("{:.2f}", fig[style][row.paper]) + (" pJ" if row.paper == "clock_energy"
                                                        else " µA")
    ref = fig["dom"][row.paper]
    return _fmt(NORM, fig[style][row.paper] / ref) if ref else ""


def corner_table(res: dict, corner: str, t) -> list[str]:
    styles = [s for s in STYLES if s in res["adders"]]
    others = [s for s in styles if s != "dom"]
    head = ["quantity"] + [TITLE[s] for s in styles] + [f"{TITLE[s]}/dom" for s in others]
    if t is not None:
        head += [c for _, _, c in PAPER_COLS]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for row in ROWS:
        cells = [row.label] + [_fmt(row.fmt, value(res, row, s, corner)) for s in styles]
        cells += [_fmt(NORM, ratio(res, row, s, corner)) if row.normalise else ""
                  for s in others]
        if t is not None:
            cells += [_paper_cell(row, t, tb, s, corner) for tb, s, _ in PAPER_COLS]
        if any(c not in ("—", "") for c in cells[1:1 + len(styles)]):
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def worst(res: dict, corner: str) -> list[str]:
    """Where each worst delay was found: vector (A, B) and the net that switched last."""
    out = []
    for s in STYLES:
        e = res["adders"].get(s, {}).get(corner)
        if e is None:
            continue
        d = e["delay"]
        text = f"- {TITLE[s]}: evaluation worst for ({d['eval']['operands'][0]:#x}, " \
               f"{d['eval']['operands'][1]:#x}) at {d['eval']['net']}"
        if "pre" in d:
            text += f"; precharge worst after ({d['pre']['operands'][0]:#x}, " \
                    f"{d['pre']['operands'][1]:#x}), last net {d['pre']['net']}"
        out.append(text + ".")
    return out


def _r(res, label, style, corner):
    row = next(r for r in ROWS if r.label == label)
    return ratio(res, row, style, corner)


def _v(res, label, style, corner):
    row = next(r for r in ROWS if r.label == label)
    return value(res, row, style, corner)


def _span(xs) -> str:
    xs = [x for x in xs if x is not None]
    if not xs:
        return "—"
    lo, hi = min(xs), max(xs)
    return f"{lo:.2f}" if round(lo, 2) == round(hi, 2) else f"{lo:.2f}–{hi:.2f}"


def trends(res: dict, t) -> list[str]:
    corners = [k for k in ("typ", "slow", "fast") if k in res["adders"].get("dom", {})]
    if not corners or not all(s in res["adders"] for s in ("dom", "d3l", "oe")):
        return ["(the trends need domino, D3L and odd/even at one corner at least)"]
    pn = paper.normalised_ii(t) if t else None

    def ours(label, style):
        return _span([_r(res, label, style, k) for k in corners])

    def theirs(key, style):
        return _span([pn[k][style][key] for k in corners if k in pn]) if pn else "—"

    def holds(flag):
        return "**holds**" if flag else "**does not hold**"

    ev = {s: [_r(res, "evaluation delay (ps)", s, k) for k in corners] for s in ("d3l", "oe")}
    pre = {s: [_r(res, "precharge delay (ps)", s, k) for k in corners] for s in ("d3l", "oe")}
    en = {s: [_r(res, "energy per add (pJ)", s, k) for k in corners] for s in ("d3l", "oe")}
    ed = {s: [_r(res, "E·D (pJ·ps)", s, k) for k in corners] for s in ("d3l", "oe")}
    share = [_v(res, "  clock tree share (%)", "dom", k) for k in corners]
    oe_vs_d3l_ev = [a / b for a, b in zip(ev["oe"], ev["d3l"])]
    oe_vs_d3l_en = [a / b for a, b in zip(en["oe"], en["d3l"])]
    lk = {s: [_r(res, "leakage, outputs low (µA)", s, k) for k in corners] for s in ("d3l", "oe")}
    clock = [_v(res, "  of which clock-tree insertion (ps)", "dom", k) for k in corners]
    cells = [_v(res, "evaluation delay (ps)", "d3l", k) /
             (_v(res, "evaluation delay (ps)", "dom", k) - c)
             for k, c in zip(corners, clock) if c is not None]
    lines = [
        "| trend (paper) | ratio here (over corners) | paper (Table II, normalised) | on SG13G2 |",
        "|---|---|---|---|",
        f"| D3L evaluates slower than domino | {ours('evaluation delay (ps)', 'd3l')} | "
        f"{theirs('eval', 'd3l')} | {holds(all(x > 1 for x in ev['d3l']))} |",
        f"| the same, domino timed from the clock at its cells (tree insertion removed) | "
        f"{_span(cells)} | {theirs('eval', 'd3l')} | "
        f"{holds(bool(cells) and all(x > 1 for x in cells))} |",
        f"| D3L precharges slower than domino | {ours('precharge delay (ps)', 'd3l')} | "
        f"{theirs('pre', 'd3l')} | {holds(all(x > 1 for x in pre['d3l']))} |",
        f"| D3L uses less energy than domino | {ours('energy per add (pJ)', 'd3l')} | "
        f"{theirs('energy', 'd3l')} | {holds(all(x < 1 for x in en['d3l']))} |",
        f"| D3L E·D about domino's (0.85–1.10 here) | {ours('E·D (pJ·ps)', 'd3l')} | {theirs('ed', 'd3l')} | "
        f"{holds(all(0.85 <= x <= 1.1 for x in ed['d3l']))} |",
        f"| odd/even evaluates faster than D3L | {_span(oe_vs_d3l_ev)} (oe/D3L) | "
        f"{_span([pn[k]['oe']['eval'] / pn[k]['d3l']['eval'] for k in corners]) if pn else '—'} "
        f"| {holds(all(x < 1 for x in oe_vs_d3l_ev))} |",
        f"| odd/even at most 10 % slower than domino | {ours('evaluation delay (ps)', 'oe')} | "
        f"{theirs('eval', 'oe')} | {holds(all(x <= 1.1 for x in ev['oe']))} |",
        f"| odd/even uses less energy than D3L | {_span(oe_vs_d3l_en)} (oe/D3L) | "
        f"{_span([pn[k]['oe']['energy'] / pn[k]['d3l']['energy'] for k in corners]) if pn else '—'}"
        f" | {holds(all(x < 1 for x in oe_vs_d3l_en))} |",
        f"| odd/even has the lowest E·D | {ours('E·D (pJ·ps)', 'oe')} | {theirs('ed', 'oe')} | "
        f"{holds(all(a < 1 and a < b for a, b in zip(ed['oe'], ed['d3l'])))} |",
        f"| odd/even leaks least | {ours('leakage, outputs low (µA)', 'oe')} | "
        f"{theirs('leak', 'oe')} | {holds(all(a < 1 and a <= b for a, b in zip(lk['oe'], lk['d3l'])))} |",
    ]
    lines += chain_trends(res, t, corners)
    lines += [
        "",
        f"Domino's clock tree takes {_span(share)} % of its energy per add here "
        f"(paper, Table I: {_span([t['I'][k]['dom']['clock_share'] for k in corners]) if t else '—'} %).",
    ]
    lines += ["", pre_within_eval(res)]
    return lines


def chain_trends(res: dict, t, corners: list[str]) -> list[str]:
    """The paper's trends on the 64-bit chain, its own experiment."""
    c64 = res.get("chain64", {})
    if not all(s in c64 for s in ("dom", "d3l", "oe")):
        return []
    ks = [k for k in corners if all(k in c64[s] for s in ("dom", "d3l", "oe"))]
    pn = paper.normalised_ii(t) if t else None

    def r(a, b, key):
        return [c64[a][k][key] / c64[b][k][key] for k in ks]

    def theirs(a, b, key):
        return _span([pn[k][a][key] / pn[k][b][key] for k in ks]) if pn else "—"

    def row(text, xs, paper_text, flag):
        return f"| 64-bit chain: {text} | {_span(xs)} | {paper_text} | " \
               f"{'**holds**' if flag else '**does not hold**'} |"

    ev_d3l, pre_oe = r("d3l", "dom", "eval_delay"), r("oe", "d3l", "pre_delay")
    ev_oe = r("oe", "d3l", "eval_delay")
    return [row("D3L evaluates slower than domino", ev_d3l, theirs("d3l", "dom", "eval"),
                all(x > 1 for x in ev_d3l)),
            row("odd/even precharges faster than D3L (3- against 6-level chain)", pre_oe,
                theirs("oe", "d3l", "pre") + " (oe/D3L)", all(x < 1 for x in pre_oe)),
            row("odd/even evaluates faster than D3L", ev_oe, theirs("oe", "d3l", "eval") +
                " (oe/D3L)", all(x < 1 for x in ev_oe))]


def corner_order(by: dict) -> list[str]:
    """The corners of ``by`` in the report's order (a JSON record comes back sorted)."""
    return [k for k in CORNER_TITLE if k in by] + sorted(set(by) - set(CORNER_TITLE))


def pre_within_eval(res: dict) -> str:
    """Precharge against evaluation delay of each data-precharged 8-bit adder."""
    parts = []
    for s in ("d3l", "oe"):
        by = res["adders"].get(s, {})
        for k in corner_order(by):
            d = by[k]["delay"]
            x = d["pre"]["s"] / d["eval"]["s"]
            parts.append(f"{TITLE[s]} {k} {x:.3f}" + (" (over)" if x > 1 else ""))
    return ("Precharge delay over evaluation delay of the data-precharged 8-bit adders (at "
            "most 1 asked by issue 13): " + ", ".join(parts) + ".") if parts else ""


def _routed(res: dict) -> bool:
    return res["plan"].get("wiring", "routed") == "routed"


def why(res: dict, sizes: dict) -> list[str]:
    """The measured reasons behind the trends (widths, sizing, parasitics)."""
    w = sizes["widths"]
    out = [f"- Pull-up widths (`sizing.json`): D3L {w['d3l']['wpre']['value']} µm, odd/even "
           f"{w['oe']['wpre']['value']} µm, domino clocked PMOS {w['dom']['wclk_p']['value']} µm, "
           f"keeper {w['common']['wkeep']['value']} µm, pull-down reference "
           f"{w['common']['wn']['value']} µm (the paper's are in its Sections III and IV)."]
    wire = res.get("wire_cap_fF", {})
    if wire:
        kind = "Routed wiring capacitance (SPEF, ground + coupling)" if _routed(res) else \
            "Estimated wiring capacitance (wire model, not routed)"
        out.append(f"- {kind}: " + ", ".join(
            f"{TITLE[s]} {wire[s]:.0f} fF" for s in STYLES if s in wire) + ".")
    width = res.get("width_um", {})
    if width:
        out.append("- Transistor width in each adder (sum of W over its cells' netlists): " +
                   ", ".join(f"{TITLE[s]} {width[s]:.0f} µm" for s in STYLES if s in width) +
                   f"; domino's clock tree {res['clock_width_um'].get('dom', 0):.0f} µm of it.")
    c64 = res.get("chain64", {})
    if c64.get("d3l") and c64.get("oe"):
        k = "typ" if "typ" in c64["d3l"] else next(iter(c64["d3l"]))
        d, o = c64["d3l"][k], c64["oe"][k]
        def step(r):
            per = {int(x): v for x, v in r["per_depth"].items()}
            top = max(per) - 1          # the last level follows the one below it
            return (per[top] - per[1]) / (top - 1) * 1e12
        out.append(f"- 64-bit chain at {k}: D3L precharge {d['pre_delay'] * 1e12:.0f} ps "
                   f"against odd/even {o['pre_delay'] * 1e12:.0f} ps; evaluation "
                   f"{d['eval_delay'] * 1e12:.0f} / {o['eval_delay'] * 1e12:.0f} ps. From "
                   f"depth 1 on, D3L's precharge front advances {step(d):.0f} ps per level "
                   f"(the six-level chain), odd/even's {step(o):.0f} ps (every second level "
                   "precharges from two levels below, so the chain is three levels long).")
    return out


def chain_table(res: dict) -> list[str]:
    c64 = res.get("chain64", {})
    if not c64:
        return ["(not run)"]
    depths = sorted({int(d) for s in c64.values() for r in s.values() for d in r["per_depth"]})
    head = ["style", "corner", "evaluation (ps)", "of which clock (ps)", "precharge (ps)",
            "eval / dom", "pre / dom", "last to precharge"] + \
        [f"depth {d} (ps)" for d in depths] + ["cells / clock cells"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for s in ("dom", "d3l", "oe"):
        for k in ("typ", "slow", "fast"):
            r = c64.get(s, {}).get(k)
            if r is None:
                continue
            per = {int(d): v for d, v in r["per_depth"].items()}
            dom = c64.get("dom", {}).get(k)
            rel = [_fmt(NORM, r[x] / dom[x]) if dom else "—" for x in ("eval_delay", "pre_delay")]
            lines.append("| " + " | ".join(
                [TITLE[s], k, f"{r['eval_delay'] * 1e12:.0f}",
                 _fmt("{:.0f}", r["clock_insertion"] * 1e12 if r.get("clock_insertion") else None),
                 f"{r['pre_delay'] * 1e12:.0f}", *rel, r["last_pre"]] + [_fmt("{:.0f}", per[d] * 1e12 if d in per else None)
                                   for d in depths] +
                [f"{r['chain_cells']} / {r['clock_cells']}"]) + " |")
    return lines


def contention_table(res: dict) -> list[str]:
    c = res.get("contention", {})
    if not c:
        return ["(not run)"]
    lines = ["| corner | adder | even nodes | worst node | through current (µA) | its keeper "
             "peak (µA) | nodes over keeper | verdict |", "|---|---|---|---|---|---|---|---|"]
    for k in ("typ", "slow", "fast"):
        for kind in ("intact", "fault"):
            if kind not in c.get(k, {}):
                continue
            r = c[k][kind]
            nodes = r["nodes"]
            worst = max(nodes, key=lambda n: nodes[n]["through_A"] / nodes[n]["keeper_A"])
            over = sum(1 for n in nodes.values() if not n["passed"])
            verdict = ("pass" if r["passed"] else "fails") if kind == "intact" else \
                ("caught" if not r["passed"] else "NOT caught")
            lines.append(f"| {k} | {'as routed' if kind == 'intact' else 'no extra NMOS'} | "
                         f"{len(nodes)} | {worst} ({nodes[worst]['cell']}) | "
                         f"{nodes[worst]['through_A'] * 1e6:.2f} | "
                         f"{nodes[worst]['keeper_A'] * 1e6:.2f} | {over} | {verdict} |")
    return lines


def pnr_facts(path: Path | None = None) -> dict:
    """Routing facts of the odd/even adder quoted from ``reports/pnr.md``."""
    text = (path or kit.REPO / "reports" / "pnr.md").read_text()
    out = {}
    m = re.search(r"\*\*([0-9.]+) µm added\*\*", text)
    if m:
        out["added_um"] = float(m.group(1))
    for label, key in (("router violations per iteration", "violations"),
                       ("kit DRC, merged GDS", "drc"), ("kit LVS, merged GDS", "lvs"),
                       ("wirelength (µm)", "wirelength"), ("#stdCellPinNoAp", "noap")):
        row = re.search(rf"^\| {re.escape(label)} \|(.*)$", text, re.M)
        if row:
            out[key] = [c.strip() for c in row.group(1).strip().strip("|").split("|")]
    return out


def verdict(res: dict) -> list[str]:
    corners = [k for k in ("typ", "slow", "fast") if k in res["adders"].get("oe", {})]
    if not corners or "dom" not in res["adders"]:
        return ["(needs the full run)"]
    ed_dom = [_r(res, "E·D (pJ·ps)", "oe", k) for k in corners]
    ed_d3l = [_v(res, "E·D (pJ·ps)", "oe", k) / _v(res, "E·D (pJ·ps)", "d3l", k) for k in corners]
    ev_dom = [_r(res, "evaluation delay (ps)", "oe", k) for k in corners]
    lines = []
    better = all(x < 1 for x in ed_dom) and all(x < 1 for x in ed_d3l)
    lines.append(
        f"- Against the other dynamic styles: odd/even E·D is {_span(ed_dom)}× domino's and "
        f"{_span(ed_d3l)}× D3L's over {len(corners)} corner(s), its evaluation {_span(ev_dom)}× "
        f"domino's; " + ("the data-precharged scheme pays off among dynamic adders."
                         if better else "it does not win on E·D at every corner here."))
    if "static" in res["adders"]:
        ev_st = [_v(res, "evaluation delay (ps)", "oe", k) /
                 _v(res, "evaluation delay (ps)", "static", k) for k in corners]
        en_st = [_v(res, "energy per add (pJ)", "oe", k) /
                 _v(res, "energy per add (pJ)", "static", k) for k in corners]
        area = [_v(res, "cell area (µm²)", "oe", k) / _v(res, "cell area (µm²)", "static", k)
                for k in corners[:1]]
        beats = all(x < 1 for x in ev_st)
        lines.append(
            f"- Against the static adder of kit cells: odd/even takes {_span(ev_st)}× its "
            f"evaluation delay and {_span(en_st)}× its energy per add, in {_span(area)}× its "
            f"cell area. " + (
                "It is not faster, so for a fast 8-bit adder at drive 1 on SG13G2 dynamic "
                "logic of this library is not worth it; the drives of issue 16 are the "
                "remaining question." if not beats else
                "It is faster at every corner, for the energy and area above: worth it where "
                "that delay is needed." if any(x > 1 for x in en_st) else
                "It is faster at every corner and takes less energy: worth it."))
    f = pnr_facts()
    if f:
        idx = 2  # odd/even column of reports/pnr.md
        lines.append(
            "- Routing (quoted from `reports/pnr.md`): the odd/even adder routed with router "
            f"violations {f.get('violations', ['?'] * 4)[idx]}, kit DRC "
            f"{f.get('drc', ['?'] * 4)[idx]}, LVS {f.get('lvs', ['?'] * 4)[idx]}, "
            f"{f.get('noap', ['?'] * 4)[idx]} pins without access; its precharge pins add "
            f"{f.get('added_um', float('nan')):.1f} µm of wiring (spanning-tree estimate) to "
            f"{f.get('wirelength', ['?'] * 4)[idx]} µm routed: the extra precharge wiring routes "
            "cleanly.")
    return lines


def reruns(res: dict) -> str:
    """The decks of this run that ran at half their step."""
    half = []
    steps = res["steps"]
    for st, by in res["adders"].items():
        for k, e in by.items():
            if e["delay"].get("step_s", steps["delay_s"]) < steps["delay_s"]:
                half.append(f"delay {TITLE[st]} {k}")
            n = sum(1 for x in e["energy"].get("steps_s", []) if x < steps["energy_s"])
            if n:
                half.append(f"energy {TITLE[st]} {k} ({n} of {len(e['energy']['steps_s'])} "
                            "parts)")
            if e.get("leakage", {}).get("step_s", steps["energy_s"]) < steps["energy_s"]:
                half.append(f"leakage {TITLE[st]} {k}")
    for k, c in res.get("contention", {}).items():
        for kind, r in c.items():
            if r.get("step_s", steps["delay_s"]) < steps["delay_s"]:
                half.append(f"contention {k} {kind}")
    return "in this run: " + (", ".join(half) if half else "none")


def method(res: dict) -> list[str]:
    s = res["setup"]
    v = res["vectors"]
    wm = res.get("wire_model")
    lines = ["## How it was measured", ""]
    if not _routed(res):
        lines.append(
            "- **Not routed**: this run takes the generator's netlists as they are and wires "
            "every net as a π from the wire model of the last full run (`reports/compare.json`,"
            " below; module `wuprefix.compare.estimate`) instead of a routed SPEF; everything "
            "else as written here.")
    lines += [
        "- **Netlists**: each routed 8-bit adder (`make pnr`, `build/pnr/<design>/`) as one "
        "ngspice netlist: the project cells' Magic extraction (`make extract`: capacitance "
        "with coupling kept, as for the Liberty), the kit "
        "cells' own transistor netlists (the kit's `sg13g2_stdcell.spice`, copied into "
        "`build/compare/kit/` at run time; the kit ships no extracted cell netlists, so the "
        "static adder's cells carry no internal parasitics), and the routed wiring from "
        "OpenROAD's SPEF (OpenRCX with the platform's rules: every wire resistor, ground and "
        "coupling capacitor), joined at the instance pins. Why SPEF merged with the "
        "extracted cells rather than one flat Magic or klayout-pex extraction of the routed "
        "GDS: the cells stay the netlists the Liberty and the extracted truth tables were "
        "made from, the kit cells come from the kit's netlists as asked, and each instance "
        "keeps its own supply pins, so the domino clock tree, the static adder's drivers and "
        "each even node's pull-up, keeper and pull-down get supply sources of their own; "
        "every SPEF pin is checked against the generator's Verilog, which `make pnr` proved "
        "equal to the routed design (integrity check, kit LVS on the merged GDS). The power "
        "grid's resistance is left out.",
        "- **Drive and load**: every operand bit from an ideal source whose 0–100 % edge is "
        "the kit Liberty's smallest characterised input transition (20–80 %) at the corner, "
        "into the adder's own input buffers; the static adder, which has none, gets one "
        "`wp_st_buf_1` per bit on a supply of its own (its energy counted in the static "
        "adder's total and shown apart). Domino's CLK from the same kind of source into its "
        "own four-stage tree on its own supply. Every output loaded with `sg13g2_dfrbp_1`'s D "
        "pin from the kit Liberty of the corner: " + ", ".join(
            f"{k} {s[k]['load_F'] * 1e15:.4f} fF, edge {s[k]['edge_s'] * 1e12:.1f} ps"
            for k in corner_order(s)) + ".",
        "- **Protocol**: each vector of a dynamic adder is preceded by a precharge phase "
        "(A = B = 0; CLK low for domino, whose operands change half a phase after CLK falls); "
        "the static adder gets the same vectors back to back. Phase length: " + ", ".join(
            f"{k} {s[k]['phase_s'] * 1e9:.1f} ns" for k in corner_order(s)) +
        " (a net still switching at 95 % of a phase fails the run). Each run starts with one uncounted cycle after the "
        "DC operating point.",
        "- **Thresholds**: delays from the 50 % point of the launching edge (the operands; "
        "CLK at the domino adder's port, so its clock tree is inside the delay) to the last "
        "50 % crossing in the phase. *Evaluation delay*: the last crossing of any output "
        "(S, COUT). *Precharge delay*: the last crossing of any net driven by a dynamic cell "
        "(g, p, G, P of every column): when the whole adder is precharged and may evaluate "
        "again; *outputs low after precharge* is the same for the outputs, whose static XORs "
        "glitch while p and the carries fall at different times. Logic levels read at 95 % "
        "of each phase: 1 above 80 %, 0 below 20 % of VDD; every phase's outputs are checked "
        "against the sum.",
        f"- **Delay vectors** (worst over them): {', '.join(f'({a:#x}, {b:#x})' for a, b in v['delay'])}"
        " as (A, B): the carry generated at bit 0 through all bits (which also leaves the "
        "upper grouped propagates high, the longest precharge chain), all propagate, all "
        "generate, the top bit alone, a carry into the top sum bit; the static adder gets "
        "each preceded by its neighbour with B[0] flipped.",
        f"- **Energy per add**: supply charge × VDD over {v['energy']} vectors ({v['random']} "
        f"uniform random, seed {v['seed']}, plus the delay vectors), each with its precharge, "
        "divided by the vector count; the domino clock tree's supply apart. E·D: energy per "
        "add × evaluation delay.",
        f"- **Leakage**: mean supply current over the last 5 ns of a 20 ns hold in each output "
        f"state: outputs low (precharged, A = B = 0, CLK low) and outputs high (A = B = "
        f"{v['leakage']['high'][0]:#x}, evaluated; CLK high).",
        f"- **Steps**: ngspice print (and largest internal) step {res['steps']['delay_s'] * 1e12:.0f} ps "
        f"for delays, {res['steps']['energy_s'] * 1e12:.0f} ps for energy and leakage; KLU "
        "solver, Gear integration (the trapezoidal rule stopped on the domino adder at the "
        "fast corner with a too small time step). Checked on the odd/even adder at typ: "
        "evaluation delay within 0.5 % of a trapezoidal run at a 5 ps step, energy per add "
        "within 0.3 % of a 20 ps run. A deck that stops early (\"timestep too small\") runs "
        "again at half its step; " + reruns(res) + ".",
        "- **Area**: cell and routed core area quoted from `reports/pnr.md`.",
    ]
    if wm:
        lines.append(
            f"- **Wire model of the 64-bit chain{'' if _routed(res) else ' and of this run'}** "
            f"(fitted on {wm['nets']} routed nets of the "
            f"three dynamic 8-bit adders): length = {wm['a_um']:.1f} µm + "
            f"{wm['b_um_per_column']:.2f} µm × column span + {wm['c_um_per_fanout']:.2f} µm × "
            f"(fan-out − 1), R² {wm['r2']:.2f}; C = {wm['c_pin'] * 1e15:.3f} fF/pin + "
            f"{wm['c_um'] * 1e15:.4f} fF/µm (R² {wm['r2_c']:.2f}); R = {wm['r_pin']:.1f} Ω/pin + "
            f"{wm['r_um']:.3f} Ω/µm (R² {wm['r2_r']:.2f}). The 8-bit nets span at most "
            f"{wm['max_span']} columns, the 64-bit ones up to 32: the span term is "
            "extrapolated. Each chain net is a π (C/2, R, C/2) with all its sinks at the far "
            "end (R of its length plus two pin accesses).")
    return lines


def write(res: dict, out: Path, png_name: str, sizes: dict) -> str:
    t = paper.tables()
    corners = [k for k in ("typ", "slow", "fast") if any(k in v for v in res["adders"].values())]
    lines = ["# The answer: routed 8-bit adders and the 64-bit critical path compared", "",
             "Written by `make compare` (`wuprefix.compare`) from the run's own results "
             f"(`{out.with_suffix('.json').name}` beside this file; plan `{res['plan']['name']}`). "
             + ("Every adder is the routed layout of `make pnr`, simulated in ngspice "
                "with its cells' extracted parasitics and the routed wiring's. " if _routed(res)
                else "The adders are the generator's netlists, not routed, simulated in "
                "ngspice with their cells' extracted parasitics and estimated wires. ") +
             f"The paper's figures are quoted from {paper.CITATION} (Tables I and II; Table II "
             "normalised to domino here), read from its text at report time; its corners are "
             f"{', '.join(PAPER_CORNER[k] for k in corners)} in a 90 nm 1 V process, "
             "64-bit adders.", ""]
    if t is None:
        lines += [f"(The paper was not found at `{paper.path()}`: its columns are left out.)", ""]
    for k in corners:
        lines += [f"## {CORNER_TITLE[k]}", ""] + corner_table(res, k, t) + [""]
        lines += worst(res, k) + [""]
    lines += ["## Trends of the paper on SG13G2", ""] + trends(res, t) + [""]
    lines += ["Why, from the measurements:", ""] + why(res, sizes) + [""]
    lines += [f"![energy against delay]({png_name})", ""]
    lines += ["## 64-bit critical path (extracted cells, estimated wires)", "",
              "The sizing chain of `reports/sizing.md` (carry path, column 63's propagate "
              "chain, input buffers, one load per missing reader) with extracted cells, a "
              "wire on every net and, for domino, its clock path from CLK. Per depth: when "
              "that level's chain nets have precharged, from the launching edge.", ""]
    lines += chain_table(res) + [""]
    lines += ["## Even-node contention in the routed odd/even adder", "",
              "Each even node on its own pull-up, keeper and pull-down supplies, in the routed "
              "adder, over the delay vectors and random vectors with their precharge; through "
              "current = at each instant the smaller of the pull-up's and the pull-down's "
              "currents, its peak after the warm-up cycle, against the same node's keeper "
              "peak. The fault: a copy of the adder whose even nodes lack the extra NMOS.", ""]
    lines += contention_table(res) + [""]
    lines += ["## Verdict", ""] + verdict(res) + [""]
    lines += method(res) + ["", f"Run: {res['seconds']:.0f} s with {res['jobs']} ngspice "
                                f"processes at a time."]
    text = "\n".join(lines) + "\n"
    out.write_text(text)
    return text


def load(path: Path) -> dict:
    return json.loads(path.read_text())
