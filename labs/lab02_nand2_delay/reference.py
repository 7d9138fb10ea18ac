"""Lab 2 measures the Lab 1 reference za_nand2_1 (zalabs.catalogue): no new cell."""
from __future__ import annotations

from pathlib import Path

CELLS: list[str] = []


def build(out: Path, devices: Path) -> list[str]:
    return []
