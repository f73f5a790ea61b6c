"""Structural Verilog of a prefix adder built from the project cells.

Stages: dual-rail input buffers (wp_st_bufdual_1), g/p cells, dot operators
(gg always, gp only where ``prefix.needs_p`` says a later level reads P),
static XOR2 sums s_i = p_i ^ G_{i-1,0} (carry-in 0, s_0 = p_0 through a
buffer), carry-out G_{n-1,0} through a buffer.  Each cell's drive is set by
``drives.apply`` (``auto``: by logical effort; or one drive for all), before
the domino cells get their clock from ``clock.clock_tree``.  Ports: [CLK,] A[n-1:0], B[n-1:0], S[n-1:0], COUT.
Instances are written one per line, connected by port name; no supply pins.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cells import cell
from . import drives
from .clock import clock_tree, sizing_caps
from .prefix import Node, Signal, Tree, needs_p, variant
from .trees import NAMES


@dataclass
class Inst:
    cell: str
    name: str
    pins: dict[str, str]
    level: int | None = None   # depth level whose clock net this cell takes
    column: int | None = None  # bit column (wire estimate of the drive choice)

    def line(self) -> str:
        conns = ", ".join(f".{p}({n})" for p, n in self.pins.items())
        return f"  {self.cell} {self.name} ({conns});"


def module_name(n: int, style: str, kind: str = "ks", drive: str | int = drives.DEFAULT) -> str:
    """``<tree><n>_<style>``, e.g. ``bk32_oe``, at the default drive;
    ``<tree><n>_<style>_d<drive>`` for another forced drive, e.g. ``ks8_oe_d2``,
    and ``<tree><n>_<style>_auto`` for drives chosen by effort; the static
    reference is ``ks<n>_static``."""
    drive = drives.parse(drive)
    if drive == drives.DEFAULT:
        return f"{kind}{n}_{style}"
    return f"{kind}{n}_{style}_" + (drives.AUTO if drive == drives.AUTO else f"d{drive}")


def g_net(sig: Signal) -> str:
    return f"g_{sig.column}" if sig.depth == 0 else f"G{sig.depth}_{sig.column}"


def p_net(sig: Signal) -> str:
    return f"p_{sig.column}" if sig.depth == 0 else f"P{sig.depth}_{sig.column}"


def _cell_name(style: str, function: str, var: str = "") -> str:
    name = f"wp_{style}_{function}{'_' + var if var else ''}_1"
    cell(name)  # fails with the catalogue's list if the cell does not exist
    return name


def _inputs(n: int) -> list[Inst]:
    out = []
    for i in range(n):
        for bus, net in (("A", "a"), ("B", "b")):
            out.append(Inst("wp_st_bufdual_1", f"ubuf_{net}{i}",
                            {"A": f"{bus}[{i}]", "X": f"{net}_{i}", "XN": f"{net}_{i}_n"},
                            column=i))
    return out


def _preprocess(tree: Tree) -> list[Inst]:
    out = []
    for i in range(tree.n):
        out.append(Inst(_cell_name(tree.style, "g"), f"ug_{i}",
                        {"A": f"a_{i}", "B": f"b_{i}", "G": f"g_{i}"}, 0, i))
        out.append(Inst(_cell_name(tree.style, "p"), f"up_{i}",
                        {"A": f"a_{i}", "AN": f"a_{i}_n", "B": f"b_{i}", "BN": f"b_{i}_n",
                         "P": f"p_{i}"}, 0, i))
    return out


def _dot(tree: Tree, nd: Node, with_p: bool) -> list[Inst]:
    tag = f"{nd.depth}_{nd.column}"
    gg = {"GIK": g_net(nd.upper), "PIK": p_net(nd.upper), "GKJ": g_net(nd.lower)}
    gp = {"PIK": p_net(nd.upper), "PKJ": p_net(nd.lower)}
    if tree.style == "oe" and not nd.first:
        gg |= {"GIX": g_net(nd.precharge), "PIX": p_net(nd.precharge)}
        gp |= {"PIX": p_net(nd.precharge)}
    gg_cell = _cell_name(tree.style, "gg", variant(tree, nd, "gg"))
    out = [Inst(gg_cell, f"ugg_{tag}", gg | {"G": g_net(nd.out)}, nd.depth, nd.column)]
    if with_p:
        gp_cell = _cell_name(tree.style, "gp", variant(tree, nd, "gp"))
        out.append(Inst(gp_cell, f"ugp_{tag}", gp | {"P": p_net(nd.out)}, nd.depth, nd.column))
    return out


def _dots(tree: Tree) -> list[Inst]:
    need = needs_p(tree)
    out = []
    for nd in tree.nodes:
        out += _dot(tree, nd, nd.out in need)
    return out


def _outputs(tree: Tree) -> list[Inst]:
    out = [Inst("wp_st_buf_1", "us_0", {"A": "p_0", "X": "S[0]"}, column=0)]
    for i in range(1, tree.n):
        out.append(Inst("wp_st_xor2_1", f"us_{i}",
                        {"A": f"p_{i}", "B": g_net(tree.carry(i - 1)), "Y": f"S[{i}]"},
                        column=i))
    out.append(Inst("wp_st_buf_1", "ucout", {"A": g_net(tree.carry(tree.n - 1)), "X": "COUT"},
                    column=tree.n - 1))
    return out


def _clock(insts: list[Inst]) -> list[Inst]:
    """Give every clocked cell its level's clock net; return the buffer cells."""
    clocked = [i for i in insts if "CLK" in cell(i.cell).inputs]
    loads: dict[int, dict[str, int]] = {}
    for inst in clocked:
        level = loads.setdefault(inst.level, {})
        level[inst.cell] = level.get(inst.cell, 0) + 1
    caps = sizing_caps()
    tree = clock_tree(loads, caps)
    for level in loads:
        mine = [i for i in clocked if i.level == level]
        nets = tree.assign(level, [(i.name, caps[i.cell]) for i in mine])
        for inst in mine:
            inst.pins = {"CLK": nets[inst.name]} | inst.pins
    return [Inst(inv.cell, inv.name, {"A": inv.a, "Y": inv.y}) for inv in tree.inverters]


