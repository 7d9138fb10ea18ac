"""Lab 9 reference cell: za_rstfilt_1, the reset glitch filter of zalabs.filters (a weak
long-channel PMOS charging a long NMOS capacitor, a fast reset NMOS, an output inverter).
Its sizes are zalabs.filters.RSTFILT, its schematic cells/za_rstfilt_1.cdl (written by hand)."""
from __future__ import annotations

from pathlib import Path

from zalabs.catalogue import build_cells

CELLS = ["za_rstfilt_1"]


def build(out: Path, devices: Path) -> list[str]:
    return build_cells(CELLS, out, devices)
