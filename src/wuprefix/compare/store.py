"""``reports/compare_matrix.json``: the comparison rows of the generated adders.

One entry per design (``ks16_oe``, ``bk32_d3l``, ``ks16_static`` ...), written
by ``python -m wuprefix.compare --design`` (``make adder``) and ``--matrix``
(``make matrix``).  Each entry records the digests of what its run simulated
-- the generator's netlist, the routed SPEF and the netlists of the cells it
instantiates -- so a row whose design has since been routed again, or whose
cells have changed, is known to be stale (``stale``).  Updates hold a lock on
the file and replace it whole, so runs side by side never leave it
half-written.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import os
from contextlib import contextmanager
from pathlib import Path

from .. import kit
from ..pnr import flow
from ..pnr.design import read
from .netlist import extracted_cell, kit_spice

PATH = kit.REPO / "reports" / "compare_matrix.json"
DIGEST_HEX = 12           # characters of each sha256 kept (and printed in the report)


class StoreError(ValueError):
    pass


def _sha(paths: list[Path]) -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(p.name.encode() + b"\0" + p.read_bytes())
    return h.hexdigest()[:DIGEST_HEX]


def cell_files(design: str) -> list[Path]:
    """The cell netlists a design's simulation reads: project cells' extraction,
    the kit's cell netlist for kit cells (and the static adder's drivers)."""
    masters = sorted({i.cell for i in read(flow.Run(design).netlist).insts.values()})
    files = [extracted_cell(m) for m in masters if m.startswith("wp_")]
    if any(not m.startswith("wp_") for m in masters):
        files += [extracted_cell("wp_st_buf_1"), kit_spice()]
    return files


def digest(design: str) -> dict[str, str]:
    """Digests of the netlist, the routed SPEF and the cell netlists of ``design``."""
    run = flow.Run(design)
    return {"netlist": _sha([run.netlist]), "spef": _sha([run.result("6_final.spef")]),
            "cells": _sha(cell_files(design))}


def stale(design: str, entry: dict) -> str | None:
    """Why the entry no longer describes the design as built here (None: it does)."""
    try:
        now = digest(design)
    except (OSError, flow.FlowError, ValueError) as err:
        return f"not built here ({type(err).__name__})"
    changed = [k for k, v in entry["digest"].items() if now.get(k) != v]
    return f"{', '.join(changed)} changed since its run" if changed else None


def load(path: Path = PATH) -> dict[str, dict]:
    if not path.exists():
        return {}
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise StoreError(f"{path}:{err.lineno}: not JSON: {err.msg}") from None


@contextmanager
def _locked(path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    lock_path = kit.BUILD / "compare" / f"{path.name}.lock"     # not beside the report
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def update(entries: dict[str, dict], path: Path = PATH) -> dict[str, dict]:
    """Put ``entries`` (design -> entry) into the file; returns every entry."""
    with _locked(path):
        data = load(path)
        data.update(entries)
        tmp = path.with_name(f".{path.name}.{os.getpid()}")
        tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        tmp.replace(path)
    return data
