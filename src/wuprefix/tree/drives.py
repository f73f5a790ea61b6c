"""The drive of every instance of a generated adder (``DRIVE=`` of ``make adder``).

``DRIVE=1`` (the default), ``2`` or ``4`` forces one drive on every cell
that has it (the dot operators, the propagate cells and the sum XOR,
``cells.CELL_DRIVES``; a cell not drawn at that drive takes its largest drive
below); the input buffers, the generate cells and the clock inverters keep
their own.
Drive 1 is the default: the paper's sizing, and the lowest energy-delay
product of each style among the 8-bit adders measured at each sizing
(``make front``, ``reports/front.md``); the others are built on request.
Every sizing holds the odd/even scheme's even nodes at or below their keeper
at typ, slow and fast (the front's contention section; drive-2 cells carry
twice the drive-1 keeper).
``DRIVE=auto`` chooses each instance's drive by logical effort, from the
outputs back to the inputs:

* the load of a cell's output net is the input capacitance of every reader
  at the drive already chosen for it (``sizing.json``, ``pin_fF``: each pin
  simulated by ``make size``), plus the net's wire estimated from its span and
  fan-out (``WIRE``, fitted on the routed 8-bit adders), plus the flip-flop
  D pin of the kit (``sg13g2_dfrbp_1``, typ) on an adder output;
* the cell's electrical effort at drive d is h = load / C_in(d), with C_in
  the largest input capacitance of its evaluation and precharge pins (the pin
  that loads its driver most) at that drive;
* the smallest drive with h <= ``EFFORT`` (4, the fan-out of four at which
  a path of equal stage efforts is fastest: logical effort's rho ~ 3.6-4)
  is chosen, the largest drive when none gets there.

Going from the outputs back, a reader's drive is fixed before its driver's
load is summed, so a larger cell is paid for by its driver, which is sized
next: the effort stays near 4 along every path, the critical one included.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Protocol

from .. import kit
from ..cells import CELLS, DRIVEN_FUNCTIONS, DRIVES, cell
from ..errors import SizingError
from ..netlists.chosen import section

AUTO = "auto"
DEFAULT = 1         # the drive of every cell when DRIVE= is not given (module doc)
EFFORT = 4.0


class DriveError(ValueError):
    pass


@dataclass(frozen=True)
class WireModel:
    """Routed length L = a + b*span + c*(fanout - 1) (µm), C = c_pin*pins + c_um*L.

    The least-squares fit of ``make compare`` over the 270 signal nets of the
    routed dynamic 8-bit adders (``reports/compare.json``, ``wire_model``,
    2026-12): spans of up to 4 bit columns; wider adders extrapolate ``b``.
    """
    a_um: float = 14.19
    b_um_per_column: float = 4.795
    c_um_per_fanout: float = 4.674
    c_pin_fF: float = 0.3488
    c_fF_per_um: float = 0.07958

    def cap_fF(self, span: int, fanout: int) -> float:
        length = self.a_um + self.b_um_per_column * span + self.c_um_per_fanout * max(0, fanout - 1)
        return self.c_pin_fF * (fanout + 1) + self.c_fF_per_um * length


WIRE = WireModel()


class Instance(Protocol):
    cell: str
    name: str
    pins: dict[str, str]
    column: int | None


def parse(value: str | int | None) -> str | int:
    """``auto`` or a drive of ``cells.DRIVES``, from the command line or make;
    ``DEFAULT`` when none is given."""
    if value is None or str(value).strip() == "":
        return DEFAULT
    if str(value).strip().lower() == AUTO:
        return AUTO
    try:
        drive = int(str(value))
    except ValueError:
        drive = None
    if drive not in DRIVES:
        raise DriveError(f"DRIVE={value}: use auto or one of {', '.join(map(str, DRIVES))}")
    return drive


def at_drive(name: str, drive: int) -> str:
    """The cell of ``name``'s function at ``drive``, or at the largest drive below it
    that the catalogue has; ``name`` itself for a cell without other drives."""
    c = cell(name)
    if c.function not in DRIVEN_FUNCTIONS:
        return name
    return next(c.with_drive(d) for d in sorted(DRIVES, reverse=True)
                if d <= drive and c.with_drive(d) in CELLS)


def drives_of(name: str) -> list[int]:
    return sorted({cell(at_drive(name, d)).drive for d in DRIVES})


def uniform(insts: list[Instance], drive: int) -> None:
    for inst in insts:
        inst.cell = at_drive(inst.cell, drive)


def pin_caps(path: Path | None = None) -> dict[str, dict[str, float]]:
    """Input capacitance (fF) of every cell pin, as ``make size`` measured it."""
    path = path or kit.REPO / "sizing.json"
    try:
        caps = section("pin_fF", "input capacitances", "size-drives", path)
    except SizingError as err:
        raise DriveError(str(err)) from None
    missing = sorted(set(CELLS) - caps.keys())
    if missing:
        raise DriveError(f"{path}: no pin_fF for {', '.join(missing)}; run `make size-drives`")
    return caps


def _readers(insts: list[Instance]) -> dict[str, list[tuple[Instance, str]]]:
    out: dict[str, list[tuple[Instance, str]]] = {}
    for inst in insts:
        for pin, net in inst.pins.items():
            if pin in cell(inst.cell).inputs:
                out.setdefault(net, []).append((inst, pin))
    return out


def _heights(insts: list[Instance], readers) -> dict[str, int]:
    """Cells between an instance and the adder's outputs (0: drives only outputs)."""
    height: dict[str, int] = {}

    def h(inst: Instance) -> int:
        if inst.name not in height:
            outs = [inst.pins[p] for p in cell(inst.cell).outputs if p in inst.pins]
            height[inst.name] = 1 + max((h(r) for net in outs for r, _ in readers.get(net, ())),
                                        default=-1)
        return height[inst.name]
    for inst in insts:
        h(inst)
    return height


