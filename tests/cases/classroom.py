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
    """`zalabs grade-class lab01 SUB --out OUT -j 3` (3 heavy jobs at most on the shared machine)."""
    from zalabs.cli import main
    return main(["grade-class", "lab01", str(sub), "--out", str(out), "-j", "3", *extra])


def make_bench_class(gds_dir: Path, root: Path, n: int = 20) -> Path:
    """The README's benchmark: n lab01 students with one GDS each, references and damaged copies
    mixed; every file distinct (its own GDS library name), so no grade is shared."""
    import klayout.db as kdb
    sub = root / "submissions"
    if sub.exists():
        shutil.rmtree(sub)
    damages = [(damage.m1_spacing_cut, "za_nor2_1"), (damage.pin_off_tracks, "za_nand2_1"),
               (damage.swap_labels, "za_nand2_1"), (damage.tap_short_of_edge, "za_nor2_1")]
    for k in range(n):
        d = sub / f"s{k + 1:02d}"
        d.mkdir(parents=True)
        if k % 5 == 4 or k % 5 == 2:  # 8 of 20 damaged
            fn, cell = damages[(k // 2) % len(damages)]
            fn(gds_dir / f"{cell}.gds", d / "tmp.gds")
            src = d / "tmp.gds"
        else:
            cell = CELLS[k % 3]
            src = gds_dir / f"{cell}.gds"
        ly = kdb.Layout()
        ly.read(str(src))
        opt = kdb.SaveLayoutOptions()
        opt.gds2_libname = f"S{k + 1:02d}"
        ly.write(str(d / f"{cell}.gds"), opt)
        if src.parent == d:
            src.unlink()
    return sub


if __name__ == "__main__":
    import sys
    # python -m tests.cases.classroom BUILT_GDS_DIR OUT_DIR: the benchmark class of the README
    print(make_bench_class(Path(sys.argv[1]), Path(sys.argv[2])))
