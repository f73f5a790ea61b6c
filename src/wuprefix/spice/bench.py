"""ngspice truth-table bench for one cell at one corner.

Protocol: before every evaluate phase a precharge phase with all data
inputs low (complements high); for domino also CLK low, with the data
applied while CLK is still low and CLK rising to start the evaluation.
Every output drives the D-pin capacitance of the kit's flip-flop.  The
output is sampled at the end of each phase and compared with the cell's
truth table; delays are read from the same waveforms.
"""
from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import Cell, cell as lookup
from ..netlists.generate import netlist_text
from ..netlists.sizes import Sizes
from .kitlib import flop_load

EDGE = 30e-12          # input rise/fall time
PHASE = 1.0e-9         # each precharge and each evaluate phase
SETUP = 0.4e-9         # domino: data settles this long before CLK rises
STEP = 2e-12


class SimError(RuntimeError):
    pass


@dataclass
class Event:
    """Inputs take ``values`` at ``time``; ``check`` names the phase ending next."""
    time: float
    values: dict[str, int]


@dataclass
class Schedule:
    events: list[Event] = field(default_factory=list)
    samples: list[tuple[float, str, dict[str, int]]] = field(default_factory=list)
    # (time the phase's trigger crosses 50 %, phase, index) for delay reading
    triggers: list[tuple[float, str]] = field(default_factory=list)
    end: float = 0.0


def truth_schedule(c: Cell) -> Schedule:
    """Precharge then evaluate, once per legal input vector."""
    sch, t = Schedule(), 0.0
    pre = c.precharge_vector()
    after = c.logic(pre) if not c.dynamic else {o: 0 for o in c.outputs}
    for vec in c.vectors():
        _phase(sch, c, t, pre, "precharge", after)
        t += PHASE
        _phase(sch, c, t, vec, "evaluate", c.logic(vec))
        t += PHASE
    # A last precharge, so the last vector's precharge delay is measured too.
    _phase(sch, c, t, pre, "precharge", after)
    sch.end = t + PHASE
    return sch


def _phase(sch: Schedule, c: Cell, t: float, vec: dict[str, int], phase: str,
           expect: dict[str, int]) -> None:
    if c.clocked:
        clk = 1 if phase == "evaluate" else 0
        data_at = t - PHASE + SETUP if phase == "evaluate" else t
        # Domino: data changes while CLK is low, CLK starts the phase.
        sch.events.append(Event(data_at, dict(vec)))
        sch.events.append(Event(t, {"CLK": clk}))
    else:
        sch.events.append(Event(t, dict(vec)))
    sch.triggers.append((t + EDGE / 2, phase))
    sch.samples.append((t + PHASE * 0.95, phase, expect))


def pwl_sources(c: Cell, sch: Schedule, vdd: float) -> list[str]:
    """One PWL voltage source per input, from the schedule's events."""
    lines = []
    for pin in c.inputs:
        level, points = None, []
        for ev in sorted(sch.events, key=lambda e: e.time):
            if pin not in ev.values or ev.values[pin] == level:
                continue
            new = ev.values[pin] * vdd
            if level is None:
                points.append((0.0, new))
            else:
                points += [(ev.time, level * vdd), (ev.time + EDGE, new)]
            level = ev.values[pin]
        pts = " ".join(f"{tt:.4e} {v:.3f}" for tt, v in points)
        lines.append(f"V{pin} {pin} 0 PWL({pts})")
    return lines


def deck(c: Cell, corner: kit.Corner, sch: Schedule, sizes: Sizes | None, data: str,
         netlist: str | None = None, probes: tuple[str, ...] = (),
         extra_ports: tuple[str, ...] = ()) -> str:
    """``probes``: extra vectors to write after the pins, e.g. ``v(x1.x)``;
    ``extra_ports``: subcircuit pins beyond the cell's (separate supplies), wired
    to nodes of the same name that the caller drives."""
    load = flop_load(corner.name)
    body = netlist if netlist is not None else netlist_text(c, sizes, "sim")
    lines = [f"* {c.name} at {corner.name}: truth table under its protocol",
             f".lib cornerMOSlv.lib {corner.section}",
             f".temp {corner.temp}",
             body,
             f"VVDD VDD 0 {corner.vdd}", "VVSS VSS 0 0",
             *pwl_sources(c, sch, corner.vdd),
             f"X1 {' '.join(_port_order(body, c, extra_ports))} {c.name}",
             *[f"C{o} {o} 0 {load:.5e}" for o in c.outputs],
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP:.2e} {sch.end:.4e}",
             f"wrdata {data} {' '.join([f'v({p})' for p in c.inputs + c.outputs] + list(probes))}",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _port_order(netlist: str, c: Cell, extra: tuple[str, ...] = ()) -> list[str]:
    """The subcircuit's own port order (an extracted netlist orders ports by layout)."""
    import re
    m = re.search(rf"^\.subckt\s+{re.escape(c.name)}\s+(.*?)\n(?!\+)", netlist, re.I | re.M | re.S)
    if not m:
        raise SimError(f"netlist has no .subckt {c.name}")
    ports = [t for t in m.group(1).split() if t != "+"]
    if sorted(ports) != sorted(c.ports + extra):
        raise SimError(f"{c.name}: netlist ports {ports} differ from the cell's {list(c.ports)}")
    return ports


