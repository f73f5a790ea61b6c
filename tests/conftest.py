import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
sys.path.insert(0, str(Path(__file__).resolve().parent))


import pytest  # noqa: E402


@pytest.fixture(scope="session")
def laid_out_netlists():
    """Every laid-out cell has its extracted netlist (built here if missing), so a
    Liberty test also runs on a clean clone without a prior make."""
    from wuprefix.layout.__main__ import STICKS, build_cell
    from wuprefix.rules import RuleTable, build
    from wuprefix.verify import extract
    laid = sorted(p.stem for p in STICKS.glob("*.stick"))
    missing = [n for n in laid if not extract.extracted_path(n).exists()]
    if missing:
        rules = RuleTable(build())
        for name in missing:
            build_cell(STICKS / f"{name}.stick", rules)
            extract.extract(name)
    return laid
