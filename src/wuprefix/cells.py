"""The cell catalogue: every project cell as transistor networks, in pure Python.

A cell is a list of stages.  A dynamic stage has a dynamic node precharged
high by its pull-up (clocked PMOS for domino, data-driven PMOS network for
D3L and odd/even) and discharged by its NMOS pull-down network (PDN); a
keeper (the kit minimum at drive 1, d times that at drive d) holds it and a
skewed inverter (PMOS/NMOS = 4) drives the output, so every dynamic cell is
non-inverting.  A static stage is a
complementary CMOS gate whose pull-up is the dual of its pull-down.

Networks are series/parallel expressions of gate names.  The Hdl21
generators (LVS reference and simulation netlists), the Verilog models and
the simulation benches all read this one description.

Names: ``wp_<style>_<function>[_variant]_<drive>``; styles ``dom`` (clock-
precharged domino), ``d3l`` (conventional data-driven), ``oe`` (odd/even
data-precharged), ``st`` (static helpers).  Functions: ``gg`` grouped-generate
dot, ``gp`` grouped-propagate dot, ``g`` generate AND, ``p`` propagate XOR.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field, replace
from typing import Callable, Union

from .errors import UnknownCellError  # noqa: F401  (raised here; re-exported for callers)


# ---------------------------------------------------------------- networks
@dataclass(frozen=True)
class Series:
    parts: tuple["Net", ...]


@dataclass(frozen=True)
class Parallel:
    parts: tuple["Net", ...]


Net = Union[str, Series, Parallel]


def S(*parts: Net) -> Series:
    return Series(tuple(parts))


def P(*parts: Net) -> Parallel:
    return Parallel(tuple(parts))


def conducts(net: Net, on: Callable[[str], bool]) -> bool:
    """True if the network conducts; ``on(gate)`` says whether a device is on."""
    if isinstance(net, str):
        return on(net)
    if isinstance(net, Series):
        return all(conducts(p, on) for p in net.parts)
    return any(conducts(p, on) for p in net.parts)


def longest_path(net: Net) -> int:
    """Most devices in series on any path through the network."""
    if isinstance(net, str):
        return 1
    if isinstance(net, Series):
        return sum(longest_path(p) for p in net.parts)
    return max(longest_path(p) for p in net.parts)


def leaves(net: Net, through: int = 0) -> list[tuple[str, int]]:
    """Devices in netlist order, each with the longest path through it.

    The path length sets a series device's width: a device on a path of k
    devices is k times the reference width, so every path has the
    resistance of one reference device (the paper's equal-path rule).
    """
    if isinstance(net, str):
        return [(net, through + 1)]
    out: list[tuple[str, int]] = []
    if isinstance(net, Series):
        total = sum(longest_path(p) for p in net.parts)
        for part in net.parts:
            out += leaves(part, through + total - longest_path(part))
    else:
        for part in net.parts:
            out += leaves(part, through)
    return out


def dual(net: Net) -> Net:
    if isinstance(net, str):
        return net
    if isinstance(net, Series):
        return Parallel(tuple(dual(p) for p in net.parts))
    return Series(tuple(dual(p) for p in net.parts))


# ------------------------------------------------------------------ stages
@dataclass(frozen=True)
class DynamicStage:
    """Dynamic node ``node``; output ``out`` = NOT node through a skewed inverter.

    ``pun`` is the PMOS pull-up network (a PMOS conducts when its gate is low);
    for domino it is the clock alone.  ``clocked`` adds the foot NMOS on CLK
    at the bottom of the PDN (already written into ``pdn``) and marks the
    pull-up as the clocked precharge device.
    """
    node: str
    pdn: Net
    pun: Net
    out: str
    clocked: bool = False


@dataclass(frozen=True)
class StaticStage:
    out: str
    pdn: Net
    role: str = "logic"   # "logic" or "inv" (sized by the inverter widths)
    # The stage's own drive where it differs from the cell's: a buffer's first
    # stage stays at 1x, as in the kit's sg13g2_buf_2/_4.  None: the cell's drive.
    drive: int | None = None


Stage = Union[DynamicStage, StaticStage]


@dataclass(frozen=True)
class Cell:
    name: str
    style: str
    function: str
    variant: str
    drive: int
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    stages: tuple[Stage, ...]
    logic: Callable[[dict[str, int]], dict[str, int]]
    # Input ports driven as the complement of another (AN <- A): at the cell
    # boundary they are separate pins; benches and models tie them.
    complements: dict[str, str] = field(default_factory=dict)
    # Input ports wired to the data-driven pull-up (precharge inputs).
    precharge_inputs: tuple[str, ...] = ()
    # Free upstream variables and how the cell's inputs follow from them:
    # odd/even precharge inputs are upstream signals of the evaluation
    # inputs, so only consistent combinations are legal.
    domain: Callable[[], list[dict[str, int]]] | None = None
    doc: str = ""

    @property
    def dynamic(self) -> bool:
        return any(isinstance(s, DynamicStage) for s in self.stages)

    @property
    def clocked(self) -> bool:
        return any(isinstance(s, DynamicStage) and s.clocked for s in self.stages)

    @property
    def ports(self) -> tuple[str, ...]:
        return self.inputs + self.outputs + ("VDD", "VSS")

    @property
    def primary_inputs(self) -> tuple[str, ...]:
        """Inputs a bench drives freely (not complements, not the clock)."""
        return tuple(i for i in self.inputs if i not in self.complements and i != "CLK")

    def vectors(self) -> list[dict[str, int]]:
        """Every legal evaluation input combination, complements filled in."""
        if self.domain is not None:
            base = self.domain()
        else:
            base = [dict(zip(self.primary_inputs, bits))
                    for bits in itertools.product((0, 1), repeat=len(self.primary_inputs))]
        return [self.complete(v) for v in base]

    def complete(self, values: dict[str, int]) -> dict[str, int]:
        full = {k: v for k, v in values.items() if k in self.inputs}
        for comp, true in self.complements.items():
            full[comp] = 1 - full[true]
        return full

    def with_drive(self, drive: int) -> str:
        """The name of this cell's function and variant at ``drive``."""
        return cell_name(self.style, self.function, self.variant, drive)

    def precharge_vector(self) -> dict[str, int]:
        """All data inputs low (complements therefore high)."""
        return self.complete({i: 0 for i in self.primary_inputs})


# --------------------------------------------------------------- functions
def _gg(v):
    return {"G": v["GIK"] | (v["PIK"] & v["GKJ"])}


def _gp(v):
    return {"P": v["PIK"] & v["PKJ"]}


def _and(v):
    return {"G": v["A"] & v["B"]}


def _xor(v):
    return {"P": v["A"] ^ v["B"]}


def _gg_upstream():
    """(GIK, PIK) built from the upstream half (GIX, PIX) and (GXK, PXK)."""
    out = []
    for gix, pix, gxk, pxk, gkj in itertools.product((0, 1), repeat=5):
        v = {"GIK": gix | (pix & gxk), "PIK": pix & pxk, "GKJ": gkj, "GIX": gix, "PIX": pix}
        if v not in out:
            out.append(v)
    return out


def _gp_upstream():
    out = []
    for pix, pxk, pkj in itertools.product((0, 1), repeat=3):
        v = {"PIK": pix & pxk, "PKJ": pkj, "PIX": pix}
        if v not in out:
            out.append(v)
    return out


GG_PDN = P("GIK", S("PIK", "GKJ"))
GP_PDN = S("PIK", "PKJ")
AND_PDN = S("A", "B")
XOR_PDN = P(S("A", "BN"), S("AN", "B"))
# Data-driven pull-up of the XOR: on when A=B=0 (precharge) and again when
# A=B=1, so a false discharge while A and B rise with skew is restored.
XOR_PUN = P(S("A", "B"), S("AN", "BN"))


def _dyn(name, style, function, variant, inputs, out, pdn, pun, logic, *,
         clocked=False, complements=None, precharge=(), domain=None, doc=""):
    if clocked:
        pdn, pun, inputs = S(pdn, "CLK"), "CLK", ("CLK",) + inputs
    stage = DynamicStage(node="X", pdn=pdn, pun=pun, out=out, clocked=clocked)
    return Cell(name, style, function, variant, 1, inputs, (out,), (stage,), logic,
                complements or {}, precharge, domain, doc)


def _catalogue() -> dict[str, Cell]:
    cells: list[Cell] = []
    xor_comp = {"AN": "A", "BN": "B"}
    # Domino: clocked precharge PMOS, clocked foot NMOS.
    cells += [
        _dyn("wp_dom_gg_1", "dom", "gg", "", ("GIK", "PIK", "GKJ"), "G", GG_PDN, None, _gg,
             clocked=True, doc="G = GIK + PIK*GKJ"),
        _dyn("wp_dom_gp_1", "dom", "gp", "", ("PIK", "PKJ"), "P", GP_PDN, None, _gp,
             clocked=True, doc="P = PIK*PKJ"),
        _dyn("wp_dom_g_1", "dom", "g", "", ("A", "B"), "G", AND_PDN, None, _and,
             clocked=True, doc="g = a*b"),
        _dyn("wp_dom_p_1", "dom", "p", "", ("A", "AN", "B", "BN"), "P", XOR_PDN, None, _xor,
             clocked=True, complements=xor_comp,
             doc="p = a xor b; inputs settle while CLK is low (footed), so no skew hazard"),
    ]
    # Conventional D3L and the odd/even scheme's non-dot cells share topologies;
    # they are separate cells because the styles size their pull-ups apart.
    for style in ("d3l", "oe"):
        cells += [
            _dyn(f"wp_{style}_g_1", style, "g", "", ("A", "B"), "G", AND_PDN, "A", _and,
                 precharge=("A",), doc="g = a*b; precharge input a"),
            _dyn(f"wp_{style}_p_1", style, "p", "", ("A", "AN", "B", "BN"), "P", XOR_PDN,
                 XOR_PUN, _xor, complements=xor_comp, precharge=("A", "B", "AN", "BN"),
                 doc="p = a xor b; pull-up restores the node when a=b"),
        ]
    first = {"d3l": "", "oe": "first"}
    for style, variant in first.items():
        cells += [
            _dyn(f"wp_{style}_gg{'_' + variant if variant else ''}_1", style, "gg", variant,
                 ("GIK", "PIK", "GKJ"), "G", GG_PDN, S("GIK", "PIK"), _gg,
                 precharge=("GIK", "PIK"), doc="precharge inputs = GIK, PIK"),
            _dyn(f"wp_{style}_gp{'_' + variant if variant else ''}_1", style, "gp", variant,
                 ("PIK", "PKJ"), "P", GP_PDN, "PIK", _gp,
                 precharge=("PIK",), doc="precharge input = PIK"),
        ]
    # Odd/even: precharge inputs GIX, PIX come from depth m-2.
    cells += [
        _dyn("wp_oe_gg_odd_1", "oe", "gg", "odd", ("GIK", "PIK", "GKJ", "GIX", "PIX"), "G",
             GG_PDN, S("GIX", "PIX"), _gg, precharge=("GIX", "PIX"), domain=_gg_upstream,
             doc="precharge inputs from depth m-2, no extra devices"),
        _dyn("wp_oe_gg_even_1", "oe", "gg", "even", ("GIK", "PIK", "GKJ", "GIX", "PIX"), "G",
             S(GG_PDN, P("GIX", "PIX")), S("GIX", "PIX"), _gg, precharge=("GIX", "PIX"),
             domain=_gg_upstream,
             doc="extra NMOS on GIX|PIX: the PDN cannot conduct while the pull-up is on"),
        _dyn("wp_oe_gp_odd_1", "oe", "gp", "odd", ("PIK", "PKJ", "PIX"), "P",
             GP_PDN, "PIX", _gp, precharge=("PIX",), domain=_gp_upstream),
        _dyn("wp_oe_gp_even_1", "oe", "gp", "even", ("PIK", "PKJ", "PIX"), "P",
             S(GP_PDN, "PIX"), "PIX", _gp, precharge=("PIX",), domain=_gp_upstream,
             doc="extra NMOS on PIX"),
    ]
    # Static helpers.
    # The sum XOR as the kit's sg13g2_xor2_1 builds it: N = NOR(A, B), then
    # Y = AOI21(A.B, N) = A xor B; ten transistors, no input inverters.
    cells.append(Cell("wp_st_xor2_1", "st", "xor2", "", 1, ("A", "B"), ("Y",), (
        StaticStage("N", P("A", "B")),
        StaticStage("Y", P(S("A", "B"), "N"))), _xor_y, doc="sum XOR (NOR + AOI21)"))
    for drive in BUF_DRIVES:
        # As the kit's buffers: the first stage stays at 1x (its fan-out to the
        # output stage is the drive), only the output stage scales.
        cells.append(Cell(f"wp_st_buf_{drive}", "st", "buf", "", drive, ("A",), ("X",), (
            StaticStage("XN", "A", "inv", drive=1), StaticStage("X", "XN", "inv")),
            lambda v: {"X": v["A"]}, doc="input buffer"))
        # XN is an output too (the propagate cells' complement inputs, loaded
        # like X) and X's delay includes XN's, so both stages scale with the drive.
        cells.append(Cell(f"wp_st_bufdual_{drive}", "st", "bufdual", "", drive, ("A",),
                          ("X", "XN"), (
            StaticStage("XN", "A", "inv"), StaticStage("X", "XN", "inv")),
            lambda v: {"X": v["A"], "XN": 1 - v["A"]},
            doc="input buffer with both polarities, for the propagate cell"))
    cells = _with_drives(cells)
    for drive in CLOCK_DRIVES:
        cells.append(Cell(f"wp_dom_clkinv_{drive}", "dom", "clkinv", "", drive, ("A",), ("Y",),
                          (StaticStage("Y", "A", "inv"),), lambda v: {"Y": 1 - v["A"]},
                          doc="clock-tree inverter"))
    return {c.name: c for c in cells}


CLOCK_DRIVES = (1, 2, 4, 8)
BUF_DRIVES = (1, 2, 4)          # wp_st_buf_<d>, wp_st_bufdual_<d>
# Drives of the cells on the adder's critical path (issues 15, 16).  A drive-d
# cell has d times the pull-down (every evaluation path still one reference
# device of d x wn), d times the output inverter (skew kept at 4), its own
# measured pull-up and d times the drive-1 (minimum) keeper
# (``netlists.sizes.Sizes.scaled``).
# Drawn so far (UNMET.md ``drives``): the dot operators and the propagate
# cells at drive 2, the sum XOR at drives 2 and 4.  Not yet: the propagate
# cells at drive 4 and the dots at drive 4 (drafts in sticks/drafts/), whose
# pull-up could not be sized by the paper's criterion with drive-1 propagate
# cells (in the D3L adder built at drive 4 no pull-up up to 12 µm got the
# precharge within the evaluation: the drive-1 propagate cell's inverter
# precharged the drive-4 dots' inputs last); they wait for the drive-4
# propagate cells.
DRIVES = (1, 2, 4)
CELL_DRIVES = {"gg": (1, 2), "gp": (1, 2), "p": (1, 2), "xor2": (1, 2, 4)}
DRIVEN_FUNCTIONS = tuple(CELL_DRIVES)


def cell_name(style: str, function: str, variant: str = "", drive: int = 1) -> str:
    """``wp_<style>_<function>[_variant]_<drive>``."""
    return f"wp_{style}_{function}{'_' + variant if variant else ''}_{drive}"


def _with_drives(cells: list[Cell]) -> list[Cell]:
    """Each drive-1 cell of a driven function, followed by its other drives."""
    out = []
    for c in cells:
        out.append(c)
        if c.function in DRIVEN_FUNCTIONS and c.drive == 1:
            out += [replace(c, name=c.with_drive(d), drive=d)
                    for d in CELL_DRIVES[c.function][1:]]
    return out

# The kit cell of the same function, where there is one (area and timing are
# compared against it).
KIT_COUNTERPART = {
    "wp_st_xor2_1": "sg13g2_xor2_1",
    **{f"wp_st_buf_{d}": f"sg13g2_buf_{d}" for d in BUF_DRIVES},
    # The kit has no two-output buffer: the dual-rail one is held against its buffer.
    **{f"wp_st_bufdual_{d}": f"sg13g2_buf_{d}" for d in BUF_DRIVES},
    **{f"wp_dom_clkinv_{d}": f"sg13g2_inv_{d}" for d in CLOCK_DRIVES},
    **{f"wp_{s}_g_1": "sg13g2_and2_1" for s in ("dom", "d3l", "oe")},
}


def _xor_y(v):
    return {"Y": v["A"] ^ v["B"]}


CELLS: dict[str, Cell] = _catalogue()


def cell(name: str) -> Cell:
    try:
        return CELLS[name]
    except KeyError:
        raise UnknownCellError(
            f"unknown cell '{name}'; known cells: {', '.join(sorted(CELLS))}") from None
