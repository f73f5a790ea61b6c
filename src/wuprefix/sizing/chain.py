"""Critical-path chain of a Kogge–Stone adder at schematic level, for sizing.

The chain is cut out of the generated adder (``tree.verilog.instances``), so
its cells, variants and precharge wiring are exactly the generator's:

* the carry path: the top dot operator of column n-1 and, through each
  node's lower operand (GKJ), the diagonal down to g_0 -- the vector
  A = all ones, B = 1 generates at bit 0 and propagates through every other
  bit, so G_{n-1,0} rises through the series PIK*GKJ path at every level;
* the propagate chain of column n-1 (p_{n-1}, P^1 .. P^{L-1}): it feeds PIK
  of the path nodes and, for odd/even, their PIX; in D3L it is also the
  precharge chain, since a dot operator precharges when PIK falls;
* the input buffers of bits 0 and n-1.

Every pin of a chain cell is wired to its real net if that net is in the
chain; otherwise to a chain net of the same kind (G or P), depth and value
in the vector (same arrival time, by the tree's regularity), otherwise to
its constant value (only 0s are allowed there, which are also right during
precharge).  Fan-out: each chain net drives, besides the chain cells, one
load instance for every real reader (cell, pin) the chain does not already
have; its outputs carry the flip-flop load and its other inputs are held at
their precharge values (0, complements 1).  A load reads a chain net as
its earliest input (it sits at a later level, or is a static gate), so
while that net switches its other inputs are still low and its dynamic
node still high -- which is what holding them low gives, and it keeps
every load's node defined (a load with its pull-up held off would float
and sit at whatever state the operating point picked).  Readers the substitution
adds beyond the real net are listed (``extra``) -- they make the chain the
more heavily loaded interior-column case.
"""
from __future__ import annotations

import re
import shutil
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import cell
from ..netlists.generate import netlist_text
from ..netlists.sizes import Sizes, microns
from ..tree.kogge_stone import kogge_stone
from ..tree.prefix import Tree
from ..tree.verilog import Inst, g_net, instances
from ..spice.bench import EDGE, SimError, crossing, run_deck
from ..spice.kitlib import flop_load

T_EVAL = 0.2e-9        # inputs rise (first evaluation)
EVAL_LEN = 3.0e-9      # each evaluation phase
PRE_LEN = 5.0e-9       # the precharge phase; a chain not precharged by then fails
# Print step and so the largest internal step: 2 ps gives the same delays
# within 0.1 ps at 4x the run time (measured on the 64-bit D3L chain).
STEP = 10e-12


def vector(n: int) -> tuple[int, int]:
    """The worst-case carry vector: generate at bit 0, propagate everywhere else."""
    return (1 << n) - 1, 1


# ------------------------------------------------------------ net analysis
def _net_values(insts: list[Inst], n: int, a: int, b: int) -> dict[str, int]:
    val = {f"A[{i}]": (a >> i) & 1 for i in range(n)} | {f"B[{i}]": (b >> i) & 1 for i in range(n)}
    pending = list(insts)
    while pending:
        rest = []
        for inst in pending:
            c = cell(inst.cell)
            ins = {p: net for p, net in inst.pins.items() if p in c.inputs}
            if all(net in val for net in ins.values()):
                out = c.logic({p: val[net] for p, net in ins.items()})
                for p, v in out.items():
                    val[inst.pins[p]] = v
            else:
                rest.append(inst)
        if len(rest) == len(pending):
            raise SimError("chain: cannot evaluate the adder netlist (cycle?)")
        pending = rest
    return val


_CLASS = re.compile(r"^(?:([gp])_(\d+)|([GP])(\d+)_(\d+))$")


def net_class(net: str) -> tuple[str, int] | None:
    """('G'|'P', depth) of a tree signal net, None for other nets."""
    m = _CLASS.match(net)
    if not m:
        return None
    if m.group(1):
        return m.group(1).upper(), 0
    return m.group(3), int(m.group(4))


@dataclass
class Placed:
    name: str            # spice instance name
    cell: str
    pins: dict[str, str]  # pin -> spice net
    load: bool = False


@dataclass
class Chain:
    n: int
    style: str
    drive: int                       # the generator's uniform DRIVE (tree.drives)
    levels: int
    placed: list[Placed]
    inputs: dict[str, int]           # spice net of each driven primary input -> value in evaluation
    chain_nets: list[str]            # G/P nets of the chain, spice names
    top: str                         # final carry net
    extra: dict[str, list[str]] = field(default_factory=dict)    # net -> added readers
    loads: dict[str, list[str]] = field(default_factory=dict)    # net -> load readers

    @property
    def cells(self) -> set[str]:
        return {p.cell for p in self.placed}


def spice_net(net: str) -> str:
    return re.sub(r"\[(\d+)\]", r"_\1_", net) if "[" in net else net


def _find(insts: list[Inst], name: str) -> Inst:
    for inst in insts:
        if inst.name == name:
            return inst
    raise SimError(f"chain: instance {name} not in the generated adder")


