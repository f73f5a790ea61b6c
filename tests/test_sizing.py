"""sizing.json (``make size``): units, grid and kit minimum; the chosen pull-up
widths meet the paper's criterion (precharge delay <= evaluation delay on the
critical path) and are the smallest that do."""
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from decimal import Decimal
from pathlib import Path

import pytest

from wuprefix.cells import BUF_DRIVES, cell, leaves
from wuprefix.netlists.generate import netlist_text
from wuprefix.netlists.sizes import INV_RATIO, Sizes, microns
from wuprefix.netlists.chosen import SIZING_JSON, SizingError, load_sizes, um
from wuprefix.sizing import buffers
from wuprefix.sizing import chain as sizing_chain
from wuprefix.sizing import sweep as sizing

CASES = Path(__file__).parent / "cases"
STYLES = ("d3l", "oe")


def _record() -> dict:
    return json.loads(SIZING_JSON.read_text())


def _entries(rec: dict):
    for section, widths in rec["widths"].items():
        for name, entry in widths.items():
            yield section, name, entry


def test_every_width_has_its_unit_is_on_grid_and_at_least_the_kit_minimum():
    entries = list(_entries(_record()))
    names = {(s, n) for s, n, _ in entries}
    assert {("common", "wn"), ("common", "wkeep"), ("common", "winv_n"), ("dom", "wclk_p"),
            ("d3l", "wpre"), ("oe", "wpre")} <= names
    for section, name, entry in entries:
        assert entry["unit"] == "um", (section, name)
        value = Decimal(str(entry["value"]))
        assert value >= Decimal("0.15"), (section, name, value)
        assert value % Decimal("0.005") == 0, (section, name, value)
        assert entry["why"].strip(), (section, name)


def test_keeper_is_the_kit_minimum_and_inverter_ratio_is_kept():
    rec = _record()
    assert rec["widths"]["common"]["wkeep"]["value"] == 0.15
    assert rec["ratios"]["inv_ratio"]["value"] == INV_RATIO == 4


@pytest.mark.parametrize("style", ["dom", "d3l", "oe", "st"])
def test_load_sizes_gives_the_json_widths(style):
    rec = _record()
    sz = load_sizes(style)
    assert isinstance(sz, Sizes)
    for name, entry in rec["widths"]["common"].items():
        assert microns(getattr(sz, name)) == entry["value"], name
    for name, entry in rec["widths"].get(style, {}).items():
        key, _, drive = name.rpartition("_")
        if drive.isdigit():                      # wpre_2: the pull-up of drive 2
            assert microns(dict(getattr(sz, f"{key}_drives"))[int(drive)]) == entry["value"]
        else:
            assert microns(getattr(sz, name)) == entry["value"], name


_DEVICE = re.compile(r"^x(M[NP]\d+)\n\+ (\S+) (\S+) (\S+) \S+ \n\+ sg13_lv_(\w)mos\n"
                     r"\+ w='([0-9.]+)u'", re.M)


@pytest.mark.parametrize("style,name", [("d3l", "wp_d3l_gg_1"), ("oe", "wp_oe_gg_even_1"),
                                        ("dom", "wp_dom_gg_1")])
def test_netlist_carries_the_style_pull_up_width(style, name):
    """Each pull-up PMOS totals the style's width (wide ones are drawn as fingers)."""
    rec = _record()
    key = "wclk_p" if style == "dom" else "wpre"
    want = rec["widths"][style][key]["value"]
    sz = load_sizes(style)
    per_gate: dict[tuple[str, str, str], float] = {}
    for _, d, g, src, kind, w in _DEVICE.findall(netlist_text(name, sz)):
        if kind == "p":
            k = (g, d, src)
            per_gate[k] = per_gate.get(k, 0.0) + float(w)
    pun = {g for g, _ in leaves(cell(name).stages[0].pun)}
    pull_up = {k: w for k, w in per_gate.items() if k[0] in pun}
    assert len(pull_up) == len(leaves(cell(name).stages[0].pun))
    assert all(w == pytest.approx(want) for w in pull_up.values()), pull_up
    rest = sorted(w for k, w in per_gate.items() if k[0] not in pun)   # keeper, inverter
    assert rest == pytest.approx([microns(sz.wkeep), INV_RATIO * microns(sz.winv_n)])


@pytest.mark.parametrize("name", [f"wp_st_{f}_{d}" for f in buffers.FUNCTIONS
                                  for d in BUF_DRIVES])
def test_buffer_stages_follow_the_stated_sizing(name):
    """buf: first stage 1x, output stage at the drive; bufdual: both stages at the
    drive (XN is an output).  1x = one finger pair at the static widths."""
    c, sz = cell(name), load_sizes("st")
    first = 1 if c.function == "buf" else c.drive
    stages = buffers.project_stages(name)
    for net, drive in (("XN", first), ("X", c.drive)):
        assert stages[net]["n"] == (pytest.approx(drive * microns(sz.wst_n)), drive), net
        assert stages[net]["p"] == (pytest.approx(drive * microns(sz.wst_p)), drive), net


def test_buffer_section_of_the_report_is_the_generators():
    """reports/sizing.md holds the input-buffer section as sizing.buffers writes it
    (project and kit widths read from the netlists and the kit's CDL)."""
    text = (Path(__file__).parents[1] / "reports" / "sizing.md").read_text()
    section = "\n".join(buffers.section())
    assert section in text
    kit4 = buffers.kit_stages("sg13g2_buf_4")          # read from the kit's CDL
    assert kit4["X"]["n"] == (pytest.approx(2.96), 4) and kit4["XN"]["p"][1] == 2


