"""The list of figures not yet met: read as a table, printed by `make test`, and a release is
refused while it holds a row. No test may be skipped."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.cases.checkout import make_env, with_venv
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


def _repo(tmp_path, rows: str, files=("pyproject.toml",)) -> Path:
    """A git checkout of its own (never the one the tests run in) whose docs/NOT_MET.md holds
    `rows`, with copies of the checkout's `files` (mtimes kept, so make sees the venv as current)."""
    repo = tmp_path / "repo"
    (repo / "docs").mkdir(parents=True)
    for f in files:
        shutil.copy2(notmet.ROOT / f, repo / f)
    (repo / notmet.LIST).write_text("# Figures not yet met\n\n" + HEAD + rows)
    for cmd in (["git", "init", "-q"], ["git", "config", "user.email", "ci@zalabs"],
                ["git", "config", "user.name", "zalabs ci"], ["git", "add", "."], ["git", "commit", "-qm", "init"]):
        subprocess.run(cmd, cwd=repo, check=True)
    return repo


def _git(repo: Path, *args) -> str:
    return subprocess.run(["git", *args], cwd=repo, capture_output=True, text=True, check=True).stdout


def test_release_refused_while_rows_remain(tmp_path, capsys):
    repo = _repo(tmp_path, "| grade time lab06 | <= 45 s | 60 s | README |\n")
    head = _git(repo, "rev-parse", "HEAD")
    assert notmet.release("1.0.0", repo) == 1
    out = capsys.readouterr().out
    assert "release refused" in out and "grade time lab06" in out
    assert _git(repo, "tag") == "" and _git(repo, "rev-parse", "HEAD") == head and _git(repo, "status", "--porcelain") == ""


def test_release_refused_by_the_repository_list_today(tmp_path, capsys):
    """The real list, in a copy: while it holds rows, `zalabs release` says which and cuts nothing."""
    rows = notmet.read()
    repo = _repo(tmp_path, "")
    shutil.copy2(notmet.NOT_MET, repo / notmet.LIST)
    _git(repo, "commit", "-qam", "the repository's list")
    rc = notmet.release("9.9.9", repo)
    out = capsys.readouterr().out  # read once: readouterr() empties the capture
    if rows:
        assert rc == 1 and "release refused" in out
        assert all(r.figure in out for r in rows)
    else:
        assert rc == 0 and "released v9.9.9" in out
    assert ("v9.9.9" in _git(repo, "tag")) == (not rows)


def test_release_cut_when_the_list_is_empty(tmp_path):
    repo = _repo(tmp_path, "")
    assert notmet.release("1.2.3", repo) == 0
    assert 'version = "1.2.3"' in (repo / "pyproject.toml").read_text()
    assert "v1.2.3" in _git(repo, "tag") and _git(repo, "status", "--porcelain") == ""


def test_release_whose_commit_fails_leaves_the_checkout_as_it_was(tmp_path, capsys):
    """A commit that git refuses (here a hook; in life a HOME without a git identity) leaves
    pyproject.toml unchanged and no tag."""
    repo = _repo(tmp_path, "")
    before = (repo / "pyproject.toml").read_text()
    hook = repo / ".git" / "hooks" / "pre-commit"
    hook.write_text("#!/bin/sh\necho 'no commits here' >&2\nexit 1\n")
    hook.chmod(0o755)
    assert notmet.release("1.2.3", repo) == 1
    assert "git commit failed" in capsys.readouterr().out
    assert (repo / "pyproject.toml").read_text() == before
    assert _git(repo, "tag") == "" and _git(repo, "status", "--porcelain") == ""


def test_make_release_refuses(tmp_path):
    """`make release` is the command the README names: in a copy of the checkout's Makefile it
    refuses while the copy's list holds rows, and cuts nothing there or here."""
    repo = _repo(tmp_path, "| CI time on 2 cores | <= 25 min | 31 min | README |\n",
                 files=("Makefile", "pyproject.toml", "requirements.txt"))
    with_venv(repo)
    tags, head = _git(notmet.ROOT, "tag"), _git(notmet.ROOT, "rev-parse", "HEAD")
    r = subprocess.run(["make", "-s", "release", "VERSION=9.9.9"], cwd=repo, capture_output=True, text=True,
                       env=make_env())
    assert r.returncode != 0, r.stdout + r.stderr
    assert "release refused" in r.stdout and "CI time on 2 cores" in r.stdout, r.stdout + r.stderr
    assert _git(repo, "tag") == ""
    assert _git(notmet.ROOT, "tag") == tags and _git(notmet.ROOT, "rev-parse", "HEAD") == head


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
