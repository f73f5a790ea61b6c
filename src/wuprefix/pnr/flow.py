"""Run ORFS on one design folder of ``pnr/`` and find what it wrote.

``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=pnr/<design>/config.mk
WORK_HOME=build/pnr/<design> finish``, from a clean work folder so no stale
result passes for this run.  The project's paths reach the config files as
``WUPREFIX_REPO`` / ``WUPREFIX_BUILD``.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import allcells, designs

ADDERS = ("ks8_dom", "ks8_d3l", "ks8_oe", "ks8_static")
BLOCK = allcells.TOP
PNR = kit.REPO / "pnr"
PLATFORM = "ihp-sg13g2"


MAKE_ENV = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    design: str
    variant: str = ""           # a run with changed settings gets its own work folder

    @property
    def work(self) -> Path:
        return kit.BUILD / "pnr" / (f"{self.design}_{self.variant}" if self.variant
                                    else self.design)

    @property
    def results(self) -> Path:
        return self.work / "results" / PLATFORM / self.design / "base"

    @property
    def logs(self) -> Path:
        return self.work / "logs" / PLATFORM / self.design / "base"

    @property
    def config(self) -> Path:
        return designs.folder(self.design) / "config.mk"

    @property
    def netlist(self) -> Path:
        """The generator's netlist ORFS is given (SYNTH_NETLIST_FILES)."""
        if self.design == BLOCK:
            return kit.BUILD / "pnr" / "netlists" / f"{BLOCK}.v"
        return kit.BUILD / "adders" / f"{self.design}.v"

    def result(self, name: str) -> Path:
        path = self.results / name
        if not path.exists():
            raise FlowError(f"{self.design}: ORFS wrote no {name}; see {self.work}/flow.log")
        return path


def flow_setting(name: str) -> list[str]:
    """A value set in pnr/flow.mk (``export NAME = words``), as words."""
    text = (PNR / "flow.mk").read_text().replace("\\\n", " ")
    m = re.search(rf"^export\s+{name}\s*=\s*(.*)$", text, re.M)
    if not m:
        raise FlowError(f"{PNR / 'flow.mk'}: no setting {name}")
    return m.group(1).split()


def _inputs(run: Run) -> None:
    if run.design == BLOCK:
        allcells.write(run.netlist)
    if not run.netlist.exists():
        raise FlowError(f"{run.netlist}: netlist missing (run `make adders`)")
    if run.design != BLOCK and not (PNR / run.design).is_dir():
        designs.generate(run.design)     # a generated adder: its folder from pnr/adder/
    if not run.config.exists():
        raise FlowError(f"{run.config}: no ORFS design folder for {run.design}")
    if not list((kit.BUILD / "cells").glob("wp_*.gds")):
        raise FlowError(f"{kit.BUILD / 'cells'}: no cell GDS (run `make cells`)")


def orfs(design: str, cores: int, target: str = "finish", variant: str = "",
         overrides: dict[str, str] | None = None) -> tuple[Run, float]:
    """Place and route ``design`` up to the ORFS ``target``; returns the run and
    its wall-clock seconds.  ``overrides``: flow settings changed for this run
    (with a ``variant`` name, so its results stay apart)."""
    run = Run(design, variant)
    _inputs(run)
    shutil.rmtree(run.work, ignore_errors=True)
    run.work.mkdir(parents=True)
    env = dict(os.environ, WUPREFIX_REPO=str(kit.REPO), WUPREFIX_BUILD=str(kit.BUILD))
    # ORFS runs as a flow of its own: a parent make's job server and flags
    # (`make -j4 front`) broke it ("No rule to make target ... 2_1_floorplan.sdc",
    # 2026-12-17); its tools take NUM_CORES.
    for k in MAKE_ENV:
        env.pop(k, None)
    home = kit.flow_home()
    cmd = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={run.config}",
           f"FLOW_HOME={home}", f"WORK_HOME={run.work}", f"NUM_CORES={cores}",
           *(f"{k}={v}" for k, v in (overrides or {}).items()), target]
    t0 = time.monotonic()
    with open(run.work / "flow.log", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env,
                            cwd=run.work).returncode
    seconds = time.monotonic() - t0
    if rc != 0:
        raise FlowError(f"{design}: ORFS failed (exit {rc}); see {run.work}/flow.log")
    if target == "finish":
        run.result("6_final.gds")
    return run, seconds


def dump(run: Run, odb: str = "6_final.odb") -> dict:
    """The routed database as JSON (``odbdump`` under OpenROAD's Python)."""
    out = run.work / f"{Path(odb).stem}.json"
    out.unlink(missing_ok=True)
    env = dict(os.environ, WP_ODB=str(run.result(odb)), WP_JSON=str(out))
    proc = subprocess.run([kit.tool("openroad"), "-python", "-exit",
                           str(Path(__file__).with_name("odbdump.py"))],
                          capture_output=True, text=True, env=env, timeout=600)
    if proc.returncode != 0 or not out.exists():
        raise FlowError(f"{run.design}: reading {odb} failed:\n{proc.stdout[-1500:]}"
                        f"{proc.stderr[-1500:]}")
    return json.loads(out.read_text())