TIMEOUT_S = 600      # the watchdog of one deck: a cell or an 8-bit adder


def run_ngspice(text: str, folder: Path, name: str, data: list[str],
                timeout: float = TIMEOUT_S) -> Path:
    """Run a deck in ``folder/name`` beside the kit's .spiceinit; the run folder,
    once every file of ``data`` is written.  ``timeout``: seconds before the run
    is taken for hung.

    Each run has its own folder: parallel runs must not rewrite the .spiceinit
    another ngspice is reading.
    """
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / f"{name}.cir").write_text(text)
    for f in data:
        (folder / f).unlink(missing_ok=True)
    proc = subprocess.run([kit.tool("ngspice"), "-b", f"{name}.cir"], cwd=folder,
                          env=kit.tool_env(), capture_output=True, text=True,
                          timeout=timeout)
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not all((folder / f).exists() for f in data):
        raise SimError(f"ngspice failed on {folder / (name + '.cir')} "
                       f"(exit {proc.returncode}); see {folder / (name + '.log')}")
    return folder


def run_deck(text: str, folder: Path, name: str, timeout: float = TIMEOUT_S) -> np.ndarray:
    """Run a deck that writes ``<name>.dat``; return its data columns."""
    return np.loadtxt(run_ngspice(text, folder, name, [f"{name}.dat"], timeout) / f"{name}.dat",
                      skiprows=1)


@dataclass
class Result:
    cell: str
    corner: str
    failures: list[str]
    eval_delay: float | None
    pre_delay: float | None
    vectors: int

    @property
    def passed(self) -> bool:
        return not self.failures


def _level(v: float, vdd: float) -> int | None:
    if v > 0.8 * vdd:
        return 1
    if v < 0.2 * vdd:
        return 0
    return None


def crossing(t: np.ndarray, v: np.ndarray, level: float, after: float, before: float,
             rising: bool) -> float | None:
    """First time ``v`` crosses ``level`` in the given direction within the window."""
    sel = (t >= after) & (t <= before)
    tt, vv = t[sel], v[sel]
    above = vv > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    for i in idx:
        if above[i + 1] == rising:
            return float(np.interp(level, [vv[i], vv[i + 1]][:: 1 if rising else -1],
                                   [tt[i], tt[i + 1]][:: 1 if rising else -1]))
    return None


def check(c: Cell, corner: kit.Corner, sch: Schedule, cols: np.ndarray) -> Result:
    t = cols[:, 0]
    names = list(c.inputs + c.outputs)
    wave = {n: cols[:, k + 1] for k, n in enumerate(names)}
    failures, delays = [], {"evaluate": [], "precharge": []}
    for (ts, phase, expect), (trig, _) in zip(sch.samples, sch.triggers):
        for out, want in expect.items():
            got = _level(float(np.interp(ts, t, wave[out])), corner.vdd)
            if got != want:
                failures.append(f"{phase} ending {ts * 1e9:.2f} ns: {out}={got}, expected {want}")
            for rising in (True, False):
                d = crossing(t, wave[out], corner.vdd / 2, trig - EDGE, ts, rising)
                if d is not None:
                    delays[phase].append(d - trig)
    ev = max(delays["evaluate"], default=None)
    pr = max(delays["precharge"], default=None)
    return Result(c.name, corner.name, failures, ev, pr, len(c.vectors()))


def simulate(name: str, corner_name: str, folder: Path, sizes: Sizes | None = None,
             netlist: str | None = None) -> Result:
    c = lookup(name)
    corner = kit.CORNERS[corner_name]
    sch = truth_schedule(c)
    tag = f"{name}_{corner_name}"
    cols = run_deck(deck(c, corner, sch, sizes, f"{tag}.dat", netlist), folder, tag)
    return check(c, corner, sch, cols)
