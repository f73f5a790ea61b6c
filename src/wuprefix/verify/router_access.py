"""OpenROAD's own pin access on every cell, in every placement: the router's verdict.

Beside the project's model (``verify/access.py``) the detailed router's
``pin_access`` is run on instances of the LEF views: every cell at each of
the seven x placements (k sites from a Metal2 track, k = 0..6 for
0.48 / 0.42) in both row orientations (R0, MX), each on a different row so
that every Metal1 y phase of its height is covered too: a double-height
cell sits on even kit rows (7.56 m mod 0.48: four phases), a single-height
cell on any kit row (3.78 m mod 0.48: eight phases).  Every
signal pin is tied to a net of its own.  The run passes when the router
reports ``#stdCellPinNoAp = 0``: no pin of any placement without an access
point.  Tech LEF, site LEF and tracks are the flow's; the floorplan is
written under ``build/`` and nothing else is kept.

``python -m wuprefix.verify.router_access [cell...]`` exits 1 on a pin
without access (or an OpenROAD failure).
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..cells import cell as lookup
from ..layout import lef as L
from ..layout import template as T
from . import lefcheck

OUT = kit.BUILD / "verify" / "router_access"
ROW_GAP_SITES = 2            # empty sites between neighbouring instances
SUMMARY = ("stdCellGenAp", "stdCellValidPlanarAp", "stdCellValidViaAp", "stdCellPinNoAp",
           "stdCellPinCnt")


class RouterAccessError(RuntimeError):
    pass


@dataclass
class Placement:
    inst: str
    cell: str
    x: int          # dbu
    y: int
    orient: str


@dataclass
class Result:
    counts: dict[str, int]
    no_access: list[str]        # instance/pin the router named, if it did
    instances: int
    seconds: float

    @property
    def ok(self) -> bool:
        return self.counts.get("stdCellPinNoAp", -1) == 0 and self.counts.get("stdCellPinCnt", 0) > 0


def placements(names: list[str], widths: dict[str, int], heights: dict[str, int]) -> list[Placement]:
    """Each cell at x phases k = 0..n-1 in R0 and MX, on as many rows as there are
    y phases (a cell of k kit rows sits at y = m * k * row; m * height mod the
    Metal1 pitch repeats), every row of a cell's own."""
    site, row_h = round(T.SITE_W * 1000), round(T.ROW_H * 1000)
    m2 = round(kit.tracks("Metal2")["x_pitch"] * 1000)
    m1 = round(kit.tracks("Metal1")["y_pitch"] * 1000)
    x_phases = math.lcm(site, m2) // site
    out, y = [], 0
    for name in names:
        height = heights[name]
        if height % row_h:
            raise RouterAccessError(f"{name}: height {height} nm is not a whole number of rows")
        y_phases = math.lcm(height, m1) // height
        y = -(-y // height) * height          # rows of this cell's height: y a multiple of it
        step = widths[name] // site + ROW_GAP_SITES
        for j in range(y_phases):
            x = 0
            for orient in ("R0", "MX"):
                for k in range(x_phases):
                    x = _next_slot(x, x_phases, k)
                    out.append(Placement(f"{name}__{orient}_{k}_{j}", name, x * site, y, orient))
                    x += step
            y += height
    return out


def _next_slot(s: int, phases: int, k: int) -> int:
    """First site index >= ``s`` whose Metal2 phase is ``k`` (index mod ``phases``)."""
    while s % phases != k:
        s += 1
    return s


def verilog(places: list[Placement]) -> str:
    lines = ["module pa_top ();"]
    for p in places:
        c = lookup(p.cell)
        conns = ", ".join(f".{pin}({p.inst}_{pin})" for pin in c.inputs + c.outputs)
        wires = " ".join(f"{p.inst}_{pin}" for pin in c.inputs + c.outputs)
        lines.append(f"  wire {wires.replace(' ', ', ')};")
        lines.append(f"  {p.cell} {p.inst} ({conns});")
    return "\n".join(lines + ["endmodule", ""])


def tcl(places: list[Placement], lefs: list[Path], die: tuple[int, int], threads: int = 1) -> str:
    w, h = (v / 1000 for v in die)
    out = [f"read_lef {p}" for p in lefs]
    out += ["read_verilog pa_top.v", "link_design pa_top",
            f"initialize_floorplan -die_area {{0 0 {w} {h}}} -core_area {{0 0 {w} {h}}} "
            f"-site CoreSite -additional_sites {T.SITE_NAME}",
            f"source {kit.tracks_file()}", "set block [ord::get_db_block]"]
    for p in places:
        out.append(f"set i [$block findInst {p.inst}]; $i setOrient {p.orient}; "
                   f"$i setLocation {p.x} {p.y}; $i setPlacementStatus FIRM")
    out += [f"set_thread_count {threads}", "pin_access", ""]
    return "\n".join(out)


def lef_files(names: list[str], views: Path = L.VIEWS) -> list[Path]:
    lef_dir = kit.stdcell_lef().parent
    return [lef_dir / "sg13g2_tech.lef", kit.stdcell_lef(), views / L.SITES_FILE,
            *(views / n / f"{n}.lef" for n in names)]


def parse(log: str) -> tuple[dict[str, int], list[str]]:
    counts = {k: int(m[1]) for k in SUMMARY if (m := re.search(rf"#{k}\s*=\s*(\d+)", log))}
    missing = re.findall(r"No (?:valid )?access point[^\n]*?([\w/]+__\w+[/ ]\w+)", log)
    return counts, missing


def run(names: list[str], out: Path = OUT, views: Path = L.VIEWS) -> Result:
    sizes = {n: lefcheck.parse(views / n / f"{n}.lef")[n].size for n in names}
    widths = {n: round(w * 1000) for n, (w, _) in sizes.items()}
    heights = {n: round(h * 1000) for n, (_, h) in sizes.items()}
    places = placements(names, widths, heights)
    die_w = max(p.x + widths[p.cell] for p in places) + 2 * round(T.SITE_W * 1000)
    die_h = max(p.y + heights[p.cell] for p in places) + 2 * round(T.CELL_H * 1000)
    out.mkdir(parents=True, exist_ok=True)
    (out / "pa_top.v").write_text(verilog(places))
    threads = max(1, int(os.environ.get("JOBS", "1")))
    (out / "pa.tcl").write_text(tcl(places, lef_files(names, views), (die_w, die_h), threads))
    t0 = time.time()
    run = subprocess.run([kit.tool("openroad"), "-exit", "-no_init", "-no_splash", "pa.tcl"],
                         capture_output=True, text=True, cwd=out, timeout=1800)
    log = run.stdout + run.stderr
    (out / "openroad.log").write_text(log)
    if run.returncode != 0 or "ERROR" in log:
        raise RouterAccessError(f"openroad failed (exit {run.returncode}); see {out / 'openroad.log'}")
    counts, missing = parse(log)
    return Result(counts, missing, len(places), time.time() - t0)


def main(argv: list[str]) -> int:
    from ..cells import CELLS
    names = argv[1:] or sorted(CELLS)
    res = run(names)
    print(f"{len(names)} cells, {res.instances} placements: " +
          ", ".join(f"#{k} = {v}" for k, v in res.counts.items()) + f" ({res.seconds:.0f} s)")
    for m in res.no_access:
        print(f"no access point: {m}", file=sys.stderr)
    return 0 if res.ok else 1


if __name__ == "__main__":
    from wuprefix import cli
    cli.run(main)
