# Lab 9 - Reset glitch filter: a window that holds at typ, slow and fast

An active-low reset line (`RESET_B`) that crosses a chip picks up short low glitches (crosstalk,
ground bounce, a slow driver). A flip-flop whose asynchronous reset sees one of them loses its
state. You lay out `za_rstfilt_1`, a cell that **ignores low pulses on `RESET_B_IN` shorter than
a stated width and passes those longer than a second stated width**, from static CMOS, without
a clock, and you show that its window holds at all three corners.

## The window (stated, graded)
| | width (input 50 % to 50 %) | what `RESET_B_OUT` must do, at typ, slow and fast |
|---|---|---|
| blocked | every low pulse up to **0.40 ns** (and a burst of 5 of them, 0.40 ns apart) | stay at or above 0.9 VDD |
| passed | every low pulse from **1.80 ns** on | one clean low pulse: down to 0.1 VDD before the input rises again (the reset is seen whole), back to 0.9 VDD, one crossing of 50 % each way |

Between 0.40 ns and 1.80 ns the output is free: that is where your filter's *threshold* lies (the
narrowest low pulse that takes `RESET_B_OUT` to 50 % VDD). Also graded:
- a 20 ns reset asserts (`RESET_B_OUT` at 0.1 VDD) and holds it until the input rises: no output
  stuck high, none that drifts back up while the reset lasts;
- release: `RESET_B_OUT` back at 0.9 VDD within 0.40 ns of the input's rising 50 % point (the
  filter must not lengthen a reset by more than the shortest pulse it ignores);
- no glitch on the output: the burst above is ignored, every passed pulse crosses 50 % once each
  way, an input without pulses leaves the output alone.

Corners: `typ` = `mos_tt`, 1.20 V, 25 C; `slow` = `mos_ss`, 1.08 V, 125 C; `fast` = `mos_ff`,
1.32 V, -40 C (the kit's Liberty corners). Bench: your extracted cell (Magic, parasitic C), the
kit's PSP models in ngspice, input edges linear with 20-80 % time 0.0966 ns (a kit Liberty index
point; 0-100 % = 0.0966/0.6 ns), 5 fF on `RESET_B_OUT` (the load of the library's sign-off bench,
about one reset buffer's input).

Why the window is 0.40 / 1.80 ns and not narrower: the filter's time constant is a current into
a capacitance, and carrier mobility, threshold voltage and VDD all move it: in the reference the
threshold at slow is more than twice the one at fast (the measured thresholds are in
docs/reports/lab09_reset_glitch_filter.md), so the window must be wider than that spread. The
library's sign-off bench also wants a long reset's output
settled 1.96 ns after the input edge at slow, so 1.80 ns keeps the filter's own check the
stricter one.

## What to draw
`za_rstfilt_1` with pins `RESET_B_IN` (input), `RESET_B_OUT` (output), `VDD`, `VSS`, on Lab 1's
template (3.78 um high, 0.48 um sites, Metal1 rails, Metal1 pins with Metal1.text labels, every
pin reachable from a Metal2 track), kit DRC clean alone and abutted, working after extraction:
`EXT.function` compares it with `cells/za_rstfilt_1.v` (`RESET_B_OUT = RESET_B_IN` once settled,
on a 2 ns step bench at typ, slow and fast).

Rules of the circuit:
- static CMOS only: `sg13_lv_nmos` and `sg13_lv_pmos`, every stage a pull-up network and its
  complementary pull-down (`CMOS.static` evaluates every stage of your extracted transistors on
  every input vector: an output driven by both rails or by none fails). A MOS whose source and
  drain are the same net is a capacitor and allowed. No clock, no resistor layer.
- long-channel devices and series stacks are allowed: say in your schematic's header why you
  chose them.
- you size the cell: hand in your schematic `za_rstfilt_1.cdl` (M-form device lines as the kit's
  CDL, `.SUBCKT za_rstfilt_1 RESET_B_IN RESET_B_OUT VDD VSS`). LVS compares your layout with it
  (W and L included). Without it, LVS compares with the reference schematic
  `cells/za_rstfilt_1.cdl`. Only the `.SUBCKT za_rstfilt_1` block of your file is read.

One way that works (the reference): an inverter whose PMOS is weak (long channel) and whose NMOS
is strong charges an internal node slowly while the input is low and empties it at once when the
input rises; a long NMOS with source and drain on VSS adds capacitance to that node; an output
inverter restores the level. A pulse shorter than the node's charging time never reaches the
output, and every pulse starts from an empty node, so a burst is ignored too. (An OR of the input
with a delayed copy of itself filters single pulses but not a burst: the delayed copy of one low
pulse overlaps the next.)

## What to submit
1. `za_rstfilt_1.gds`: your cell.
2. `za_rstfilt_1.cdl`: your schematic (optional, see above).
3. `answers.csv` (`question,answer`), measured on your own extracted cell with the bench above:

   | question | answer |
   |---|---|
   | THRESHOLD_TYP_NS, THRESHOLD_SLOW_NS, THRESHOLD_FAST_NS | your threshold at each corner in ns (a number, e.g. `0.83`) |
   | SHORTEST | the corner with the shortest threshold: `TYP`, `SLOW` or `FAST` |

## How it is graded
Besides TPL, PIN, DRC, ABUT, LVS and EXT.function as in Lab 1:
- `CMOS.static`: the stages of your extracted transistors, each evaluated on every input vector;
  the evidence lists each stage and each MOS capacitor.
- For each corner, `FILT.block.CORNER` (value: your threshold; pulses of 0.10, 0.20, 0.30 and
  0.40 ns leave the output at or above 0.9 VDD, and the threshold is above 0.40 ns) and
  `FILT.pass.CORNER` (pulses of 1.80, 2.70 and 4.50 ns come through clean, and the threshold is
  below 1.80 ns). The threshold is found by a sweep of 12 widths from 0.10 ns to 7.2 ns and 12 more
  between the two that bracket it.
- `FILT.assert` (value: the highest output level from the assertion until the input rises),
  `FILT.release` (value: the slowest release), `FILT.glitch` (value: the glitches found; a burst
  counts where one of its pulses alone is ignored - else `FILT.block` has already failed).
- `Q.THRESHOLD`: your three thresholds within **10 %** of the checker's; `Q.SHORTEST` exact.
- The FILT and Q checks need a sound cell: when LVS or EXT.function fails they are reported as
  not measured (failing), with the reason.

```
source .venv/bin/activate
zalabs grade lab09 za_rstfilt_1.gds --cdl za_rstfilt_1.cdl --answers answers.csv
```
The reference measurement (our cell beside the kit's nearest constructions: a delay gate with an
OR2, and a two-flop synchronous filter, with area, window per corner and energy) is in
docs/reports/lab09_reset_glitch_filter.md; the model answers for the reference cell are in
`solution/` (written by `zalabs solution lab09`, re-checked against a fresh measurement by every
`make`).

## Submission and points
For `zalabs grade-class` (a whole class at once): one folder per student, named by the student id,
holding these files (exact names; anything else is reported as an extra file, a missing required
file as `FILE.missing`). The GDS holds one cell whose top cell carries the file's name.

| file | role | required |
|---|---|---|
| `za_rstfilt_1.gds` | cell | yes |
| `za_rstfilt_1.cdl` | schematic | no |
| `answers.csv` | answers | yes |

Points per row, by check group (a check ID up to its first dot: `FILT.block.fast` is in `FILT`).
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
| CMOS | 10 |
| FILT | 30 |
| Q | 10 |
