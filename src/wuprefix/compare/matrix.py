"""The comparison row of any routed generated adder (issue 15), and of many.

``python -m wuprefix.compare --design bk16_oe`` (``make adder``'s last
step) and ``--matrix`` (``make matrix``, after routing every design) run
the benches of the 8-bit comparison (``run``: delay, energy, leakage; the
same stimulus, loads, protocol and thresholds, ``bench``) on each routed
design -- any tree, any width, and the static reference ``ks<n>_static`` --
with its extracted cells and its routed SPEF, at the corners of the plan:

* delay vectors: ``vectors.corner_vectors(n)``, first checked on the
  design's own netlist (``sensitise``) to carry from bit 0 through all bits
  through every dot level, and to ripple its longest precharge chain; a set
  that does not is an error before any simulation;
* energy per add: ``random`` seeded random vectors plus the delay vectors,
  each with its precharge (fewer random vectors than the 8-bit run's 200 at
  16 and 32 bits, for cost: the plan is recorded in each entry and stated in
  the report);
* leakage in both output states; the domino clock tree on its own supply;
* odd/even: even-node contention in the routed adder (``contention``),
  intact and with the planted fault, at typ.

Each design's entry goes to ``store`` (``reports/compare_matrix.json``) as
soon as its runs are done, with the digests of what was simulated.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass

from .. import kit
from ..pnr import designs, flow
from ..tree.netcheck import Netlist
from . import bench, contention, run, sensitise, store, vectors
from .netlist import OUT

CORNERS = ("typ", "slow", "fast")
# Random vectors of the energy set per width: the 8-bit run's 200 at 8 bits;
# fewer above, for cost (stated in each entry and the report): one energy
# vector of ks16_oe costs about 5 s of ngspice at typ (measured), a 16-bit row
# at three corners 370-2440 s (static to odd/even); 32 bits not measured,
# its adders hold about twice the cells.
RANDOM = {8: 200, 16: 64, 32: 32}


@dataclass(frozen=True)
class RowPlan:
    corners: tuple[str, ...] = CORNERS
    random: int | None = None         # None: RANDOM of the width
    chunks: int = 2                   # energy decks per corner (they run side by side)
    # Odd/even designs: even-node contention (intact and planted fault) at these
    # corners (any of CORNERS, not only the row's); typ only by default (two
    # decks of 24 vectors at the delay step, about 230 s each at 16 bits: as
    # much as the rest of a corner's row).
    contention: tuple[str, ...] = ("typ",)

    def random_for(self, n: int) -> int:
        return self.random if self.random is not None else RANDOM.get(n, min(RANDOM.values()))


class RowError(RuntimeError):
    pass


def coverage(design: str) -> dict:
    """What the delay vectors exercise in ``design``'s netlist (refused if short)."""
    name = designs.parse_name(design)
    seq = vectors.corner_vectors(name.n)
    if name.style == "static":
        ok = any(sensitise.carries_through_all_bits(name.n, a, b) for a, b in seq)
        if not ok:
            raise RowError(f"{design}: no delay vector carries from bit 0 through all bits")
        return {"carry_through_all_bits": True}
    nl = Netlist(flow.Run(design).netlist.read_text())
    bad = sensitise.problems(nl, name.n, seq)
    if bad:
        raise RowError(f"{design}: delay vectors fall short: {'; '.join(bad)}")
    return sensitise.coverage(nl, name.n, seq)


def area(design: str) -> dict[str, float]:
    """Cell and routed core area from the design's sign-off summary."""
    path = kit.BUILD / "pnr" / design / "summary.json"
    if not path.exists():
        raise RowError(f"{path}: no sign-off summary (run `make adder` for {design})")
    s = json.loads(path.read_text())
    return {"cell_um2": s["cell_um2"], "core_um2": s["core_um2"], "instances": s["instances"]}


