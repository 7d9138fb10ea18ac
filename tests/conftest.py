import shutil
from pathlib import Path

import pytest

from zalabs.catalogue import build_cells


@pytest.fixture(scope="session")
def ref_gds(tmp_path_factory) -> dict[str, Path]:
    """Every lab's reference cells built from source into a scratch folder."""
    out = tmp_path_factory.mktemp("ref")
    return {n: out / "gds" / f"{n}.gds" for n in build_cells(None, out / "gds", Path("build/devices"))}


@pytest.fixture
def student(tmp_path):
    """Copy a reference into the test's folder (the 'student' file)."""
    def make(src: Path) -> Path:
        dst = tmp_path / "student" / src.name
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src, dst)
        return dst
    return make
