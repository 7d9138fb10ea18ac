"""Lab 2 measures the Lab 1 reference za_nand2_1 (labs/lab01_duals/reference.py): no new cell."""
from __future__ import annotations

from pathlib import Path


def build(out: Path, devices: Path) -> dict:
    return {}
