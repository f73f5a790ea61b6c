"""Timing arcs of a cell and the legal side-input states of each, from the
catalogue's networks (``cells.py``) and the adder's precharge wave (``wave.py``).

* **evaluate** (output rising): a pin of the pull-down network (for domino
  the data pins and CLK) whose rise alone turns it on; side inputs hold an
  evaluation vector that leaves the network off until the pin rises.
* **precharge** (output falling): a pin of the pull-up network (domino: CLK;
  D3L and odd/even: the data precharge inputs) whose fall turns it on.  The
  cell has evaluated to 1; then each side input does what it does in the
  adder at that moment: a pull-up partner has already fallen (the arc is the
  last pull-up input's); any other input that falls *earlier* in the
  precharge wave has fallen, one that falls at the *same* time either has
  fallen or falls with the pin, one that falls *later* still holds its
  evaluation value.  Domino data is held (it falls after the same CLK edge).
* **static** cells: every sensitising side-input state; one unconditioned
  arc when the sense is the same in all of them, else one ``when`` arc per
  state (as the kit does for XOR2).

A state is written per input as a token: ``0``/``1`` (held), ``rise`` or
``fall`` (the arc's pin), ``early`` (1 in evaluation, fallen before the
edge), ``with`` (1 in evaluation, falls with the pin, same ramp).
Complement pins (AN, BN) follow their true pin and carry no arc or token.
Every legal state of an arc is characterised and its tables hold, point by
point, the worst over them (``envelope``); ``vectors.TABLE`` records the states.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field, replace

from ..cells import Cell, DynamicStage, Net, conducts
from .wave import precharge_pins, relations

T_SET = (0.2e-9, 0.5e-9)  # set-up steps: data, then (domino) CLK
T_HOLD = 0.3e-9           # measured edge starts this long after the last set-up step
TOKENS = ("0", "1", "rise", "fall", "early", "with")
EVALUATED = {"0": 0, "1": 1, "rise": 0, "fall": 1, "early": 1, "with": 1}


class ArcError(ValueError):
    pass


@dataclass
class Arc:
    pin: str
    out: str
    edge: str                       # output edge: "rise" or "fall"
    kind: str                       # "evaluate", "precharge" or "static"
    sense: str                      # positive_unate / negative_unate
    when: str = ""                  # static state-dependent arcs only
    vector: dict[str, str] = field(default_factory=dict)   # the state simulated: token per true input
    states: list[dict[str, str]] = field(default_factory=list)  # every legal state (vectors.TABLE)

    def at(self, state: dict[str, str]) -> "Arc":
        """This arc simulated in one of its states."""
        return replace(self, vector=dict(state))

    @property
    def key(self) -> str:
        tag = f"_{self.when}" if self.when else ""
        tag = tag.replace("!", "n").replace("&", "")
        return f"{self.pin}_{self.out}_{self.edge}{tag}"


@dataclass
class Timeline:
    steps: list[tuple[float, dict[str, int]]]   # set-up: (time, full input vector)
    t_meas: float                               # the measured edge starts here
    final: dict[str, int]                       # after the measured edge
    moving: tuple[str, ...]                     # inputs that ramp with the measured edge


# ----------------------------------------------------------------- vectors
def true_inputs(c: Cell) -> list[str]:
    return [p for p in c.inputs if p not in c.complements]


def full(c: Cell, values: dict[str, int]) -> dict[str, int]:
    """Every input of the cell: complements follow their true pin."""
    v = {p: values[p] for p in true_inputs(c)}
    for comp, true in c.complements.items():
        v[comp] = 1 - v[true]
    return {p: v[p] for p in c.inputs}


def precharged(c: Cell) -> dict[str, int]:
    pre = c.precharge_vector()
    if c.clocked:
        pre["CLK"] = 0
    return pre


def evaluations(c: Cell) -> list[dict[str, int]]:
    """Every legal evaluation vector, CLK high for domino."""
    return [v | ({"CLK": 1} if c.clocked else {}) for v in c.vectors()]


def format_vector(c: Cell, tokens: dict[str, str]) -> str:
    return " ".join(f"{p}={tokens[p]}" for p in true_inputs(c))


def parse_vector(c: Cell, text: str) -> dict[str, str]:
    tokens = dict(item.split("=", 1) for item in text.split())
    if sorted(tokens) != sorted(true_inputs(c)) or not set(tokens.values()) <= set(TOKENS):
        raise ArcError(f"{c.name}: vector '{text}' must give one of {TOKENS} for each of "
                       f"{true_inputs(c)}")
    return {p: tokens[p] for p in true_inputs(c)}


# ------------------------------------------------------------ legal states
def _stage(c: Cell) -> DynamicStage:
    return next(s for s in c.stages if isinstance(s, DynamicStage))


def _gates(net: Net) -> set[str]:
    if isinstance(net, str):
        return {net}
    return set().union(*(_gates(p) for p in net.parts))


def _on(net: Net, v: dict[str, int], pmos: bool) -> bool:
    return conducts(net, lambda g: v[g] == (0 if pmos else 1))


def evaluate_states(c: Cell, pin: str) -> list[dict[str, str]]:
    """Side inputs of a pin's rising arc: evaluation vectors that leave the PDN off."""
    st, out = _stage(c), []
    for v in evaluations(c):
        mid = full(c, v | {pin: 0})
        if v[pin] == 1 and c.logic(v)[st.out] == 1 and not _on(st.pdn, mid, False):
            state = {q: str(v[q]) for q in true_inputs(c)} | {pin: "rise"}
            out += [state] if state not in out else []
    return out


