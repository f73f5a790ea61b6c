"""Bad input at the command line: one clear line, exit 2, nothing half-written."""
import os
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
