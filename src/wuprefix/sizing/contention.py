"""Contention at the precharge transition of data-precharged dot operators.

In the odd/even scheme the precharge inputs of a node at depth m come from
depth m-2 and may fall before its evaluation inputs (depth m-1).  While
they lead, the pull-up is on and, unless something stops it, the pull-down
still conducts.  The even node's extra NMOS (gated by the precharge inputs)
opens the pull-down first.  The bench evaluates a discharging vector, then
lets the precharge inputs fall ``lead`` ahead of the evaluation inputs, for
each lead in the sweep, and measures the current that flows through the
pull-down network while the pull-up is on (the pull-down's own ground
source, sampled from the fall of the precharge inputs until the evaluation
inputs are down) and the keeper's current (its own supply source) over the
whole run.  Pass: that contention current never exceeds the keeper's own
peak in the same cell.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import Cell, DynamicStage, cell as lookup
from ..netlists.generate import netlist_text
from ..netlists.sizes import Sizes
from ..spice.bench import EDGE, PHASE, Event, Schedule, deck, run_deck

CORNERS = ("typ", "slow")   # as the sizing it checks
LEADS_PS = (0, 25, 50, 75, 100, 150, 200, 250, 300)
# Sample after the precharge inputs' edge has settled (two edge times), so the
# gate-capacitance feedthrough of that edge is not counted as contention.
SETTLE = 2 * EDGE


@dataclass
class ContentionResult:
    cell: str
    corner: str
    pun_peak: float        # A: pull-down current while the pull-up is on, worst lead
    keeper_peak: float     # A: the keeper's peak while it fights the pull-down (evaluation)
    per_lead: list[tuple[int, float | None]]   # None: lead shorter than the settle time

    @property
    def passed(self) -> bool:
        return self.pun_peak <= self.keeper_peak


def split_supplies(text: str, c: Cell) -> str:
    """Own supply pins: VDDPUN (pull-up), VDDK (keeper), VSSPDN (pull-down).

    The pull-up devices are the PMOS gated by precharge inputs; the keeper is
    the PMOS whose gate is the output and whose drain is the dynamic node; the
    pull-down devices are the NMOS gated by cell inputs.
    """
    st = next(s for s in c.stages if isinstance(s, DynamicStage))
    out = []
    for block in re.split(r"(?=^[xXmM]\S+\n)", text, flags=re.M):
        m = re.match(r"([xXmM]\S+)\n\+ (\S+) (\S+) (\S+) (\S+) \n\+ (\S+)\n", block)
        if m:
            d, g, s, b = m.group(2, 3, 4, 5)
            rail = "VDD" if "pmos" in m.group(6) else "VSS"
            if rail == "VDD":
                supply = ("VDDPUN" if g in c.precharge_inputs else
                          "VDDK" if g == st.out and st.node in (d, s) else None)
            else:
                supply = "VSSPDN" if g in c.inputs else None
            if supply:
                d, s = (supply if d == rail else d), (supply if s == rail else s)
                block = block.replace(m.group(0), f"{m.group(1)}\n+ {d} {g} {s} {b} \n+ {m.group(6)}\n")
        out.append(block)
    text = "".join(out)
    return re.sub(rf"(\.SUBCKT {c.name}\n\+ [^\n]*?)VDD VSS ", r"\1VDD VDDPUN VDDK VSS VSSPDN ",
                  text, count=1)


def _discharging_vector(c: Cell) -> dict[str, int]:
    """A legal vector that discharges the node through GIK (or PIK*PKJ) with GIX high."""
    for v in c.vectors():
        if all(c.logic(v).values()) and v.get("GIX", v.get("PIX", 0)) == 1:
            return v
    raise ValueError(f"{c.name}: no discharging vector with a precharge input high")


def schedule(c: Cell) -> tuple[Schedule, list[tuple[int, float, float]]]:
    sch, t, windows = Schedule(), 0.0, []
    pre, vec = c.precharge_vector(), _discharging_vector(c)
    late = {k: 0 for k in c.inputs if k not in c.precharge_inputs}
    early = {k: 0 for k in c.precharge_inputs}
    sch.events.append(Event(0.0, dict(pre)))
    for lead in LEADS_PS:
        t += PHASE
        sch.events.append(Event(t, dict(vec)))                 # evaluate: node discharges
        t += PHASE
        sch.events.append(Event(t, early))                     # precharge inputs fall first
        sch.events.append(Event(t + lead * 1e-12, late))       # evaluation inputs follow
        windows.append((lead, t - PHASE, t + PHASE))
        t += PHASE
    sch.end = t
    return sch, windows


def measure(name: str, corner_name: str, folder: Path, sizes: Sizes | None = None,
            netlist: str | None = None) -> ContentionResult:
    c = lookup(name)
    corner = kit.CORNERS[corner_name]
    sch, windows = schedule(c)
    body = split_supplies(netlist or netlist_text(c, sizes, "sim"), c)
    text = deck(c, corner, sch, sizes, f"{name}_{corner_name}_cont.dat", body,
                ("i(VVSSPDN)", "i(VVDDK)"), ("VDDPUN", "VDDK", "VSSPDN"))
    text = text.replace("VVSS VSS 0 0", f"VVSS VSS 0 0\nVVDDPUN VDDPUN 0 {corner.vdd}\n"
                                         f"VVDDK VDDK 0 {corner.vdd}\nVVSSPDN VSSPDN 0 0")
    # With the 2 ps print step ngspice stalls here ("timestep too small" on the
    # probe sources at an input edge); 1 ps and Gear integration run through.
    text = text.replace(".control", ".options method=gear\n.control", 1)
    text = re.sub(r"^tran \S+ ", "tran 1.00e-12 ", text, count=1, flags=re.M)
    cols = run_deck(text, folder, f"{name}_{corner_name}_cont")
    t, i_pdn, i_keep = cols[:, 0], np.abs(cols[:, -2]), np.abs(cols[:, -1])
    per_lead = []
    for lead, start, end in windows:
        t_pre = start + PHASE                     # precharge inputs start to fall
        sel = (t >= t_pre + SETTLE) & (t <= t_pre + lead * 1e-12)
        per_lead.append((lead, float(i_pdn[sel].max()) if sel.any() else None))
    measured = [p for _, p in per_lead if p is not None]
    # The keeper's own peak: while it fights the pull-down at each evaluation.
    fights = np.zeros_like(t, dtype=bool)
    for _, start, _ in windows:
        fights |= (t >= start) & (t < start + PHASE)
    return ContentionResult(name, corner_name, max(measured), float(i_keep[fights].max()),
                            per_lead)


@dataclass
class TreeLead:
    """Measured in the 64-bit odd/even critical-path chain (schematic, chosen sizes)."""
    corner: str
    lead_ps: float        # max over depths m >= 3 of fall(depth m-1) - fall(depth m-2)
    gate_ps: float        # max evaluation delay of one dot level (rise(m) - rise(m-1))

    @property
    def needed_ps(self) -> float:
        """The sweep must reach the larger of one gate delay and the tree's lead."""
        return max(self.lead_ps, self.gate_ps)


