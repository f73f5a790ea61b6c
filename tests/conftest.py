import functools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
sys.path.insert(0, str(Path(__file__).resolve().parent))


import pytest  # noqa: E402


def _jobs() -> int:
    import os
    return int(os.environ.get("JOBS", os.cpu_count() or 2))


@functools.lru_cache(maxsize=None)
def _rules():
    """The rule table, once per worker process."""
    from wuprefix.rules import RuleTable, build
    return RuleTable(build())


def _build(path) -> None:
    from wuprefix.layout.__main__ import build_cell
    build_cell(path, _rules())


def _build_and_extract(name: str) -> None:
    from wuprefix.layout.__main__ import STICKS
    from wuprefix.verify import extract
    _build(STICKS / f"{name}.stick")
    extract.extract(name)


def _each(fn, items) -> None:
    """``fn`` on every item in JOBS processes (a clean clone builds every cell)."""
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max(1, min(_jobs(), len(items)))) as pool:
        list(pool.map(fn, items))


@pytest.fixture(scope="session")
def laid_out_netlists():
    """Every laid-out cell has its extracted netlist (built here if missing), so a
    Liberty test also runs on a clean clone without a prior make."""
    from wuprefix.layout.__main__ import STICKS
    from wuprefix.verify import extract
    laid = sorted(p.stem for p in STICKS.glob("*.stick"))
    missing = [n for n in laid if not extract.extracted_path(n).exists()]
    if missing:
        _each(_build_and_extract, missing)
    return laid


@pytest.fixture(scope="session")
def cells_gds():
    """The cells' GDS (ORFS's ADDITIONAL_GDS), built here on a clean clone."""
    from wuprefix.layout.__main__ import CELLS_DIR, stick_paths
    missing = [p for p in stick_paths([]) if not (CELLS_DIR / f"{p.stem}.gds").exists()]
    if missing:
        _each(_build, missing)
    return CELLS_DIR


MATRIX_ADDER = "bk16_oe"    # make test's reduced form of the release matrix (issue 15)


@pytest.fixture(scope="session")
def matrix_adder(cells_gds):
    """``MATRIX_ADDER`` through make adder's steps, once a session: test_pnr signs it
    off, test_compare_matrix simulates its comparison row.  (failures, summary)."""
    import json
    from wuprefix.pnr import adder, flow
    failures = adder.run(MATRIX_ADDER, cores=2)
    return failures, json.loads((flow.Run(MATRIX_ADDER).work / "summary.json").read_text())


# The project's skip policy (issue 14): the one list of what is not yet met is
# UNMET.md; no test may be skipped or expected to fail, and CI deselects none.
# tests/test_skip_policy.py checks the tree for the markers; this guard fails
# the run if any test is skipped or xfailed at run time all the same (a
# fixture or library calling pytest's skip), or if CI deselects a test.
_NOT_RUN: list[str] = []


def pytest_runtest_logreport(report):
    if report.skipped or hasattr(report, "wasxfail"):
        _NOT_RUN.append(f"{report.nodeid}: {'xfail' if hasattr(report, 'wasxfail') else 'skipped'}")


def pytest_deselected(items):
    import os
    if os.environ.get("CI"):
        _NOT_RUN.extend(f"{item.nodeid}: deselected in CI" for item in items)


def pytest_sessionfinish(session, exitstatus):
    if _NOT_RUN and exitstatus == 0:
        session.exitstatus = 1


def pytest_terminal_summary(terminalreporter):
    if _NOT_RUN:
        terminalreporter.section("not run (the skip policy: nothing is skipped; see UNMET.md)")
        for line in _NOT_RUN:
            terminalreporter.write_line(line)
