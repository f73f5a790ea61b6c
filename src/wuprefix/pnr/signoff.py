"""Sign-off of one routed design, and the damaged-copy checks.

Every check reads its verdict from its own report: the router's log, the
kit DRC's lyrdb, the kit LVS's lvsdb and log (both kit scripts exit 0 on
failure), the routed database for integrity and row parity.
"""
from __future__ import annotations

import hashlib
import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from .. import kit
from ..cells import CELLS
from ..verify import tracks
from ..verify.drc import run_drc
from ..verify.lvs import run_lvs
from . import damage, design, flow, integrity, metrics, parity, picture, precharge, schematic, sta

# Compared cell by cell: each project and kit cell against its own subcircuit,
# then the routed top against the generator's connectivity.  Flat mode merges
# the cells' pin labels into the top's nets and cannot name the top's ports.
LVS_OPTIONS = ("--run_mode=deep",)
REPORTS = kit.REPO / "reports"


def drc_lvs(gds: Path, src: design.Design, folder: Path) -> dict:
    cdl = schematic.write(src, folder / f"{src.top}.cdl")
    with ThreadPoolExecutor(2) as pool:
        d = pool.submit(run_drc, gds, src.top, folder / "drc")
        lv = pool.submit(run_lvs, gds, cdl, src.top, folder / "lvs", LVS_OPTIONS)
        d, lv = d.result(), lv.result()
    return {"drc_errors": d.errors, "drc_by_rule": d.by_rule, "drc_s": round(d.seconds, 1),
            "lvs_match": lv.match, "lvs_detail": lv.detail[:2000], "lvs_s": round(lv.seconds, 1)}


def areas(dump: dict, fills: set[str]) -> dict:
    x0, y0, x1, y1 = dump["core"]
    core = (x1 - x0) * (y1 - y0)
    cells = sum(i["width"] * i["height"] for i in dump["insts"].values()
                if i["master"] not in fills)
    return {"core_um2": round(core, 1), "cell_um2": round(cells, 1),
            "utilisation": round(cells / core, 4),
            "instances": sum(1 for i in dump["insts"].values() if i["master"] not in fills)}


def abutments(dump: dict, fills: set[str]) -> int:
    """Pairs of a project cell and a kit logic cell sharing an edge."""
    ours = [i for i in dump["insts"].values() if i["master"].startswith("wp_")]
    kits = [i for i in dump["insts"].values()
            if i["master"].startswith("sg13g2_") and i["master"] not in fills]
    eps, n = 1e-3, 0
    for a in ours:
        for b in kits:
            ya = (a["y"], a["y"] + a["height"])
            yb = (b["y"], b["y"] + b["height"])
            xa = (a["x"], a["x"] + a["width"])
            xb = (b["x"], b["x"] + b["width"])
            side = (abs(xa[1] - xb[0]) < eps or abs(xb[1] - xa[0]) < eps) and \
                min(ya[1], yb[1]) - max(ya[0], yb[0]) > eps
            stack = (abs(ya[1] - yb[0]) < eps or abs(yb[1] - ya[0]) < eps) and \
                min(xa[1], xb[1]) - max(xa[0], xb[0]) > eps
            n += side or stack
    return n


def pitches() -> dict[str, float]:
    return {"Metal2.drawing": tracks("Metal2")["x_pitch"],
            "Metal3.drawing": tracks("Metal3")["y_pitch"]}


def damaged(run: flow.Run, src: design.Design) -> list[dict]:
    """Each damage on a copy of the merged GDS, with both checks' verdicts."""
    out = []
    for kind in ("cut", "short"):
        folder = run.work / "damage" / kind
        gds = folder / f"{src.top}_{kind}.gds"
        d = damage.damaged_copy(run.result("6_final.gds"), src.top, kind, gds, pitches())
        out.append({"kind": kind, "what": d.describe()} | drc_lvs(gds, src, folder))
    return out


def _sta(run: flow.Run, src: design.Design) -> dict:
    out = {}
    for corner in ("typ", "slow"):
        path, report = sta.run(run.netlist, src.top, run.result("6_final.spef"), corner,
                               run.work / "sta")
        out[corner] = asdict(path) | {"unannotated": sta.unannotated(report)}
    return out


def netlist_digest(path: Path) -> str:
    """Which netlist a summary belongs to (a report leaves out stale summaries)."""
    return hashlib.sha1(path.read_bytes()).hexdigest()


def check(design_name: str, cores: int, with_damage: bool = False) -> dict:
    """Route ``design_name`` and sign it off; the summary is also written as
    ``build/pnr/<design>/summary.json``."""
    run, flow_s = flow.orfs(design_name, cores)
    t0 = time.monotonic()
    src = design.read(run.netlist)
    dump = flow.dump(run)
    fills = set(flow.flow_setting("FILL_CELLS"))
    route = metrics.route_log((run.logs / "5_2_route.log").read_text())
    s = {"design": design_name, "cores": cores, "flow_s": round(flow_s, 1),
         "netlist_sha1": netlist_digest(run.netlist),
         "stages_s": metrics.stage_seconds((run.work / "flow.log").read_text()),
         "integrity": integrity.compare(src, dump, fills),
         "parity": parity.check(dump["rows"], dump["insts"]),
         "route": asdict(route), "abutments": abutments(dump, fills)} | areas(dump, fills)
    s |= drc_lvs(run.result("6_final.gds"), src, run.work / "signoff")
    if design_name != flow.BLOCK:
        s["sta"] = _sta(run, src)
        # The 8-bit adders' pictures are in reports/pnr.md; the others stay in build/.
        png = REPORTS / f"pnr_{design_name}.png" if design_name in flow.ADDERS \
            else run.work / "routing.png"
        picture.render(run.result("6_final.gds"), png)
    if any(i.cell.startswith("wp_oe_") for i in src.insts.values()):
        outs = {name: c.outputs for name, c in CELLS.items()}
        s["precharge"] = asdict(precharge.measure(dump, outs))
    if with_damage:
        s["damage"] = damaged(run, src)
    s["signoff_s"] = round(time.monotonic() - t0, 1)
    s["failures"] = failures(s)
    (run.work / "summary.json").write_text(json.dumps(s, indent=1, sort_keys=True))
    return s


def failures(s: dict) -> list[str]:
    """What keeps a routed design from sign-off (empty when it passes)."""
    bad = [f"netlist changed: {p}" for p in s["integrity"]]
    bad += [f"row parity: {p}" for p in s["parity"]]
    if s["route"]["violations"][-1]:
        bad.append(f"router ended with {s['route']['violations'][-1]} violations")
    if s["route"]["pin_access"]["stdCellPinNoAp"]:
        bad.append(f"{s['route']['pin_access']['stdCellPinNoAp']} pins without access point")
    if s["drc_errors"]:
        bad.append(f"kit DRC: {s['drc_errors']} errors {s['drc_by_rule']}")
    if not s["lvs_match"]:
        bad.append(f"kit LVS: no match ({s['lvs_detail'][:200]})")
    for corner, p in s.get("sta", {}).items():
        if p["unannotated"]:
            bad.append(f"STA {corner}: {p['unannotated']} drivers without parasitics")
    for d in s.get("damage", []):
        # Both damages change connectivity (LVS); the cut's gap is also
        # narrower than the metal space (DRC).
        if d["lvs_match"]:
            bad.append(f"damage not caught by LVS: {d['what']}")
        if d["kind"] == "cut" and not d["drc_errors"]:
            bad.append(f"damage not caught by DRC: {d['what']}")
    return bad
