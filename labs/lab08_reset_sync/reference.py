"""Lab 8 reference cell: za_rstsync_1, the reset synchroniser of zalabs.resetsync (two of
za_dffr_1's flops sharing one pair of clock inverters, the first flop's D the constant 1).
Its schematic is cells/za_rstsync_1.cdl (written by hand), its model cells/za_rstsync_1.v."""
from __future__ import annotations

from pathlib import Path

from zalabs.catalogue import build_cells

CELLS = ["za_rstsync_1"]


def build(out: Path, devices: Path) -> list[str]:
    return build_cells(CELLS, out, devices)
