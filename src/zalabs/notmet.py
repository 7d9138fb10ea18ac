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
PLAN_ROW = "Planned cells not built: "  # the figure of a row that follows from the library plan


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


def family(cell: str) -> str:
    """A cell's family: its name without the drive suffix (za_nor2b_2 -> za_nor2b)."""
    return re.sub(r"_\d+$", "", cell)


def plan_rows(built: set[str] | None = None) -> list[Row]:
    """One row per family of the library plan (specification.toml [library]) that has a planned
    cell the catalogue does not build, with its missing drives; [] when the library is whole."""
    from .catalogue import catalogue
    from .spec import library_plan
    kit, extra = library_plan()
    built = set(catalogue()) if built is None else built
    fams: dict[str, list[tuple[str, str]]] = {}
    for k, ours in kit.items():
        fams.setdefault(family(ours), []).append((ours, k))
    for ours in extra:
        fams.setdefault(family(ours), []).append((ours, ""))
    rows = []
    for fam in sorted(fams):
        cells = sorted(fams[fam], key=lambda c: (int(c[0].rsplit("_", 1)[1]) if c[0][-1].isdigit() else 0, c))
        missing = [c for c, _ in cells if c not in built]
        if not missing:
            continue
        have = [c for c, _ in cells if c in built]
        kits = [k for _, k in cells if k]
        target = ", ".join(c for c, _ in cells) + " signed off and in the views"
        if kits:
            target += " (the kit's " + ", ".join(kits) + ")"
        measured = "not built: " + ", ".join(missing) + ("; built: " + ", ".join(have) if have else "")
        rows.append(Row(PLAN_ROW + fam, target, measured, "specification.toml [library]; src/zalabs/catalogue.py"))
    return rows


def kit_cells() -> dict[str, tuple[set[str], set[str]]]:
    """The kit's cells (its cell list) with their input and output pins (its CDL's PININFO)."""
    from .tech import STD_CDL, STD_CELLLIST, kit_path
    names = kit_path(STD_CELLLIST).read_text().split()
    pins: dict[str, tuple[set[str], set[str]]] = {}
    cell = None
    for line in kit_path(STD_CDL).read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            cell = line.split()[1]
        elif line.startswith("*.PININFO") and cell:
            io = [p.split(":") for p in line.split()[1:]]
            pins[cell] = ({p for p, d in io if d == "I"}, {p for p, d in io if d == "O"})
    return {n: pins.get(n, (set(), set())) for n in names}


def plan_findings(kit: dict[str, tuple[set[str], set[str]]], built: dict, listed: list[Row]) -> list[str]:
    """What does not follow from the plan: a kit cell the plan leaves out (or a planned kit cell
    the kit lacks), a built cell the plan does not name, a built cell whose pins or nearest kit
    cell differ from the kit cell it stands for, and plan rows of the list (listed) that are not
    the rows the plan and the catalogue give. [] when all agree."""
    from .spec import library_plan
    plan, extra = library_plan()
    found = [f"the kit's {k} is not in the plan ([library.kit])" for k in sorted(set(kit) - set(plan))]
    found += [f"the plan names {k}, which is not in the kit's cell list" for k in sorted(set(plan) - set(kit))]
    planned = set(plan.values()) | set(extra)
    found += [f"{n} is built but not in the plan ([library.kit] or [library.extra])"
              for n in sorted(set(built) - planned)]
    for k, ours in sorted(plan.items()):
        d = built.get(ours)
        if d is None or k not in kit:
            continue
        ins, outs = kit[k]
        if (set(d.inputs), set(d.outputs)) != (ins, outs):
            found.append(f"{ours}: pins {sorted(d.inputs)} -> {sorted(d.outputs)}, the kit's {k} "
                         f"{sorted(ins)} -> {sorted(outs)}")
        if d.kit_nearest != k:
            found.append(f"{ours}: compared with {d.kit_nearest}, but it stands for the kit's {k}")
    want = plan_rows(set(built))
    have = [r for r in listed if r.figure.startswith(PLAN_ROW)]
    if have != want:
        missing = [r.figure for r in want if r not in have]
        extra_rows = [r.figure for r in have if r not in want]
        found.append(f"{LIST}: the plan rows are not the plan's (missing or changed: {missing or 'none'}; "
                     f"not the plan's: {extra_rows or 'none'}); `zalabs not-met --plan` writes them")
    return found


def write_plan_rows(path: Path = NOT_MET, built: set[str] | None = None) -> int:
    """Rewrite the list's plan rows (their figure starts with PLAN_ROW) from the plan and the
    catalogue, after the other rows; returns how many there are now."""
    read(path)  # the table must be readable first
    lines = path.read_text().splitlines()
    keep = [ln for ln in lines if not ln.startswith(f"| {PLAN_ROW}")]
    last = max(i for i, ln in enumerate(keep) if ln.startswith("|"))
    rows = plan_rows(built)
    new = [f"| {r.figure} | {r.target} | {r.measured} | {r.where} |" for r in rows]
    path.write_text("\n".join(keep[:last + 1] + new + keep[last + 1:]) + "\n")
    return len(rows)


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
