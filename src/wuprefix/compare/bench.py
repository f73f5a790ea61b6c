"""ngspice benches of a routed adder: delay, energy and leakage at one corner.

Stimulus: every operand port driven by an ideal source whose edge is the
kit's sharpest characterised slew (the first input-transition index of the
kit Liberty's delay template at the corner, 20–80 %, as a linear 0–100 %
ramp), into the adder's own input buffers (``wp_st_bufdual_1``); the static
adder, which has none, gets one ``wp_st_buf_1`` per operand bit as its
driver, on a supply of its own (counted in its energy, reported apart).
The domino adder's CLK port is driven by the same kind of source into its
own clock-buffer tree, which has its own supply (``VDDCLK``).  Every output
is loaded by the D pin of ``sg13g2_dfrbp_1`` from the kit Liberty of the
corner.

Protocol of a dynamic adder: each vector is preceded by a precharge phase
(A = B = 0; CLK low for domino).  Domino's operands change half a phase
after CLK falls, while it is low, and CLK rising starts the evaluation.
The static adder gets its vectors back to back.

Thresholds: delays from the 50 % point of the launching edge (operands, or
CLK at the domino port) to the last 50 % crossing of any probed net in the
phase.  Evaluation delay: the last crossing of an output port.  Precharge
delay: the last crossing of any net of the adder (every cell output, not
only the ports), so it measures when the whole adder is ready to evaluate
again.  Logic levels at the end of each phase: 1 above 80 %, 0 below 20 %
of VDD.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..spice.bench import TIMEOUT_S, crossing, run_deck
from ..liberty.decks import SLEW_SPAN
from ..liberty.views import grid as kit_grid
from ..spice.kitlib import flop_load
from . import vectors as vec
from .netlist import Block, node

# Phase length per corner: every precharge and evaluation phase (and each
# static vector).  Longer than the slowest delay measured at the corner
# (checked: a transition still under way at the phase's end fails the run).
PHASE = {"fast": 2.0e-9, "typ": 2.5e-9, "slow": 4.0e-9}
SAMPLE = 0.95            # logic levels read at this fraction of each phase
# Print step, which is also ngspice's largest internal step.  Delay decks:
# 20 ps (within 0.5 ps of a 5 ps run on the 8-bit odd/even adder); energy
# decks: 100 ps (energy within 0.5 % of the 20 ps run, delays 3 % off).  A
# deck that stops early runs again at half its step (``run``); the step each
# job ran at is recorded in the results.
DELAY_STEP = 20e-12
ENERGY_STEP = 100e-12
DRIVER = "wp_st_buf_1"
# KLU: 30 % faster than the default sparse solver on these decks (measured).
# Gear integration: with the default trapezoidal rule the domino adder at the
# fast corner stopped with "timestep too small" at a 100 ps step.
OPTIONS = ".options klu method=gear"


class BenchError(RuntimeError):
    pass


def edge(corner: str) -> float:
    """0-100 % ramp time of the kit's smallest characterised slew at the corner."""
    return kit_grid(corner)[0][0] * 1e-9 / SLEW_SPAN


@dataclass
class Phase:
    start: float
    kind: str                       # precharge | evaluate | vector (static)
    operands: tuple[int, int]
    expect: dict[str, int]          # output port -> bit at the phase's end
    counted: bool = True            # in the energy average
    after: tuple[int, int] | None = None   # precharge: the vector evaluated before it


@dataclass
class Schedule:
    n: int
    clocked: bool
    phase: float
    edge: float
    phases: list[Phase] = field(default_factory=list)

    @property
    def end(self) -> float:
        return self.phases[-1].start + self.phase if self.phases else 0.0

    def counted_span(self) -> tuple[float, float, int]:
        """(start, end, vectors) of the phases counted for energy."""
        c = [p for p in self.phases if p.counted]
        adds = sum(1 for p in c if p.kind in ("evaluate", "vector"))
        return c[0].start, c[-1].start + self.phase, adds


def dynamic_schedule(n: int, clocked: bool, seq, corner: str, warmup: bool = True,
                     phase: float | None = None) -> Schedule:
    """Precharge then evaluate for each vector; a last precharge is appended so
    the last vector's precharge is measured too.  ``warmup``: one uncounted
    cycle first (the DC operating point is not a state of the protocol)."""
    sch = Schedule(n, clocked, phase or phase_s(corner, n), edge(corner))
    t = 0.0
    zero = vec.expected(n, 0, 0)
    if warmup:
        seq = [(0, 0)] + list(seq)
    before = None
    for k, (a, b) in enumerate(seq):
        counted = not (warmup and k == 0)
        sch.phases.append(Phase(t, "precharge", (a, b), {o: 0 for o in zero}, counted, before))
        sch.phases.append(Phase(t + sch.phase, "evaluate", (a, b), vec.expected(n, a, b), counted))
        t += 2 * sch.phase
        before = (a, b)
    sch.phases.append(Phase(t, "precharge", (0, 0), {o: 0 for o in zero}, False, before))
    return sch