def tree_lead(corner: str, n: int = 64) -> TreeLead:
    from ..netlists.generate import chosen_sizes
    from . import chain as chains
    res = chains.run(chains.build(n, "oe"), chosen_sizes("oe"), corner,
                     kit.BUILD / "sim" / "contention", f"lead_ks{n}_{corner}")
    by: dict[str, dict[int, tuple]] = {}
    for net, times in res.per_net.items():
        cls = chains.net_class(net)
        if cls:
            by.setdefault(cls[0], {})[cls[1]] = times
    leads, gates = [], []
    for depth in by.values():
        # From depth 3 on, a node's precharge inputs come from depth m-2 (earlier
        # depths are first nodes, precharged by their evaluation inputs).
        leads += [depth[m - 1][1] - depth[m - 2][1] for m in depth if m >= 3 and m - 1 in depth]
        gates += [depth[m][0] - depth[m - 1][0] for m in depth if m >= 1 and m - 1 in depth]
    return TreeLead(corner, max(leads) * 1e12, max(gates) * 1e12)


def lead_cells() -> list[str]:
    """Nodes whose precharge inputs are not their evaluation inputs (odd/even)."""
    from ..cells import CELLS
    return sorted(n for n, c in CELLS.items()
                  if c.function in ("gg", "gp") and c.variant in ("odd", "even"))


