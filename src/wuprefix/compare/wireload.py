"""Wire load of an unrouted adder, estimated from the routed 8-bit adders.

For every signal net of the routed dynamic 8-bit adders whose pins all sit
in known bit columns (instance names of the generator: ``ubuf_a3``,
``up_3``, ``ugg_2_3``, ``us_3`` ...), the routed length (OpenROAD's
database) is fitted by least squares as

    L = a + b * span + c * (fanout - 1)

with ``span`` the number of bit columns between the net's farthest pins and
``fanout`` its number of input pins.  The SPEF's capacitance of every routed
net (ground plus coupling) and the sum of its resistors are fitted the same
way against its pins and length, ``C = c_pin * pins + c_um * L`` and
``R = r_pin * pins + r_um * L`` (the per-pin terms are the pin-access vias
and stubs).  A net of the estimate gets the capacitance of its length and
pins, and the resistance of its length plus two pin accesses (driver and
far sink) -- all sinks at the far end, the worst case for the chain.  The 8-bit adders span
at most four columns; a 64-bit net spans up to 32, so there the estimate is
an extrapolation of the fitted slope ``b`` (stated in the report).
"""
from __future__ import annotations

import re
from dataclasses import asdict, dataclass

import numpy as np

from .spef import Spef

_COLUMN = re.compile(r"^u(?:gg|gp)_\d+_(\d+)$|^u[gps]_(\d+)$|^ubuf_[ab](\d+)$")


def column(inst: str) -> int | None:
    m = _COLUMN.match(inst)
    return int(next(g for g in m.groups() if g is not None)) if m else None


@dataclass
class WireModel:
    a_um: float
    b_um_per_column: float
    c_um_per_fanout: float
    c_pin: float              # F per pin
    c_um: float               # F/µm
    r_pin: float              # Ω per pin
    r_um: float               # Ω/µm
    r2: float                 # quality of the length fit
    r2_c: float
    r2_r: float
    nets: int                 # nets in the fit
    max_span: int             # largest span seen in the fit

    def length(self, span: int, fanout: int) -> float:
        return max(0.0, self.a_um + self.b_um_per_column * span +
                   self.c_um_per_fanout * max(0, fanout - 1))

    def rc(self, span: int, fanout: int) -> tuple[float, float]:
        """(R ohm, C farad) of a net."""
        length = self.length(span, fanout)
        return (2 * self.r_pin + self.r_um * length,
                self.c_pin * (fanout + 1) + self.c_um * length)

    def as_dict(self) -> dict:
        return asdict(self)


def net_features(spef: Spef) -> dict[str, tuple[int, int]]:
    """Net -> (column span, fanout) for nets whose every instance pin has a column."""
    out = {}
    for name, net in spef.nets.items():
        pins = [(node.split(":")[0], d) for node, d in net.conns if ":" in node]
        cols = [column(i) for i, _ in pins]
        fanout = sum(1 for _, d in pins if d == "I")
        if pins and None not in cols and fanout:
            out[name] = (max(cols) - min(cols), fanout)
    return out


def _lsq(x: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, float]:
    coef, *_ = np.linalg.lstsq(x, y, rcond=None)
    pred = x @ coef
    return coef, 1 - float(((y - pred) ** 2).sum() / ((y - y.mean()) ** 2).sum())


def fit(routed: list[tuple[Spef, dict[str, float]]]) -> WireModel:
    """``routed``: (SPEF, routed length per net in µm) of each routed adder."""
    rows, lengths, rc_rows, caps, res = [], [], [], [], []
    for spef, wirelength in routed:
        feats = net_features(spef)
        for name, net in spef.nets.items():
            length = wirelength.get(name, 0.0)
            if length <= 0:
                continue
            rc_rows.append((len(net.conns), length))
            caps.append(net.wire_cap)
            res.append(sum(r for _, _, r in net.res))
            if name in feats:
                span, fanout = feats[name]
                rows.append((1.0, span, fanout - 1))
                lengths.append(length)
    if len(rows) < 10:
        raise ValueError(f"wire-load fit: only {len(rows)} nets with known columns")
    x = np.array(rows)
    lcoef, r2 = _lsq(x, np.array(lengths))
    ccoef, r2c = _lsq(np.array(rc_rows), np.array(caps))
    rcoef, r2r = _lsq(np.array(rc_rows), np.array(res))
    return WireModel(float(lcoef[0]), float(lcoef[1]), float(lcoef[2]), float(ccoef[0]),
                     float(ccoef[1]), float(rcoef[0]), float(rcoef[1]), r2, r2c, r2r, len(rows),
                     int(x[:, 1].max()))
