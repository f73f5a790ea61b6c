"""The list of what is not yet met (UNMET.md, issue 14): its format, the
release gate that refuses while it holds a row, and CI printing it last."""
import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

from wuprefix import unmet
from wuprefix.errors import UnmetFormatError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def test_committed_list_parses_with_unique_ids_and_an_issue_each():
    rows = unmet.rows(REPO / "UNMET.md")
    assert len({r.id for r in rows}) == len(rows)
    for r in rows:
        assert any(ch.isdigit() for ch in r.issue), r


def test_gate_refuses_and_names_every_row():
    allowed, message = unmet.gate(CASES / "unmet_two_rows.md")
    assert not allowed
    assert "2 row(s)" in message and "fast-corner (issue 11)" in message \
        and "area-library (issue 12)" in message


def test_gate_allows_an_empty_table():
    assert unmet.rows(CASES / "unmet_empty.md") == []
    assert unmet.gate(CASES / "unmet_empty.md")[0]


def test_escaped_pipe_stays_in_its_cell():
    (row,) = unmet.rows(CASES / "unmet_escaped_pipe.md")
    assert row.what == r"a \| b" and row.issue == "14"


@pytest.mark.parametrize("case,said", [("unmet_short_row.md", ":5: 5 cells, expected 6"),
                                       ("unmet_duplicate_id.md", ":6: id 'fast-corner' appears twice"),
                                       ("unmet_no_table.md", ": no table with the columns")])
def test_malformed_list_names_file_and_line(case, said):
    # A list that cannot be read must never read as "no rows".
    with pytest.raises(UnmetFormatError, match=f"{case}{said}"):
        unmet.rows(CASES / case)


def _make(*args):
    env = dict(os.environ, MAKEFLAGS="")
    return subprocess.run(["make", "-C", str(REPO), *args], capture_output=True, text=True, env=env)


def _tags():
    return subprocess.run(["git", "-C", str(REPO), "tag", "-l"], capture_output=True,
                          text=True).stdout


def test_make_release_refuses_while_the_list_holds_rows():
    tags = _tags()
    archive = REPO / "build/release"
    before = sorted(archive.iterdir()) if archive.exists() else []
    p = _make("release", f"UNMET={CASES / 'unmet_two_rows.md'}")
    assert p.returncode != 0
    assert "release refused" in p.stderr and "fast-corner" in p.stderr \
        and "area-library" in p.stderr, p.stderr
    assert _tags() == tags                                  # nothing tagged
    assert (sorted(archive.iterdir()) if archive.exists() else []) == before   # nothing packaged


def test_make_release_gates_before_it_packages_or_tags():
    lines = _make("-n", "release").stdout.splitlines()
    gate = next(i for i, line in enumerate(lines) if "wuprefix.unmet gate" in line)
    for word in ("wuprefix.pnr.matrix", "git commit", "git archive", "git tag"):
        assert gate < next(i for i, line in enumerate(lines) if word in line), word


@pytest.mark.parametrize("make_status", [0, 3])
def test_ci_prints_the_list_last_and_keeps_the_test_status(tmp_path, make_status):
    # A copy of .ci/run beside a copy of UNMET.md, with `make` standing in for
    # the test run (passing or failing).
    (tmp_path / ".ci").mkdir()
    shutil.copy(REPO / ".ci/run", tmp_path / ".ci/run")
    shutil.copy(REPO / "UNMET.md", tmp_path / "UNMET.md")
    fake = tmp_path / "bin" / "make"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho \"make $*: CI=$CI\"\nexit {make_status}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    env = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}")
    p = subprocess.run(["bash", str(tmp_path / ".ci/run")], capture_output=True, text=True, env=env)
    assert p.returncode == make_status
    assert p.stdout.startswith("make test: CI=true\n")
    assert p.stdout.endswith((REPO / "UNMET.md").read_text())
