"""The every-cell block: each of the library's cells at least once, wired
as small prefix slices, every result captured by the kit's ``sg13g2_dfrbp_1``
(the load the paper puts on an adder's outputs).

A routing and sign-off test structure, not an adder: per style a 2-bit
slice (g/p of bits 0 and 1 from dual-rail buffers, one gg and one gp); the
odd/even chain first -> odd -> even takes its precharge inputs (GIX, PIX)
from two levels down as in the adder; the domino cells' clock comes through
the four clock inverters (four inversions keep CLK's polarity); the static
XOR and the buffer chain (drives 1, 2, 4) feed flops too; bit 1's operands
come through the drive-2 and drive-4 dual-rail buffers.  Ports: CLK, RST_N,
A[1:0], B[1:0], Q[k].
"""
from __future__ import annotations

from pathlib import Path

from ..cells import CELLS, DRIVEN_FUNCTIONS, DRIVES
from ..tree.verilog import Inst

TOP = "wp_allcells"
FLOP = "sg13g2_dfrbp_1"


def _slice(style: str, clk: str | None) -> list[Inst]:
    ck = {"CLK": clk} if clk else {}
    out = []
    for i in (0, 1):
        out += [Inst(f"wp_{style}_g_1", f"u{style}_g{i}", ck | {"A": f"a{i}", "B": f"b{i}",
                                                               "G": f"{style}_g{i}"}),
                Inst(f"wp_{style}_p_1", f"u{style}_p{i}",
                     ck | {"A": f"a{i}", "AN": f"a{i}_n", "B": f"b{i}", "BN": f"b{i}_n",
                           "P": f"{style}_p{i}"})]
    return out


def _dots(style: str, var: str, clk: str | None, up: tuple[str, str], low: tuple[str, str],
          pre: tuple[str, str] | None, tag: str) -> list[Inst]:
    suffix = f"_{var}" if var else ""
    ck = {"CLK": clk} if clk else {}
    gx = {"GIX": pre[0], "PIX": pre[1]} if pre else {}
    px = {"PIX": pre[1]} if pre else {}
    return [Inst(f"wp_{style}_gg{suffix}_1", f"u{style}_gg{tag}",
                 ck | {"GIK": up[0], "PIK": up[1], "GKJ": low[0]} | gx | {"G": f"{style}_gg{tag}"}),
            Inst(f"wp_{style}_gp{suffix}_1", f"u{style}_gp{tag}",
                 ck | {"PIK": up[1], "PKJ": low[1]} | px | {"P": f"{style}_gp{tag}"})]


def instances() -> list[Inst]:
    insts = []
    # Bit 0's operands through drive-1 buffers, bit 1's through drives 2 and 4.
    for i, drives in ((0, (1, 1)), (1, (2, 4))):
        for (bus, net), d in zip((("A", "a"), ("B", "b")), drives):
            insts.append(Inst(f"wp_st_bufdual_{d}", f"ubuf_{net}{i}",
                              {"A": f"{bus}[{i}]", "X": f"{net}{i}", "XN": f"{net}{i}_n"}))
    clk = "CLK"
    for k, d in enumerate((1, 2, 4, 8)):
        insts.append(Inst(f"wp_dom_clkinv_{d}", f"uclk{k}", {"A": clk, "Y": f"clk{k}"}))
        clk = f"clk{k}"
    for style, ck in (("dom", clk), ("d3l", None), ("oe", None)):
        insts += _slice(style, ck)
    g = lambda s, i: (f"{s}_g{i}", f"{s}_p{i}")
    insts += _dots("dom", "", clk, g("dom", 1), g("dom", 0), None, "1")
    insts += _dots("d3l", "", None, g("d3l", 1), g("d3l", 0), None, "1")
    first = ("oe_gg1", "oe_gp1")
    insts += _dots("oe", "first", None, g("oe", 1), g("oe", 0), None, "1")
    insts += _dots("oe", "odd", None, first, g("oe", 0), g("oe", 1), "3")
    insts += _dots("oe", "even", None, ("oe_gg3", "oe_gp3"), first, first, "2")
    insts += [Inst("wp_st_xor2_1", "uxor", {"A": "d3l_gp1", "B": "dom_gg1", "Y": "sum"}),
              Inst("wp_st_buf_1", "ubuf", {"A": "d3l_gg1", "X": "carry_1"}),
              Inst("wp_st_buf_2", "ubuf2", {"A": "carry_1", "X": "carry_2"}),
              Inst("wp_st_buf_4", "ubuf4", {"A": "carry_2", "X": "carry"})]
    captured = ["dom_gg1", "dom_gp1", "d3l_gg1", "d3l_gp1", "oe_gg2", "oe_gp2", "sum", "carry"]
    extra = _drives(insts)
    insts += extra
    captured += [next(n for p, n in i.pins.items() if p in CELLS[i.cell].outputs) for i in extra]
    for k, net in enumerate(captured):
        insts.append(Inst(FLOP, f"uff{k}", {"CLK": "CLK", "D": net, "RESET_B": "RST_N",
                                            "Q": f"Q[{k}]"}))
    return insts


def _drives(insts: list[Inst]) -> list[Inst]:
    """Each drive-1 cell that has other drives again at those drives, on the same
    inputs, its output a net of its own (captured by a flop)."""
    out = []
    for inst in [i for i in insts if i.cell in CELLS]:
        c = CELLS[inst.cell]
        if c.drive != 1 or c.function not in DRIVEN_FUNCTIONS:
            continue
        for d in (d for d in DRIVES[1:] if c.with_drive(d) in CELLS):
            pins = {p: (f"{n}_d{d}" if p in c.outputs else n) for p, n in inst.pins.items()}
            out.append(Inst(c.with_drive(d), f"{inst.name}_d{d}", pins))
    return out


def missing(insts: list[Inst]) -> list[str]:
    return sorted(set(CELLS) - {i.cell for i in insts})


def verilog() -> str:
    insts = instances()
    if missing(insts):
        raise ValueError(f"every-cell block lacks {', '.join(missing(insts))}")
    n_q = sum(1 for i in insts if i.cell == FLOP)
    ports = {"CLK", "RST_N"} | {f"{b}[{k}]" for b in "AB" for k in (0, 1)}
    wires = sorted({n for i in insts for n in i.pins.values()} - ports
                   - {f"Q[{k}]" for k in range(n_q)})
    lines = [f"// Every-cell block; generated by wuprefix.pnr.allcells",
             f"module {TOP} (CLK, RST_N, A, B, Q);",
             "  input CLK, RST_N;", "  input [1:0] A, B;", f"  output [{n_q - 1}:0] Q;"]
    lines += [f"  wire {w};" for w in wires] + [i.line() for i in insts] + ["endmodule", ""]
    return "\n".join(lines)


def write(path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(verilog())
    tmp.replace(path)
    return path
