"""The 64-bit critical path of each dynamic style: a chain of extracted cells.

The chain is the sizing chain of ``sizing.chain`` (cut out of the
generated adder: the carry path from g_0 up the diagonal to G_{n-1,0}, the
propagate chain of column n-1 which is D3L's precharge chain, the input
buffers of bits 0 and n-1, and one load instance for every real reader of
a chain net the chain lacks), here with every cell's Magic extraction (coupling kept)
instead of its schematic, and a wire on every net:

* data nets: a π model (C/2 - R - C/2) whose length comes from the wire
  model fitted on the routed 8-bit adders (``wireload``), with the net's
  column span and fan-out in the 64-bit adder;
* domino: the same tree of cells in the domino style, each clocked cell on
  its real clock net of the 64-bit adder, every clock-tree inverter on the
  path from CLK to those nets included as extracted cells, and each of
  those inverters' nets loaded by what it drives in the full adder beyond
  the chain (CLK pins of clocked cells and inputs of inverters, with the
  capacitances eq. 4 was sized with, ``sizing.json``; half at each end of
  the wire, as they are spread along it) plus its wire.  Load
  instances of the domino chain sit in precharge (CLK held low).

Protocol as in the 8-bit bench: precharge, evaluate, precharge, evaluate,
precharge; the second evaluation and the precharge after it are measured
(the first starts from the DC operating point).  Evaluation delay: the
launching edge (operands, or CLK at the tree's root for domino) to the
final carry G_{n-1,0} rising through 50 %.  Precharge delay: the launching
edge to the last chain net falling through 50 %; the report also gives
when each depth level of the chain has precharged, which is where the
6-versus-3 precharge chain of D3L and odd/even shows.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import cell
from ..spice.bench import crossing, run_deck
from ..spice.kitlib import flop_load
from ..sizing.chain import Chain, Placed, build, net_class, spice_net
from ..tree.clock import UNIT, sizing_caps
from ..tree.kogge_stone import kogge_stone
from ..tree.verilog import Inst, instances
from .bench import OPTIONS, edge
from .netlist import cell_text, subckt_ports
from .wireload import WireModel, column

N = 64
# Every phase of the chain bench; longer than the slowest chain at the corner.
PHASE = {"fast": 3.0e-9, "typ": 4.0e-9, "slow": 6.5e-9}
STEP = 20e-12


class ChainError(RuntimeError):
    pass


@dataclass
class Wired:
    chain: Chain
    clock: list[Placed] = field(default_factory=list)      # clock-tree inverters
    lumped: dict[str, float] = field(default_factory=dict)  # net -> extra C (F)
    wires: dict[str, tuple[float, float]] = field(default_factory=dict)  # net -> (R, C)


def _dom_name(name: str) -> str:
    m = re.fullmatch(r"wp_d3l_(\w+_\d+)", name)
    return f"wp_dom_{m.group(1)}" if m else name


def _features(insts: list[Inst]) -> dict[str, tuple[int, int]]:
    """Net -> (column span, fanout) in the full adder (columns of known instances)."""
    cols: dict[str, set[int]] = {}
    fan: dict[str, int] = {}
    for inst in insts:
        c = cell(inst.cell)
        col = column(inst.name)
        for p, net in inst.pins.items():
            if col is not None:
                cols.setdefault(net, set()).add(col)
            if p in c.inputs:
                fan[net] = fan.get(net, 0) + 1
    out = {}
    for net in set(cols) | set(fan):
        cs = cols.get(net, set())
        out[net] = (max(cs) - min(cs) if cs else 0, fan.get(net, 0))
    return out


def wired_chain(style: str, model: WireModel, n: int = N) -> Wired:
    if style == "dom":
        base = build(n, "d3l")
        insts = instances(kogge_stone(n, "dom"))
        real = {i.name: i for i in insts}
        placed = []
        for p in base.placed:
            c = _dom_name(p.cell)
            pins = dict(p.pins)
            if cell(c).clocked:
                pins["CLK"] = "VSS" if p.load else spice_net(real[p.name[1:]].pins["CLK"])
            placed.append(Placed(p.name, c, pins, p.load))
        chain = replace(base, style="dom", placed=placed)
    else:
        chain = build(n, style)
        insts = instances(kogge_stone(n, style))
    w = Wired(chain)
    feats = _features(insts)
    driven = {p.pins[o] for p in chain.placed if not p.load for o in cell(p.cell).outputs}
    for net, (span, fo) in feats.items():
        if spice_net(net) in driven:
            w.wires[spice_net(net)] = model.rc(span, fo)
    if style == "dom":
        _clock_path(w, insts, feats, model)
    return w


def _clock_path(w: Wired, insts: list[Inst], feats, model: WireModel) -> None:
    caps = sizing_caps()
    inv = {i.pins["Y"]: i for i in insts if i.cell.startswith("wp_dom_clkinv_")}
    need = {p.pins["CLK"] for p in w.chain.placed if "CLK" in p.pins and p.pins["CLK"] != "VSS"}
    todo, nets = list(need), set()
    while todo:
        net = todo.pop()
        if net in nets or net == "CLK":
            continue
        nets.add(net)
        drv = inv[net]
        w.clock.append(Placed(f"X{drv.name}", drv.cell, dict(drv.pins)))
        todo.append(drv.pins["A"])
    in_chain = {p.name[1:] for p in w.chain.placed if not p.load} | {p.name[1:] for p in w.clock}
    for net in nets:
        extra = 0.0
        for i in insts:
            pin = "A" if i.cell.startswith("wp_dom_clkinv_") else "CLK"
            if i.pins.get(pin) == net and i.name not in in_chain:
                extra += caps[i.cell] if pin == "CLK" else \
                    int(i.cell.rsplit("_", 1)[1]) * caps[UNIT]
        w.lumped[net] = extra * 1e-15
        span, fo = feats.get(net, (0, 1))
        w.wires[net] = model.rc(span, fo)


@dataclass
class Schedule:
    phase: float
    edge: float
    # (start, kind): P0 E1 P1 E2 P2
    phases: tuple[tuple[float, str], ...] = ()

    @property
    def end(self) -> float:
        return self.phases[-1][0] + self.phase


def schedule(corner: str) -> Schedule:
    ph = PHASE[corner]
    kinds = ("precharge", "evaluate", "precharge", "evaluate", "precharge")
    return Schedule(ph, edge(corner), tuple((k * ph, kind) for k, kind in enumerate(kinds)))


def _pwl(points: list[tuple[float, int]], vdd: float, ramp: float) -> str:
    level, pts = None, []
    for t, v in points:
        if v == level:
            continue
        pts += [(0.0, v * vdd)] if level is None else [(t, level * vdd), (t + ramp, v * vdd)]
        level = v
    return "PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in pts) + ")"


def deck(w: Wired, corner: kit.Corner, sch: Schedule, data: str) -> str:
    chain, dom = w.chain, w.chain.style == "dom"
    cells_used = sorted({p.cell for p in chain.placed + w.clock})
    texts = {c: cell_text(c, kit.BUILD / "compare") for c in cells_used}
    lines = [f"* ks{chain.n} {chain.style} critical-path chain, extracted cells, at {corner.name}",
             f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp}",
             *texts.values(), f"VVDD VDD 0 {corner.vdd}", "VVSS VSS 0 0"]
    for net, v in sorted(chain.inputs.items()):
        pts = [(0.0, 0)]
        for start, kind in sch.phases:
            if kind == "precharge":
                pts.append((start, 0))
                if dom:
                    pts.append((start + sch.phase / 2, v))
            elif not dom:
                pts.append((start, v))
        lines.append(f"V{net} {net} 0 {_pwl(pts, corner.vdd, sch.edge)}")
    if dom:
        clk = [(s, 1 if k == "evaluate" else 0) for s, k in sch.phases]
        lines.append(f"VCLK CLK 0 {_pwl(clk, corner.vdd, sch.edge)}")
    drivers = {}
    for p in chain.placed + w.clock:
        c = cell(p.cell)
        conn = []
        for port in subckt_ports(texts[p.cell], p.cell, p.cell):
            if port in ("VDD", "VSS"):
                conn.append(port)
                continue
            net = p.pins[port]
            if port in c.outputs and net in w.wires and not p.load:
                drivers[net] = f"{net}__drv"
                net = drivers[net]
            conn.append(net)
        lines.append(f"{p.name} {' '.join(conn)} {p.cell}")
    for k, (net, (r, c)) in enumerate(sorted(w.wires.items())):
        if net not in drivers:
            continue
        lines += [f"Rw{k} {drivers[net]} {net} {max(r, 1e-3):.6g}",
                  f"Cwa{k} {drivers[net]} 0 {c / 2:.6g}", f"Cwb{k} {net} 0 {c / 2:.6g}"]
    # Clock-net loads beyond the chain are spread along the net: half at each end.
    for net, c in sorted(w.lumped.items()):
        if c > 0:
            lines += [f"Cclka_{net} {drivers.get(net, net)} 0 {c / 2:.6g}",
                      f"Cclkb_{net} {net} 0 {c / 2:.6g}"]
    load = flop_load(corner.name)
    outs = [p.pins[o] for p in chain.placed if p.load for o in cell(p.cell).outputs]
    lines += [f"CL{i} {net} 0 {load:.5e}" for i, net in enumerate(outs)]
    lines.append(".nodeset " + " ".join(f"v({x})=0" for x in chain.chain_nets))
    probes = chain.chain_nets + clock_probes(w)
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.2e} {sch.end:.5e}",
              f"wrdata {data} {' '.join(f'v({x})' for x in probes)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_probes(w: Wired) -> list[str]:
    """The clock nets at the chain's clocked cells (their far ends)."""
    return sorted({p.pins["CLK"] for p in w.chain.placed
                   if "CLK" in p.pins and p.pins["CLK"] != "VSS"})


