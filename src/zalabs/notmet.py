"""The one list of figures the project states but does not yet reach (docs/NOT_MET.md).

Each row: figure, target, measured, where it is measured. `make test` prints the list at the end
of every run, whatever the result; `make release` refuses while it holds a row.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIST = Path("docs") / "NOT_MET.md"  # inside the checkout
NOT_MET = ROOT / LIST
HEADER = ["figure", "target", "measured", "where"]


@dataclass(frozen=True)
class Row:
    figure: str
    target: str
    measured: str
    where: str


class ListError(ValueError):
    """The list is not the table it must be."""


def read(path: Path = NOT_MET) -> list[Row]:
    """The rows of the list's table (a missing file is an error: the list must exist)."""
    if not path.is_file():
        raise ListError(f"{path} is missing (the list of figures not yet met must exist, even empty)")
    rows, seen_header = [], False
    for line in path.read_text().splitlines():
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not seen_header:
            if [c.lower() for c in cells] != HEADER:
                raise ListError(f"{path}: the table's header must be | {' | '.join(HEADER)} |")
            seen_header = True
            continue
        if all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        if len(cells) != len(HEADER) or not all(cells):
            raise ListError(f"{path}: row with {len(cells)} cells or an empty cell: {line}")
        rows.append(Row(*cells))
    if not seen_header:
        raise ListError(f"{path}: no table with the header | {' | '.join(HEADER)} |")
    return rows


def text(rows: list[Row]) -> str:
    if not rows:
        return "Figures not yet met (docs/NOT_MET.md): none"
    w = [max(len(h), *(len(getattr(r, h)) for r in rows)) for h in HEADER]
    w = [min(x, 48) for x in w]

    def cut(s, n):
        return s if len(s) <= n else s[:n - 3] + "..."
    lines = [f"Figures not yet met (docs/NOT_MET.md): {len(rows)}",
             "  ".join(f"{h:<{n}}" for h, n in zip(HEADER, w))]
    lines += ["  ".join(f"{cut(getattr(r, h), n):<{n}}" for h, n in zip(HEADER, w)) for r in rows]
    return "\n".join(lines)


def print_list(path: Path = NOT_MET) -> int:
    """Print the list; 0 when it is empty, 1 when it holds rows, 2 when it is unreadable."""
    try:
        rows = read(path)
    except ListError as e:
        print(f"NOT_MET: {e}")
        return 2
    print(text(rows))
    return 1 if rows else 0


def release(version: str, repo: Path = ROOT) -> int:
    """Cut a release of the checkout `repo` (version in pyproject.toml, a commit and a git tag)
    only when its list (docs/NOT_MET.md) is empty and its work tree is clean; otherwise refuse
    and say why. A commit that fails leaves pyproject.toml as it was."""
    repo = Path(repo)
    try:
        rows = read(repo / LIST)
    except ListError as e:
        print(f"release refused: {e}")
        return 1
    if rows:
        print(f"release refused: {len(rows)} figure(s) not yet met:")
        for r in rows:
            print(f"  - {r.figure}: target {r.target}, measured {r.measured} ({r.where})")
        return 1
    if not re.fullmatch(r"\d+\.\d+\.\d+", version):
        print(f"release refused: version {version!r} is not MAJOR.MINOR.PATCH")
        return 1
    status = subprocess.run(["git", "status", "--porcelain"], cwd=repo, capture_output=True, text=True)
    if status.returncode != 0 or status.stdout.strip():
        print("release refused: the work tree is not clean (commit first)")
        return 1
    py = repo / "pyproject.toml"
    before = py.read_text()
    py.write_text(re.sub(r'^version = ".*"$', f'version = "{version}"', before, count=1, flags=re.M))
    commit = subprocess.run(["git", "commit", "-qam", f"Release {version}"], cwd=repo, capture_output=True, text=True)
    if commit.returncode != 0:
        py.write_text(before)
        print(f"release: git commit failed, pyproject.toml left as it was: {commit.stderr.strip()}")
        return 1
    if subprocess.run(["git", "tag", f"v{version}"], cwd=repo).returncode != 0:
        print(f"release: git tag v{version} failed (the release commit stays)")
        return 1
    print(f"released v{version}")
    return 0
