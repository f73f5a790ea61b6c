"""Run every bench of the comparison and gather the results (one JSON record).

Jobs are independent ngspice runs, spread over ``jobs`` worker threads
(each ngspice is its own process): per adder and corner one delay deck
(the delay vectors, every net probed), the energy vectors split into
chunks (each with an uncounted warm-up cycle), one leakage deck; per
corner the odd/even contention decks (intact and with the planted fault);
per dynamic style and corner the 64-bit chain.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import CELLS
from ..pnr import flow
from ..pnr.design import Design, read
from . import bench, chain64, contention, estimate, spef, vectors, wireload
from .netlist import OUT, Block, block, block_width_um, node

STYLES = ("dom", "d3l", "oe", "static")
DYNAMIC = ("dom", "d3l", "oe")
CORNERS = ("typ", "slow", "fast")
LEAK_HOLD = 20e-9          # each leakage state is held this long ...
LEAK_AVERAGE = 5e-9        # ... and its supply current averaged over the last part
DECKS = OUT / "decks"


@dataclass(frozen=True)
class Plan:
    """What one run covers (the full comparison, or CI's reduced bench)."""
    n: int = 8
    styles: tuple[str, ...] = STYLES
    corners: tuple[str, ...] = CORNERS
    random: int = vectors.RANDOM
    chunks: int = 4
    chain: bool = True
    contention: bool = True
    leakage: bool = True
    wiring: str = "routed"    # "routed": the SPEF of `make pnr`; "estimated": module estimate
    name: str = "full"


# CI's bench: the generator's D3L and odd/even netlists (not routed: routing
# them would not fit CI's budget) with wires of the committed wire model.
REDUCED = Plan(styles=("d3l", "oe"), corners=("typ",), random=0, chunks=1, chain=False,
               contention=False, leakage=False, wiring="estimated", name="reduced")


def design_of(style: str, n: int = 8, tree: str = "ks") -> str:
    return f"{tree}{n}_{style}"


def routed_block(style: str, n: int = 8, tree: str = "ks") -> Block:
    return routed_design(design_of(style, n, tree))


def routed_design(design: str) -> Block:
    """Any routed design (``make pnr``, ``make adder``) as one ngspice netlist."""
    run = flow.Run(design)
    cells = read(run.netlist)
    return _clock_apart(block(cells, spef.read(run.result("6_final.spef")), OUT,
                              str(run.results)))


def estimated_block(style: str, model: wireload.WireModel, n: int = 8) -> Block:
    """The generator's netlist, not routed, with wires of ``model`` (``estimate``)."""
    path = flow.Run(design_of(style, n)).netlist
    if not path.exists():
        raise CompareError(f"{path}: netlist missing (run `make adders`)")
    design = read(path)
    return _clock_apart(block(design, estimate.wired(design, model), OUT, str(path)))


def _clock_apart(blk: Block) -> Block:
    """The domino clock tree on a supply of its own (its energy is reported apart)."""
    blk.supply = {name: ("VDDCLK", "VSS") for name, i in blk.design.insts.items()
                  if i.cell.startswith("wp_dom_clkinv_")}
    return blk


def blocks_of(plan: Plan) -> dict[str, Block]:
    if plan.wiring == "routed":
        return {s: routed_block(s, plan.n) for s in plan.styles}
    model = estimate.committed_model()
    return {s: estimated_block(s, model, plan.n) for s in plan.styles}


def outputs(design: Design) -> dict[str, str]:
    return {p: node(p) for p, d in design.ports.items() if d == "output"}


def dynamic_nets(blk: Block) -> dict[str, str]:
    """Nets driven by a dynamic cell -> the node of the driver pin."""
    nodes = blk.net_nodes()
    out = {}
    for inst in blk.design.insts.values():
        c = CELLS.get(inst.cell)
        if c is not None and c.dynamic:
            for pin in c.outputs:
                net = inst.pins[pin]
                out[net] = nodes.get(net, blk.pin_node(inst.name, pin))
    return out


def clock_nets(blk: Block) -> dict[str, str]:
    """Nets on the CLK pin of a clocked cell -> the node of the driver pin."""
    nodes = blk.net_nodes()
    return {i.pins["CLK"]: nodes[i.pins["CLK"]] for i in blk.design.insts.values()
            if i.cell in CELLS and CELLS[i.cell].clocked and i.pins.get("CLK") in nodes}


# ------------------------------------------------------------------ jobs
def _schedule(style: str, n: int, seq, corner: str, **kw) -> bench.Schedule:
    if style == "static":
        return bench.static_schedule(n, seq, corner, **kw)
    return bench.dynamic_schedule(n, style == "dom", seq, corner, **kw)


def delay_job(blk: Block, style: str, corner: str, n: int, decks: Path = DECKS) -> dict:
    c = kit.CORNERS[corner]
    seq = vectors.static_pairs(n) if style == "static" else vectors.corner_vectors(n)
    sch = _schedule(style, n, seq, corner)
    outs = outputs(blk.design)
    dyn = {} if style == "static" else dynamic_nets(blk)
    clk = clock_nets(blk)
    probes = {**{f"out:{p}": v for p, v in outs.items()}, **{f"net:{k}": v for k, v in dyn.items()},
              **{f"clk:{k}": v for k, v in clk.items()}}
    w = bench.run(blk, sch, c, decks, f"delay_{style}_{corner}", probes)
    w.v.update({p: w.v[f"out:{p}"] for p in outs})
    bad = bench.functional(sch, w, c.vdd, {p: p for p in outs})
    ev = bench.delays(sch, w, c.vdd, {"evaluate": list(outs), "vector": list(outs),
                                      "precharge": [f"net:{k}" for k in dyn]})
    out_pre = bench.delays(sch, w, c.vdd, {"evaluate": [], "vector": [], "precharge": list(outs)})
    res = {"failures": bad, "vectors": [list(v) for v in seq], "step_s": w.step}
    kind = "vector" if style == "static" else "evaluate"
    res["eval"] = _worst([d for d in ev if d.kind == kind])
    if style != "static":
        res["pre"] = _worst([d for d in ev if d.kind == "precharge"])
        res["out_pre"] = _worst([d for d in out_pre if d.kind == "precharge"])
    if clk:     # domino: CLK at the port to the last clock net at the cells, rising
        ins = bench.delays(sch, w, c.vdd, {"evaluate": [f"clk:{k}" for k in clk],
                                           "vector": [], "precharge": []})
        res["clock"] = _worst([d for d in ins if d.kind == "evaluate"])
    return res


def _worst(ds: list[bench.PhaseDelay]) -> dict:
    ds = [d for d in ds if d.delay is not None]
    d = max(ds, key=lambda d: d.delay)
    return {"s": d.delay, "operands": list(d.operands), "net": d.net.split(":", 1)[-1]}


def energy_job(blk: Block, style: str, corner: str, n: int, seq, part: int,
               decks: Path = DECKS) -> dict:
    c = kit.CORNERS[corner]
    sch = _schedule(style, n, seq, corner)
    outs = outputs(blk.design)
    tag = f"energy_{style}_{corner}_{part}"
    w = bench.run(blk, sch, c, decks, tag, {p: v for p, v in outs.items()},
                  step=bench.ENERGY_STEP)
    e, adds = bench.energy(sch, w, c.vdd)
    return {"failures": bench.functional(sch, w, c.vdd, {p: p for p in outs}), "J": e,
            "adds": adds, "step_s": w.step}


def leakage_job(blk: Block, style: str, corner: str, n: int, decks: Path = DECKS) -> dict:
    """Mean supply current in each output state, held ``LEAK_HOLD``: outputs low
    (A = B = 0; a dynamic adder precharged, CLK low) and outputs high (the
    evaluated ``high`` vector, CLK high)."""
    c = kit.CORNERS[corner]
    states = vectors.leakage_states(n)
    seq = [states["low"], states["high"]]
    if style == "static":
        sch = bench.static_schedule(n, seq, corner, warmup=False, phase=LEAK_HOLD)
        spans = {"low": sch.phases[0], "high": sch.phases[1]}
    else:
        # precharge (A = B = 0), evaluate 0, precharge (domino: data set), evaluate high
        sch = bench.dynamic_schedule(n, style == "dom", seq, corner, warmup=False,
                                     phase=LEAK_HOLD)
        spans = {"low": sch.phases[0], "high": sch.phases[3]}
    outs = outputs(blk.design)
    w = bench.run(blk, sch, c, decks, f"leak_{style}_{corner}", dict(outs),
                  step=bench.ENERGY_STEP)
    out = {"failures": bench.functional(sch, w, c.vdd, {p: p for p in outs}), "step_s": w.step}
    for state, p in spans.items():
        end = p.start + sch.phase
        out[state] = bench.mean_current(w, end - LEAK_AVERAGE, end)
    return out


# ------------------------------------------------------------------ gather
def energy_of(parts: list[dict]) -> dict:
    adds = sum(p["adds"] for p in parts)
    keys = parts[0]["J"].keys()
    return {"per_add_J": {k: sum(p["J"][k] for p in parts) / adds for k in keys}, "adds": adds,
            "failures": [f for p in parts for f in p["failures"]],
            "steps_s": [p["step_s"] for p in parts]}


def chunks(seq: list, k: int) -> list[list]:
    return [list(x) for x in np.array_split(np.array(seq, dtype=object), k) if len(x)]


def routed_wire_model(styles=DYNAMIC, n: int = 8) -> wireload.WireModel:
    routed = []
    for style in styles:
        run = flow.Run(design_of(style, n))
        dump = run.work / "6_final.json"
        wl = json.loads(dump.read_text())["wirelength"] if dump.exists() else \
            flow.dump(run)["wirelength"]
        routed.append((spef.read(run.result("6_final.spef")), wl))
    return wireload.fit(routed)


class CompareError(RuntimeError):
    pass


def guarded(key: tuple, job) -> dict:
    """One job; its failure is recorded, so the others still run to the end."""
    try:
        return job()
    except Exception as err:       # reported with every other failure after the pool
        return {"error": f"{type(err).__name__}: {err}"}


def run(plan: Plan, jobs: int) -> dict:
    t0 = time.time()
    blocks = blocks_of(plan)
    energy_seq = vectors.energy_vectors(plan.n, plan.random)
    tasks: dict[tuple, callable] = {}
    for s in plan.styles:
        for k in plan.corners:
            tasks[("delay", s, k)] = lambda s=s, k=k: delay_job(blocks[s], s, k, plan.n)
            for j, part in enumerate(chunks(energy_seq, plan.chunks)):
                tasks[("energy", s, k, j)] = lambda s=s, k=k, p=part, j=j: energy_job(
                    blocks[s], s, k, plan.n, [tuple(v) for v in p], j)
            if plan.leakage:
                tasks[("leak", s, k)] = lambda s=s, k=k: leakage_job(blocks[s], s, k, plan.n)
    if plan.contention and "oe" in plan.styles:
        for k in plan.corners:
            for fault in (False, True):
                tasks[("cont", k, fault)] = lambda k=k, f=fault: contention.adder(
                    blocks["oe"], k, plan.n, f)
    model = estimate.committed_model() if plan.wiring == "estimated" else None
    if plan.chain:
        model = routed_wire_model()
        for s in DYNAMIC:
            for k in plan.corners:
                tasks[("chain", s, k)] = lambda s=s, k=k: asdict(
                    chain64.run(s, k, model, OUT / "decks"))
    # Longest first (energy and chains), so the pool ends together.
    order = sorted(tasks, key=lambda t: {"energy": 0, "chain": 1, "delay": 2}.get(t[0], 3))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        done = dict(zip(order, pool.map(lambda t: guarded(t, tasks[t]), order)))
    errors = {k: v["error"] for k, v in done.items() if isinstance(v, dict) and "error" in v}
    if errors:
        raise CompareError("; ".join(f"{' '.join(map(str, k))}: {e}" for k, e in errors.items()))
    res = gather(plan, done, model, time.time() - t0, jobs)
    res.update(netlist_facts(blocks))
    return res


def netlist_facts(blocks: dict[str, Block]) -> dict:
    """What the netlists hold (not measured): wiring capacitance, transistor width."""
    return {"wire_cap_fF": {s: 1e15 * (sum(c for net in b.spef.nets.values()
                                           for c in net.ground.values()) +
                                       sum(c for _, _, c in b.spef.couplings()))
                            for s, b in blocks.items()},
            "width_um": {s: block_width_um(b) for s, b in blocks.items()},
            "clock_width_um": {s: block_width_um(b, lambda m: m.startswith("wp_dom_clkinv_"))
                               for s, b in blocks.items()}}


def gather(plan: Plan, done: dict, model, seconds: float, jobs: int) -> dict:
    res = {"plan": asdict(plan), "seconds": round(seconds, 1), "jobs": jobs, "adders": {},
           "chain64": {}, "contention": {},
           "setup": {k: {"phase_s": bench.phase_s(k, plan.n), "edge_s": bench.edge(k),
                         "load_F": bench.flop_load(k), "vdd": kit.CORNERS[k].vdd,
                         "temp": kit.CORNERS[k].temp, "section": kit.CORNERS[k].section}
                     for k in plan.corners},
           "vectors": {"delay": vectors.corner_vectors(plan.n),
                       "static_delay": vectors.static_pairs(plan.n),
                       "random": plan.random, "seed": vectors.SEED,
                       "energy": len(vectors.energy_vectors(plan.n, plan.random)),
                       "leakage": vectors.leakage_states(plan.n)},
           "steps": {"delay_s": bench.DELAY_STEP, "energy_s": bench.ENERGY_STEP}}
    for s in plan.styles:
        res["adders"][s] = {}
        for k in plan.corners:
            parts = [v for key, v in done.items() if key[:3] == ("energy", s, k)]
            entry = {"delay": done[("delay", s, k)], "energy": energy_of(parts)}
            if ("leak", s, k) in done:
                entry["leakage"] = done[("leak", s, k)]
            res["adders"][s][k] = entry
    for key, v in done.items():
        if key[0] == "chain":
            res["chain64"].setdefault(key[1], {})[key[2]] = v
        elif key[0] == "cont":
            res["contention"].setdefault(key[1], {})["fault" if key[2] else "intact"] = v
    if model is not None:
        res["wire_model"] = model.as_dict()
    return res


def output_failures(by_corner: dict, who: str) -> list[str]:
    """Wrong outputs of one adder's benches (corner -> delay/energy/leakage results)."""
    return [f"{who}/{k} {part}: {f}" for k, e in by_corner.items()
            for part in ("delay", "energy", "leakage")
            for f in e.get(part, {}).get("failures", [])]


def contention_failures(by_corner: dict, who: str = "") -> list[str]:
    """Contention verdicts that are not the expected ones (intact passes, fault caught)."""
    bad = []
    for k, c in by_corner.items():
        if not c["intact"]["passed"]:
            bad.append(f"{who}contention {k}: an even node of the intact adder exceeds its "
                       "keeper")
        if c["fault"]["passed"]:
            bad.append(f"{who}contention {k}: the planted fault (no extra NMOS) was not caught")
    return bad


def failures(res: dict) -> list[str]:
    """Everything that makes the run fail: wrong outputs, contention verdicts."""
    bad = [f for s, by in res["adders"].items() for f in output_failures(by, s)]
    return bad + contention_failures(res["contention"])
