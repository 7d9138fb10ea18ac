"""Copies of the checkout for the tests that run `make`: a test works on a copy, never on the
checkout it runs in."""
import os
from pathlib import Path

from zalabs.notmet import ROOT


def with_venv(work: Path) -> Path:
    """The checkout's venv seen from a copy, its install stamp newer than the copy's
    pyproject.toml and requirements.txt: make in the copy never rebuilds the real venv."""
    (work / ".venv").symlink_to(ROOT / ".venv")
    stamp = (ROOT / ".venv" / "bin" / ".installed").stat().st_mtime
    for f in ("pyproject.toml", "requirements.txt"):
        if (work / f).exists():
            os.utime(work / f, (stamp - 60, stamp - 60))
    return work


def make_env(**changes) -> dict[str, str]:
    """The environment for a `make` the test starts: this one without what an outer make
    (`make test` runs pytest) passes down to its sub-makes, so the inner make speaks as a
    user's own top-level make would; then `changes`."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKELEVEL", "MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES")}
    env.update(changes)
    return env
