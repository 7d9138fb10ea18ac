# Lab 7 - Two-flop synchroniser: the first stage's tau and the MTBF

A signal that comes from another clock domain (or from outside the chip) changes at any time.
The flip-flop that samples it sometimes catches it exactly at its edge and goes metastable: its
output hangs between the rails and resolves late, after a time that grows with the logarithm of
how close the data edge came. A second flip-flop one clock period later gives that first stage a
whole period to resolve. You lay out `za_sync2_1`, **two flip-flops in one row cell** (D -> Q1 ->
Q, both on the rising CLK edge), size its first stage for a small resolution time constant tau,
and find its mean time between failures.

## What to draw
`za_sync2_1` with pins `CLK`, `D` (inputs), `Q` (output), `VDD`, `VSS`, on Lab 1's template
(3.78 um high, 0.48 um sites, Metal1 rails, Metal1 pins with Metal1.text labels, every pin
reachable from a Metal2 track), kit DRC clean alone and abutted, working after extraction:
`EXT.function` compares it with `cells/za_sync2_1.v` (Q takes D two rising edges later) on the
library's clocked bench at typ, slow and fast. No reset is needed (say why in your schematic's
header if you add one: the reference leaves it out).

Rules of the circuit:
- two master-slave flip-flops clocked on the **same (rising) edge**; they may share their clock
  inverters (the reference does: one CLK pin load, no skew between the stages);
- the node between the stages is named **`Q1` in your schematic**: the checker finds it in your
  layout through the kit LVS's cross-reference with your schematic, so a layout that passes LVS
  has it; keep it short and light (`SYNC.node`, at most 3.0 fF extracted);
- you size the first stage: hand in your schematic `za_sync2_1.cdl` (M-form device lines as the
  kit's CDL, `.SUBCKT za_sync2_1 CLK D Q VDD VSS`). LVS compares your layout with it (W and L
  included). Without it, LVS compares with the reference schematic `cells/za_sync2_1.cdl`.

## The figures (measured on your extracted cell, graded)
| check | what | target |
|---|---|---|
| `SYNC.latency` | D changes once, a quarter period after a rising edge; Q must follow at the **second** rising edge after it and at no other edge (typ and slow, D rising and falling, 200 MHz) | 2 rising edges |
| `SYNC.node` | extracted capacitance of Q1 (Magic, C only: wiring, overlaps, fringes) | <= 3.0 fF |
| `SYNC.tau.typ`, `SYNC.tau.slow` | tau of the first stage, watched at Q1 | <= 60 ps (typ), <= 115 ps (slow) |
| `SYNC.mtbf` | MTBF at f_clk = 200 MHz, f_data = 20 MHz, typ and slow (value: the worse, log10 years) | >= 1000 years |

How tau, T_W and the MTBF are measured (the bench of `zalabs.metastab`, on the node Q1 of your
extracted cell): D rises `x` before the rising CLK edge (D and CLK 20-80 % 0.0966 ns); the
offset x_m at which the first stage just captures D is bisected to 0.1 fs; at offsets delta
beyond it (1 fs to 1 ps, three a decade) CLK->Q1 is fitted as t0 - tau ln(delta) over the
points pushed out by at least the nominal CLK->Q1; T_W = 2 exp((t0 - t_nom) / tau) (Ginosar
2011). Then

MTBF = exp(t_r / tau) / (T_W f_clk f_data), t_r = 1/f_clk - CLK->Q1 - setup of the second stage

with CLK->Q1 the nominal one (D far from the edge) and the second stage's setup time measured on
a copy of your netlist in which the first stage no longer drives Q1 and a source plays its
output (the library's criterion: Q's CLK->Q pushed out by at most 10 %), the worse edge's sum.
Corners: `typ` = `mos_tt`, 1.20 V, 25 C; `slow` = `mos_ss`, 1.08 V, 125 C.

## What to size, and the trade to explain
The first stage's master latch is what goes metastable when CLK rises with D at its edge: its
inverter (m1 -> mb1) and its clocked feedback (mb1 -> m1) form a loop whose small-signal
growth has the time constant tau ~ sqrt(C_m C_mb / (gm_E gm_fb)). The reference flop of the
library (`za_dff_1`'s 0.42 / 0.42 um latch devices) gives about 66 ps at typ and 125 ps at slow
on this bench: it misses the targets. Widen the loop's devices (the reference widens the master
inverter to 0.74 / 0.84 um) and measure again. In `answers.csv`, report your tau; in your
schematic's header, explain in a few lines what you paid for it: the wider devices load m1 and
mb1 themselves (tau falls less than the width grows), load D or the clocks where they are clocked
devices (CLK pin capacitance, clock energy every cycle), and take area (or channel space: a wider
device narrows the routing channel beside it). Also say what a 15 % smaller tau does to the MTBF
at slow (the reference: from about 10^2 to 10^4.7 years).

## What to submit
1. `za_sync2_1.gds`: your cell.
2. `za_sync2_1.cdl`: your schematic (optional, see above; `Q1` named).
3. `answers.csv` (`question,answer`), measured on your own extracted cell with the bench above:

   | question | answer |
   |---|---|
   | TAU_TYP_PS, TAU_SLOW_PS | tau of your first stage at typ and slow in ps (a number, e.g. `57.2`) |

## How it is graded
Besides TPL, PIN, DRC, ABUT, LVS and EXT.function as in Lab 1: `SYNC.latency` (whenever the
cell extracts), then `SYNC.node`, `SYNC.tau.typ`, `SYNC.tau.slow`, `SYNC.mtbf` and `Q.TAU` (your
two tau values within **10 %** of the checker's). These need a sound cell: when LVS or
EXT.function fails they are reported as not measured (failing), with the reason.

```
source .venv/bin/activate
zalabs grade lab07 za_sync2_1.gds --cdl za_sync2_1.cdl --answers answers.csv
```
The reference measurement (our cell beside two of the kit's `sg13g2_dfrbpq_1` in a row, with
the same benches: tau, T_W, CLK->Q1, setup of the second stage, MTBF, area, CLK pin load) is in
docs/reports/lab07_sync2.md; the model answers for the reference cell are in `solution/`
(written by `zalabs solution lab07`).

## Submission and points
For `zalabs grade-class` (a whole class at once): one folder per student, named by the student id,
holding these files (exact names; anything else is reported as an extra file, a missing required
file as `FILE.missing`). The GDS holds one cell whose top cell carries the file's name.

| file | role | required |
|---|---|---|
| `za_sync2_1.gds` | cell | yes |
| `za_sync2_1.cdl` | schematic | no |
| `answers.csv` | answers | yes |

Points per row, by check group (a check ID up to its first dot: `SYNC.tau.slow` is in `SYNC`).
A group scores its points only when every check of the group passes; a group that was not graded
(an earlier failure stopped it, a file was missing) scores nothing.

| group | points |
|---|---|
| TPL | 10 |
| PIN | 5 |
| DRC | 10 |
| ABUT | 5 |
| LVS | 10 |
| EXT | 10 |
| SYNC | 40 |
| Q | 10 |
