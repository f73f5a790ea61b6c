"""reports/sizing.md from the records of one ``make size`` run."""
from __future__ import annotations

from .. import kit
from ..tree.kogge_stone import level_count
from ..spice.kitlib import flop_load
from . import buffers
from .sweep import CORNERS, STEP, STYLES, WIDTHS, WN_TOLERANCE

NAMES = {"d3l": "D3L", "oe": "odd/even"}


def _ps(x) -> str:
    if x is None:
        return "—"
    return "never" if x == float("inf") else f"{x:.0f}"


def _f(x, d=2) -> str:
    return "—" if x is None else f"{x:.{d}f}"


def report(rec: dict, raw: dict) -> str:
    w = rec["widths"]
    wn = w["common"]["wn"]["value"]
    out = ["# Transistor sizing (schematic level, ngspice, kit models)", "",
           "Written by `make size` (`wuprefix.sizing`); the chosen widths are in "
           "`sizing.json` and are read with `wuprefix.netlists.chosen.load_sizes(style)`. "
           "Method: Frustaci et al., Sec. III–IV — equal-resistance evaluation paths of "
           "reference width *W*n, data-driven pull-up PMOS *W*p as the smallest width whose "
           "precharge delay is not greater than the evaluation delay along the adder's critical "
           "path, minimum keeper, output inverter skew 4, clock buffers by logical effort (eq. 4).",
           "",
           f"Every output carries the D-pin load of `sg13g2_dfrbp_1` from the kit Liberty: "
           f"{flop_load('typ') * 1e15:.4f} fF (typ), {flop_load('slow') * 1e15:.4f} fF (slow). "
           "Corners: typ = `mos_tt`, 1.20 V, 25 °C (the choice); slow = `mos_ss`, 1.08 V, "
           "125 °C (reported). Layout grid 0.005 µm, kit minimum width 0.15 µm, sweep step "
           f"{STEP} µm. Run time of the whole sizing: {raw['seconds'] / 60:.0f} min.", ""]
    out += _summary(rec)
    out += _chains(raw)
    out += _wn(rec, raw, wn)
    out += _paths(raw)
    out += _wpre(rec, raw)
    out += _levels(raw)
    out += _domino(raw)
    out += _clock(raw)
    out += buffers.section()
    out += drives_section(rec) if "drive_evidence" in rec else []
    out += _remains()
    return "\n".join(out) + "\n"


def _summary(rec) -> list[str]:
    out = ["## Chosen widths", "", "| width | µm | why |", "|---|---|---|"]
    for section, widths in rec["widths"].items():
        for name, e in widths.items():
            label = name if section == "common" else f"{name} ({section})"
            out.append(f"| {label} | {e['value']:g} | {e['why']} |")
    r = rec["ratios"]["inv_ratio"]
    out += [f"| inverter PMOS/NMOS | {r['value']} (ratio) | {r['why']} |", "",
            "Series devices are widened by the generator: a device on a longest path of *k* "
            "devices is *k* × *W*n (`cells.leaves`), including the domino foot and the even "
            "node's extra NMOS. Per-style sizes: `widths.common` plus the style's own pull-up "
            "(`dom.wclk_p`, `d3l.wpre`, `oe.wpre`); `load_sizes(style)` merges them and sets a "
            "field the style's cells never use to the kit minimum. Widths are per device; the "
            "generator draws a device wider than the layout template's finger limit "
            "(`netlists.sizes.FINGER_MAX`) as equal parallel fingers, and every simulation here "
            "uses those netlists.", ""]
    return out


