"""Bad input at the command line: one clear line, exit 2, nothing half-written."""
import ast
import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def _run(module, *args, env=None, build=None):
    e = dict(os.environ, PYTHONPATH=str(REPO / "src"), **(env or {}))
    if build:
        e["WUPREFIX_BUILD"] = str(build)
    return subprocess.run([sys.executable, "-m", module, *args], env=e, cwd=REPO,
                          capture_output=True, text=True)


def test_unknown_cell(tmp_path):
    p = _run("wuprefix.netlists", "wp_dom_nope_1", build=tmp_path)
    assert p.returncode == 2
    assert "unknown cell 'wp_dom_nope_1'" in p.stderr
    assert not (tmp_path / "netlists").exists() or not any((tmp_path / "netlists").iterdir())


def test_missing_kit(tmp_path):
    p = _run("wuprefix.rules", str(tmp_path / "rules.json"), env={"PDK_ROOT": str(tmp_path)})
    assert p.returncode == 2
    assert p.stderr.strip() == f"error: kit not found: {tmp_path}/ihp-sg13g2 (from PDK_ROOT={tmp_path})"
    assert not (tmp_path / "rules.json").exists()


def test_missing_kit_stops_simulation(tmp_path):
    p = _run("wuprefix.spice.simcells", "wp_dom_g_1", env={"PDK_ROOT": str(tmp_path)},
             build=tmp_path)
    assert p.returncode == 2 and "kit not found" in p.stderr


def _fake_kit(root, rule_values: str):
    """A kit folder holding only the DRC rule decks and layer file, with its own rule values."""
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    tech = root / "ihp-sg13g2" / "libs.tech/klayout/tech"
    shutil.copytree(kit_root / "libs.tech/klayout/tech/drc/rule_decks", tech / "drc/rule_decks")
    shutil.copy(kit_root / "libs.tech/klayout/tech/sg13g2.lyp", tech)
    (tech / "drc/rule_decks/sg13g2_tech_default.json").write_text(rule_values)


def test_bad_rule_file_when_rules_runs_as_main(tmp_path):
    # Run as `python -m wuprefix.rules`, the module is __main__: its RuleError
    # must still be the one the wrapper catches (one line, exit 2, no traceback).
    _fake_kit(tmp_path / "kit", "{}")
    p = _run("wuprefix.rules", str(tmp_path / "rules.json"), env={"PDK_ROOT": str(tmp_path / "kit")})
    assert p.returncode == 2, p.stderr
    assert p.stderr.startswith("error: ") and "not a DRC rule-value file" in p.stderr
    assert "Traceback" not in p.stderr
    assert not (tmp_path / "rules.json").exists()


def test_cli_imports_no_module_that_imports_it():
    # Data flows one way: the wrapper depends on the error types only.
    tree = ast.parse((REPO / "src/wuprefix/cli.py").read_text())
    project = {(node.module or "") for node in ast.walk(tree)
               if isinstance(node, ast.ImportFrom) and node.level > 0}
    assert project == {"errors"}
    errors = ast.parse((REPO / "src/wuprefix/errors.py").read_text())
    assert not [n for n in ast.walk(errors) if isinstance(n, (ast.Import, ast.ImportFrom))
                and not (isinstance(n, ast.ImportFrom) and n.module == "__future__")]
