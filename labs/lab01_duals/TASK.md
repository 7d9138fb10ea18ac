# Lab 1 - NAND2 and NOR2 as duals

Lecture: "VLSI Design 2021-22, Lecture 9: CMOS Static Logic", section "Static CMOS": the pull-down network (PDN) is built from the complement of the function with NMOS,
the pull-up network (PUN) is its topological dual with PMOS; AND is a series connection, OR a
parallel one.

## What to draw
Three standard cells on the IHP SG13G2 template, each as its own top cell (the top cell name is how
the checker knows which one you submit):

| cell | function | PDN (NMOS) | PUN (PMOS) |
|---|---|---|---|
| `za_inv_1` | Y = !A | A | A |
| `za_nand2_1` | Y = !(A·B) | A and B in **series**: B next to Y, A next to VSS | A and B in parallel |
| `za_nor2_1` | Y = !(A+B) | A and B in parallel | A and B in **series**: B next to Y, A next to VDD |

The series order is part of the schematic: swapping A and B in a stack is a different circuit and
fails LVS. The reference schematics are `cells/za_*.cdl` at the root of the repository.

## Sizing rule (graded as its own check, SIZE)
Every transistor has L = 0.13 um. Every NMOS has W = 0.74 um and every PMOS W = 1.12 um (the
kit's inverter baseline, as in sg13g2_inv_1 and sg13g2_nand2_1). Widths are compared on the
0.005 um grid.

## The template (checks TPL.*)
- prBoundary (layer 189/4) from (0, 0) to (W, 3.78 um); W a multiple of the 0.48 um CoreSite.
- Metal1 rails 0.44 um wide centred on y = 0 (VSS) and y = 3.78 (VDD), full cell width; substrate
  and well taps under the rails; NWell and pSD may reach past the cell sides.
- Pins as the kit draws them: a Metal1.pin shape (8/2) with a Metal1.text label (8/25) on it, for
  A, (B), Y, VDD and VSS.

## Pin access (check PIN.access)
Graded on the kit tech LEF's Metal2 grid: vertical tracks on a 0.48 um pitch, offset 0, aligned to
the site grid, so inside your cell the tracks are at x = 0.48, 0.96, ... (the cell edges are
shared with the neighbours and do not count). Every signal pin must hold a Via1 (0.19 um) with its
Metal1 enclosure (V1_c on two sides, V1_c1 on the other two, either orientation) centred on a track,
inside the pin shape, and no closer than M1_b to another net's Metal1; and the pins must be able to
use **different** tracks. The block flow of a later lab routes on this same grid.

## Also graded
- DRC: the kit's `run_drc.py --no_density` (full deck) on your cell alone: zero violations.
- ABUT: your cell beside itself and beside sg13g2_inv_1, sg13g2_nand2_1, sg13g2_fill_1 and sg13g2_fill_2 in orientations N, FN,
  FS and S, two rows sharing a rail: zero violations (same DRC run).
- LVS: the kit's `run_lvs.py` against the schematic of the cell (topology, widths included).

## How to run the checker
```
source .venv/bin/activate
zalabs grade lab01 my_cells.gds --top za_nand2_1
```
It prints a table (check ID, measured value, limit, PASS/FAIL, evidence with coordinates in um) and
writes `build/grade/lab01/<cell>/report.json` (or `--json PATH`). Exit code 0: every check passes;
1: a check fails; 2: the input could not be graded (missing or unreadable file, no or ambiguous top
cell, a top cell that is not a cell of this lab, PDK_ROOT or a tool missing). Your file is only read.

## Submission and points
For `zalabs grade-class` (a whole class at once): one folder per student, named by the student id,
holding these files (exact names; anything else is reported as an extra file, a missing required
file as `FILE.missing`). Each GDS holds one cell whose top cell carries the file's name, and is
graded as its own gradebook row (student, cell).

| file | role | required |
|---|---|---|
| `za_inv_1.gds` | cell | yes |
| `za_nand2_1.gds` | cell | yes |
| `za_nor2_1.gds` | cell | yes |

Points per row, by check group (a check ID up to its first dot: `TPL.width` is in `TPL`). A group
scores its points only when every check of the group passes; a group that was not graded (an
earlier failure stopped it, a file was missing) scores nothing.

| group | points |
|---|---|
| TPL | 15 |
| PIN | 10 |
| DRC | 15 |
| ABUT | 10 |
| LVS | 20 |
| SIZE | 10 |
| EXT | 20 |