def _path(tree: Tree) -> tuple[list[str], list[str]]:
    """Instance names of the carry path (gg cells) and of column n-1's P chain (gp cells)."""
    by_pos = {(nd.column, nd.depth): nd for nd in tree.nodes}
    top = by_pos[(tree.n - 1, tree.levels)]
    gg, sig = [], top.out
    while sig.depth > 0:
        nd = by_pos[(sig.column, sig.depth)]
        gg.append(f"ugg_{nd.depth}_{nd.column}")
        sig = nd.lower
    gg.append(f"ug_{sig.column}")
    gp, sig = [], top.upper
    while sig.depth > 0:
        gp.append(f"ugp_{sig.depth}_{sig.column}")
        sig = by_pos[(sig.column, sig.depth)].upper
    gp.append(f"up_{sig.column}")
    return gg[::-1], gp[::-1]


def build(n: int, style: str, drive: int = 1) -> Chain:
    """The chain of the n-bit adder built with every cell at ``drive`` (those that have it)."""
    if style not in ("d3l", "oe"):
        raise ValueError(f"chain sizing is for the data-precharged styles, not '{style}'")
    tree = kogge_stone(n, style)
    insts = instances(tree, drive=drive)
    a, b = vector(n)
    val = _net_values(insts, n, a, b)
    gg, gp = _path(tree)
    bits = sorted({int(x.split("_")[1]) for x in (gg[0], gp[0])})
    names = [f"ubuf_{ab}{i}" for i in bits for ab in "ab"] + gg + gp
    chain = [_find(insts, nm) for nm in names]
    outs = {net for inst in chain for p, net in inst.pins.items() if p in cell(inst.cell).outputs}
    by_class: dict[tuple, str] = {}
    for net in sorted(outs):
        k = net_class(net)
        if k is not None:
            by_class.setdefault(k + (val[net],), net)

    placed, inputs, used = [], {}, Counter()
    for inst in chain:
        c = cell(inst.cell)
        pins = {}
        for p, net in inst.pins.items():
            if p in c.outputs or net in outs:
                pins[p] = spice_net(net)
            elif net.startswith(("A[", "B[")):
                pins[p] = spice_net(net)
                inputs[spice_net(net)] = val[net]
            elif net_class(net) and net_class(net) + (val[net],) in by_class:
                pins[p] = by_class[net_class(net) + (val[net],)]
            elif val[net] == 0:
                pins[p] = "VSS"
            else:
                raise SimError(f"chain: {inst.name}.{p} on {net} = 1 has no chain equivalent")
            if p in c.inputs:
                used[(pins[p], inst.cell, p)] += 1
        placed.append(Placed(f"X{inst.name}", inst.cell, pins))

    # Fan-out: real readers of every chain net that the chain lacks.
    real = Counter()
    example: dict[tuple, Inst] = {}
    for inst in insts:
        c = cell(inst.cell)
        for p, net in inst.pins.items():
            if p in c.inputs and net in outs:
                real[(net, inst.cell, p)] += 1
                example.setdefault((net, inst.cell, p), inst)
    loads: dict[str, list[str]] = {}
    extra: dict[str, list[str]] = {}
    k = 0
    for key, count in sorted(real.items()):
        net, cname, pin = key
        missing = count - used[key]
        for _ in range(max(0, missing)):
            ex = example[key]
            c = cell(cname)
            pins = {}
            for p, rnet in ex.pins.items():
                if p == pin:
                    pins[p] = net
                elif p in c.outputs:
                    pins[p] = f"ld{k}_{p}"
                else:   # held at its precharge value: see the module docstring
                    pins[p] = "VDD" if p in c.complements else "VSS"
            placed.append(Placed(f"XL{k}", cname, pins, load=True))
            loads.setdefault(net, []).append(f"{cname}.{pin}")
            k += 1
    for key, count in sorted(used.items()):
        net, cname, pin = key
        if net in outs and count > real[key]:
            extra.setdefault(net, []).extend([f"{cname}.{pin}"] * (count - real[key]))
    chain_nets = [spice_net(x) for x in sorted(outs) if net_class(x)]
    for x in chain_nets:
        if val[x] != 1:
            raise SimError(f"chain: net {x} is not 1 in the worst-case vector")
    top_net = g_net(tree.carry(n - 1))
    return Chain(n, style, drive, tree.levels, placed, inputs, chain_nets, top_net, extra, loads)


# ------------------------------------------------------------------ decks
def _subckts(chain: Chain, sizes: Sizes) -> str:
    return "\n".join(netlist_text(name, sizes, "sim") for name in sorted(chain.cells))


def _pwl(value: int, vdd: float) -> str:
    t1, t2 = T_EVAL, T_EVAL + EVAL_LEN
    t3 = t2 + PRE_LEN
    if not value:
        return "0"
    pts = [(0, 0), (t1, 0), (t1 + EDGE, vdd), (t2, vdd), (t2 + EDGE, 0), (t3, 0), (t3 + EDGE, vdd)]
    return "PWL(" + " ".join(f"{t:.4e} {v:.3f}" for t, v in pts) + ")"