@dataclass
class ChainResult:
    style: str
    corner: str
    eval_delay: float
    pre_delay: float
    last_pre: str
    per_depth: dict[int, float]        # depth -> latest precharge (50 % fall) of its nets
    chain_cells: int
    clock_cells: int
    clock_insertion: float | None = None   # domino: CLK to the last clocked cell's clock


def measure(w: Wired, corner: kit.Corner, sch: Schedule, cols: np.ndarray) -> ChainResult:
    t, vdd = cols[:, 0], corner.vdd
    (_, _), (_, _), (_, _), (e2, _), (p2, _) = sch.phases
    trig_e, trig_p = e2 + sch.edge / 2, p2 + sch.edge / 2
    falls, depth = {}, {}
    for k, net in enumerate(w.chain.chain_nets):
        v = cols[:, k + 1]
        if crossing(t, v, vdd / 2, e2, p2, True) is None and net == w.chain.top:
            raise ChainError(f"{w.chain.style} {corner.name}: {net} did not evaluate")
        down = crossing(t, v, vdd / 2, p2, sch.end, False)
        if down is None:
            raise ChainError(f"{w.chain.style} {corner.name}: {net} did not precharge "
                             f"within {sch.phase * 1e9:.1f} ns")
        falls[net] = down - trig_p
        cls = net_class(net)
        if cls:
            depth[cls[1]] = max(depth.get(cls[1], 0.0), falls[net])
    top = w.chain.chain_nets.index(w.chain.top)
    up = crossing(t, cols[:, top + 1], vdd / 2, e2, p2, True)
    last = max(falls, key=falls.get)
    first = 1 + len(w.chain.chain_nets)
    clocks = [crossing(t, cols[:, first + k], vdd / 2, e2, p2, True)
              for k in range(len(clock_probes(w)))]
    insertion = max(clocks) - trig_e if clocks and None not in clocks else None
    return ChainResult(w.chain.style, corner.name, up - trig_e, falls[last], last, depth,
                       sum(1 for p in w.chain.placed if not p.load), len(w.clock), insertion)


def run(style: str, corner_name: str, model: WireModel, folder: Path) -> ChainResult:
    corner = kit.CORNERS[corner_name]
    w = wired_chain(style, model)
    sch = schedule(corner_name)
    tag = f"chain{N}_{style}_{corner_name}"
    cols = run_deck(deck(w, corner, sch, f"{tag}.dat"), folder, tag)
    if cols[-1, 0] < sch.end * (1 - 1e-6):
        raise ChainError(f"ngspice stopped at {cols[-1, 0] * 1e9:.3f} ns; see {folder / tag}")
    return measure(w, corner, sch, cols)
