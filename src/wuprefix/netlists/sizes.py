"""Transistor widths of the cells, always with units.

``Sizes()`` holds the starting widths from which ``make size`` sweeps; the
cells themselves are drawn with the widths it chose (``sizing.json``, read by
``generate.chosen_sizes``).  The starting widths follow the paper's
relations (equal-resistance evaluation paths, minimum keeper, skewed output
inverter PMOS/NMOS = 4) at SG13G2's minimum-friendly values.  Series devices
are widened by the generator (``cells.leaves``), not here.
"""
from __future__ import annotations

from dataclasses import dataclass, fields, replace
from decimal import Decimal

import hdl21 as h
from hdl21.prefix import µ, n

from ..errors import SizingError, WidthUnitsError  # noqa: F401  (raised here; re-exported)

L = 130 * n
INV_RATIO = 4          # output inverter PMOS/NMOS of every dynamic cell


# The tallest single finger the layout template's diffusion bands hold (µm);
# a wider device is drawn, simulated and LVS-compared as equal parallel fingers.
FINGER_MAX = {"n": 0.90, "p": 0.98}
GRID = 0.005


def fingers(kind: str, w_um: float) -> tuple[int, float]:
    """(count, width of each) for a device of ``w_um`` µm, widths on the 0.005 grid."""
    k = -(-round(w_um / GRID) // round(FINGER_MAX[kind] / GRID))
    return k, round(w_um / k / GRID) * GRID


@dataclass(frozen=True)
class Sizes:
    wn: h.Prefixed = 0.30 * µ        # reference evaluation NMOS (one device's resistance)
    wclk_p: h.Prefixed = 0.30 * µ    # domino clocked precharge PMOS
    wpre: h.Prefixed = 0.50 * µ      # each PMOS of a data-driven pull-up network
    wkeep: h.Prefixed = 0.15 * µ     # keeper: the kit's minimum width (drive 1)
    winv_n: h.Prefixed = 0.30 * µ    # output inverter NMOS (PMOS = INV_RATIO x)
    wst_n: h.Prefixed = 0.74 * µ     # static gates, per series device
    wst_p: h.Prefixed = 0.98 * µ     # fits the template PMOS band (kit inv_1 has 1.12)
    # The pull-up of a drive above 1, measured by ``make size`` (not scaled:
    # the smallest width with precharge <= evaluation at that drive), as
    # ((drive, width), ...): data-driven (wpre) and domino clocked (wclk_p).
    wpre_drives: tuple[tuple[int, h.Prefixed], ...] = ()
    wclk_p_drives: tuple[tuple[int, h.Prefixed], ...] = ()

    def __post_init__(self):
        for f in fields(self):
            if f.name.endswith("_drives"):
                for d, w in getattr(self, f.name):
                    require_units(f"{f.name}[{d}]", w)
            else:
                require_units(f.name, getattr(self, f.name))

    def scaled(self, drive: int, dynamic: bool = True) -> "Sizes":
        """The widths of a drive-``drive`` cell (the paper's rules at that drive):
        static gates times the drive; for a dynamic cell (``dynamic``) also the
        pull-down reference wn and the output inverter times the drive (every
        evaluation path one reference device of drive x wn, the inverter's
        skew still INV_RATIO), the keeper times the drive (the keeper-to-pull-down
        ratio of drive 1, so a drive-d node holds against the same noise and
        fights a data-driven pull-up as the drive-1 node does) and the pull-up
        the measured width of that drive."""
        if drive == 1:
            return self
        static = replace(self, wst_n=self.wst_n * drive, wst_p=self.wst_p * drive)
        if not dynamic:
            return static
        pull = {"wpre": dict(self.wpre_drives).get(drive),
                "wclk_p": dict(self.wclk_p_drives).get(drive)}
        missing = [k for k, v in pull.items() if v is None]
        if missing:
            raise SizingError(f"no drive-{drive} {' or '.join(missing)} in these sizes "
                              "(sizing.json: run `make size-drives`)")
        return replace(static, wn=self.wn * drive, winv_n=self.winv_n * drive,
                       wkeep=self.wkeep * drive, wpre=pull["wpre"], wclk_p=pull["wclk_p"],
                       wpre_drives=(), wclk_p_drives=())


def require_units(name: str, value) -> h.Prefixed:
    """A width must carry its unit: a bare 0.5 would be 0.5 metres."""
    if not isinstance(value, h.Prefixed):
        raise WidthUnitsError(
            f"width '{name}' = {value!r} has no units; write it as e.g. 0.5*µ or 500*n")
    metres = Decimal(str(value.number)) * Decimal(10) ** value.prefix.value
    if not Decimal("1e-7") <= metres <= Decimal("1e-4"):
        raise WidthUnitsError(f"width '{name}' = {value} is outside 0.1 µm .. 100 µm")
    return value


def microns(value: h.Prefixed) -> float:
    return float(Decimal(str(value.number)) * Decimal(10) ** (value.prefix.value + 6))
