"""Kit DRC (KLayout deck, run_drc.py) on one cell, or many in parallel.

Violations are counted from the .lyrdb, never taken from the exit code
alone: the deck exits 1 on violations, but a crash exits nonzero too and
leaves no items, which is reported as an error, not as "dirty".
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from .. import kit
from . import drc_script, python_exe, tool_env


class DrcError(RuntimeError):
    """The DRC run itself failed (no result database, or a crash)."""


@dataclass
class DrcResult:
    errors: int
    by_rule: dict[str, int] = field(default_factory=dict)
    seconds: float = 0.0
    top: str = ""
    report: Path | None = None


def count_lyrdb(path: Path) -> dict[str, int]:
    """Violations per rule name in a KLayout report database."""
    db = rdb.ReportDatabase("")
    db.load(str(path))
    return dict(Counter(db.category_by_id(it.category_id()).name() for it in db.each_item()))


def log_tail(run_dir: Path, lines: int = 25) -> str:
    """The last lines of every log the kit script left, so a failure in CI,
    where the build folder is gone afterwards, shows its own cause."""
    out = []
    for log in sorted(run_dir.glob("*.log")):
        text = log.read_text(errors="replace").splitlines()[-lines:]
        out.append(f"--- {log.name}\n" + "\n".join(text))
    return "\n".join(out) or "(no log)"


# KLayout's own line when it dies on a signal.  The kit's maximal deck has
# been seen to segfault while freeing its deep-mode store after its checks
# (KLayout 0.30.8: once, on the every-cell block, in ~35 routed-design
# sign-offs on 2026-12-16; the rerun was clean; random IHP-deck crashes
# upstream: KLayout/klayout#1907).  Such a run wrote no full report and
# proves nothing, so the deck runs again, once.
KLAYOUT_CRASH = "Crash log written to"
CRASH_RETRIES = 1


def crashed(log_text: str) -> bool:
    return KLAYOUT_CRASH in log_text


def _run_once(cmd: list[str], log_path: Path) -> int:
    with open(log_path, "w") as log:
        return subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=tool_env()).returncode


def run_drc(gds: Path, top: str, run_dir: Path) -> DrcResult:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{gds.stem}_{top}_full.lyrdb"
    report.unlink(missing_ok=True)      # a stale report must not pass for this run
    for old in run_dir.glob("run_drc.crash*.log"):
        old.unlink()                    # a stale crash log must not be reported for this run
    # --no_density only: density is a chip-level rule; no rule is disabled.
    # --density_thr sets the deck's tiling threads (default: every core of the
    # machine); above 1, KLayout 0.30.8 segfaults now and then in the
    # sg13g2_maximal deck (2 of 8 runs on a routed block; 0 of 6 with 1
    # thread, same run time; cf. KLayout issue #1907).  Parallelism comes from
    # one process per cell instead.
    cmd = [python_exe(), str(drc_script()), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", "--density_thr=1"]
    log_path = run_dir / "run_drc.log"
    t0 = time.monotonic()
    rc = _run_once(cmd, log_path)
    for attempt in range(1, CRASH_RETRIES + 1):
        if report.exists() or not crashed(log_path.read_text(errors="replace")):
            break
        # The whole deck again from the start; the verdict is only ever read
        # from the full report of a run that ended by itself.
        log_path.rename(run_dir / f"run_drc.crash{attempt}.log")
        print(f"DRC of {top}: KLayout crashed (exit {rc}; run_drc.crash{attempt}.log), "
              "running the deck again", file=sys.stderr, flush=True)
        rc = _run_once(cmd, log_path)
    seconds = time.monotonic() - t0
    if not report.exists():
        raise DrcError(f"DRC of {top} wrote no {report.name} (exit {rc}); "
                       f"{log_path} ends:\n{log_tail(run_dir)}")
    by_rule = count_lyrdb(report)
    errors = sum(by_rule.values())
    if rc != 0 and errors == 0:
        raise DrcError(f"DRC of {top} exited {rc} with no violations; see {log_path}")
    return DrcResult(errors, by_rule, seconds, top, report)


def run_many(jobs: list[tuple[Path, str, Path]], workers: int | None = None) -> list[DrcResult]:
    """Run ``(gds, top, run_dir)`` jobs as parallel run_drc.py processes.

    Each job is its own OS process; threads only wait on them.  One process
    per cell beats ``--mp`` (measured: --mp slows a lone cell down).
    """
    workers = workers or int(os.environ.get("JOBS") or os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda j: run_drc(*j), jobs))


def summary(r: DrcResult) -> str:
    rules = ", ".join(f"{k}:{v}" for k, v in sorted(r.by_rule.items()))
    return f"{r.top}: {r.errors} violation(s){' (' + rules + ')' if rules else ''} [{r.seconds:.1f} s]"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wuprefix.verify.drc",
                                 description="Kit DRC of cells in one GDS; exit 1 on any violation.")
    ap.add_argument("gds", type=Path)
    ap.add_argument("tops", nargs="+")
    ap.add_argument("--run-dir", type=Path, default=kit.BUILD / "verify/drc")
    a = ap.parse_args(argv)
    try:
        results = run_many([(a.gds, t, a.run_dir / t) for t in a.tops])
    except (DrcError, kit.KitError) as err:
        print(f"DRC ERROR: {err}", file=sys.stderr)
        return 1
    for r in results:
        print(summary(r))
    bad = [r.top for r in results if r.errors]
    if bad:
        print(f"DRC FAILED: {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
