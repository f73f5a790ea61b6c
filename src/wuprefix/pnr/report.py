"""``reports/pnr.md`` from the sign-off summaries (build/pnr/<design>/summary.json)."""
from __future__ import annotations

import json
from pathlib import Path

from .. import kit
from ..tree.trees import NAMES as TREE_NAMES
from . import designs, flow
from .signoff import netlist_digest

NAMES = {"ks8_dom": "domino", "ks8_d3l": "D3L", "ks8_oe": "odd/even", "ks8_static": "static (kit)",
         flow.BLOCK: "every-cell block"}
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def load(designs) -> dict[str, dict]:
    out = {}
    for d in designs:
        path = kit.BUILD / "pnr" / d / "summary.json"
        if path.exists():
            out[d] = json.loads(path.read_text())
    return out


def _row(label: str, values) -> str:
    return f"| {label} | " + " | ".join(str(v) for v in values) + " |"


def _ok(flag: bool, good: str, bad: str) -> str:
    return good if flag else f"**{bad}**"


def _path(p: dict) -> str:
    return f"{p['arrival_ns'] * 1000:.0f} ps ({p['startpoint']} → {p['endpoint']})"


def table(s: dict[str, dict]) -> list[str]:
    cols = list(s)
    get = lambda f: [f(s[c]) for c in cols]
    r = lambda c: s[c]["route"]
    lines = ["| | " + " | ".join(NAMES.get(c, c) for c in cols) + " |",
             "|---|" + "---|" * len(cols)]
    lines += [
        _row("instances (no fill)", get(lambda x: x["instances"])),
        _row("core area (µm²)", get(lambda x: f"{x['core_um2']:.0f}")),
        _row("cell area (µm²)", get(lambda x: f"{x['cell_um2']:.1f}")),
        _row("utilisation", get(lambda x: f"{100 * x['utilisation']:.1f} %")),
    ]
    for key in ("stdCellGenAp", "stdCellValidViaAp", "stdCellValidPlanarAp", "stdCellPinNoAp",
                "stdCellPinCnt"):
        lines.append(_row(f"#{key}", get(lambda x, k=key: x["route"]["pin_access"][k])))
    lines.append(_row("wirelength (µm)", get(lambda x: x["route"]["wirelength"])))
    for layer in LAYERS:
        lines.append(_row(f"  on {layer}", get(lambda x, m=layer:
                                                  x["route"]["wirelength_by_layer"].get(m, 0))))
    lines.append(_row("vias", get(lambda x: x["route"]["vias"])))
    for low, via in VIAS.items():
        lines.append(_row(f"  {via}", get(lambda x, m=low: x["route"]["vias_by_layer"].get(m, 0))))
    lines += [
        _row("router violations per iteration", get(
            lambda x: " → ".join(str(v) for v in x["route"]["violations"]))),
        _row("antenna violations (router check)", get(lambda x: x["route"]["antenna_nets"])),
        _row("netlist integrity", get(lambda x: _ok(not x["integrity"], "intact",
                                                     f"{len(x['integrity'])} changes"))),
        _row("row parity", get(lambda x: _ok(not x["parity"], "correct",
                                               f"{len(x['parity'])} wrong"))),
        _row("kit DRC, merged GDS", get(lambda x: _ok(not x["drc_errors"], "0",
                                                        f"{x['drc_errors']}"))),
        _row("kit LVS, merged GDS", get(lambda x: _ok(x["lvs_match"], "match", "MISMATCH"))),
        _row("critical path typ", get(lambda x: _path(x["sta"]["typ"]) if "sta" in x else "—")),
        _row("critical path slow", get(lambda x: _path(x["sta"]["slow"]) if "sta" in x else "—")),
        _row("ORFS runtime (s, cores)", get(lambda x: f"{x['flow_s']:.0f} ({x['cores']})")),
        _row("  ORFS steps' own total (s)", get(lambda x: f"{x['stages_s'].get('Total', 0):.0f}")),
        _row("  of which global route / detailed route (s)", get(
            lambda x: f"{x['stages_s'].get('5_1_grt', 0):.0f} / "
                      f"{x['stages_s'].get('5_2_route', 0):.0f}")),
        _row("sign-off runtime (s)", get(lambda x: f"{x['signoff_s']:.0f}")),
    ]
    return lines


