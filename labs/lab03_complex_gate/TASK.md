# Lab 3 - A complex gate sized shortest-path-first and worst-path-first

Lecture: "VLSI Design 2021-22, Lecture 9: CMOS Static Logic", sections "Transistor Sizing for a Complex Gate: Shortest Path
First Sizing" and "Transistor Sizing for a Complex Gate: Worst Path First Sizing", for OUT = !(D + A.(B + C)).
The lecture sizes the pull-up two ways and claims that worst-path-first (WPF) needs **less area**
(total Wp 21 instead of 24 units), has a **better best case** (R_eff 0.66 instead of 0.75) and a
**larger spread** of delays over the input patterns. You lay out both, and measure.

## The function and the networks
Y = !(D + A.(B + C)), pins A, B, C, D, Y, VDD, VSS.

- Pull-down (NMOS): D from Y to VSS, in parallel with A in series with (B || C); **A next to Y**.
- Pull-up (PMOS), its dual: D at VDD, in series with (A || (C in series with B)); the inner node
  x1 lies between D and the rest; in the B/C chain **B is next to x1 and C next to Y**.

## Widths: the lecture's units in SG13G2
The lecture's widths are relative units (its inverter-equivalent PMOS path has 2 units). We take

| | unit | D | A | B | C | sum of PMOS W |
|---|---|---|---|---|---|---|
| `za_aoi_spf_1` PMOS (SPF: 4/4/8/8 units) | 0.14 um | 0.56 | 0.56 | 1.12 | 1.12 | 3.36 um (24 units) |
| `za_aoi_wpf_1` PMOS (WPF: 6/3/6/6 units) | 0.14 um | 0.84 | 0.42 | 0.84 | 0.84 | 2.94 um (21 units) |
| both cells, NMOS (1/2/2/2 units) | 0.37 um | 0.37 | 0.74 | 0.74 | 0.74 | |

L = 0.13 um everywhere. Why these units:
- **PMOS 0.14 um**: the largest unit for which the widest PMOS of either scheme (SPF's 8-unit B
  and C) is one finger of 1.12 um, the kit inverter's PMOS, which one finger of our PMOS row
  holds. Every width is then a multiple of 0.14 um, on the kit's 0.005 um grid, and the ratios of
  the lecture are kept exactly (WPF's A = 0.42 is exactly half of 0.84).
- **NMOS 0.37 um**: half of the kit inverter's 0.74 um NMOS. The pull-down D = 1, A = B = C = 2
  units is inverter-equivalent on every path (D alone: 1 unit; A in series with B or C: 2 + 2 in
  series = 1 unit), the same in both cells, so the two cells differ only in the pull-up.

Both reference cells build DRC- and LVS-clean with the kit's Magic device generator at these
widths. The kit's LVS compares each transistor's W with the schematic, so these are the widths
you draw: the schematics are `cells/za_aoi_spf_1.cdl` and `cells/za_aoi_wpf_1.cdl`.

## What to submit
1. `za_aoi_spf_1` and/or `za_aoi_wpf_1`, each its own top cell and graded on its own. **The top-cell
   name declares the sizing scheme** the cell must follow (`spf` = shortest path first, `wpf` =
   worst path first). Lab 1's template (3.78 um high, 0.48 um sites, rails, Metal1 pins with
   Metal1.text labels A, B, C, D, Y, VDD, VSS), kit DRC alone and abutted, LVS and EXT.function as
   in Lab 1.
2. `answers.csv` (`question,answer`; one file for both cells), each answer `SPF` or `WPF` (or `SAME`
   when the two numbers are equal), from your measurement at typ, rising output (the pull-up, the
   network the schemes size differently):

   | question | answer: the scheme with ... |
   |---|---|
   | AREA | the smaller total PMOS width (sum of W) |
   | BEST | the faster best-case delay |
   | WORST | the faster worst-case delay |
   | SPREAD | the larger spread (worst - best) of the delays |

   Best, worst and spread are taken over every single-input transition below with Y rising.