def _chains(raw) -> list[str]:
    out = ["## The critical-path chains", "",
           "Cut out of the generated adder (`tree.verilog.instances`), so cell variants and "
           "precharge wiring are the generator's. Vector A = all ones, B = 1: bit 0 generates, "
           "every other bit propagates, so G_{n-1,0} rises through the series PIK·GKJ path of "
           "the diagonal g_0 → G1_1 → G2_3 → … → top node of column n-1; PIK of each path node "
           "(and PIX for odd/even) is fed by column n-1's propagate chain p_{n-1} → P1 → … → "
           "P^{L-1}, which in D3L is also the precharge chain. Inputs A[0], B[0], A[n-1], "
           "B[n-1] drive the real input buffers; delays are from the input source's 50 % point "
           "(30 ps edges). The evaluation delay is that of the evaluation *after* a precharge "
           "(as in operation; it is 1–2 % faster than the first one from the DC operating "
           "point, so the comparison is the stricter); the precharge delay is the last chain "
           "net (any G or P) falling through 50 %. Evaluation 3 ns, precharge 5 ns, "
           "evaluation 3 ns.", "",
           "Fan-out: every chain net drives, besides the chain cells, one load instance for each "
           "real reader (cell, pin) in the generated adder that the chain does not already "
           "have, other inputs held at their precharge values, outputs loaded with the flip-flop. "
           "Readers the chain adds beyond the real net (the propagate chain's gp cell reads one "
           "P net on both PIK and PKJ) make it the more heavily loaded interior-column case.", "",
           "| chain | chain cells | load instances | loads per net | extra readers |",
           "|---|---|---|---|---|"]
    for key, c in sorted(raw["chains"].items(), key=lambda kv: (int(kv[0].split("/")[0]),
                                                               kv[0])):
        loads = "; ".join(f"{net}: {len(v)}" for net, v in sorted(c["loads"].items()))
        extra = "; ".join(f"{net}: {', '.join(v)}" for net, v in sorted(c["extra"].items()))
        nl = sum(len(v) for v in c["loads"].values())
        out.append(f"| {key} | {len(c['cells'])} | {nl} | {loads} | {extra} |")
    out += ["", "Chain cells of the 64-bit odd/even chain (instance: cell, pins):", ""]
    for name, cellname, pins in raw["chains"]["64/oe"]["cells"]:
        out.append(f"- `{name}`: `{cellname}` "
                   + ", ".join(f"{p}={n}" for p, n in pins.items()))
    out.append("")
    return out


def _wn(rec, raw, wn) -> list[str]:
    st = raw["study"]
    cells = {c["wn"]: c for c in raw["wn_cells"]}
    out = ["## Reference width *W*n", "",
           "For each *W*n the smallest *W*p (0.05 µm grid, bisection up to 3 µm) meeting "
           "precharge ≤ evaluation on both the 8- and the 64-bit chain is found per style "
           "(typ); the 64-bit evaluation delay at that *W*p is the *W*n's score. Wider *W*n "
           "discharges faster but loads every evaluation input (the skewed inverters' weak "
           "NMOS then discharges more gate on the precharge) and so needs a wider pull-up. "
           f"Rule: the smallest *W*n whose score is within {WN_TOLERANCE:.0%} of the best for "
           "both styles. Cell columns: `wp_d3l_gg_1` alone (at that row's D3L *W*p): GKJ input "
           "capacitance (PIK = 1) and the PIK·GKJ discharge into the flip-flop load.", "",
           "| *W*n (µm) | D3L *W*p 8/64 (µm) | D3L 64-bit eval / pre (ps) | odd/even *W*p 8/64 "
           "(µm) | odd/even 64-bit eval / pre (ps) | gg GKJ cap (fF) | gg node / out (ps) |",
           "|---|---|---|---|---|---|---|"]
    rows = {(r["wn"], r["style"]): r for r in st["rows"]}
    for x in sorted({r["wn"] for r in st["rows"]}):
        cols = []
        for s in STYLES:
            r = rows[(x, s)]
            mins = "/".join(_f(r["min_wpre"].get(str(n), r["min_wpre"].get(n))) for n in WIDTHS)
            if r["wpre"] is None:
                cols += [mins, "infeasible"]
            else:
                cols += [mins, f"{_ps(r['eval_ps'][str(64)] if str(64) in r['eval_ps'] else r['eval_ps'][64])}"
                         f" / {_ps(r['pre_ps'][str(64)] if str(64) in r['pre_ps'] else r['pre_ps'][64])}"]
        c = cells.get(x)
        cc = [f"{c['gkj_cap_fF']:.2f}", f"{c['node_ps']:.0f} / {c['out_ps']:.0f}"] if c else ["—", "—"]
        mark = " **chosen**" if x == wn else ""
        out.append(f"| {x:.2f}{mark} | " + " | ".join(cols + cc) + " |")
    best = st["best_ps"]
    out += ["", f"Best 64-bit score: D3L {best['d3l']:.0f} ps, odd/even {best['oe']:.0f} ps. "
            f"Chosen *W*n = **{wn} µm**: " + _wn_reason(st, wn), ""]
    return out