STYLE_NAMES = {"dom": "domino", "d3l": "D3L", "oe": "odd/even", "static": "static (kit)"}


def current(matrix) -> dict[str, dict]:
    """Summaries of matrix designs routed from the netlist now in build/adders."""
    out = {}
    for d, x in load(matrix).items():
        src = designs.netlist(d)
        if src.exists() and x.get("netlist_sha1") == netlist_digest(src):
            out[d] = x
    return out


def _matrix_row(d: str, x: dict) -> str:
    name = designs.parse_name(d)
    sta = x.get("sta", {})
    ps = lambda c: f"{sta[c]['arrival_ns'] * 1000:.0f}" if c in sta else "—"
    return _row(f"`{d}`", [
        "—" if name.style == "static" else TREE_NAMES[name.tree], name.n,
        STYLE_NAMES[name.style], x["instances"], f"{x['cell_um2']:.0f}", f"{x['core_um2']:.0f}",
        f"{100 * x['utilisation']:.1f} %", x["route"]["wirelength"],
        " → ".join(str(v) for v in x["route"]["violations"]),
        x["drc_errors"], "match" if x["lvs_match"] else "**MISMATCH**",
        "intact" if not x["integrity"] else f"**{len(x['integrity'])} changes**",
        ps("typ"), ps("slow"), f"{x['flow_s']:.0f} + {x['signoff_s']:.0f} ({x['cores']})",
        "signed off" if not x["failures"] else "**FAILED**"])


def matrix_section(s: dict[str, dict]) -> list[str]:
    if not s:
        return []
    lines = ["## The matrix: trees x widths x styles (`make matrix`, `make release`)", "",
             "One row per design routed from the netlist now in `build/adders/` "
             "(`make adder N= TREE= STYLE=` or `make matrix`); dies grown to the cells and "
             "pins by `pnr/adder/floorplan.mk`; critical paths as above (OpenSTA, SPEF).", "",
             "| design | tree | n | style | instances | cell µm² | core µm² | utilisation | "
             "wirelength µm | router violations | kit DRC | kit LVS | netlist | typ ps | "
             "slow ps | ORFS + sign-off s (cores) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    order = {d: k for k, d in enumerate(designs.matrix())}
    lines += [_matrix_row(d, s[d]) for d in sorted(s, key=lambda d: order.get(d, len(order)))]
    missing = [d for d in designs.matrix() if d not in s]
    if missing:
        lines += ["", f"Not routed in this build: {', '.join(f'`{d}`' for d in missing)}."]
    return lines + [""]


def _precharge(s: dict) -> list[str]:
    oe = s.get("ks8_oe", {}).get("precharge")
    if not oe:
        return []
    total = s["ks8_oe"]["route"]["wirelength"]
    return [
        "## The odd/even adder's precharge wiring", "",
        f"Nets on a precharge pin (GIX or PIX): {oe['nets']}; of these, nets whose every load "
        f"is a precharge pin: {oe['only']} (routed length {oe['only_routed_um']:.1f} µm). "
        "Every net that reaches a GIX/PIX pin in the 8-bit adder also feeds an evaluation "
        "input, so the precharge wiring shares its nets and is measured two ways:", "",
        f"- routed length of the {oe['nets']} nets that carry precharge pins: "
        f"{oe['routed_um']:.1f} µm of {total} µm (upper bound);",
        f"- wiring the precharge pins add at this placement: rectilinear minimum spanning "
        f"trees over each of those nets' placed pins, {oe['rmst_with_um']:.1f} µm with the "
        f"precharge pins against {oe['rmst_without_um']:.1f} µm without, "
        f"**{oe['rmst_with_um'] - oe['rmst_without_um']:.1f} µm added**.", ""]


def _damage(s: dict) -> list[str]:
    rows = [(d, x) for d, x in s.items() for x in x.get("damage", [])]
    if not rows:
        return []
    out = ["## Damaged copies (the checks shown failing)", "",
           "Each damage on a copy of the merged GDS; the kit's tools exit 0 either way, the "
           "verdicts are read from the lyrdb and lvsdb.", "",
           "| design | damage | kit DRC | kit LVS |", "|---|---|---|---|"]
    for d, x in rows:
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(x["drc_by_rule"].items()))
        out.append(f"| {NAMES.get(d, d)} | {x['what']} | {x['drc_errors']}"
                   f"{' (' + rules + ')' if rules else ''} | "
                   f"{'match' if x['lvs_match'] else 'mismatch'} |")
    return out + [""]


