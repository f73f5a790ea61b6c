"""Wiring of an unrouted adder, estimated with the routed adders' wire model.

CI's reduced bench cannot route the adders (that alone takes longer than
its budget allows), so it simulates the generator's netlist with the wire
model of the last full comparison (``reports/compare.json``, fitted on the
routed 8-bit adders, ``wireload``): every net becomes a π -- half its
estimated capacitance at the driver, the estimated resistance, the other
half at a far node -- with every sink on the far node, as the 64-bit chain
is wired.  The result is a ``Spef`` like OpenRCX's, so the benches take it
unchanged.
"""
from __future__ import annotations

import json
from pathlib import Path

from .. import kit
from ..cells import CELLS
from ..pnr.design import Design
from .spef import Net, Spef
from .wireload import WireModel, net_features

SINK_R = 1e-3         # Ω: the far node to each sink pin (one node in the model)
COMMITTED = kit.REPO / "reports" / "compare.json"


class EstimateError(ValueError):
    pass


def committed_model(path: Path = COMMITTED) -> WireModel:
    """The wire model the last full comparison fitted and recorded."""
    if not path.exists():
        raise EstimateError(f"{path}: no full comparison recorded (run `make compare`)")
    wm = json.loads(path.read_text()).get("wire_model")
    if not wm:
        raise EstimateError(f"{path}: the run recorded no wire model (not a full run)")
    return WireModel(**wm)


def _direction(design: Design, inst: str, pin: str) -> str:
    if not inst:                      # a port: an input port drives its net (SPEF "I")
        return "I" if design.ports[pin] == "input" else "O"
    master = design.insts[inst].cell
    if master not in CELLS:
        raise EstimateError(f"{design.top}: {inst} is a {master}, not a project cell; the "
                            "estimate knows the pins of project cells only")
    return "O" if pin in CELLS[master].outputs else "I"


def connections(design: Design) -> Spef:
    """The design's nets with their pins as a SPEF names them, and no wiring."""
    nets = {}
    for name, terms in sorted(design.nets().items()):
        if name in ("VDD", "VSS"):
            continue
        net = Net(name, 0.0)
        for inst, pin in sorted(terms):
            net.conns.append((f"{inst}:{pin}" if inst else pin, _direction(design, inst, pin)))
        nets[name] = net
    return Spef(design.top, nets)


def _driver(net: Net) -> str:
    drivers = [n for n, d in net.conns if d == "O" and ":" in n] or \
              [n for n, d in net.conns if d == "I" and ":" not in n]
    if len(drivers) != 1:
        raise EstimateError(f"net {net.name}: {len(drivers)} drivers")
    return drivers[0]


def wired(design: Design, model: WireModel) -> Spef:
    """``connections`` with a π of the model on every net that has sinks."""
    spef = connections(design)
    feats = net_features(spef)
    for name, net in spef.nets.items():
        drv = _driver(net)
        sinks = [n for n, _ in net.conns if n != drv]
        if not sinks:
            continue
        span, fanout = feats.get(name, (0, len(sinks)))
        r, c = model.rc(span, fanout)
        far = f"{name}:far"
        net.ground = {drv: c / 2, far: c / 2}
        net.res = [(drv, far, r)] + [(far, s, SINK_R) for s in sinks]
        net.total = c
    return spef