def static_schedule(n: int, seq, corner: str, warmup: bool = True,
                    phase: float | None = None) -> Schedule:
    sch = Schedule(n, False, phase or phase_s(corner, n), edge(corner))
    if warmup:
        seq = [(0, 0)] + list(seq)
    for k, (a, b) in enumerate(seq):
        sch.phases.append(Phase(k * sch.phase, "vector", (a, b), vec.expected(n, a, b),
                                not (warmup and k == 0)))
    return sch


def _operand_events(sch: Schedule) -> list[tuple[float, dict[str, int]]]:
    ev = []
    for p in sch.phases:
        a, b = p.operands
        if p.kind == "precharge":
            ev.append((p.start, vec.bits(sch.n, 0, 0)))
            if sch.clocked:     # domino: data settles while CLK is low
                ev.append((p.start + sch.phase / 2, vec.bits(sch.n, a, b)))
        elif p.kind == "vector" or not sch.clocked:
            ev.append((p.start, vec.bits(sch.n, a, b)))
    return ev


def _pwl(events: list[tuple[float, int]], vdd: float, ramp: float) -> str:
    level, pts = None, []
    for t, v in sorted(events):
        if v == level:
            continue
        if level is None:
            pts.append((0.0, v * vdd))
        else:
            pts += [(t, level * vdd), (t + ramp, v * vdd)]
        level = v
    return "PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in pts) + ")"


def sources(sch: Schedule, vdd: float, drive_node) -> list[str]:
    """One PWL source per operand bit (and CLK); ``drive_node(port)``: where it connects."""
    by_port: dict[str, list[tuple[float, int]]] = {}
    for t, values in _operand_events(sch):
        for port, v in values.items():
            by_port.setdefault(port, []).append((t, v))
    lines = [f"V{node(p)} {drive_node(p)} 0 {_pwl(ev, vdd, sch.edge)}"
             for p, ev in sorted(by_port.items())]
    if sch.clocked:
        clk = [(p.start, 1 if p.kind == "evaluate" else 0) for p in sch.phases]
        lines.append(f"VCLK CLK 0 {_pwl(clk, vdd, sch.edge)}")
    return lines


SUPPLIES = ("VDD", "VDDCLK", "VDDDRV")


def deck(blk: Block, sch: Schedule, corner: kit.Corner, data: str, probes: list[str],
         extra: list[str] = (), step: float = DELAY_STEP) -> str:
    """``probes``: ngspice vectors written beside the supply currents."""
    static_driven = not any(i.cell == "wp_st_bufdual_1" for i in blk.design.insts.values())
    lines = [f"* {blk.design.top} at {corner.name}", f".lib cornerMOSlv.lib {corner.section}",
             f".temp {corner.temp}", blk.text()]
    ports = [p for p in blk.design.ports if blk.design.ports[p] == "input" and p != "CLK"]
    if static_driven:
        lines.append(blk.subckts.get(DRIVER) or _driver_text())
        from .netlist import subckt_ports
        order = subckt_ports(lines[-1], DRIVER, DRIVER)
        for p in ports:
            pins = {"A": f"in_{node(p)}", "X": node(p), "VDD": "VDDDRV", "VSS": "VSS"}
            lines.append(f"Xdrv_{node(p)} {' '.join(pins[q] for q in order)} {DRIVER}")
        drive = lambda p: f"in_{node(p)}"  # noqa: E731
    else:
        drive = node
    lines += sources(sch, corner.vdd, drive)
    lines += [f"V{s} {s} 0 {corner.vdd}" for s in SUPPLIES] + ["VVSS VSS 0 0"]
    load = flop_load(corner.name)
    outs = [p for p in blk.design.ports if blk.design.ports[p] == "output"]
    lines += [f"Cload_{node(o)} {node(o)} 0 {load:.5e}" for o in outs]
    lines += list(extra)
    cols = [f"i(V{s})" for s in SUPPLIES] + probes
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.2e} {sch.end:.5e}",
              f"wrdata {data} {' '.join(cols)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _driver_text() -> str:
    from .netlist import cell_text
    return cell_text(DRIVER, kit.BUILD / "compare")


@dataclass
class Waves:
    t: np.ndarray
    supply: dict[str, np.ndarray]      # supply -> current drawn (A, positive)
    v: dict[str, np.ndarray]           # probe -> voltage
    step: float = DELAY_STEP           # the print step the deck ran at


def phase_s(corner: str, n: int) -> float:
    """Each phase's length for an n-bit adder: PHASE up to 16 bits, half a base phase
    more per doubling above (bk32_dom's evaluation took 2.24 ns of typ's 2.5 ns and
    its energy deck read S[31] unsettled at the sample, 2026-12-17)."""
    return PHASE[corner] * (1 + 0.5 * max(0.0, math.log2(n / 16)))