def _settings() -> list[str]:
    get = lambda n: " ".join(flow.flow_setting(n))
    return [
        "## Settings (pnr/flow.mk, the same for every design)", "",
        f"Die `{get('DIE_AREA')}`, core `{get('CORE_AREA')}` µm (28 rows of 3.78 µm) for the "
        "8-bit adders and the block (the other adders' dies grow from it, "
        "`pnr/adder/floorplan.mk`), "
        f"placement density {get('PLACE_DENSITY')} (0.85 for the every-cell block, so kit "
        f"cells land beside the project's), routing {get('MIN_ROUTING_LAYER')}–"
        f"{get('MAX_ROUTING_LAYER')}, pins fixed by name (`pnr/pins.tcl`).  The generator's "
        "netlist is given as `SYNTH_NETLIST_FILES`; the flow may not change it "
        "(`DONT_BUFFER_PORTS`, `SKIP_BUFFER_REMOVAL`, `SKIP_INCREMENTAL_REPAIR`, "
        "`SKIP_CTS_REPAIR_TIMING`, `SKIP_REPAIR_TIE_FANOUT`, `SKIP_ANTENNA_REPAIR`, "
        "`GPL_TIMING_DRIVEN=0`) and the integrity check compares the routed database "
        f"with it.  Fill: `{get('FILL_CELLS')}` (no decap: its devices are not in the "
        "schematic).", "",
        "Sign-off on ORFS's merged `6_final.gds`: kit `run_drc.py --no_density`; kit "
        "`run_lvs.py --run_mode=deep` against a schematic assembled from the generator's "
        "Verilog, the project cells' Hdl21 LVS netlists and the kit's CDL "
        "(`wuprefix.pnr.schematic`).  Critical paths: OpenSTA with OpenROAD's extracted "
        "SPEF (one extraction, used at both corners), the project and kit Liberty at the "
        "corner, inputs driven by `sg13g2_buf_1` at time 0 (CLK too), outputs loaded by the "
        "D pin of `sg13g2_dfrbp_1`.  The domino adder's path starts at CLK and runs through "
        "its own four-stage clock tree (evaluation starts when CLK rises); the other adders' "
        "paths start at an operand.  Utilisation differs with the same die and placement "
        "density: the static adder's cells are an eighth of the dynamic adders'.", ""]


def write(names, path: Path | None = None) -> Path:
    s = load(names)
    if not s:
        raise FileNotFoundError("no build/pnr/*/summary.json: run `make pnr`")
    path = path or kit.REPO / "reports" / "pnr.md"
    pics = [f"![{NAMES.get(d, d)}](pnr_{d}.png)" for d in s if d in flow.ADDERS]
    lines = ["# Place and route of the adders (ORFS, ihp-sg13g2)", "",
             "Written by `make pnr` and `make matrix` (`wuprefix.pnr`).  The 8-bit adders "
             "and the every-cell block have ORFS design folders under `pnr/`; the other "
             "adders' folders are generated from `pnr/adder/`; results in "
             "`build/pnr/<design>/`.", "", *table(s), "",
             *_precharge(s), *matrix_section(current(designs.matrix())), *_damage(s),
             *_settings(),
             "Routing (Metal2–Metal5 and vias; cells and power grid left out):", "",
             " ".join(pics), ""]
    problems = [f"- {NAMES.get(d, d)}: {f}" for d, x in s.items() for f in x["failures"]]
    if problems:
        lines += ["## Failing", "", *problems, ""]
    path.write_text("\n".join(lines))
    return path
