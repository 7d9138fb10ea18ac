# Lab 2 - NAND2 delay over all six input transitions

Lecture: "VLSI Design 2021-22, Lecture 9: CMOS Static Logic", section "Static Two-Input NAND Gate": noise margins and delays of a NAND2 depend on the input pattern. The lecture's table
lists six patterns; you measure them on your own SG13G2 cell.

## What to submit
1. `za_nand2_1` as in Lab 1 (same schematic `cells/za_nand2_1.cdl`: B drives the NMOS
   next to Y, A the NMOS next to VSS). It is graded again with every Lab 1 check except the sizing
   table, and it must work after extraction.
2. `delays.csv`, your measured 50 % delays in ps:

   ```
   transition,corner,load,delay_ps
   T1,typ,fo4,142.9
   ...
   ```
   24 rows: the six transitions x corners `typ` and `slow` x loads `fo4` and `23.4f`.

   | id | pattern (lecture) | output |
   |---|---|---|
   | T1 | A=B=0->1 (both switch together) | falls |
   | T2 | A=1, B=0->1 | falls |
   | T3 | A=0->1, B=1 | falls |
   | T4 | A=B=1->0 (both switch together) | rises |
   | T5 | A=1, B=1->0 | rises |
   | T6 | A=1->0, B=1 | rises |

   Bench: the extracted netlist of your cell (parasitic C), the kit's PSP models, input ramp linear
   with 20-80 % time 0.0966 ns (0-100 % = 0.0966/0.6 ns), delay from input 50 % to output 50 %.
   Corners: `typ` = `.lib cornerMOSlv.lib mos_tt`, 1.20 V, 25 C; `slow` = `mos_ss`, 1.08 V, 125 C.
   Loads: `23.4f` = 23.4 fF (a kit Liberty index point); `fo4` = 4 x the input capacitance of your
   cell's pin A (B held at 1) at typ, measured as the charge the A source delivers over a full
   0 -> VDD ramp divided by VDD (the checker prints the value it measured).
3. `answers.csv` (`question,answer`), answered from your numbers at typ and fo4:
   - Q1: the slowest of T1..T6 (answer `T1`..`T6`).
   - Q2: the fastest transition with a rising output (`T4`, `T5` or `T6`).
   - Q3: the faster of T2 and T3 (`T2` or `T3`).
   - Q4: why: `NEAR_OUTPUT_LAST` if the faster one switches the input that drives the NMOS next to
     the output (its inner node had already been pulled to VSS, only Y is discharged), or
     `NEAR_RAIL_LAST` if it switches the NMOS next to VSS.

## How it is graded
The checker extracts your cell (Magic, C only), measures the 24 delays itself with the same bench
(`DLY.measured`), compares your table with its measurement: every row within **10 %**
(`DLY.table`), and checks each answer against what its numbers say (`Q.Q1`..`Q.Q4`; Q4 also uses
the transistor order it finds in your extracted netlist). Plus TPL, PIN, DRC, ABUT, LVS and
EXT.function as in Lab 1.

```
source .venv/bin/activate
zalabs grade lab02 my_nand2.gds --table delays.csv --answers answers.csv
```
The reference measurement (ours beside the kit's sg13g2_nand2_1) is in
docs/reports/lab02_nand2_delay.md; the model answers for the reference cell are in `solution/`
(written by `zalabs solution lab02`, re-checked against a fresh measurement by every `make`).

## Submission and points
For `zalabs grade-class` (a whole class at once): one folder per student, named by the student id,
holding these files (exact names; anything else is reported as an extra file, a missing required
file as `FILE.missing`). Each GDS holds one cell whose top cell carries the file's name, and is
graded as its own gradebook row (student, cell).

| file | role | required |
|---|---|---|
| `za_nand2_1.gds` | cell | yes |
| `delays.csv` | table | yes |
| `answers.csv` | answers | yes |

Points per row, by check group (a check ID up to its first dot: `TPL.width` is in `TPL`). A group
scores its points only when every check of the group passes; a group that was not graded (an
earlier failure stopped it, a file was missing) scores nothing.

| group | points |
|---|---|
| TPL | 10 |
| PIN | 5 |
| DRC | 10 |
| ABUT | 5 |
| LVS | 10 |
| EXT | 10 |
| DLY | 30 |
| Q | 20 |
