"""Lab 6 reference cells: X = A.B.C.D.E.F.G.H in one row of the template.

za_and8_tree_1: logic restructuring (lecture, Design Technique 3): NOR2(NAND4(A..D), NAND4(E..H)),
fan-in 4 then 2. za_and8_buf_1: the same tree isolated from its load by a buffer (Design
Technique 4): NOR2 -> INV -> INV x4. Both composed of our own cells (zalabs.cells.and8), abutted
and joined by Metal2. The flat NAND8 + INV the lecture warns against is not drawn: eight series
gates at the contacted pitch (0.51 um) drift off the 0.48 um Metal2 track grid by more than an
input pad can absorb (see TASK.md).
"""
from __future__ import annotations

from pathlib import Path

from zalabs.catalogue import build_cells

CELLS = ["za_and8_tree_1", "za_and8_buf_1"]


def build(out: Path, devices: Path) -> list[str]:
    return build_cells(CELLS, out, devices)
