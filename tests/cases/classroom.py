"""A small lab01 class made at test time from the built references and the damage functions
(no GDS is committed): what `zalabs grade-class` must grade, row by row.

Each student's expected gradebook rows: cell -> (PASS/FAIL, failing check IDs in gradebook order).
"""
from __future__ import annotations

import shutil
from pathlib import Path

from tests.cases import damage

CELLS = ["za_inv_1", "za_nand2_1", "za_nor2_1"]
MISSING = ("FAIL", ["FILE.missing"])

# student -> {cell: (result, failing IDs)}
EXPECTED = {
    "alice": {c: ("PASS", []) for c in CELLS},                   # the three references
    "bob": {"za_inv_1": MISSING, "za_nand2_1": MISSING,          # only a NOR2, with a DRC fault
            "za_nor2_1": ("FAIL", ["DRC"])},
    # A NAND2 whose pin A is cut to a sliver between two tracks: no access, and (measured) the
    # cut also leaves Metal1 notches under M1_b (DRC) and changes the A net (LVS, function).
    "carol": {"za_inv_1": MISSING, "za_nor2_1": MISSING,
              "za_nand2_1": ("FAIL", ["PIN.access", "DRC", "LVS", "EXT.function"])},
    "dave": {"za_inv_1": MISSING, "za_nor2_1": MISSING,          # a NAND2 with A and B swapped
             "za_nand2_1": ("FAIL", ["LVS"])},
    "erin": {"za_inv_1": ("FAIL", ["FILE.invalid"]),             # a text file named .gds, and a
             "za_nand2_1": MISSING, "za_nor2_1": MISSING},       # NOR2 under a wrong file name
    "frank": {c: ("PASS", []) for c in CELLS},                   # the very files alice submitted
    "gina": {c: MISSING for c in CELLS},                         # an empty folder
}
# The damaged cell of bob, where the picture must carry a DRC marker.
DRC_STUDENT, DRC_CELL = "bob", "za_nor2_1"


def make_class(ref_gds: dict[str, Path], root: Path) -> Path:
    """SUBMISSIONS/ with one folder per student, as EXPECTED describes."""
    sub = root / "submissions"
    if sub.exists():
        shutil.rmtree(sub)
    for s in EXPECTED:
        (sub / s).mkdir(parents=True)
    for c in CELLS:
        shutil.copy(ref_gds[c], sub / "alice" / f"{c}.gds")
        shutil.copy(sub / "alice" / f"{c}.gds", sub / "frank" / f"{c}.gds")
    damage.m1_spacing_cut(ref_gds["za_nor2_1"], sub / "bob" / "za_nor2_1.gds")
    damage.pin_off_tracks(ref_gds["za_nand2_1"], sub / "carol" / "za_nand2_1.gds")
    (sub / "carol" / "notes.txt").write_text("I did my best\n")
    damage.swap_labels(ref_gds["za_nand2_1"], sub / "dave" / "za_nand2_1.gds")
    (sub / "erin" / "za_inv_1.gds").write_text("this is not a layout\n")
    shutil.copy(ref_gds["za_nor2_1"], sub / "erin" / "ZA_NOR2_1.gds")
    (sub / "README.txt").write_text("a file beside the student folders\n")
    return sub


def expected_rows() -> list[tuple[str, str, str, list[str]]]:
    """(student, cell, PASS/FAIL, failing IDs) in gradebook order."""
    return [(s, c, *EXPECTED[s][c]) for s in sorted(EXPECTED) for c in CELLS]


def grade(sub: Path, out: Path, *extra: str) -> int:
    """`zalabs grade-class lab01 SUB --out OUT -j 3` (3 heavy jobs at most on the shared machine).

    The time limit is raised from 120 s: this machine is shared with other builds and the test is
    about the gradebook, not about speed (the limit itself is tested with a short one)."""
    from zalabs.cli import main
    return main(["grade-class", "lab01", str(sub), "--out", str(out), "-j", "3", "--timeout", "600", *extra])
