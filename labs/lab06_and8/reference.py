"""Lab 6 reference cells: X = A.B.C.D.E.F.G.H in one row of the template.

za_and8_tree_1: logic restructuring (lecture, Design Technique 3): NOR2(NAND4(A..D), NAND4(E..H)),
fan-in 4 then 2. za_and8_buf_1: the same tree isolated from its load by a buffer (Design
Technique 4): NOR2 -> INV -> INV x4. Both composed of our own cells (zalabs.cells), abutted and
joined by Metal2. The flat NAND8 + INV the lecture warns against is not drawn: eight series
gates at the contacted pitch (0.51 um) drift off the 0.48 um Metal2 track grid by more than an
input pad can absorb (see TASK.md).
"""
from __future__ import annotations

from pathlib import Path

from zalabs.cells import compose, gate2, invn, inv, nand

ORDER = ["A", "B", "C", "D"]
PAD_Y = 1.70    # the NOR2 and inverter input pads' height (um): the NAND4 Y riser crosses it
LOW_Y = 0.75    # NMOS level: where the NOR2 output leaves under the second NAND4
HIGH_Y = 2.30   # upper level for the second inverter hop


def _parts(out: Path, devices: Path) -> dict[str, Path]:
    d = out / "parts"
    nand(d, devices, "za_and8_part_nand4", ORDER, [0.74] * 4)
    gate2("nor", d, devices, name="za_and8_part_nor2")
    inv(d, devices, name="za_and8_part_inv")
    invn(d, devices, "za_and8_part_inv4", 4)
    return {n: d / f"za_and8_part_{n}.gds" for n in ("nand4", "nor2", "inv", "inv4")}


def build(out: Path, devices: Path) -> dict[str, None]:
    p = _parts(out, devices)
    first = {g: g for g in ORDER}
    second = dict(zip(ORDER, "EFGH"))
    compose(out, "za_and8_tree_1",
            [(p["nand4"], "za_and8_part_nand4", False), (p["nor2"], "za_and8_part_nor2", False),
             (p["nand4"], "za_and8_part_nand4", True)],
            [first, {"Y": "X"}, second],
            [((0, "Y"), (1, "A"), PAD_Y, PAD_Y, "hv"), ((2, "Y"), (1, "B"), PAD_Y, PAD_Y, "hv")])
    compose(out, "za_and8_buf_1",
            [(p["nand4"], "za_and8_part_nand4", False), (p["nor2"], "za_and8_part_nor2", False),
             (p["nand4"], "za_and8_part_nand4", True), (p["inv"], "za_and8_part_inv", False),
             (p["inv4"], "za_and8_part_inv4", False)],
            [first, {}, second, {}, {"Y": "X"}],
            [((0, "Y"), (1, "A"), PAD_Y, PAD_Y, "hv"), ((2, "Y"), (1, "B"), PAD_Y, PAD_Y, "hv"),
             ((1, "Y"), (3, "A"), LOW_Y, PAD_Y, "hv"), ((3, "Y"), (4, "A"), HIGH_Y, PAD_Y, "hv")])
    return {"za_and8_tree_1": None, "za_and8_buf_1": None}
