"""Kit LVS (KLayout deck, run_lvs.py) of one cell against an M-prefixed CDL.

run_lvs.py exits 0 on a mismatch, so the verdict comes from the .lvsdb
cross-reference (every circuit pair ``Match``) and must agree with the log
line "Congratulations! Netlists match."; either missing means no match.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit
from . import lvs_script, python_exe, tool_env

MATCH_LINE = "Congratulations! Netlists match."


@dataclass
class LvsResult:
    match: bool
    detail: str
    seconds: float = 0.0


def _pair_name(p) -> str:
    obj = p.first() or p.second()
    if obj is None:
        return "?"
    # Nets and devices may be unnamed; expanded_name() then gives "$12" etc.
    return obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name


def _mismatches(xref: db.NetlistCrossReference) -> list[str]:
    """Names of circuits, devices and nets whose pairing is not a plain Match."""
    out = []
    for cp in xref.each_circuit_pair():
        if cp.status() == db.NetlistCrossReference.Match:
            continue
        out.append(f"circuit {_pair_name(cp)}: {cp.status()}")
        for dp in xref.each_device_pair(cp):
            if dp.status() != db.NetlistCrossReference.Match:
                out.append(f"  device {_pair_name(dp)}: {dp.status()}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() != db.NetlistCrossReference.Match:
                out.append(f"  net {_pair_name(np_)}: {np_.status()}")
    return out


def _relabelled(xref: db.NetlistCrossReference) -> list[str]:
    """Labelled layout nets paired with a schematic net of another name: the
    topology matches but a pin label sits on the wrong net (strict port mode
    fails this in the log while the xref says Match)."""
    out = []
    for cp in xref.each_circuit_pair():
        for np_ in xref.each_net_pair(cp):
            a, b = np_.first(), np_.second()
            if a and b and not a.expanded_name().startswith("$") \
                    and a.expanded_name().upper() != b.expanded_name().upper():
                out.append(f"layout net {a.expanded_name()} paired with schematic net "
                           f"{b.expanded_name()}")
    return out


def judge(lvsdb: Path, log_text: str) -> tuple[bool, str]:
    if not lvsdb.exists():
        return False, f"no {lvsdb.name} written"
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        return False, "no circuits compared"
    bad = _mismatches(xref)
    said_match = MATCH_LINE in log_text
    if not bad and said_match:
        return True, "netlists match"
    if not bad:
        return False, "\n".join(["lvsdb shows a match but the log lacks the match line",
                                 *_relabelled(xref)])
    return False, "\n".join(bad)


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path,
            options: tuple[str, ...] = ()) -> LvsResult:
    """``options``: further run_lvs.py arguments (e.g. ``--run_mode=deep`` for a
    block compared cell by cell); the verdict is read the same way."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    lvsdb = run_dir / f"{gds.stem}.lvsdb"
    lvsdb.unlink(missing_ok=True)       # a stale database must not pass for this run
    cmd = [python_exe(), str(lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", *options]
    t0 = time.monotonic()
    log = run_dir / "run_lvs.log"
    with open(log, "w") as fh:
        subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=tool_env())
    match, detail = judge(lvsdb, log.read_text(errors="replace"))
    return LvsResult(match, detail, time.monotonic() - t0)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.verify.lvs",
                                 description="Kit LVS of one cell; exit 1 unless the netlists match.")
    ap.add_argument("gds", type=Path)
    ap.add_argument("cdl", type=Path)
    ap.add_argument("top")
    ap.add_argument("--run-dir", type=Path)
    a = ap.parse_args(argv)
    try:
        r = run_lvs(a.gds, a.cdl, a.top, a.run_dir or kit.BUILD / "verify/lvs" / a.top)
    except kit.KitError as err:
        print(f"LVS ERROR: {err}", file=sys.stderr)
        return 1
    print(f"{a.top}: {'match' if r.match else 'MISMATCH'} [{r.seconds:.1f} s]")
    if not r.match:
        print(f"LVS FAILED: {a.top}\n{r.detail}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