def tasks(design: str, plan: RowPlan, blk) -> dict[tuple, callable]:
    """Every ngspice job of one design's row, keyed (design, kind, corner, ...)."""
    name = designs.parse_name(design)
    n, style, decks = name.n, name.style, OUT / design / "decks"
    energy = vectors.energy_vectors(n, plan.random_for(n))
    out = {}
    for k in plan.corners:
        out[(design, "delay", k)] = lambda k=k: run.delay_job(blk, style, k, n, decks)
        for j, part in enumerate(run.chunks(energy, plan.chunks)):
            out[(design, "energy", k, j)] = lambda k=k, p=part, j=j: run.energy_job(
                blk, style, k, n, [tuple(v) for v in p], j, decks)
        out[(design, "leak", k)] = lambda k=k: run.leakage_job(blk, style, k, n, decks)
    # Contention at its own corners, which need not be the row's (the front
    # checks it at all three while it times at two).
    for k in plan.contention if style == "oe" else ():
        for fault in (False, True):
            out[(design, "cont", k, fault)] = lambda k=k, f=fault: contention.adder(
                blk, k, n, f, decks)
    return out


def entry(design: str, plan: RowPlan, done: dict, facts: dict, ngspice_s: float,
          wall_s: float, jobs: int) -> dict:
    """``ngspice_s``: the design's jobs' own run times added up; ``wall_s``: from the
    start of the batch to its last job (one design: its wall time)."""
    name = designs.parse_name(design)
    e = {"design": design, "tree": name.tree, "n": name.n, "style": name.style,
         "plan": asdict(plan) | {"random": plan.random_for(name.n)}, **facts,
         "ngspice_s": round(ngspice_s, 1), "wall_s": round(wall_s, 1), "jobs": jobs,
         "corners": {}, "contention": {},
         "vectors": {"delay": vectors.corner_vectors(name.n), "seed": vectors.SEED,
                     "energy": len(vectors.energy_vectors(name.n, plan.random_for(name.n))),
                     "leakage": vectors.leakage_states(name.n)},
         "setup": {k: {"phase_s": bench.phase_s(k, name.n), "edge_s": bench.edge(k),
                       "load_F": bench.flop_load(k)} for k in plan.corners}}
    for k in plan.corners:
        parts = [v for key, v in done.items() if key[1:3] == ("energy", k)]
        e["corners"][k] = {"delay": done[(design, "delay", k)], "energy": run.energy_of(parts),
                           "leakage": done[(design, "leak", k)]}
    for k in plan.contention:
        for fault in (False, True):
            if (design, "cont", k, fault) in done:
                e["contention"].setdefault(k, {})["fault" if fault else "intact"] = \
                    done[(design, "cont", k, fault)]
    return e


def failures(e: dict) -> list[str]:
    """Wrong outputs and contention verdicts of one entry."""
    return run.output_failures(e["corners"], e["design"]) + \
        run.contention_failures(e["contention"], f"{e['design']} ")


def run_designs(names: list[str], plan: RowPlan, jobs: int, path=store.PATH) -> dict[str, dict]:
    """Every design's row, all jobs in one pool (``jobs`` ngspice processes); each
    design's entry is stored as soon as its jobs are done.  Returns the entries."""
    t0 = time.time()
    facts, todo = {}, {}
    for d in names:
        facts[d] = {"digest": store.digest(d), "coverage": coverage(d), "area": area(d)}
        blk = run.routed_design(d)
        facts[d].update({k: v[d] for k, v in run.netlist_facts({d: blk}).items()})
        todo.update(tasks(d, plan, blk))
    # Longest first (energy), so the pool ends together.
    order = sorted(todo, key=lambda t: {"energy": 0, "cont": 1, "delay": 2}.get(t[1], 3))
    left = {d: sum(1 for t in todo if t[0] == d) for d in names}
    done: dict[str, dict] = {d: {} for d in names}
    entries, errors = {}, []
    spent = {d: 0.0 for d in names}

    def timed(t):
        t1 = time.time()
        r = run.guarded(t, todo[t])
        return r, time.time() - t1
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {pool.submit(timed, t): t for t in order}
        for f in as_completed(futures):
            t = futures[f]
            r, s = f.result()
            spent[t[0]] += s
            if "error" in r:
                errors.append(f"{' '.join(map(str, t))}: {r['error']}")
            done[t[0]][t] = r
            left[t[0]] -= 1
            if left[t[0]] == 0 and not any(e.startswith(t[0] + " ") for e in errors):
                entries[t[0]] = entry(t[0], plan, done[t[0]], facts[t[0]], spent[t[0]],
                                      time.time() - t0, jobs)
                store.update({t[0]: entries[t[0]]}, path)
                print(f"{t[0]}: comparison row stored ({time.time() - t0:.0f} s)", flush=True)
    if errors:
        raise RowError("; ".join(errors))
    return entries
