"""The list of figures not yet met: read as a table, printed by `make test`, and a release is
refused while it holds a row. No test may be skipped."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from zalabs import notmet

HEAD = "| figure | target | measured | where |\n|---|---|---|---|\n"


def _list(tmp_path, rows: str) -> Path:
    p = tmp_path / "NOT_MET.md"
    p.write_text("# Figures not yet met\n\n" + HEAD + rows)
    return p


def test_repository_list_reads(capsys):
    rows = notmet.read()
    assert notmet.print_list() == (1 if rows else 0)
    out = capsys.readouterr().out
    for r in rows:
        assert r.figure[:40] in out


def test_malformed_list_is_an_error(tmp_path):
    bad = tmp_path / "x.md"
    bad.write_text("| a | b |\n|---|---|\n")
    with pytest.raises(notmet.ListError):
        notmet.read(bad)
    with pytest.raises(notmet.ListError):
        notmet.read(_list(tmp_path, "| only | three | cells |\n"))
    with pytest.raises(notmet.ListError):
        notmet.read(tmp_path / "missing.md")


def test_release_refused_while_rows_remain(tmp_path, capsys):
    p = _list(tmp_path, "| grade time lab06 | <= 45 s | 60 s | README |\n")
    assert notmet.release("1.0.0", p, repo=tmp_path) == 1
    out = capsys.readouterr().out
    assert "release refused" in out and "grade time lab06" in out


def test_release_refused_by_the_repository_list_today(capsys):
    """The real list: while it holds rows, `zalabs release` says which and cuts nothing."""
    rows = notmet.read()
    tags = subprocess.run(["git", "tag"], cwd=notmet.ROOT, capture_output=True, text=True).stdout
    rc = notmet.release("9.9.9", repo=notmet.ROOT)
    if rows:
        assert rc == 1
        out = capsys.readouterr().out  # read once: readouterr() empties the capture
        assert all(r.figure in out for r in rows)
        after = subprocess.run(["git", "tag"], cwd=notmet.ROOT, capture_output=True, text=True).stdout
        assert after == tags and "v9.9.9" not in after
    else:  # an empty list but a dirty tree in a test run: still refused
        assert rc == 1


def test_release_cut_when_the_list_is_empty(tmp_path):
    repo = tmp_path / "repo"
    repo.mkdir()
    (repo / "pyproject.toml").write_text('[project]\nname = "x"\nversion = "0.1.0"\n')
    empty = repo / "NOT_MET.md"
    empty.write_text("# x\n\n" + HEAD)
    for cmd in (["git", "init", "-q"], ["git", "config", "user.email", "a@b"],
                ["git", "config", "user.name", "a"], ["git", "add", "."], ["git", "commit", "-qm", "init"]):
        subprocess.run(cmd, cwd=repo, check=True)
    assert notmet.release("1.2.3", empty, repo=repo) == 0
    assert 'version = "1.2.3"' in (repo / "pyproject.toml").read_text()
    assert "v1.2.3" in subprocess.run(["git", "tag"], cwd=repo, capture_output=True, text=True).stdout


def test_make_release_refuses(tmp_path):
    """`make release` is the command the README names: it refuses while the list holds rows."""
    p = _list(tmp_path, "| CI time on 2 cores | <= 25 min | 31 min | README |\n")
    tags = subprocess.run(["git", "tag"], cwd=notmet.ROOT, capture_output=True, text=True).stdout
    r = subprocess.run(["make", "-s", "release", "VERSION=9.9.9"], cwd=notmet.ROOT, capture_output=True,
                       text=True, env={**os.environ, "ZALABS_NOT_MET": str(p)})
    assert r.returncode != 0, r.stdout + r.stderr
    assert "release refused" in r.stdout and "CI time on 2 cores" in r.stdout, r.stdout + r.stderr
    assert subprocess.run(["git", "tag"], cwd=notmet.ROOT, capture_output=True, text=True).stdout == tags


def test_no_test_is_skipped():
    """Nothing may be skipped: no skip, skipif, xfail or importorskip in any test."""
    pattern = re.compile(r"pytest\.(skip|xfail|importorskip)\b|mark\.(skip|skipif|xfail)\b")
    here = Path(__file__).resolve()
    offenders = []
    for p in sorted(here.parent.rglob("*.py")):
        if p == here:
            continue
        for n, line in enumerate(p.read_text().splitlines(), 1):
            if pattern.search(line):
                offenders.append(f"{p.name}:{n}: {line.strip()}")
    assert not offenders, offenders