def instances(tree: Tree, clock: bool = True, drive: str | int = drives.DEFAULT) -> list[Inst]:
    """Every cell of the adder at ``drive`` (``drives.apply``); ``clock=False``
    leaves out the domino clock tree (its sizing needs the clocked cells first)."""
    insts = _inputs(tree.n) + _preprocess(tree) + _dots(tree) + _outputs(tree)
    drives.apply(insts, drive)
    if tree.style == "dom" and clock:
        insts = _clock(insts) + insts
    return insts


def _wires(insts: list[Inst], ports: set[str]) -> list[str]:
    nets = {n for inst in insts for n in inst.pins.values()}
    return sorted(n for n in nets if "[" not in n and n not in ports)


def adder_verilog(tree: Tree, drive: str | int = drives.DEFAULT) -> str:
    insts = instances(tree, drive=drive)
    n, ports = tree.n, ["A", "B", "S", "COUT"]
    decl = [f"  input [{n - 1}:0] A, B;", f"  output [{n - 1}:0] S;", "  output COUT;"]
    if tree.style == "dom":
        ports, decl = ["CLK"] + ports, ["  input CLK;"] + decl
    wires = _wires(insts, set(ports))
    lines = [f"// {NAMES[tree.kind]} {n}-bit adder, style {tree.style}, drive {drive}; "
             "generated by wuprefix.tree.verilog",
             f"module {module_name(n, tree.style, tree.kind, drive)} ({', '.join(ports)});",
             *decl]
    lines += [f"  wire {w};" for w in wires]
    lines += [inst.line() for inst in insts] + ["endmodule", ""]
    return "\n".join(lines)