def _wn_reason(st, wn) -> str:
    sc = {float(k): v for k, v in st["score"].items()}
    best = st["best_ps"]
    mine = sc[wn]
    parts = [f"{NAMES[s]} {mine[s]:.0f} ps ({(mine[s] / best[s] - 1) * 100:+.1f} % vs best)"
             for s in STYLES]
    smaller = sorted(k for k in sc if k < wn)
    txt = ", ".join(parts) + "."
    if smaller:
        k = smaller[-1]
        txt += (f" The next smaller grid point, {k:.2f} µm, is "
                + ", ".join(f"{(sc[k][s] / best[s] - 1) * 100:+.1f} %" for s in STYLES)
                + " from the best.")
    txt += (" The paper's 0.3 µm at 90 nm scales to about 0.43 µm at 130 nm by channel length; "
            "the sweep, not the scaling, sets the value here.")
    return txt


def _paths(raw) -> list[str]:
    out = ["## Equal evaluation paths", "",
           "Each discharge path of each dynamic cell switched on alone from precharge (others "
           "low), flip-flop load on the output, at the chosen widths of its style. Time from "
           "the last input edge (CLK for domino; the data edge otherwise, with odd/even "
           "GIX/PIX rising 0.3 ns earlier as they come from depth m-2) to the dynamic node at "
           "50 % and to the output at 50 %. The reference is a cell with one NMOS of width *W*n "
           "(domino: the foot alone) and the same pull-up, keeper and inverter. Ratio = node "
           "fall / reference node fall.", "",
           "| cell | path | node typ (ps) | out typ (ps) | ratio typ | node slow (ps) | "
           "out slow (ps) | ratio slow |", "|---|---|---|---|---|---|---|---|"]
    by = {(p["cell"], p["path"], p["corner"]): p for p in raw["paths"]}
    ref = {}
    for p in raw["paths"]:
        if p["cell"].startswith("wp_ref_"):
            ref[(p["cell"].split("_")[2], p["corner"])] = p["node_fall"]
    seen = []
    for p in raw["paths"]:
        k = (p["cell"], p["path"])
        if k not in seen:
            seen.append(k)
    for cellname, path in seen:
        style = cellname.split("_")[2] if cellname.startswith("wp_ref_") else cellname.split("_")[1]
        cols = []
        for c in CORNERS:
            p = by[(cellname, path, c)]
            cols += [f"{p['node_fall'] * 1e12:.1f}", f"{p['out_rise'] * 1e12:.1f}",
                     f"{p['node_fall'] / ref[(style, c)]:.2f}"]
        out.append(f"| `{cellname}` | {path} | " + " | ".join(cols) + " |")
    out += ["", _path_reading(raw), ""]
    return out


