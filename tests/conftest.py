import shutil
from pathlib import Path

import pytest

from zalabs.labs import all_labs, reference


@pytest.fixture(scope="session")
def ref_gds(tmp_path_factory) -> dict[str, Path]:
    """Every lab's reference cells built from source into a scratch folder."""
    out = tmp_path_factory.mktemp("ref")
    built = {}
    for lab in all_labs():
        for name in reference(lab).build(out / "gds", Path("build/devices")):
            built[name] = out / "gds" / f"{name}.gds"
    return built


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