def report(results: list[ContentionResult], tree: list[TreeLead]) -> str:
    leads = [l for l, _ in results[0].per_lead]
    lines = ["# Contention at the precharge transition (odd/even nodes)", "",
             "Precharge inputs (depth m-2) fall `lead` ps before the evaluation inputs (depth "
             "m-1) after a discharging evaluation. Current through the pull-down (own ground "
             "source) while the pull-up is on, sampled from two edge times after the precharge "
             "inputs fall until the evaluation inputs start to fall (shorter leads: —), in µA; "
             "pass if it never exceeds the keeper's own peak current in the same cell. Even "
             "nodes must pass; odd nodes are measured (the scheme gives them no lead, since "
             "both input sets come through the same number of levels). First-node and D3L dots "
             "take their precharge inputs from their evaluation inputs, so no lead exists.", "",
             "| cell | corner | keeper peak (µA) | " + " | ".join(f"{l} ps" for l in leads)
             + " | verdict |", "|---|---|---|" + "---|" * (len(leads) + 1)]
    for r in results:
        vals = " | ".join("—" if p is None else f"{p * 1e6:.2f}" for _, p in r.per_lead)
        lines.append(f"| {r.cell} | {r.corner} | {r.keeper_peak * 1e6:.1f} | {vals} | "
                     f"{'pass' if r.passed else 'exceeds keeper'} |")
    lines += ["", "Sweep range: the lead between the two input sets, measured in the 64-bit "
              "odd/even critical-path chain (schematic, widths of `sizing.json`) as the largest "
              "fall(depth m-1) - fall(depth m-2) for m >= 3, against one dot level's evaluation "
              f"delay; the sweep reaches {max(LEADS_PS)} ps.", "",
              "| corner | tree lead (ps) | one gate delay (ps) | sweep must reach (ps) |",
              "|---|---|---|---|"]
    lines += [f"| {t.corner} | {t.lead_ps:.1f} | {t.gate_ps:.1f} | {t.needed_ps:.1f} |"
              for t in tree]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    from concurrent.futures import ProcessPoolExecutor
    import os
    import sys
    cells = argv[1:] or lead_cells()
    jobs = [(c, k) for c in cells for k in CORNERS]
    folder = kit.BUILD / "sim" / "contention"
    with ProcessPoolExecutor(int(os.environ.get("JOBS", os.cpu_count() or 2))) as pool:
        results = list(pool.map(_measure_job, [(c, k, folder) for c, k in jobs]))
        tree = list(pool.map(tree_lead, CORNERS))
    short = [t.corner for t in tree if t.needed_ps > max(LEADS_PS)]
    if short:
        print(f"FAIL contention sweep stops at {max(LEADS_PS)} ps, short of the tree lead or "
              f"gate delay at {', '.join(short)}", file=sys.stderr)
    if not argv[1:]:
        (kit.REPO / "reports" / "contention.md").write_text(report(results, tree))
    bad = [f"{r.cell}/{r.corner}" for r in results if lookup(r.cell).variant == "even"
           and not r.passed]
    for b in bad:
        print("FAIL contention", b, file=sys.stderr)
    print(f"{len(results)} contention runs, {len(bad)} even-node failures; tree lead "
          + ", ".join(f"{t.corner} {t.lead_ps:.0f} ps (gate {t.gate_ps:.0f} ps)" for t in tree))
    return 1 if bad or short else 0


def _measure_job(args):
    return measure(*args)


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