def _path_reading(raw) -> str:
    typ = [p for p in raw["paths"] if p["corner"] == "typ"]
    ref = {p["cell"].split("_")[2]: p["node_fall"] for p in typ if p["cell"].startswith("wp_ref_")}

    def ratio(cell, path):
        p = next(x for x in typ if x["cell"] == cell and x["path"] == path)
        style = cell.split("_")[1]
        return p["node_fall"] / ref[style]
    worst = max(typ, key=lambda p: p["node_fall"] / ref[p["cell"].split("_")[2] if p["cell"].startswith("wp_ref_") else p["cell"].split("_")[1]])
    wstyle = worst["cell"].split("_")[1]
    return (
        "Reading: the equal-resistance rule does **not** make every path discharge within a "
        "few % of the single reference device. Two effects that the rule does not address "
        "dominate: (1) a stack of *k* devices of *k* × *W*n has *k* times the gate and "
        "diffusion area, so its internal nodes and the wider drains on the dynamic node add "
        "charge (PIK·GKJ of the D3L dot: "
        f"{ratio('wp_d3l_gg_1', 'PIK*GKJ'):.2f} × the reference; the three-device odd/even even "
        f"node PIK·GKJ·PIX: {ratio('wp_oe_gg_even_1', 'PIK*GKJ*PIX (PIX early)'):.2f} ×); "
        "(2) in a series pull-up the PMOS next to the dynamic node stays on when only the "
        "other precharge input rises, so the pull-up's internal node (charged to VDD) shares "
        "its charge with the dynamic node: the D3L dot's GIK path with PIK low is "
        f"{ratio('wp_d3l_gg_1', 'GIK'):.2f} × the reference, the same device with PIK high "
        f"{ratio('wp_d3l_gg_1', 'GIK (PIK=1 too, GKJ=0)'):.2f} ×. The odd/even dots do not "
        "have the second effect because their precharge inputs (from depth m-2) have already "
        "switched the pull-up off. Within one cell the spread between paths is what the rule "
        "controls; the domino GIK path is faster than PIK·GKJ because GIK (2 *W*n) + foot "
        "(3 *W*n) is 5/6 of the reference resistance: the rule sizes by the longest path "
        "through each device, so shorter parallel paths end up stronger. "
        f"Worst path: `{worst['cell']}` {worst['path']} ({wstyle})."
    )


