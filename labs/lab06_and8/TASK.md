# Lab 6 - 8-input AND: logic restructuring and buffer insertion

Lecture: "VLSI Design 2021-22, Lecture 9: CMOS Static Logic", sections "Transistor Sizing for a Complex Gate: Fanin
considerations" to "Design Technique 4: Isolating fan-in from fan-out using buffer insertion": the Elmore delay of a series stack grows quadratically with the fan-in, so
"gates with a fan-in greater than 4 should be avoided"; **Design Technique 3** (logic
restructuring, F = ABCDEFGH) reduces the fan-in per gate, and **Design Technique 4** isolates the
fan-in from a large fan-out with a buffer. You lay out X = A.B.C.D.E.F.G.H twice and find the load
at which the buffer starts to pay.

## The two cells
1. `za_and8_tree_1`: X = NOR2(NAND4(A, B, C, D), NAND4(E, F, G, H)). Schematic
   `cells/za_and8_tree_1.cdl` (NAND4 stacks from the output: A B C D and E F G H; in the
   NOR2's PMOS stack the input from the E..H NAND4 is next to X).
2. `za_and8_buf_1`: the same tree, its NOR2 output buffered by an inverter and a 4-finger inverter
   that drives X. Schematic `cells/za_and8_buf_1.cdl`.

All NMOS W = 0.74 um, all PMOS W = 1.12 um, L = 0.13 um (the kit's baseline widths); the X
inverter of `za_and8_buf_1` has four such fingers of each. Both cells: Lab 1's template (3.78 um
high, 0.48 um sites, rails, Metal1 pins with Metal1.text labels A..H, X, VDD, VSS), in one row.

Why there is no flat NAND8 + INV to draw: eight series gates at the contacted gate pitch
(0.51 um) drift off the 0.48 um Metal2 track grid by more than an input pad can absorb, so the
flat version the lecture warns against does not fit this template. The checker grades its fan-in
anyway: a stage with eight inputs fails `STRUCT.fanin`.

## What to submit
- the GDS with your cell(s), one graded per run (`--top`);
- `answers.csv` (`question,answer`), graded in the `za_and8_buf_1` run:

  | question | answer |
  |---|---|
  | WINS_FROM | the lightest sweep load at which `za_and8_buf_1` is faster than `za_and8_tree_1`: `1F`, `10F`, `30F`, `100F`, `300F` or `NONE` |
  | CROSSOVER_FF | the crossover load in fF (a number): linear interpolation of (t_buf - t_tree) between the two sweep loads around the sign change |

  t is the *worst-input delay*: each of the 8 inputs switches (rise and fall) with the other
  seven held high, so X follows it; t is the largest of those 16 delays, input 50 % to X 50 %.
  t_buf is **your** `za_and8_buf_1`, t_tree is **our reference** `za_and8_tree_1`
  (`zalabs build` writes it to `build/gds/`; the checker builds it from source).

  Bench: the extracted netlist (Magic, parasitic C), the kit's PSP models, input ramp linear
  with 20-80 % time 0.0966 ns (0-100 % = 0.0966/0.6 ns). Load sweep on X: 1, 10, 30, 100 and
  300 fF (1 fF and 300 fF are the kit Liberty's first and last load index points). Corner
  `TYP` = `.lib cornerMOSlv.lib mos_tt`, 1.20 V, 25 C; the checker adds one `SLOW` point (mos_ss,
  1.08 V, 125 C) at 300 fF.

## How it is graded
One cell per run. Besides TPL, PIN, DRC, ABUT, LVS and EXT.function as in Lab 1:
- `SIZE`: every transistor's type, W and L as the schematic (parallel fingers of one gate merged,
  as the kit LVS merges them).
- `EXT.function`: the extracted cell against `cells/za_and8_*.v` on every vector and every single-input
  transition, 8 x 256 + 1 = 2049 vectors, at typ, slow and fast. This is the long part of a grade
  (minutes, not seconds).
- The **stage graph** is built from your extracted transistors, not from your labels: a stage is
  a channel-connected component (transistors joined through source/drain, rails excluded); its
  inputs are its gate nets, its outputs the nets that drive another stage's gates or leave the cell.
  - `STRUCT.fanin`: every stage has fan-in <= 4. The evidence lists each stage with its inputs,
    outputs and longest NMOS and PMOS series stacks.
  - `STRUCT.stages`: every input reaches X through the stages, in at least ceil(log4 8) = 2
    stages (the fewest a fan-in-4 tree needs). The evidence gives the count per input.
  - `STRUCT.buffer` (`za_and8_buf_1` only): X is driven by an inverter stage (one input, NMOS
    from X to VSS and PMOS from X to VDD, no series devices), reached from the tree through
    inverters only, and that inverter is stronger than the tree's output stage (the last stage with
    fan-in > 1): its NMOS and PMOS widths, each compared with the tree output stage's *weakest
    single conducting path* (series widths as 1/sum(1/W)). Value: the smaller of the two ratios,
    limit > 1.
- `DLY.measured`: the worst-input delay of your cell and of our reference of the other version,
  at the five typ loads and the slow point (8 inputs x 2 edges x 6 points x 2 cells transients).
- `DLY.bounds`: each version wins where the lecture says: in a `za_and8_buf_1` run your buffered
  cell is faster than our tree at 300 fF; in a `za_and8_tree_1` run your tree is faster than our
  buffered cell at 1 fF.
- `Q.WINS_FROM` (exact) and `Q.CROSSOVER_FF` (within **10 %** of the checker's crossover,
  computed from this run's measurement of your cell and our tree): `za_and8_buf_1` run only.

```
source .venv/bin/activate
zalabs grade lab06 my_and8.gds --top za_and8_buf_1 --answers answers.csv
zalabs grade lab06 my_and8.gds --top za_and8_tree_1                        # the tree
```
The reference measurement (both cells and the same function from kit cells, two sg13g2_and4_1
and an sg13g2_and2_1, with area, input capacitance, per-edge delays and crossovers) is in
docs/reports/lab06_and8.md; the model answers for the reference cells are in `solution/`
(written by `zalabs solution lab06`, re-checked against a fresh measurement by every `make`).

## Submission and points
For `zalabs grade-class` (a whole class at once): one folder per student, named by the student id,
holding these files (exact names; anything else is reported as an extra file, a missing required
file as `FILE.missing`). Each GDS holds one cell whose top cell carries the file's name, and is
graded as its own gradebook row (student, cell).

| file | role | required |
|---|---|---|
| `za_and8_tree_1.gds` | cell | yes |
| `za_and8_buf_1.gds` | cell | yes |
| `answers.csv` | answers | `za_and8_buf_1` |

`answers.csv` is graded in the `za_and8_buf_1` row only (the tree's row has no Q group).

Points per row, by check group (a check ID up to its first dot: `TPL.width` is in `TPL`). A group
scores its points only when every check of the group passes; a group that was not graded (an
earlier failure stopped it, a file was missing) scores nothing.

| group | `za_and8_tree_1` | `za_and8_buf_1` |
|---|---|---|
| TPL | 10 | 10 |
| PIN | 5 | 5 |
| DRC | 10 | 10 |
| ABUT | 5 | 5 |
| LVS | 10 | 10 |
| SIZE | 5 | 5 |
| EXT | 10 | 10 |
| STRUCT | 25 | 15 |
| DLY | 20 | 15 |
| Q | - | 15 |