def watchdog_s(blk: Block, sch: Schedule) -> float:
    """Seconds before a deck of ``blk`` is taken for hung: the cell decks' watchdog
    up to an 8-bit adder's 70-odd instances and 100 phases, in proportion above
    (on a loaded machine, 2026-12-17, a 32-bit adder's contention deck ran past
    600 s, and so did an 8-bit domino adder's energy deck of 100 vectors)."""
    return TIMEOUT_S * max(1.0, len(blk.design.insts) / 70) * max(1.0, len(sch.phases) / 100)


def run(blk: Block, sch: Schedule, corner: kit.Corner, folder: Path, tag: str,
        probes: dict[str, str], extra: list[str] = (), extra_cols: list[str] = (),
        step: float = DELAY_STEP) -> Waves:
    """``probes``: name -> ngspice node.  ``extra_cols``: more vectors (e.g. currents),
    returned under their own expression in ``v``."""
    names = list(probes)
    cols = [f"v({probes[k]})" for k in names] + list(extra_cols)
    for s in (step, step / 2):
        text = deck(blk, sch, corner, f"{tag}.dat", cols, list(extra), s)
        data = run_deck(text, folder, tag, watchdog_s(blk, sch))
        t = data[:, 0]
        if t[-1] >= sch.end * (1 - 1e-6):
            break
        # "Timestep too small": seen on a few 100 ps energy decks at one instant
        # each, reproducible and independent of the solver; a halved step runs.
    else:
        raise BenchError(f"ngspice stopped at {t[-1] * 1e9:.3f} ns of {sch.end * 1e9:.3f} ns "
                         f"at steps {step * 1e12:g} and {step * 5e11:g} ps; "
                         f"see {folder / tag / (tag + '.log')}")
    out = {k: -data[:, 1 + j] for j, k in enumerate(SUPPLIES)}
    v = {k: data[:, 1 + len(SUPPLIES) + j] for j, k in enumerate(names + list(extra_cols))}
    return Waves(t, out, v, s)


def level(v: float, vdd: float) -> int | None:
    return 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None


def functional(sch: Schedule, w: Waves, vdd: float, outputs: dict[str, str]) -> list[str]:
    """Output ports at the end of each phase against the expected sum."""
    bad = []
    for p in sch.phases:
        ts = p.start + SAMPLE * sch.phase
        for port, want in p.expect.items():
            got = level(float(np.interp(ts, w.t, w.v[outputs[port]])), vdd)
            if got != want:
                a, b = p.operands
                bad.append(f"{p.kind} of A={a:#x} B={b:#x} at {ts * 1e9:.2f} ns: "
                           f"{port}={got}, expected {want}")
    return bad


def last_crossing(t, v, lvl, t0, t1) -> float | None:
    """Last crossing of ``lvl`` (either direction) in [t0, t1]."""
    sel = (t >= t0) & (t <= t1)
    tt, vv = t[sel], v[sel]
    above = vv > lvl
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if not len(idx):
        return None
    i = idx[-1]
    return float(np.interp(lvl, sorted([vv[i], vv[i + 1]]),
                           [tt[i], tt[i + 1]] if vv[i] < vv[i + 1] else [tt[i + 1], tt[i]]))


@dataclass
class PhaseDelay:
    kind: str
    operands: tuple[int, int]
    delay: float | None
    net: str | None


def delays(sch: Schedule, w: Waves, vdd: float, nets: dict[str, list[str]]) -> list[PhaseDelay]:
    """Per phase the last 50 % crossing among ``nets[kind]`` (probe names) after
    the launching edge; a crossing after the sample point fails the run."""
    out = []
    for p in sch.phases:
        trig = p.start + sch.edge / 2
        end = p.start + sch.phase
        best, which = None, None
        for name in nets[p.kind]:
            tc = last_crossing(w.t, w.v[name], vdd / 2, p.start, end)
            if tc is not None and tc > p.start + SAMPLE * sch.phase:
                raise BenchError(f"{name} still switching at the end of the {p.kind} phase "
                                 f"of {p.operands} ({tc * 1e9:.3f} ns): phase too short")
            if tc is not None and (best is None or tc > best):
                best, which = tc, name
        shown = p.after if p.kind == "precharge" and p.after is not None else p.operands
        out.append(PhaseDelay(p.kind, shown, None if best is None else best - trig, which))
    return out


def energy(sch: Schedule, w: Waves, vdd: float) -> tuple[dict[str, float], int]:
    """Energy (J) drawn from each supply over the counted phases, and the adds counted."""
    t0, t1, adds = sch.counted_span()
    sel = (w.t >= t0) & (w.t <= t1)
    return {s: float(np.trapezoid(i[sel], w.t[sel])) * vdd for s, i in w.supply.items()}, adds


def mean_current(w: Waves, t0: float, t1: float) -> dict[str, float]:
    """Mean current (A) drawn from each supply over [t0, t1] (leakage)."""
    sel = (w.t >= t0) & (w.t <= t1)
    span = w.t[sel][-1] - w.t[sel][0]
    return {s: float(np.trapezoid(i[sel], w.t[sel])) / span for s, i in w.supply.items()}