## The transitions and the bench
Every single-input transition that toggles Y: each input switching in both directions, with the
other three held at every combination for which Y follows it. That is 20 transitions (D: 5
combinations, A: 3, B: 1, C: 1; x 2 directions), 10 with Y rising. The checker prints them
(`DLY.measured`), e.g. `Df_A1B0C0` = D falls 1 -> 0 with A = 1, B = C = 0: Y rises through D, C and B.

Bench: the extracted netlist of the cell (Magic, parasitic C only), the kit's PSP models, input
ramp linear with 20-80 % time 0.0966 ns (0-100 % = 0.0966/0.6 ns), delay from input 50 % to
output 50 %, **load on Y 23.4 fF** (a kit Liberty load index point; the same load for both cells,
so the two schemes are compared on one load). Corners: `typ` = `.lib cornerMOSlv.lib mos_tt`,
1.20 V, 25 C; `slow` = `mos_ss`, 1.08 V, 125 C.

## How it is graded
One cell per run. Besides TPL, PIN, DRC, ABUT, LVS and EXT.function (Lab 1):
- `SIZE.scheme`: the checker reads the pull-up from **your LVS-extracted layout netlist** (the
  transistors' own connections, not where the labels sit): the PMOS at VDD is the D position, the
  one from x1 to Y the A position, the two in series from x1 to Y the B/C chain. It names the scheme
  the widths follow: **SPF** when D = A and B = C = 2 D, **WPF** when D = B = C and A = D / 2, each
  within **0.005 um** (one grid step); otherwise `neither`. Passes when that is the scheme your
  cell's name declares and each position is gated by its own input (B and C may sit either way
  round in the chain).
- `SIZE.pdn`: the pull-down, read the same way: A = B = C = 2 D within 0.005 um, each position
  gated by its own input.
- `DLY.measured`: the checker measures all 20 transitions at typ and slow on your extracted cell
  beside our reference of the same scheme and our reference of the other scheme, both built from
  source in the same run (120 transients, one ngspice pool).
- `DLY.bounds`: at each corner, the worst and the best delay of each output edge (8 numbers) at
  most **10 %** above our reference's of the same scheme.
- `AREA.cell`: your footprint (prBoundary) no larger than our reference's (built in the run; the
  evidence prints both sizes).
- `AREA.gate`: your total transistor gate area (sum of W x L) at most 10 % above our reference's.
- `Q.AREA`, `Q.BEST`, `Q.WORST`, `Q.SPREAD`: your answers against the checker's numbers for **your
  cell** and **our reference of the other scheme** (in a `za_aoi_spf_1` run: your SPF against our
  WPF; in a `za_aoi_wpf_1` run: our SPF against your WPF).

Labels alone do not make the circuit: a layout whose pad named D drives the PMOS in the A position
fails LVS, EXT.function and `SIZE.scheme` even though its widths read as SPF. A pull-up whose D is
wide and whose B/C chain is narrow is `neither` scheme and fails `SIZE.scheme`.

```
source .venv/bin/activate
zalabs grade lab03 my_aoi.gds --top za_aoi_spf_1 --answers answers.csv
zalabs grade lab03 my_aoi.gds --top za_aoi_wpf_1 --answers answers.csv
```
The reference measurement (both cells and the kit's nearest realisation, `sg13g2_or2_1` driving
`sg13g2_a21oi_1`, every transition, typ and slow, whether our numbers reproduce the lecture's claims)
is in docs/reports/lab03_complex_gate.md; the model answers for the reference cells are in
`solution/` (written by `zalabs solution lab03`, re-checked against a fresh measurement by every
`make`).

## Submission and points
For `zalabs grade-class` (a whole class at once): one folder per student, named by the student id,
holding these files (exact names; anything else is reported as an extra file, a missing required
file as `FILE.missing`). Each GDS holds one cell whose top cell carries the file's name, and is
graded as its own gradebook row (student, cell).

| file | role | required |
|---|---|---|
| `za_aoi_spf_1.gds` | cell | no |
| `za_aoi_wpf_1.gds` | cell | no |
| `answers.csv` | answers | yes |

Either cell or both (each is a row); a student with neither gets one `FILE.missing` row.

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
| SIZE | 15 |
| DLY | 10 |
| AREA | 5 |
| Q | 20 |