def _wpre(rec, raw) -> list[str]:
    sw = raw["sweep"]
    out = ["## Pull-up PMOS *W*p (D3L and odd/even)", "",
           "Full sweep at the chosen *W*n on both chains. \"ok\" = precharge ≤ evaluation. "
           "The chosen *W*p is the smallest width that is ok on both chains at typ; "
           "\"governing\" is the chain that fails one step smaller.", ""]
    for s in STYLES:
        ev = rec["evidence"][s]
        ch = sw["chosen"][f"{s}/typ"]
        sl = sw["chosen"][f"{s}/slow"]
        out += [f"### {NAMES[s]}", "",
                f"Chosen *W*p = **{ev['chosen_wpre']:g} µm** (typ), governing chain: "
                f"{'/'.join(str(n) + '-bit' for n in ev['governing_n']) or '—'}. "
                + "; ".join(f"{n}-bit at {ev['chosen_wpre']:g} µm: eval {a['eval_ps']:.0f} ps, "
                            f"precharge {a['pre_ps']:.0f} ps" for n, a in ev["at"].items())
                + ". "
                + ("One step smaller: " + "; ".join(
                    f"{n}-bit eval {a['eval_ps']:.0f} ps, precharge {a['pre_ps']:.0f} ps "
                    f"({'ok' if a['ok'] else 'fails'})"
                    for n, a in ev["one_step_smaller"].items()) + ". "
                   if ev["one_step_smaller"] else "")
                + f"Slow corner: the smallest width meeting the criterion there is "
                f"{_f(sl['wpre'])} µm"
                + (f" (governing {'/'.join(map(str, sl['governing'] or []))}-bit)" if sl["wpre"] else "")
                + ("." if sl["wpre"] is None or sl["wpre"] <= ev["chosen_wpre"] else
                   f"; at the typ choice the slow corner has precharge > evaluation "
                   "(see the slow table)."),
                ""]
        t64 = next((row["wpre"] for row in sw["table"][f"{s}/typ"] if row["64"]["ok"]), None)
        out += [f"On the 64-bit chain alone (the paper's adder) the smallest ok width would be "
                f"{_f(t64)} µm; the 8-bit chain needs more: the first levels precharge more slowly "
                "than they evaluate, and each further level precharges faster than it "
                "evaluates, so a longer chain catches up and the short 8-bit chain binds "
                "(see the arrival tables below).", ""]
        fine = [f for f in raw.get("fine", []) if f["style"] == s]
        if fine:
            out += ["Resolution check at a finer simulation step (" + "; ".join(
                f"{f['n']}-bit {f['wpre']:g} µm: eval {f['eval_ps']:.1f} / pre {f['pre_ps']:.1f} ps "
                f"at {f['step_ps']:g} ps step vs {f['coarse_eval_ps']:.1f} / "
                f"{f['coarse_pre_ps']:.1f} ps at the sweep's step, "
                f"{'same verdict' if f['ok'] == f['coarse_ok'] else 'VERDICT CHANGES'}"
                for f in fine) + ").", ""]
        if not ch["upset"] or not sl["upset"]:
            out += ["Note: above the smallest ok width some sweep point is not ok again "
                    "(the criterion is not monotonic over the whole range).", ""]
        for corner in CORNERS:
            out += [f"{NAMES[s]}, {corner}:", "",
                    "| *W*p (µm) | 8-bit eval (ps) | 8-bit pre (ps) | 8-bit | 64-bit eval (ps) | "
                    "64-bit pre (ps) | 64-bit | last to precharge (64) |",
                    "|---|---|---|---|---|---|---|---|"]
            for row in sw["table"][f"{s}/{corner}"]:
                a, b = row["8"], row["64"]
                mark = " **chosen**" if corner == "typ" and row["wpre"] == ev["chosen_wpre"] else ""
                out.append(f"| {row['wpre']:.2f}{mark} | {_ps(a['eval_ps'])} | {_ps(a['pre_ps'])} | "
                           f"{'ok' if a['ok'] else 'no'} | {_ps(b['eval_ps'])} | {_ps(b['pre_ps'])} | "
                           f"{'ok' if b['ok'] else 'no'} | {b['last']} |")
            out.append("")
    return out


def _levels(raw) -> list[str]:
    out = ["## Arrival per chain net at the chosen widths (typ)", "",
           "Evaluation (first evaluation, rising) / precharge (falling) arrival in ps from the "
           "input edge. D3L's precharge ripples through every level of the propagate chain; "
           "odd/even's only through every other level (P^m precharges when P^{m-2} falls).", ""]
    for n in WIDTHS:
        keys = [f"{s}/{n}" for s in STYLES]
        nets = sorted(raw["levels"][keys[0]], key=_net_order)
        out += [f"{n}-bit:", "", "| net | " + " | ".join(f"{NAMES[k.split('/')[0]]} eval / pre"
                                                           for k in keys) + " |",
                "|---|" + "---|" * len(keys)]
        for net in nets:
            out.append(f"| {net} | " + " | ".join(
                f"{_ps(raw['levels'][k][net][0])} / {_ps(raw['levels'][k][net][1])}"
                for k in keys) + " |")
        out.append("")
    return out


def _net_order(net: str):
    kind = net[0].upper()
    if "_" in net and net[1] == "_":
        depth = 0
    else:
        depth = int(net[1:].split("_")[0])
    return (kind, depth)