def _side_options(c: Cell, pin: str, side: str, value: int) -> list[str]:
    """What a side input may do at the pin's precharge edge (see the module doc)."""
    if value == 0:
        return ["0"]
    if c.clocked or side in _gates(_stage(c).pun):
        return ["1"] if c.clocked else ["early"]
    seen = relations(c.name)[(pin, side)]
    return [t for rel, toks in (("earlier", ["early"]), ("same", ["early", "with"]),
                                ("later", ["1"])) if rel in seen for t in toks]


def precharge_states(c: Cell, pin: str) -> list[dict[str, str]]:
    """Side inputs of a pin's falling (precharge) arc, as the adder leaves them."""
    st, out = _stage(c), []
    sides = [q for q in true_inputs(c) if q != pin]
    for v in evaluations(c):
        if v[pin] != 1 or c.logic(v)[st.out] != 1:
            continue
        for choice in itertools.product(*(_side_options(c, pin, q, v[q]) for q in sides)):
            state = dict(zip(sides, choice)) | {pin: "fall"}
            before, after = _edge(c, state)
            if not _on(st.pun, full(c, before), True) and _on(st.pun, full(c, after), True):
                state = {q: state[q] for q in true_inputs(c)}
                out += [state] if state not in out else []
    return out


def _edge(c: Cell, state: dict[str, str]) -> tuple[dict[str, int], dict[str, int]]:
    """True-input values just before and just after the measured edge."""
    before = {q: 0 if t in ("0", "early", "rise") else 1 for q, t in state.items()}
    after = {q: 1 - before[q] if t in ("rise", "fall", "with") else before[q]
             for q, t in state.items()}
    return before, after


# -------------------------------------------------------------------- arcs
def dynamic_arcs(c: Cell) -> list[tuple[Arc, list[dict[str, str]]]]:
    out = _stage(c).out
    arcs = []
    for pin in true_inputs(c):
        rise = evaluate_states(c, pin)
        if rise:
            arcs.append((Arc(pin, out, "rise", "evaluate", "positive_unate"), rise))
        fall = precharge_states(c, pin) if pin in precharge_pins(c) else []
        if fall:
            arcs.append((Arc(pin, out, "fall", "precharge", "positive_unate"), fall))
    return arcs


def _when(v: dict[str, int], pins) -> str:
    return "&".join(p if v[p] else f"!{p}" for p in pins)


def static_arcs(c: Cell) -> list[tuple[Arc, list[dict[str, str]]]]:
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
            chosen = bases[:1] if len(senses) == 1 else bases
            for base, sense in chosen:
                when = _when(base, others) if len(senses) > 1 else ""
                for edge in ("rise", "fall"):
                    rising = (edge == "rise") == (sense == "positive_unate")
                    state = {q: str(b) for q, b in base.items()} | {pin: "rise" if rising else "fall"}
                    arcs.append((Arc(pin, out, edge, "static", sense, when),
                                 [{q: state[q] for q in c.inputs}]))
    return arcs


def candidate_arcs(c: Cell) -> list[tuple[Arc, list[dict[str, str]]]]:
    """Every arc of the cell (no vector yet) with its legal side-input states."""
    return dynamic_arcs(c) if c.dynamic else static_arcs(c)


def leak_states(c: Cell):
    """(start state, held states, expected output levels) of the leakage runs:
    dynamic cells precharged and in each evaluation vector, static cells in every
    input state."""
    if c.dynamic:
        pre = precharged(c)
        st = _stage(c)
        level = lambda v: {st.out: int(conducts(st.pdn, lambda g: v[g] == 1))}  # noqa: E731
        return pre, [pre] + [v for v in evaluations(c) if v != pre], level
    states = [dict(zip(c.inputs, [(b >> k) & 1 for k in reversed(range(len(c.inputs)))]))
              for b in range(2 ** len(c.inputs))]
    return {p: 0 for p in c.inputs}, states, c.logic


# ---------------------------------------------------------------- timeline
def _setup(c: Cell, pre: dict[str, int], target: dict[str, int]) -> list[tuple[float, dict]]:
    """Precharged, then ``target``: domino moves its data while CLK is low."""
    steps = [(0.0, pre)]
    if c.clocked and target["CLK"] == 1:
        steps.append((T_SET[0], target | {"CLK": 0}))
        steps.append((T_SET[1], target))
    else:
        steps.append((T_SET[0], target))
    return steps


def timeline(c: Cell, arc: Arc, t_eval: float) -> Timeline:
    """Input steps of one arc under its vector; ``t_eval``: how long a precharge
    arc's evaluation is given to settle before the side inputs move."""
    tok = arc.vector
    evaluated = full(c, {q: EVALUATED[t] for q, t in tok.items()})
    before, after = (full(c, v) for v in _edge(c, tok))
    moving = tuple(p for p in c.inputs if before[p] != after[p])
    if arc.kind == "static":
        return Timeline([(0.0, before)], T_SET[0] + T_HOLD, after, moving)
    steps = _setup(c, precharged(c), evaluated)
    if arc.kind == "precharge":
        steps.append((T_SET[1] + t_eval, before))
    return Timeline(steps, steps[-1][0] + T_HOLD, after, moving)
