"""Timing arcs of a cell, from the catalogue's networks (``cells.py``), not from a list.

* **evaluate** (output rising): a pin in the pull-down network (for domino
  the data pins and CLK) whose rise alone turns the PDN on.  The cell is
  precharged, every other input takes an evaluation vector first (domino:
  data while CLK is low, then CLK high), then the pin rises.
* **precharge** (output falling): a pin of the pull-up network (domino: CLK;
  D3L and odd/even: the data precharge inputs) whose fall alone turns the
  pull-up on.  The cell evaluates to 1, the other inputs return to their
  precharge values (domino: data held), then the pin falls.
* **static** cells: every sensitising side-input state; one unconditioned
  arc when the sense is the same in all of them, else one ``when`` arc per
  state (as the kit does for XOR2).

Of the candidate vectors the one with the fewest inputs away from their
precharge values is used (ties: first in input order), so it is stable and
recorded in the Liberty header.  Complement pins (AN, BN) switch with their
true pin and carry no arc of their own.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cells import Cell, DynamicStage, conducts

T_SET = (0.2e-9, 0.5e-9)  # set-up steps: data, then (domino) CLK
T_HOLD = 0.3e-9           # measured edge starts this long after the last set-up step


@dataclass
class Arc:
    pin: str
    out: str
    edge: str                       # output edge: "rise" or "fall"
    kind: str                       # "evaluate", "precharge" or "static"
    sense: str                      # positive_unate / negative_unate
    steps: list[tuple[float, dict[str, int]]]   # set-up: (time, full input vector)
    final: dict[str, int]           # after the measured edge
    t_meas: float                   # the measured pin starts to move here
    when: str = ""                  # static state-dependent arcs only
    vector: dict[str, int] = field(default_factory=dict)   # evaluation vector used

    @property
    def key(self) -> str:
        tag = f"_{self.when}" if self.when else ""
        tag = tag.replace("!", "n").replace("&", "")
        return f"{self.pin}_{self.out}_{self.edge}{tag}"


def _stage(c: Cell) -> DynamicStage:
    return next(s for s in c.stages if isinstance(s, DynamicStage))


def _with(c: Cell, base: dict[str, int], pin: str, value: int) -> dict[str, int]:
    """``base`` with ``pin`` set (its complement pins follow)."""
    v = dict(base)
    v[pin] = value
    for comp, true in c.complements.items():
        if true == pin:
            v[comp] = 1 - value
    return v


def _away(c: Cell, v: dict[str, int], pre: dict[str, int]) -> tuple:
    return (sum(v[i] != pre[i] for i in c.inputs), tuple(v[i] for i in c.inputs))


def _when(c: Cell, v: dict[str, int], pins) -> str:
    return "&".join(p if v[p] else f"!{p}" for p in pins)


def precharged(c: Cell) -> dict[str, int]:
    pre = c.precharge_vector()
    if c.clocked:
        pre["CLK"] = 0
    return pre


def evaluations(c: Cell) -> list[dict[str, int]]:
    """Every legal evaluation vector, CLK high for domino."""
    return [v | ({"CLK": 1} if c.clocked else {}) for v in c.vectors()]


def _setup(c: Cell, pre: dict[str, int], target: dict[str, int]) -> list[tuple[float, dict]]:
    """Precharged, then ``target``: domino moves its data while CLK is low."""
    steps = [(0.0, pre)]
    if c.clocked and target["CLK"] == 1:
        steps.append((T_SET[0], target | {"CLK": 0}))
        steps.append((T_SET[1], target))
    else:
        steps.append((T_SET[0], target))
    return steps


def dynamic_arcs(c: Cell, t_eval: float) -> list[Arc]:
    st = _stage(c)
    out = st.out
    pre = precharged(c)
    evals = [v for v in evaluations(c) if c.logic(v)[out] == 1]
    pins = [p for p in c.inputs if p not in c.complements]
    arcs = []
    for pin in pins:
        # Evaluate: the pin's rise alone turns the pull-down on.
        cands = []
        for v in evals:
            if v[pin] == pre[pin]:
                continue
            mid = _with(c, v, pin, pre[pin])
            if conducts(st.pdn, lambda g: v[g] == 1) and not conducts(st.pdn, lambda g: mid[g] == 1):
                cands.append((v, mid))
        if cands:
            v, mid = min(cands, key=lambda vm: _away(c, vm[0], pre))
            steps = _setup(c, pre, mid)
            arcs.append(Arc(pin, out, "rise", "evaluate", "positive_unate", steps, v,
                            steps[-1][0] + T_HOLD, vector=v))
        # Precharge: the pin's fall alone turns the pull-up on (PMOS on when low).
        cands = []
        for v in evals:
            if v[pin] == pre[pin]:
                continue
            mid = v if c.clocked else _with(c, pre, pin, v[pin])
            end = _with(c, mid, pin, pre[pin])
            if conducts(st.pun, lambda g: end[g] == 0) and not conducts(st.pun, lambda g: mid[g] == 0):
                cands.append((v, mid, end))
        if cands:
            v, mid, end = min(cands, key=lambda vme: _away(c, vme[0], pre))
            steps = _setup(c, pre, v) + [(T_SET[1] + t_eval, mid)]
            arcs.append(Arc(pin, out, "fall", "precharge", "positive_unate", steps, end,
                            T_SET[1] + t_eval + T_HOLD, vector=v))
    return arcs


def static_arcs(c: Cell) -> list[Arc]:
    arcs = []
    for out in c.outputs:
        for pin in c.inputs:
            others = [p for p in c.inputs if p != pin]
            bases = []
            for bits in range(2 ** len(others)):
                base = {p: (bits >> k) & 1 for k, p in enumerate(reversed(others))}
                lo, hi = c.logic(base | {pin: 0})[out], c.logic(base | {pin: 1})[out]
                if lo != hi:
                    bases.append((base, "positive_unate" if hi else "negative_unate"))
            senses = {s for _, s in bases}
            if not bases:
                continue
            chosen = bases[:1] if len(senses) == 1 else bases
            for base, sense in chosen:
                when = _when(c, base, others) if len(senses) > 1 else ""
                for edge in ("rise", "fall"):
                    start = 0 if (edge == "rise") == (sense == "positive_unate") else 1
                    v0 = base | {pin: start}
                    arcs.append(Arc(pin, out, edge, "static", sense, [(0.0, v0)],
                                    base | {pin: 1 - start}, T_SET[0] + T_HOLD, when, v0))
    return arcs


def arcs(c: Cell, t_eval: float = 0.0) -> list[Arc]:
    """The cell's arcs; ``t_eval``: how long a precharge arc's evaluation settles."""
    return dynamic_arcs(c, t_eval) if c.dynamic else static_arcs(c)
