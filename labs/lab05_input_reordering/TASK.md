# Lab 5 - Input re-ordering: the critical input next to the output

Lecture: "VLSI Design 2021-22, Lecture 9: CMOS Static Logic", section "Design Technique 2: Input re-ordering": an input is *critical* if it is the last
of all inputs to assume a stable value; putting the critical-path transistors closer to the output
of the gate can give a speed-up. You lay out one NAND3 twice and measure that speed-up.

## The timing situation
`Y = !(A & B & C)`. B and C come from short paths and are stable early; **A comes from a long path
and arrives last.** All NMOS are W = 0.74 um, all PMOS W = 1.12 um, L = 0.13 um (the kit's baseline
widths), so the two layouts differ only in the order of the series NMOS.

## What to submit
1. `za_nand3_cout_1` (required): the critical input on the NMOS next to Y. Schematic
   `cells/za_nand3_cout_1.cdl` (series stack from Y: A, B, C).
2. `za_nand3_crail_1` (optional, the baseline): the critical input on the NMOS next to VSS.
   Schematic `cells/za_nand3_crail_1.cdl` (stack from Y: C, B, A). You may grade your own baseline too.

   Both cells: Lab 1's template (3.78 um high, 0.48 um sites, rails, Metal1 pins with
   Metal1.text labels A, B, C, Y, VDD, VSS), kit DRC alone and abutted, LVS, the sizes above
   (`SIZE`), and working after extraction (`EXT.function`) - the same sign-off as the Lab 1 cells.
3. `answers.csv` (`question,answer`):

   | question | answer |
   |---|---|
   | CRITICAL | the critical input (`A`, `B` or `C`) |
   | SPEEDUP_TYP_1F, SPEEDUP_TYP_23.4F, SPEEDUP_SLOW_1F, SPEEDUP_SLOW_23.4F | speed-up in % (a number, e.g. `12.3`) |
   | LOAD | where re-ordering gains more at typ: `LIGHT` (1 fF) or `HEAVY` (23.4 fF) |

   Speed-up = (t_rail - t_out) / t_rail x 100, where t is the *critical-input delay*: the
   critical input rises last (the other two already high), Y falls, 50 % to 50 %;
   t_out = your `za_nand3_cout_1`, t_rail = **our reference** `za_nand3_crail_1`
   (`zalabs build` writes it to `build/gds/za_nand3_crail_1.gds`; the checker builds it from source).

   Bench: the extracted netlist (Magic, parasitic C), the kit's PSP models, input ramp linear with
   20-80 % time 0.0966 ns (0-100 % = 0.0966/0.6 ns). Loads on Y: `1F` = 1 fF and `23.4F` = 23.4 fF
   (two kit Liberty index points). Corners: `TYP` = `.lib cornerMOSlv.lib mos_tt`, 1.20 V, 25 C;
   `SLOW` = `mos_ss`, 1.08 V, 125 C.

## How it is graded
One cell per run. The checker:
- reads the NMOS series stack from **your extracted netlist** (walking from Y to VSS through the
  transistors, not trusting the labels' positions) and names the input it finds next to Y
  (`za_nand3_cout_1`) or next to VSS (`za_nand3_crail_1`). `ORD.critical` passes when that input is
  the CRITICAL you declared; `Q.CRITICAL` when your CRITICAL is the input that arrives last above.
- builds our reference of the *other* layout from source, extracts it, and measures the
  critical-input delay of both at 2 corners x 2 loads (`DLY.measured`, 8 transients).
- `ORD.speedup`: the next-to-Y layout must be faster than the next-to-VSS layout at every corner
  and load (speed-up > 0 %). In a `za_nand3_crail_1` run this is our `za_nand3_cout_1` against
  your baseline.
- in the `za_nand3_cout_1` run only: `Q.SPEEDUP`, each of your four speed-ups within
  **2.0 percentage points** of the checker's; `Q.LOAD` against the checker's numbers.
- plus TPL, PIN, DRC, ABUT, LVS, SIZE and EXT.function as in Lab 1.

Pin labels alone do not make the order: a layout whose label A sits on the pad that drives the
NMOS next to VSS fails LVS, and `ORD.critical` names the input the transistors really put next to Y.

```
source .venv/bin/activate
zalabs grade lab05 my_nand3.gds --top za_nand3_cout_1 --answers answers.csv
zalabs grade lab05 my_nand3.gds --top za_nand3_crail_1 --answers answers.csv   # optional
```
The reference measurement (both layouts and the kit's sg13g2_nand3_1, every input arriving last)
is in docs/reports/lab05_input_reordering.md; the model answers for the reference cells are in
`solution/` (written by `zalabs solution lab05`, re-checked against a fresh measurement by every
`make`).

## Submission and points
For `zalabs grade-class` (a whole class at once): one folder per student, named by the student id,
holding these files (exact names; anything else is reported as an extra file, a missing required
file as `FILE.missing`). Each GDS holds one cell whose top cell carries the file's name, and is
graded as its own gradebook row (student, cell).

| file | role | required |
|---|---|---|
| `za_nand3_cout_1.gds` | cell | yes |
| `za_nand3_crail_1.gds` | cell | no |
| `answers.csv` | answers | yes |

`za_nand3_crail_1.gds` (your own baseline) is graded when present; its row asks only Q.CRITICAL.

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
| SIZE | 5 |
| EXT | 10 |
| ORD | 15 |
| DLY | 10 |
| Q | 20 |