def load_fF(inst: Instance, readers, caps, out_load_fF: float) -> float:
    """Readers' pins at their chosen drives + the wire + the flip-flop on an output."""
    net = inst.pins[cell(inst.cell).outputs[0]]
    mine = readers.get(net, [])
    cols = [inst.column] + [r.column for r, _ in mine]
    cols = [c for c in cols if c is not None]
    span = max(cols) - min(cols) if cols else 0
    port = "[" in net or net == "COUT"
    return (sum(caps[r.cell][p] for r, p in mine) + WIRE.cap_fF(span, len(mine) + port)
            + (out_load_fF if port else 0.0))


def input_fF(name: str, caps) -> float:
    c = cell(name)
    return max(caps[name][p] for p in c.inputs if p != "CLK" and p not in c.complements)


def by_effort(insts: list[Instance], caps: dict[str, dict[str, float]],
              out_load_fF: float) -> dict[str, float]:
    """Choose every instance's drive (see the module doc); returns each one's effort h."""
    readers = _readers(insts)
    height = _heights(insts, readers)
    effort = {}
    for inst in sorted(insts, key=lambda i: (height[i.name], i.name)):
        options = drives_of(inst.cell)
        if len(options) == 1:
            continue
        load = load_fF(inst, readers, caps, out_load_fF)
        for d in options:
            inst.cell = at_drive(inst.cell, d)
            effort[inst.name] = load / input_fF(inst.cell, caps)
            if effort[inst.name] <= EFFORT:
                break
    return effort


def apply(insts: list[Instance], drive: str | int) -> None:
    """Set every instance's cell to the drive ``drive`` asks for (see ``parse``)."""
    drive = parse(drive)
    if drive == AUTO:
        from ..spice.kitlib import flop_load
        by_effort(insts, pin_caps(), flop_load("typ") * 1e15)
    else:
        uniform(insts, drive)