@pytest.mark.parametrize("case,message", [("sizing_no_unit.json", "unit"),
                                          ("sizing_wrong_unit.json", "unit"),
                                          ("sizing_off_grid.json", "grid"),
                                          ("sizing_below_min.json", "minimum")])
def test_bad_sizing_files_are_refused(case, message):
    with pytest.raises(SizingError, match=message):
        load_sizes("d3l", CASES / case)


# ------------------------------------------------------------ simulations
def _smaller(sz: Sizes) -> Sizes:
    return replace(sz, wpre=um(Decimal(str(microns(sz.wpre))) - sizing.STEP))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Chain runs at the chosen widths and one step smaller, in parallel."""
    rec = _record()
    folder = tmp_path_factory.mktemp("sizing")
    jobs = {}
    for style in STYLES:
        sz = load_sizes(style)
        jobs[("chosen", style, 8)] = (sz, 8)
        for n in rec["evidence"][style]["governing_n"]:
            jobs[("chosen", style, n)] = (sz, n)
            jobs[("smaller", style, n)] = (_smaller(sz), n)

    def one(item):
        (kind, style, n), (sz, _) = item
        chain = sizing_chain.build(n, style)
        return sizing_chain.run(chain, sz, "typ", folder, f"{kind}_{style}_{n}")
    with ThreadPoolExecutor(int(os.environ.get("JOBS", 2))) as pool:
        return dict(zip(jobs, pool.map(one, jobs.items())))


@pytest.mark.tools
@pytest.mark.parametrize("style", STYLES)
def test_precharge_no_slower_than_evaluation_on_8bit_chain(runs, style):
    r = runs[("chosen", style, 8)]
    assert 0 < r.eval_delay < 3e-9
    assert 0 < r.pre_delay <= r.eval_delay


@pytest.mark.tools
@pytest.mark.parametrize("style", STYLES)
def test_chosen_wpre_is_the_minimum(runs, style):
    """One 0.05 µm step smaller breaks the criterion on the governing chain."""
    gov = _record()["evidence"][style]["governing_n"]
    assert gov, "sizing.json names no chain that fails one step smaller"
    for n in gov:
        assert runs[("chosen", style, n)].ok
        small = runs[("smaller", style, n)]
        assert small.pre_delay > small.eval_delay


@pytest.mark.tools
@pytest.mark.parametrize("style", STYLES)
def test_recorded_figures_still_hold(runs, style):
    """sizing.json's figures come from the current netlists (not stale)."""
    ev = _record()["evidence"][style]
    for (kind, s, n), r in runs.items():
        if s != style:
            continue
        rec = ev["at"][str(n)] if kind == "chosen" else ev["one_step_smaller"][str(n)]
        assert r.eval_delay * 1e12 == pytest.approx(rec["eval_ps"], rel=0.01)
        assert r.pre_delay * 1e12 == pytest.approx(rec["pre_ps"], rel=0.01)


# ------------------------------------------------------------ larger drives
def _drive_runs(folder, drive: int) -> dict:
    """Each style's governing chain at DRIVE=drive: at the chosen pull-up and one step smaller."""
    ev = _record()["drive_evidence"]["pull_ups"]
    jobs = {}
    for style in STYLES:
        e = ev[f"{style}/{drive}"]
        sz = load_sizes(style)
        small = replace(sz, wpre_drives=tuple(
            (d, um(Decimal(str(microns(w))) - sizing.STEP) if d == drive else w)
            for d, w in sz.wpre_drives))
        for n in e["governing_n"]:
            jobs[("chosen", style, n)] = (sz, n)
            jobs[("smaller", style, n)] = (small, n)

    def one(item):
        (kind, style, n), (sz, _) = item
        chain = sizing_chain.build(n, style, drive)
        return sizing_chain.run(chain, sz, "typ", folder, f"d{drive}_{kind}_{style}_{n}")
    with ThreadPoolExecutor(int(os.environ.get("JOBS", 2))) as pool:
        return dict(zip(jobs, pool.map(one, jobs.items())))


@pytest.fixture(scope="module")
def drive2_runs(tmp_path_factory):
    return _drive_runs(tmp_path_factory.mktemp("sizing_d2"), 2)


def test_every_larger_drive_has_its_pull_up_with_evidence():
    rec = _record()
    for style in STYLES:
        for d in (2,):
            entry = rec["widths"][style][f"wpre_{d}"]
            ev = rec["drive_evidence"]["pull_ups"][f"{style}/{d}"]
            assert entry["value"] == ev["wpre"] and entry["unit"] == "um"
            assert all(a["ok"] for a in ev["at"].values())
            assert ev["governing_n"] and not all(
                a["ok"] for a in ev["one_step_smaller"].values())
    assert rec["widths"]["dom"]["wclk_p_2"]["value"] >= 0.15


@pytest.mark.tools
@pytest.mark.parametrize("style", STYLES)
def test_drive2_pull_up_is_the_smallest_meeting_the_criterion(drive2_runs, style):
    """On the adder built at DRIVE=2: ok at the chosen width, fails one step smaller,
    and the figures sizing.json records are those of today's netlists."""
    ev = _record()["drive_evidence"]["pull_ups"][f"{style}/2"]
    for n in ev["governing_n"]:
        chosen, small = drive2_runs[("chosen", style, n)], drive2_runs[("smaller", style, n)]
        assert chosen.ok and small.pre_delay > small.eval_delay
        assert chosen.eval_delay * 1e12 == pytest.approx(ev["at"][str(n)]["eval_ps"], rel=0.01)
        assert chosen.pre_delay * 1e12 == pytest.approx(ev["at"][str(n)]["pre_ps"], rel=0.01)
