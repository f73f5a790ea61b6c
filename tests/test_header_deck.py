"""An independent deck for every odd/even precharge arc at every corner (issue
11): built here from the vector printed in that corner's Liberty header (not
from the project's arc or deck code; the worst state differs between corners),
on the coupling-keeping extraction, with its own time step, and compared with
the committed table within 10 %."""
import re
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from wuprefix import kit
from wuprefix.cells import CELLS
from wuprefix.verify.extract import extracted_path

pytestmark = pytest.mark.tools
CORNERS = ("typ", "slow", "fast")
POINTS = ((0, 0), (3, 3), (6, 6))
SETTLE = 15e-9
LINE = re.compile(r"^ \*     (\w+)->(\w+) fall \(precharge[^)]*\): (.*)$", re.M)


def lib(corner: str):
    return kit.REPO / "views" / f"wuprefix_{kit.CORNERS[corner].liberty}.lib"


def header_arcs(corner: str) -> list[tuple[str, str, str, str, dict[str, str]]]:
    """(corner, cell, pin, output, tokens) of every odd/even precharge arc in the
    corner's header."""
    text = lib(corner).read_text()
    head = text[:text.index("*/")]
    out, cell = [], None
    for line in head.splitlines():
        m = re.match(r"^ \*   (wp_\w+): ", line)
        cell = m.group(1) if m else cell
        m = LINE.match(line)
        if m and cell.startswith("wp_oe_"):
            out.append((corner, cell, m.group(1), m.group(2),
                        dict(t.split("=") for t in m.group(3).split())))
    return out


ARCS = [a for corner in CORNERS for a in header_arcs(corner)]


def _levels(tokens: dict[str, str], comp: dict[str, str]) -> dict[str, tuple[int, int, int]]:
    """(evaluation, before the edge, after the edge) of every input pin."""
    lv = {"0": (0, 0, 0), "1": (1, 1, 1), "early": (1, 0, 0), "with": (1, 1, 0),
          "fall": (1, 1, 0)}
    out = {p: lv[t] for p, t in tokens.items()}
    for cp, true in comp.items():
        out[cp] = tuple(1 - x for x in out[true])
    return out


def _pwl(levels, vdd, t_eval, t_early, t_edge, ramp, edge_pins) -> str:
    ev, before, after = levels
    pts = [(0, 0), (t_eval, 0), (t_eval + 30e-12, ev)] if ev else [(0, 0)]
    if before != ev:
        pts += [(t_early, ev), (t_early + 30e-12, before)]
    if after != before:
        pts += [(t_edge, before), (t_edge + (ramp if edge_pins else 30e-12), after)]
    return "PWL(" + " ".join(f"{t:.5e} {v * vdd:.3f}" for t, v in pts) + ")"


def simulate(corner_name: str, cell: str, pin: str, out: str, tokens: dict, slew: float,
             load: float, folder) -> float:
    c = CELLS[cell]
    corner = kit.CORNERS[corner_name]
    netlist = extracted_path(cell).read_text()
    ports = re.search(rf"^\.subckt {cell} (.*)$", netlist, re.M | re.I).group(1).split()
    ramp, t_eval = slew / 0.6, 0.2e-9
    t_early = t_eval + SETTLE
    t_edge = t_early + 0.3e-9
    levels = _levels(tokens, c.complements)
    moving = {p for p, t in tokens.items() if t in ("with", "fall")}
    moving |= {cp for cp, true in c.complements.items() if true in moving}
    src = [f"V{p} {p} 0 {_pwl(levels[p], corner.vdd, t_eval, t_early, t_edge, ramp, p in moving)}"
           for p in c.inputs]
    deck = "\n".join([f"* independent deck: {cell} {pin}->{out} fall",
                      f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp}", netlist,
                      f"VVDD VDD 0 {corner.vdd}", "VVSS VSS 0 0", *src,
                      f"X1 {' '.join(ports)} {cell}", f"CL {out} 0 {load:.4e}",
                      ".control", f"tran 1e-12 {t_edge + ramp + SETTLE:.4e} 0 5e-12",
                      f"wrdata out.dat v({pin}) v({out})", "quit", ".endc", ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    subprocess.run([kit.tool("ngspice"), "-b", "deck.cir"], cwd=folder, env=kit.tool_env(),
                   capture_output=True, timeout=300, check=True)
    d = np.loadtxt(folder / "out.dat", skiprows=1)
    t, vin, vout = d[:, 0], d[:, 1], d[:, 3]
    half = corner.vdd / 2
    sel = t >= t_edge
    t_in = np.interp(-half, -vin[sel], t[sel])
    assert vout[sel][0] > 0.95 * corner.vdd, "output not high before the precharge edge"
    t_out = np.interp(-half, -vout[sel], t[sel])
    return t_out - t_in


def table(corner: str, cell: str, pin: str, out: str):
    parsed = parse_liberty(lib(corner).read_text())
    p = parsed.get_group("cell", cell).get_group("pin", out)
    t = next(t for t in p.get_groups("timing") if str(t["related_pin"]).strip('"') == pin)
    tab = t.get_group("cell_fall")
    return tab.get_array("index_1")[0], tab.get_array("index_2")[0], tab.get_array("values")


@pytest.mark.parametrize("corner", CORNERS)
def test_every_odd_even_cell_with_a_precharge_arc_is_covered(corner):
    cells = {a[1] for a in ARCS if a[0] == corner}
    assert {"wp_oe_gg_even_1", "wp_oe_gg_odd_1", "wp_oe_gp_even_1", "wp_oe_gp_odd_1"} <= cells


@pytest.mark.parametrize("corner,cell,pin,out,tokens", ARCS,
                         ids=[f"{a[0]}-{a[1]}-{a[2]}" for a in ARCS])
def test_independent_deck_lands_within_10_percent_of_the_table(laid_out_netlists, tmp_path,
                                                               corner, cell, pin, out, tokens):
    slews, loads, values = table(corner, cell, pin, out)
    for i, j in POINTS:
        got = simulate(corner, cell, pin, out, tokens, slews[i] * 1e-9, loads[j] * 1e-12,
                       tmp_path / f"p{i}{j}") * 1e9
        assert abs(got - values[i, j]) <= 0.10 * values[i, j], (i, j, got, values[i, j])