def deck(chain: Chain, sizes: Sizes, corner: kit.Corner, data: str, step: float = STEP) -> str:
    load = flop_load(corner.name)
    lines = [f"* ks{chain.n} {chain.style} drive-{chain.drive} critical-path chain at {corner.name}",
             f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp}",
             _subckts(chain, sizes),
             f"VVDD VDD 0 {corner.vdd}", "VVSS VSS 0 0"]
    for net, v in sorted(chain.inputs.items()):
        lines.append(f"V{net} {net} 0 {_pwl(v, corner.vdd)}")
    outs = []
    for pl in chain.placed:
        c = cell(pl.cell)
        lines.append(f"{pl.name} {' '.join(pl.pins[p] for p in c.inputs + c.outputs)} VDD VSS {pl.cell}")
        if pl.load:
            outs += [pl.pins[o] for o in c.outputs]
    lines += [f"CL{i} {net} 0 {load:.5e}" for i, net in enumerate(outs)]
    # The keeper loops are bistable; hint the precharged state so the
    # operating point converges at every width (it failed at wn=wpre=0.15 µm).
    hint = {net: 0.0 for net in chain.chain_nets}
    for pl in chain.placed:
        if pl.cell == "wp_st_bufdual_1":
            hint[pl.pins["X"]], hint[pl.pins["XN"]] = 0.0, corner.vdd
        elif pl.load and cell(pl.cell).dynamic:
            hint.update({pl.pins[o]: 0.0 for o in cell(pl.cell).outputs})
    lines.append(".nodeset " + " ".join(f"v({k})={v:g}" for k, v in sorted(hint.items())))
    end = T_EVAL + 2 * EVAL_LEN + PRE_LEN
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.2e} {end:.4e}",
              f"wrdata {data} {' '.join(f'v({x})' for x in chain.chain_nets)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class ChainResult:
    n: int
    style: str
    corner: str
    wn: float
    wpre: float
    eval_delay: float          # inputs rising -> final carry rising, evaluation after the precharge (s)
    pre_delay: float           # inputs falling -> last chain net falling (s); inf if never
    eval_first: float          # first evaluation, from the DC operating point (s)
    last_pre: str              # net that precharges last
    per_net: dict[str, tuple[float | None, float | None]]

    @property
    def ok(self) -> bool:
        """The paper's criterion: precharge no slower than evaluation."""
        return self.pre_delay <= self.eval_delay < float("inf")


def measure(chain: Chain, corner: kit.Corner, cols: np.ndarray, sizes: Sizes) -> ChainResult:
    t = cols[:, 0]
    vdd = corner.vdd
    t1, t2 = T_EVAL, T_EVAL + EVAL_LEN
    t3 = t2 + PRE_LEN
    per = {}
    for k, net in enumerate(chain.chain_nets):
        v = cols[:, k + 1]
        up = crossing(t, v, vdd / 2, t1, t2, True)
        down = crossing(t, v, vdd / 2, t2, t3, False)
        per[net] = (None if up is None else up - (t1 + EDGE / 2),
                    None if down is None else down - (t2 + EDGE / 2))
        if up is None:
            raise SimError(f"ks{chain.n} {chain.style} {corner.name}: {net} never evaluated")
    top = chain.chain_nets.index(chain.top)
    again = crossing(t, cols[:, top + 1], vdd / 2, t3, t[-1], True)
    pres = {net: (d if d is not None else float("inf")) for net, (_, d) in per.items()}
    last = max(pres, key=pres.get)
    # In operation every evaluation follows a precharge, so the second
    # evaluation is the one that counts (it is also the faster, so the
    # comparison with the precharge is the stricter).  A chain that did not
    # precharge cannot evaluate again: its delay is then infinite.
    ev = float("inf") if again is None else again - (t3 + EDGE / 2)
    at = sizes.scaled(chain.drive)
    return ChainResult(chain.n, chain.style, corner.name, microns(at.wn), microns(at.wpre),
                       ev, pres[last], per[chain.top][0], last, per)


def tag(chain: Chain, sizes: Sizes, corner: str) -> str:
    at = sizes.scaled(chain.drive)
    return (f"ks{chain.n}_{chain.style}_d{chain.drive}_{corner}_wn{microns(at.wn):.3f}"
            f"_wp{microns(at.wpre):.3f}")


def run(chain: Chain, sizes: Sizes, corner_name: str, folder: Path, tag: str,
        step: float = STEP) -> ChainResult:
    corner = kit.CORNERS[corner_name]
    cols = run_deck(deck(chain, sizes, corner, f"{tag}.dat", step), folder, tag)
    res = measure(chain, corner, cols, sizes)
    shutil.rmtree(folder / tag, ignore_errors=True)   # sweeps write many runs
    return res


def run_many(jobs: list[tuple[Chain, Sizes, str]], folder: Path, workers: int) -> list[ChainResult]:
    """Run chains in parallel (each ngspice is its own process; threads only wait)."""
    def one(job):
        chain, sizes, corner = job
        return run(chain, sizes, corner, folder, tag(chain, sizes, corner))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(one, jobs))
