"""Shared fixtures. The expensive steps (one kit DRC run over every cell, abutment array and
damaged copy; one kit LVS run; every extraction and simulation) run once, in `zalabs ci`'s
check stage (zalabs.build.check_all); the tests read the reports it keeps in build/results.
Run alone, pytest makes them itself when they are missing or older than the sources."""
import os
import shutil
from pathlib import Path

import pytest

from zalabs.build import build_all, check_all, inputs_digest
from zalabs.catalogue import catalogue
from zalabs.checks.report import Report

OUT = Path(os.environ.get("ZALABS_OUT", "build")).resolve()


class Results:
    """The reports of one check batch: results/KEY.json (KEY 'signoff/CELL', 'ref/LAB/CELL',
    'case/ID'), and results/case/ID.na for a damage with nothing to act on."""

    def __init__(self, root: Path):
        self.root = root

    def report(self, key: str) -> Report:
        p = self.root / f"{key}.json"
        assert p.is_file(), f"no report {p}: is {key} in tests/cases/registry.py?"
        return Report.read_json(p)

    def na(self, key: str) -> str | None:
        p = self.root / f"{key}.na"
        return p.read_text().strip() if p.is_file() else None

    def keys(self, prefix: str) -> list[str]:
        return sorted(str(p.relative_to(self.root))[:-5] for p in self.root.glob(f"{prefix}*.json"))


@pytest.fixture(scope="session")
def built() -> Path:
    """Every catalogue cell built from source into build/gds (cheap: devices are cached)."""
    build_all(OUT)
    return OUT


@pytest.fixture(scope="session")
def results(built) -> Results:
    stamp = OUT / "results" / "inputs.sha256"
    if not stamp.is_file() or stamp.read_text().strip() != inputs_digest():
        check_all(OUT)
    return Results(OUT / "results")


@pytest.fixture(scope="session")
def ref_gds(built) -> dict[str, Path]:
    """Every catalogue cell's GDS (read only: copy before changing)."""
    return {n: OUT / "gds" / f"{n}.gds" for n in catalogue()}


@pytest.fixture(scope="session")
def regenerated(built) -> Path:
    """The reports `make` writes, as the reports stage of `zalabs ci` regenerated them into
    build/reports/regenerated (written here when pytest runs alone)."""
    from zalabs.reports import report_names, write_reports
    fresh = OUT / "reports" / "regenerated"
    if not all((fresh / n).is_file() for n in report_names()):
        write_reports(OUT, fresh)
    return fresh


@pytest.fixture
def student(tmp_path):
    """Copy a reference into the test's folder (the 'student' file)."""
    def make(src: Path) -> Path:
        dst = tmp_path / "student" / src.name
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src, dst)
        return dst
    return make


@pytest.fixture(scope="session")
def graded_class(ref_gds, tmp_path_factory):
    """The small lab01 class of tests/cases/classroom.py, graded once: (root, submissions, results, rc)."""
    from tests.cases import classroom
    root = tmp_path_factory.mktemp("class")
    sub = classroom.make_class(ref_gds, root)
    rc = classroom.grade(sub, root / "one")
    return root, sub, root / "one", rc