def _domino(raw) -> list[str]:
    out = ["## Domino precharge PMOS", "",
           "*W*clk,p = 0.15 µm (kit minimum), the paper's choice: every domino gate precharges "
           "in parallel when CLK falls, so the adder's precharge time is one gate's, not a "
           "chain's. Truth-table bench of each domino cell at the chosen widths "
           "(`spice.bench`):", "",
           "| cell | corner | truth table | evaluate (ps) | precharge (ps) |", "|---|---|---|---|---|"]
    for d in sorted(raw["dom"], key=lambda d: (d["cell"], d["corner"])):
        out.append(f"| `{d['cell']}` | {d['corner']} | {'pass' if not d['failures'] else 'FAIL'} | "
                   f"{d['eval_delay'] * 1e12:.0f} | {d['pre_delay'] * 1e12:.0f} |")
    for corner in CORNERS:
        pre = max(d["pre_delay"] for d in raw["dom"] if d["corner"] == corner) * 1e12
        ev = min(d["eval_delay"] for d in raw["dom"] if d["corner"] == corner) * 1e12
        levels = level_count(min(WIDTHS))
        out.append(f"- {corner}: slowest domino precharge {pre:.0f} ps; the 8-bit domino "
                   f"adder evaluates through at least {levels + 1} cells (g/p and "
                   f"{levels} dot levels), at least {levels + 1} × {ev:.0f} ps = "
                   f"{(levels + 1) * ev:.0f} ps (fastest cell evaluation): the precharge is "
                   f"{'shorter' if pre <= (levels + 1) * ev else 'NOT shorter'}.")
    out.append("")
    return out


def _clock(raw) -> list[str]:
    caps = raw["caps"]
    out = ["## Domino clock buffers (eq. 4)", "",
           "CLK pin capacitance of each clocked cell (charge over a full edge / VDD, data "
           "inputs low, typ) and the input of `wp_dom_clkinv_1` (= *C*g1):", "",
           "| pin | fF |", "|---|---|"]
    for name, c in sorted(caps.items()):
        out.append(f"| `{name}` | {c * 1e15:.2f} |")
    out += ["", "Eq. 4, C_g2/C_g1 = 6 C_g3/C_g2 = C_g4/C_g3 = C_L^m/C_g4, is a four-inverter "
            "chain with equal stage effort *f* whose stages 1–2 are shared and whose stage 2 "
            "branches to one stage-3/4 pair per depth level (the 6 is that branching with six "
            "equal levels). With unequal levels: *f* = (Σ_m C_L^m / C_g1)^(1/4), C_g2 = f C_g1, "
            "C_g3^m = C_L^m / f², C_g4^m = C_L^m / f. Four stages also keep CLK's polarity. "
            "Drives are in units of `wp_dom_clkinv_1` (its input = C_g1) and mapped to the "
            "nearest whole drive as parallel clkinv_8/4/2/1 cells.", ""]
    for c in raw["clocks"]:
        n = c["n"]
        re_ = c["realised"]
        out += [f"### {n}-bit", "",
                f"Σ C_L = {c['total_CL_fF']:.1f} fF, C_g1 = {c['Cg1_fF']:.2f} fF, stage effort "
                f"*f* = {c['f']:.2f}; stage 2: {c['drive2']:.2f} → {_drv(c['map2'])} "
                f"(realised C_g2/C_g1 = {re_['Cg2/Cg1']:.2f}, ΣC_g3/C_g2 = {re_['sumCg3/Cg2']:.2f}).",
                "", "| level | clocked cells | C_L (fF) | stage 3 drive | mapped | stage 4 drive | "
                "mapped | realised C_g4/C_g3 | realised C_L/C_g4 |",
                "|---|---|---|---|---|---|---|---|---|"]
        for m, lv in c["levels"].items():
            r = re_["per_level"][str(m)] if str(m) in re_["per_level"] else re_["per_level"][m]
            cells = ", ".join(f"{k} {v.replace('wp_dom_', '').replace('_1', '')}"
                              for v, k in sorted(lv["cells"].items()))
            out.append(f"| {m} | {cells} | {lv['CL_fF']:.1f} | {lv['drive3']:.2f} | "
                       f"{_drv(lv['map3'])} | {lv['drive4']:.2f} | {_drv(lv['map4'])} | "
                       f"{r['Cg4/Cg3']:.2f} | {r['CL/Cg4']:.2f} |")
        out.append("")
    out += ["`tree/clock.py` builds every domino adder's clock tree by this eq. 4 sizing "
            "(stage 2 and the per-level stages 3/4 as parallel clkinv cells), from the pin "
            "capacitances recorded in `sizing.json` (`clock_pin_fF`); a test checks that it "
            "reproduces these tables.", ""]
    return out


