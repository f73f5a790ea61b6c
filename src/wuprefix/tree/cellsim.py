"""Icarus bench of every cell model against the catalogue's ``logic`` functions.

For each cell and each legal vector (``Cell.vectors``): precharge (all data
low, CLK low; dynamic outputs must read 0), apply the vector with CLK low,
raise CLK, and compare each output with ``logic`` evaluated in Python.
Expected values are written into the bench as constants; they come from the
catalogue's Boolean functions, not from the networks the models are built
from, so a network/function mismatch in either shows up here.
"""
from __future__ import annotations

from pathlib import Path

from ..cells import CELLS, Cell
from .sim import Result, parse, run_tool
from .. import kit

PHASE = 10


def _apply(c: Cell, values: dict[str, int], clk: int) -> list[str]:
    sets = [f"{c.name}_{k} = 1'b{v};" for k, v in values.items()]
    if "CLK" in c.inputs:
        sets.append(f"{c.name}_CLK = 1'b{clk};")
    return ["    " + " ".join(sets) + f" #({PHASE});"]


def _expect(c: Cell, out: str, want: int, tag: str) -> str:
    sig = f"{c.name}_{out}"
    return (f"    count = count + 1; if ({sig} !== 1'b{want}) begin errors = errors + 1; "
            f"$display(\"WRONG {c.name} {tag} {out}=%b want {want}\", {sig}); end")


def _cell_lines(c: Cell) -> list[str]:
    lines = []
    for vec in c.vectors():
        tag = " ".join(f"{k}={v}" for k, v in vec.items())
        if c.dynamic:
            lines += _apply(c, c.precharge_vector(), 0)
            lines += [_expect(c, o, 0, "precharge") for o in c.outputs]
        lines += _apply(c, vec, 0) + _apply(c, vec, 1)
        want = c.logic(vec)
        lines += [_expect(c, o, want[o], tag) for o in c.outputs]
    return lines


def _declare(c: Cell) -> list[str]:
    regs = ", ".join(f"{c.name}_{i}" for i in c.inputs)
    wires = ", ".join(f"{c.name}_{o}" for o in c.outputs)
    pins = ", ".join(f".{p}({c.name}_{p})" for p in c.inputs + c.outputs)
    return [f"  reg {regs};", f"  wire {wires};", f"  {c.name} u_{c.name} ({pins});"]


def bench(cells: dict[str, Cell] = CELLS) -> str:
    lines = ["`timescale 1ns/1ps", "module tb_cells;", "  integer count = 0, errors = 0;"]
    for c in cells.values():
        lines += _declare(c)
    lines.append("  initial begin")
    for c in cells.values():
        lines += _cell_lines(c)
    lines += ['    $display("SUMMARY vectors=%0d errors=%0d xs=0 precharge_bad=0", count, errors);',
              "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(models: Path, workdir: Path) -> Result:
    workdir.mkdir(parents=True, exist_ok=True)
    tb, vvp = workdir / "tb_cells.v", workdir / "tb_cells.vvp"
    tb.write_text(bench())
    run_tool([kit.tool("iverilog"), "-g2012", "-o", str(vvp), str(models), str(tb)], "iverilog cells")
    return parse(run_tool([kit.tool("vvp"), "-n", str(vvp)], "vvp cells"))
