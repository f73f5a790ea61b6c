"""The odd/even adder's extra precharge wiring, measured on the routed block.

No net of the 8-bit odd/even adder feeds only precharge pins: every net on a
GIX or PIX pin also feeds an evaluation input.  So the extra wiring is given
two ways: the routed length of the nets that carry precharge pins (an upper
bound), and, net by net, the rectilinear minimum spanning tree over the
placed pins with and without the precharge pins (the wiring those pins add
at this placement).
"""
from __future__ import annotations

from dataclasses import dataclass

PRECHARGE_PINS = ("GIX", "PIX")


def rmst(points: list[tuple[float, float]]) -> float:
    """Length of the rectilinear minimum spanning tree (Prim)."""
    if len(points) < 2:
        return 0.0
    far = {k: abs(points[0][0] - p[0]) + abs(points[0][1] - p[1])
           for k, p in enumerate(points[1:], 1)}
    total = 0.0
    while far:
        k = min(far, key=far.get)
        total += far.pop(k)
        for j in far:
            far[j] = min(far[j], abs(points[k][0] - points[j][0]) +
                         abs(points[k][1] - points[j][1]))
    return total


@dataclass
class Precharge:
    nets: int                 # nets with at least one precharge pin
    only: int                 # nets whose every load is a precharge pin
    routed_um: float          # routed length of those nets
    only_routed_um: float
    rmst_with_um: float
    rmst_without_um: float

    @property
    def added_um(self) -> float:
        return self.rmst_with_um - self.rmst_without_um


def measure(dump: dict, outputs: dict[str, tuple[str, ...]]) -> Precharge:
    """``outputs``: master -> its output pins (a net's driver is not a load)."""
    terms: dict[str, list[tuple[str, str, tuple[float, float]]]] = {}
    for name, inst in dump["insts"].items():
        for pin, net in inst["pins"].items():
            if net:
                terms.setdefault(net, []).append((inst["master"], pin, tuple(inst["pin_xy"][pin])))
    for port, net in dump["ports"].items():
        if net:
            terms.setdefault(net, []).append(("", port, tuple(dump["port_xy"][port])))
    nets = only = 0
    routed = only_routed = with_ = without = 0.0
    for net, ts in terms.items():
        pre = [t for t in ts if t[1] in PRECHARGE_PINS and t[0]]
        if not pre:
            continue
        loads = [t for t in ts if t[0] and t[1] not in outputs.get(t[0], ())]
        nets += 1
        routed += dump["wirelength"].get(net, 0.0)
        if all(t[1] in PRECHARGE_PINS for t in loads):
            only += 1
            only_routed += dump["wirelength"].get(net, 0.0)
        with_ += rmst([t[2] for t in ts])
        without += rmst([t[2] for t in ts if t not in pre])
    return Precharge(nets, only, round(routed, 2), round(only_routed, 2),
                     round(with_, 2), round(without, 2))