DRIVES_HEADING = "## Drives 2 and 4"


def drives_section(rec: dict) -> list[str]:
    """The drive-2 and -4 widths (``sizing.drive_sweep``) from sizing.json alone."""
    ev, w = rec["drive_evidence"], rec["widths"]
    c = w["common"]
    wn, winv, keep = c["wn"]["value"], c["winv_n"]["value"], c["wkeep"]["value"]
    ratio = rec["ratios"]["inv_ratio"]["value"]
    out = [DRIVES_HEADING, "",
           "Written by `make size-drives` (the last step of `make size`, "
           f"`sizing.drive_sweep`, {ev['seconds'] / 60:.0f} min). The paper's rules at each "
           "drive *d*: reference NMOS *d* × *W*n, so every evaluation path is still one "
           "reference device of that drive (series devices *k* × *d* × *W*n); output inverter "
           f"*d* × the drive-1 inverter, PMOS/NMOS still {ratio}; keeper *d* × the drive-1 "
           "(kit minimum) keeper, so the keeper-to-pull-down ratio is drive 1's; "
           "the pull-up measured, not scaled: the smallest width on the "
           f"{STEP} µm step with precharge ≤ evaluation on the 8- and 64-bit critical-path "
           "chains of the adder the generator builds with every cell that has the drive at "
           "*d* (`DRIVE=d`: the dots and propagate cells at the largest drive up to *d* the "
           "catalogue draws; its generate cells and input buffers stay at drive 1). "
           "Drawn as copies (`netlists.generate`): the pull-down of a drive-*d* cell is *d* "
           "copies of the drive-1 pull-down, the data-driven pull-up the smallest multiple of "
           "*d* copies of its network whose devices fit the template's 0.98 µm PMOS band, each "
           "copy with internal nodes of its own; the widths below are the totals.", "",
           "| style | drive | *W*n × d (µm) | inverter N / P (µm) | keeper (µm) | pull-up (µm) | "
           "×drive-1 | 8-bit eval / pre (ps) | 64-bit eval / pre (ps) | one step smaller | "
           "slow minimum (µm) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in STYLES:
        w1 = w[s]["wpre"]["value"]
        out.append(f"| {NAMES[s]} | 1 | {wn:g} | {winv:g} / {winv * ratio:g} | {keep:g} | "
                   f"{w1:g} | 1.00 | see above | see above | see above | see above |")
        for key in sorted(k for k in ev["pull_ups"] if k.startswith(s + "/")):
            e = ev["pull_ups"][key]
            d = e["drive"]
            at = " | ".join(f"{a['eval_ps']:.0f} / {a['pre_ps']:.0f}" for a in e["at"].values())
            small = "; ".join(f"{n}-bit {a['eval_ps']:.0f} / {a['pre_ps']:.0f} "
                              f"{'ok' if a['ok'] else 'fails'}"
                              for n, a in (e["one_step_smaller"] or {}).items()) or "—"
            out.append(f"| {NAMES[s]} | {d} | {wn * d:g} | {winv * d:g} / {winv * d * ratio:g} | "
                       f"{keep * d:g} | **{e['wpre']:g}** | {e['wpre'] / w1:.2f} | {at} | {small} | "
                       f"{_f(e['slow_min_wpre'])} |")
    out += ["", "The pull-up does not scale with the drive: the ratio column is the measured "
            "factor over the drive-1 width.", "", "Domino (clocked PMOS, checked as at drive 1):",
            "", "| drive | *W*clk,p (µm) | corner | slowest precharge (ps) | fastest evaluation "
            "(ps) | 8-bit evaluation ≥ (ps) | check |", "|---|---|---|---|---|---|---|"]
    for d, v in sorted(ev["domino"].items()):
        k = v["levels"] + 1
        for corner in CORNERS:
            xs = [x for x in v["cells"] if x["corner"] == corner]
            pre = max(x["pre_delay"] for x in xs) * 1e12
            fast = min(x["eval_delay"] for x in xs) * 1e12
            out.append(f"| {d} | {v['wclk_p']:g} | {corner} | {pre:.0f} | {fast:.0f} | "
                       f"{k} × {fast:.0f} = {k * fast:.0f} | "
                       f"{'precharge shorter' if pre <= k * fast else 'precharge NOT shorter'} |")
    out += ["", "Equal evaluation paths at each drive (as the drive-1 table above: node fall "
            "from the last input edge, flip-flop load; ratio over a reference cell with one "
            "NMOS of *d* × *W*n and the same pull-up, keeper and inverter):", "",
            "| cell | path | drive | node typ (ps) | ratio typ | node slow (ps) | ratio slow |",
            "|---|---|---|---|---|---|---|"]
    paths = ev["paths"]
    refs = {(p["cell"].split("_")[2], p["drive"], p["corner"]): p["node_ps"]
            for p in paths if p["cell"].startswith("wp_ref_")}
    rows: dict[tuple, dict] = {}
    for p in paths:
        rows.setdefault((p["drive"], p["cell"], p["path"]), {})[p["corner"]] = p
    for (d, name, path), by in sorted(rows.items()):
        style = name.split("_")[2] if name.startswith("wp_ref_") else name.split("_")[1]
        cells = [f"{by[k]['node_ps']:.1f} | {by[k]['node_ps'] / refs[(style, d, k)]:.2f}"
                 for k in CORNERS]
        out.append(f"| `{name}` | {path} | {d} | " + " | ".join(cells) + " |")
    out += ["", "Input capacitance (fF, typ; `pin_fF`, what the generator's drive choice "
            "reads), largest pin of each cell at its drives:", "",
            "| cell (drive 1) | largest pin | fF at drive 1 / 2 / 4 | over drive 1 |",
            "|---|---|---|---|"]
    caps = rec["pin_fF"]
    for name in sorted(caps):
        drives = [d for d in (1, 2, 4) if name[:-1] + str(d) in caps]
        if not name.endswith("_1") or len(drives) < 2:
            continue
        pin = max(caps[name], key=lambda p: (p != "CLK", caps[name][p]))
        row = [caps[name[:-1] + str(d)][pin] for d in drives]
        out.append(f"| `{name}` | {pin} | " + " / ".join(f"{x:.2f}" for x in row) +
                   f" | {' / '.join(f'{x / row[0]:.2f}' for x in row[1:])} |")
    out.append("")
    return out


def splice_drives(text: str, section: list[str]) -> str:
    """``text`` (reports/sizing.md) with its drives section replaced or added."""
    body = "\n".join(section) + "\n"
    if DRIVES_HEADING in text:
        head, rest = text.split(DRIVES_HEADING, 1)
        tail = rest[rest.index("\n## "):] if "\n## " in rest else ""
        return head + body + tail.lstrip("\n")
    head, tail = text.split("## What remains", 1)
    return head + body + "## What remains" + tail


def _drv(ds: list[int]) -> str:
    return f"{sum(ds)} = " + "+".join(map(str, ds))


def _remains() -> list[str]:
    return ["## What remains", "",
            "- Post-layout re-check (the paper's figures are post-layout); plots need "
            "matplotlib, which is not installed — the tables above carry the data.", ""]
