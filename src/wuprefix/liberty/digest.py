"""Digests that tie each cell group of a Liberty file to what made it.

* ``wuprefix_inputs_digest``: SHA-256 of everything the cell's figures at a
  corner are made from: the netlist simulated (text and source), its area,
  the catalogue's facts the decks and the writer read (ports, complements,
  clocking, output functions, precharged and leakage states), every arc with
  all its legal states (``vectors.TABLE``), the corner and its grid, the
  characterisation code (the source of the modules in ``CODE`` and of the
  ngspice runner functions in ``RUNNER``), the kit files an ngspice run reads
  (``kit.lv_model_files``) and the ngspice version.  A change to any of them
  makes the committed digest stale, so a cell that was not re-characterised
  is caught without simulating it.
* ``wuprefix_content_digest`` (``seal``): SHA-256 of the cell group's own
  body with that value blanked, so an edit of a table after ``make lib`` is
  caught too.

``make test`` recomputes both for every cell at every corner
(``tests/test_liberty.py``); ``make lib`` writes them.
"""
from __future__ import annotations

import hashlib
import inspect
import json
import subprocess
from dataclasses import asdict
from functools import lru_cache
from pathlib import Path

from .. import kit
from ..cells import cell as lookup
from ..spice import bench
from .arcs import format_vector, leak_states, precharged, true_inputs
from .seal import CONTENT, INPUTS, carried, cell_bodies, content_digest, sha
from .sources import area, cell_netlist
from .vectors import cell_arcs
from .views import grid
from .write import function

HERE = Path(__file__).parent
CODE = ("arcs.py", "decks.py", "characterise.py", "envelope.py", "write.py", "generate.py")
RUNNER = (bench.run_ngspice, bench.run_deck, bench.crossing, bench._port_order)


@lru_cache(maxsize=None)
def code_version() -> str:
    parts = [f"{name}\n{(HERE / name).read_text()}" for name in CODE]
    parts += [inspect.getsource(f) for f in RUNNER]
    return sha("\n".join(parts))


@lru_cache(maxsize=None)
def kit_version() -> str:
    h = hashlib.sha256()
    for f in kit.lv_model_files():
        h.update(f.name.encode() + b"\n" + f.read_bytes())
    proc = subprocess.run([kit.tool("ngspice"), "-v"], capture_output=True, text=True,
                          env=kit.tool_env(), timeout=60)
    version = next((l for l in proc.stdout.splitlines() if "ngspice-" in l), proc.stdout)
    h.update(version.strip().encode())
    return "sha256:" + h.hexdigest()


def cell_inputs(name: str, corner_name: str) -> dict:
    """Everything ``inputs_digest`` covers, as plain data."""
    c = lookup(name)
    netlist, source = cell_netlist(name)
    pre, held, level = leak_states(c)
    return {
        "cell": name, "netlist": netlist, "source": source, "area": area(name),
        "ports": list(c.ports), "inputs": list(c.inputs), "true": true_inputs(c),
        "outputs": list(c.outputs), "complements": dict(c.complements),
        "clocked": c.clocked, "dynamic": c.dynamic,
        "functions": {o: function(c, o) for o in c.outputs},
        "precharged": precharged(c) if c.dynamic else None,
        "leakage": {"start": pre, "held": held, "levels": [level(v) for v in held]},
        "arcs": [{"key": a.key, "pin": a.pin, "out": a.out, "edge": a.edge, "kind": a.kind,
                  "sense": a.sense, "when": a.when,
                  "states": [format_vector(c, s) for s in a.states]} for a in cell_arcs(c)],
        "corner": asdict(kit.CORNERS[corner_name]), "grid": grid(corner_name),
        "code": code_version(), "kit": kit_version(),
    }


def inputs_digest(name: str, corner_name: str) -> str:
    return sha(json.dumps(cell_inputs(name, corner_name), sort_keys=True))


def stale_cells(text: str, names: list[str], corner_name: str) -> list[str]:
    """Cells of a committed Liberty (text) whose inputs digest differs from the
    current sources, whose content digest differs from its text, or that have no
    group; and groups of cells not in ``names``."""
    bodies = cell_bodies(text)
    bad = [f"{n}: no cell group at {corner_name}" for n in names if n not in bodies]
    bad += [f"{n}: cell group at {corner_name} of no catalogue cell"
            for n in bodies if n not in names]
    for name in (n for n in names if n in bodies):
        body = text[slice(*bodies[name])]
        got = carried(body)
        if got[INPUTS] != inputs_digest(name, corner_name):
            bad.append(f"{name} at {corner_name}: its inputs changed since make lib "
                       f"({INPUTS} {got[INPUTS][:23] or 'missing'}...); run make lib")
        if got[CONTENT] != content_digest(body):
            bad.append(f"{name} at {corner_name}: its cell group was edited after make lib "
                       f"({CONTENT} {got[CONTENT][:23] or 'missing'}...)")
    return bad
