"""Lab 7 reference cell: za_sync2_1, the two-flop synchroniser of zalabs.syncs (two master-slave
flops of clocked inverters sharing one clock pair; the first stage's master inverter widened).
Its sizes are zalabs.syncs.SYNC_SIZES, its schematic cells/za_sync2_1.cdl (written by hand)."""
from __future__ import annotations

from pathlib import Path

from zalabs.catalogue import build_cells

CELLS = ["za_sync2_1"]


def build(out: Path, devices: Path) -> list[str]:
    return build_cells(CELLS, out, devices)
