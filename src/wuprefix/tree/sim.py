"""Icarus benches for the adders: precharge, then evaluate, for every vector.

Each vector runs a precharge phase (A = B = 0, CLK low) and checks the
outputs are all 0 and X-free, then applies A, B (CLK still low), raises CLK
and compares {COUT, S} with a + b computed by the bench itself, so the
expected value never comes from the DUT.  Vectors are every pair (n = 8) or
a file of hex pairs.  The cell models' contention monitor is on
(``models``: ``WP_FIGHTS``): a PDN and PUN conducting together anywhere in
the adder, in either phase, counts as a fight.  The bench prints one SUMMARY
line that ``run`` parses.
"""
from __future__ import annotations

import random
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..files import write_atomic

PHASE = 40   # time units per phase: longer than any path (about 2*levels + 8 units)

_SUMMARY = re.compile(r"SUMMARY vectors=(\d+) errors=(\d+) xs=(\d+) precharge_bad=(\d+)"
                      r"(?: fights=(\d+))?")
FIGHTS = "tb.fights"       # the bench's counter, given to the models as WP_FIGHTS


class SimError(RuntimeError):
    """Icarus failed to compile or run, or printed no summary."""


@dataclass(frozen=True)
class Result:
    vectors: int
    errors: int
    xs: int
    precharge_bad: int
    fights: int | None        # None: a bench without the contention monitor
    log: str

    @property
    def ok(self) -> bool:
        return (self.vectors > 0 and self.errors == 0 and self.xs == 0
                and self.precharge_bad == 0 and not self.fights)

    def __str__(self) -> str:
        fights = "" if self.fights is None else f", {self.fights} PUN/PDN fights"
        return (f"{self.vectors} vectors, {self.errors} wrong, {self.xs} with X, "
                f"{self.precharge_bad} bad precharges{fights}")


_TASK = """  task automatic check(input [N-1:0] a, input [N-1:0] b);
    reg [N:0] want;
    begin
      A = 0; B = 0; CLK = 0; #(PHASE);
      if ({{COUT, S}} !== 0) begin
        if (pre_bad < 5) $display("PRECHARGE a=%h b=%h got %b", a, b, {{COUT, S}});
        pre_bad = pre_bad + 1;
      end
      A = a; B = b; #(PHASE); CLK = 1; #(PHASE);
      want = {{1'b0, a}} + {{1'b0, b}};
      if (^{{COUT, S}} === 1'bx) begin
        if (xs < 5) $display("XOUT a=%h b=%h got %b", a, b, {{COUT, S}});
        xs = xs + 1;
      end else if ({{COUT, S}} !== want) begin
        if (errors < 5) $display("WRONG a=%h b=%h got %h want %h", a, b, {{COUT, S}}, want);
        errors = errors + 1;
      end
      count = count + 1;
    end
  endtask
"""

_EXHAUSTIVE = """    for (ia = 0; ia < (1 << N); ia = ia + 1)
      for (ib = 0; ib < (1 << N); ib = ib + 1)
        check(ia[N-1:0], ib[N-1:0]);
"""

_FROM_FILE = """    fd = $fopen("{path}", "r");
    if (fd == 0) begin $display("NOFILE {path}"); $finish; end
    while ($fscanf(fd, "%h %h\\n", va, vb) == 2) check(va, vb);
    $fclose(fd);
"""


def bench(top: str, n: int, clocked: bool, vectors: Path | None, monitored: bool = True) -> str:
    """``monitored``: the DUT's cells carry the contention monitor (the
    project's models do, the kit's do not), so the summary reports fights."""
    clk = ".CLK(CLK), " if clocked else ""
    body = _EXHAUSTIVE if vectors is None else _FROM_FILE.format(path=vectors)
    return "\n".join([
        "`timescale 1ns/1ps", "module tb;", f"  localparam N = {n};",
        f"  localparam PHASE = {PHASE};",
        "  reg [N-1:0] A, B, va, vb; reg CLK; wire [N-1:0] S; wire COUT;",
        "  integer count = 0, errors = 0, xs = 0, pre_bad = 0, fights = 0, ia, ib, fd;",
        f"  {top} dut ({clk}.A(A), .B(B), .S(S), .COUT(COUT));",
        _TASK.format(), "  initial begin", body,
        '    $display("SUMMARY vectors=%0d errors=%0d xs=%0d precharge_bad=%0d'
        + (' fights=%0d' if monitored else '') + '", count, errors, xs, pre_bad'
        + (', fights' if monitored else '') + ');', "    $finish;", "  end", "endmodule", ""])


def parse(log: str) -> Result:
    m = _SUMMARY.search(log)
    if not m:
        raise SimError(f"no SUMMARY line in simulation output:\n{log[-2000:]}")
    vectors, errors, xs, pre_bad, fights = m.groups()
    return Result(int(vectors), int(errors), int(xs), int(pre_bad),
                  None if fights is None else int(fights), log=log)


def run_tool(cmd: list[str], what: str) -> str:
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimError(f"{what} failed ({proc.returncode}):\n{proc.stdout}\n{proc.stderr}")
    return proc.stdout


def simulate(sources: list[Path], top: str, n: int, clocked: bool, workdir: Path,
             vectors: Path | None = None, monitored: bool = True) -> Result:
    """Compile ``sources`` with a bench for module ``top`` and run it."""
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / f"tb_{top}.v"
    tb.write_text(bench(top, n, clocked, vectors.resolve() if vectors else None, monitored))
    vvp = workdir / f"{top}.vvp"
    run_tool([kit.tool("iverilog"), "-g2012", f"-DWP_FIGHTS={FIGHTS}", "-o", str(vvp),
              *map(str, sources), str(tb)], f"iverilog {top}")
    return parse(run_tool([kit.tool("vvp"), "-n", str(vvp)], f"vvp {top}"))


def corner_pairs(n: int) -> list[tuple[int, int]]:
    """Long carry chains and extremes: the pairs random vectors rarely hit."""
    top = (1 << n) - 1
    alt = int("01" * n, 2) & top
    pairs = [(0, 0), (top, 0), (0, top), (top, 1), (1, top), (top, top), (alt, alt),
             (alt, top ^ alt), (alt, (top ^ alt) + 1 & top)]
    for k in range(n + 1):
        pairs += [((1 << k) - 1, 1), (1 << k & top, (1 << k) & top), (top >> k, top >> k)]
    return pairs


def write_vectors(n: int, path: Path, count: int = 3000, seed: int = 1) -> Path:
    """Corner pairs plus ``count`` seeded random pairs, one 'a b' hex pair a line."""
    rng = random.Random(seed * 1000 + n)
    pairs = corner_pairs(n) + [(rng.getrandbits(n), rng.getrandbits(n)) for _ in range(count)]
    return write_atomic(path, "".join(f"{a:x} {b:x}\n" for a, b in pairs))
