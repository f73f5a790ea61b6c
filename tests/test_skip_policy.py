"""The skip policy (issue 14): what is not yet met is a row of UNMET.md, never a
skipped test.  No skip, skipif, xfail or importorskip anywhere in the test
tree, no hook or option that drops tests, and `make test` (what CI runs)
selects every marker.  The tree scanned is the one this file sits in, so a
copy of the tree with a skip marker added fails here."""
import ast
import os
import re
import subprocess
import tomllib
from pathlib import Path

TESTS = Path(__file__).resolve().parent
REPO = TESTS.parent

# Names that skip or expect failure: pytest.mark.skip/skipif/xfail, pytest.skip(),
# pytest.xfail(), pytest.importorskip(), unittest's skip*/expectedFailure.
SKIPPING = {"skip", "skipif", "xfail", "importorskip", "skipTest", "skipIf", "skipUnless",
            "expectedFailure"}
# Hooks and module variables through which a conftest can drop tests.
DROPPING = {"pytest_collection_modifyitems", "pytest_ignore_collect", "collect_ignore",
            "collect_ignore_glob"}
# Command-line options that select a subset of the tests.
SELECTING = re.compile(r"(^|\s)(-m|-k|--deselect|--ignore|--ignore-glob|--lf|--last-failed|"
                       r"--sw|--stepwise|-x|--exitfirst|--maxfail)(=|\s|$)")


def violations(root: Path) -> list[str]:
    """Every place under ``root`` that skips, xfails or drops a test."""
    out = []
    for path in sorted(root.rglob("*.py")):
        tree = ast.parse(path.read_text(), str(path))
        for node in ast.walk(tree):
            name = (node.attr if isinstance(node, ast.Attribute) else
                    node.id if isinstance(node, ast.Name) else
                    node.name if isinstance(node, (ast.FunctionDef, ast.alias)) else None)
            if isinstance(node, ast.alias):
                name = node.asname or node.name
            if name in SKIPPING or name in DROPPING:
                out.append(f"{path.relative_to(root)}:{node.lineno}: {name}")
    return out


def test_no_test_is_skipped_xfailed_or_dropped():
    assert violations(TESTS) == []


def test_the_scan_finds_each_way_of_skipping(tmp_path):
    cases = {"marker.py": "import pytest\n@pytest.mark.skip(reason='later')\ndef test_a(): pass\n",
             "skipif.py": "import pytest\n@pytest.mark.skipif(True, reason='x')\ndef test_a(): pass\n",
             "xfail.py": "import pytest\npytestmark = pytest.mark.xfail\n",
             "call.py": "import pytest\ndef test_a():\n    pytest.skip('x')\n",
             "importorskip.py": "import pytest\nnp = pytest.importorskip('numpy')\n",
             "bare.py": "from pytest import skip\n",
             "unit.py": "import unittest\n@unittest.skipIf(True, 'x')\ndef test_a(): pass\n",
             "conftest.py": "def pytest_collection_modifyitems(items):\n    items.clear()\n",
             "ignore.py": "collect_ignore = ['test_x.py']\n"}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
    found = {v.split(":")[0] for v in violations(tmp_path)}
    assert found == set(cases)


def test_pytest_configuration_selects_everything():
    for other in ("pytest.ini", "setup.cfg", "tox.ini", "tests/pytest.ini"):
        assert not (REPO / other).exists(), f"{other} would override pyproject.toml's pytest options"
    options = tomllib.loads((REPO / "pyproject.toml").read_text())["tool"]["pytest"]["ini_options"]
    assert options["testpaths"] == ["tests"]
    assert not SELECTING.search(" " + str(options.get("addopts", "")))


def _make_dry(target: str) -> list[str]:
    env = dict(os.environ, MAKEFLAGS="")
    p = subprocess.run(["make", "-n", "-C", str(REPO), target], capture_output=True, text=True,
                       env=env, check=True)
    return [line for line in p.stdout.splitlines() if "pytest" in line]


def test_make_test_runs_every_marker():
    commands = _make_dry("test")
    assert commands, "make test runs no pytest"
    for command in commands:
        assert not SELECTING.search(command.split("pytest", 1)[1]), command


def test_ci_runs_make_test_and_nothing_narrower():
    script = (REPO / ".ci/run").read_text()
    runs = [line.strip() for line in script.splitlines()
            if line.strip().startswith("make") or " make " in line]
    assert any(re.fullmatch(r"make test\b.*", r) for r in runs), runs
    assert "test-fast" not in script and "PYTEST_ADDOPTS" not in script
    assert re.search(r"^export CI=true$", script, re.M)     # arms the deselection guard in conftest
