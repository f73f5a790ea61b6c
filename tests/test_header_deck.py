"""An independent deck for every odd/even precharge arc at every corner (issue
11): built here from the states printed in that corner's Liberty header (not
from the project's arc or deck code), one copy of the cell per legal state in
one transient, on the coupling-keeping extraction, with its own time step;
the slowest state's delay is compared with the committed table (their
envelope) within 10 %.  Every arc's three decks run in one pool of JOBS
ngspice processes before the checks."""
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from liberty.parser import parse_liberty

from wuprefix import kit
from wuprefix.cells import CELLS
from wuprefix.verify.extract import extracted_path

pytestmark = pytest.mark.tools
CORNERS = ("typ", "slow", "fast")
POINTS = ((0, 0), (3, 3), (6, 6))
SETTLE = 6e-9   # before the early fall and after the edge; 15 ns gave the same delays within 0.01 %
LINE = re.compile(r"^ \*     (\w+)->(\w+) (\w+) \((\w+)[^)]*\):(.*)$")
STATE = re.compile(r"^ \*       (\w+=\w+( \w+=\w+)*)$")


def lib(corner: str):
    return kit.REPO / "views" / f"wuprefix_{kit.CORNERS[corner].liberty}.lib"


def header_arcs(corner: str) -> list[tuple[str, str, str, str, list[dict[str, str]]]]:
    """(corner, cell, pin, output, states) of every odd/even precharge arc in the
    corner's header; states: one {pin: token} per legal state listed."""
    text = lib(corner).read_text()
    head = text[:text.index("*/")]
    out, cell, arc = [], None, None
    for line in head.splitlines():
        m = re.match(r"^ \*   (wp_\w+): ", line)
        cell = m.group(1) if m else cell
        m, s = LINE.match(line), STATE.match(line)
        if m:
            arc = None
            if m.group(3) == "fall" and m.group(4) == "precharge" and cell.startswith("wp_oe_"):
                arc = (corner, cell, m.group(1), m.group(2), [])
                out.append(arc)
                if m.group(5).strip():
                    arc[4].append(dict(t.split("=") for t in m.group(5).split()))
        elif s and arc:
            arc[4].append(dict(t.split("=") for t in s.group(1).split()))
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


def deck(corner_name: str, cell: str, pin: str, out: str, states: list[dict], slew: float,
         load: float) -> tuple[str, float]:
    """One copy of the cell per state (nodes suffixed _k), and the edge time."""
    c = CELLS[cell]
    corner = kit.CORNERS[corner_name]
    netlist = extracted_path(cell).read_text()
    ports = re.search(rf"^\.subckt {cell} (.*)$", netlist, re.M | re.I).group(1).split()
    ramp, t_eval = slew / 0.6, 0.2e-9
    t_early = t_eval + SETTLE
    t_edge = t_early + 0.3e-9
    lines = [f"* independent deck: {cell} {pin}->{out} fall, {len(states)} states",
             f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp}", netlist,
             f"VVDD VDD 0 {corner.vdd}", "VVSS VSS 0 0"]
    for k, tokens in enumerate(states):
        levels = _levels(tokens, c.complements)
        moving = {p for p, t in tokens.items() if t in ("with", "fall")}
        moving |= {cp for cp, true in c.complements.items() if true in moving}
        lines += [f"V{p}_{k} {p}_{k} 0 "
                  f"{_pwl(levels[p], corner.vdd, t_eval, t_early, t_edge, ramp, p in moving)}"
                  for p in c.inputs]
        nodes = [p if p in ("VDD", "VSS") else f"{p}_{k}" for p in ports]
        lines += [f"X{k} {' '.join(nodes)} {cell}", f"CL{k} {out}_{k} 0 {load:.4e}"]
    probes = " ".join(f"v({pin}_{k}) v({out}_{k})" for k in range(len(states)))
    lines += [".control", f"tran 1e-12 {t_edge + ramp + SETTLE:.4e} 0 5e-12",
              f"wrdata out.dat {probes}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), t_edge


def delays(folder, t_edge: float, n: int, vdd: float) -> list[float]:
    """Input 50 % to output 50 % of each copy, after the measured edge."""
    d = np.loadtxt(folder / "out.dat", skiprows=1)
    t = d[:, 0]
    sel = t >= t_edge
    half, out = vdd / 2, []
    for k in range(n):
        vin, vout = d[:, 1 + 4 * k], d[:, 3 + 4 * k]
        assert vout[sel][0] > 0.95 * vdd, f"state {k}: output not high before the precharge edge"
        out.append(np.interp(-half, -vout[sel], t[sel]) - np.interp(-half, -vin[sel], t[sel]))
    return out


def prepare(corner: str, cell: str, pin: str, out: str, states: list[dict],
            points: list[tuple[float, float]], folder) -> list[tuple]:
    """One deck per (slew, load) point: (folder, edge time) of each."""
    runs = []
    for n, (slew, load) in enumerate(points):
        text, t_edge = deck(corner, cell, pin, out, states, slew, load)
        where = folder / f"p{n}"
        where.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.spiceinit(), where / ".spiceinit")
        (where / "deck.cir").write_text(text)
        runs.append((where, t_edge))
    return runs


def ngspice(where) -> int:
    return subprocess.run([kit.tool("ngspice"), "-b", "deck.cir"], cwd=where, env=kit.tool_env(),
                          stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                          timeout=1200).returncode


def slowest(corner: str, states: list[dict], runs: list[tuple]) -> list[float]:
    """The slowest state's delay (s) at each point."""
    vdd = kit.CORNERS[corner].vdd
    return [max(delays(where, t_edge, len(states), vdd)) for where, t_edge in runs]


def points_of(corner: str, cell: str, pin: str, out: str) -> list[tuple[float, float]]:
    slews, loads, _ = table(corner, cell, pin, out)
    return [(slews[i] * 1e-9, loads[j] * 1e-12) for i, j in POINTS]


@pytest.fixture(scope="module")
def decks(laid_out_netlists, tmp_path_factory):
    """Every arc's decks, run as one pool of JOBS ngspice processes (largest decks
    first), so no core waits for an arc's last point: arc id -> (runs, exit codes)."""
    root = tmp_path_factory.mktemp("header_deck")
    runs = {_id(a): prepare(*a, points_of(*a[:4]), root / _id(a)) for a in ARCS}
    states = {_id(a): len(a[4]) for a in ARCS}
    order = sorted(((k, where) for k, r in runs.items() for where, _ in r),
                   key=lambda kw: -states[kw[0]])
    with ThreadPoolExecutor(int(os.environ.get("JOBS", os.cpu_count() or 2))) as pool:
        codes = dict(zip(order, pool.map(lambda kw: ngspice(kw[1]), order)))
    return {k: (r, [codes[(k, where)] for where, _ in r]) for k, r in runs.items()}


def _id(arc) -> str:
    return f"{arc[0]}-{arc[1]}-{arc[2]}"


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


@pytest.mark.parametrize("corner,cell,pin,out,states", ARCS, ids=[_id(a) for a in ARCS])
def test_independent_deck_lands_within_10_percent_of_the_table(decks, corner, cell, pin, out,
                                                               states):
    assert states, (cell, pin)
    _, _, values = table(corner, cell, pin, out)
    runs, codes = decks[_id((corner, cell, pin))]
    assert codes == [0] * len(runs), f"ngspice failed in {runs}"
    got = slowest(corner, states, runs)
    for (i, j), worst in zip(POINTS, got):
        assert abs(worst * 1e9 - values[i, j]) <= 0.10 * values[i, j], (i, j, worst, values[i, j])
