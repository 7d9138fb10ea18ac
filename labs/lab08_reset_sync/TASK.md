# Lab 8 - Reset synchroniser: asynchronous assert, synchronous release

A chip's reset comes from outside: a pin, a power-on detector, another clock domain. Its
*assertion* may be asynchronous (every flop must go to its reset state at once, even with no
clock running), but its *release* must not be: a flop whose RESET_B rises too close to a clock
edge (inside its recovery/removal window) may or may not take the edge, may go metastable, and
two flops of one design may leave reset one cycle apart. The standard answer is a reset
synchroniser: two flops in series, both cleared by the raw reset, the first with its D tied to 1.
Its output falls as soon as the reset comes and rises only at a clock edge, two edges after the
release; a release inside the first flop's window costs at most one more cycle, never a glitch.

You lay out `za_rstsync_1` with pins `CLK`, `RESET_B_IN` (inputs), `RESET_B_OUT` (output), `VDD`,
`VSS`, and show that it does this at typ, slow and fast.

## What it must do (stated, graded)
| | what `RESET_B_OUT` must do, at typ, slow and fast |
|---|---|
| assert | `RESET_B_IN` falls with the clock stopped low, and again stopped high: `RESET_B_OUT` (high before) at **0.1 VDD within 1.00 ns** of the input's 50 % point, and it stays low while the reset lasts |
| release (swept) | `RESET_B_IN` rises at 8 times spread over a 2.0 ns clock period, none nearer than 0.25 ns to a rising edge: `RESET_B_OUT` rises (50 %) **after the second rising CLK edge following the release, within 0.60 ns of that edge**, and not before: at or below 0.1 VDD until that edge, one rise through 50 %, at or above 0.9 VDD from 0.60 ns after it |
| release (window) | `RESET_B_IN` rises 160, 80 and 40 ps before a rising edge, at it, and 40 and 80 ps after it (inside the first flop's recovery/removal window): `RESET_B_OUT` rises after the second **or the third** rising edge following the release, as cleanly as above |

A rise that comes more than 0.60 ns after the last rising edge before it is a rise *between
edges* (an output that follows the input, or a metastable flop that resolves late): it fails.

Bench: your extracted cell (Magic, parasitic C), the kit's PSP models in ngspice; corners `typ` =
`mos_tt`, 1.20 V, 25 C; `slow` = `mos_ss`, 1.08 V, 125 C; `fast` = `mos_ff`, 1.32 V, -40 C (the
kit's Liberty corners). Every input edge linear with 20-80 % time 0.0966 ns (a kit Liberty index
point), 5 fF on `RESET_B_OUT`, a 2.0 ns clock (50 % duty). In the release runs the clock runs from
the start with `RESET_B_IN` low from the operating point; in the assert runs the cell is released
and clocked three times (its output high) before the clock stops.

## What to draw
On Lab 1's template (3.78 um high, 0.48 um sites, Metal1 rails, Metal1 pins with Metal1.text
labels, every pin reachable from a Metal2 track), kit DRC clean alone and abutted, working after
extraction: `EXT.function` runs the library's clocked bench (72 clock cycles, `RESET_B_IN`
asserted now and then and with the clock stopped high and low, the output sampled every cycle)
against `cells/za_rstsync_1.v` at typ, slow and fast.

Rules of the circuit:
- two flops (any static flop you can defend: clocked inverters, transmission gates), both
  cleared by `RESET_B_IN` directly, the first with a constant 1 as its data (no floating gate:
  a gate tied to a rail, or a first stage that only needs the pull-down a 1 asks for), its output
  the second flop's data, `RESET_B_OUT` the second flop's output;
- the reset must act in both clock phases (the assertion is graded with the clock stopped high
  and low);
- hand in your schematic `za_rstsync_1.cdl` (M-form device lines as the kit's CDL,
  `.SUBCKT za_rstsync_1 CLK RESET_B_IN RESET_B_OUT VDD VSS`): LVS compares your layout with it.
  Without it, LVS compares with the reference schematic `cells/za_rstsync_1.cdl`.

One way that works (the reference): two of the library's `za_dffr_1` flops (clocked-inverter
master-slave latches, the reset in the master's input stage and in the slave's feedback) sharing
one pair of clock inverters; the first flop's master input keeps only the clocked pull-down and
the reset PMOS (a D = 1 never uses the PMOS data stack).

## What to submit
1. `za_rstsync_1.gds`: your cell.
2. `za_rstsync_1.cdl`: your schematic (optional, see above).
3. `answers.csv` (`question,answer`), measured on your own extracted cell with the bench above:

   | question | answer |
   |---|---|
   | ASSERT_TYP_NS | at typ, clock stopped low: `RESET_B_IN` falling 50 % to `RESET_B_OUT` 50 %, in ns |
   | RELEASE_CLKQ_TYP_NS | at typ: the rising CLK edge after which `RESET_B_OUT` rises, 50 % to its 50 %, in ns (the mean over the swept releases) |
   | EDGES | after how many rising CLK edges `RESET_B_OUT` rises when the release is far from an edge |

## How it is graded
Besides TPL, PIN, DRC, ABUT, LVS and EXT.function as in Lab 1:
- for each corner `RSYNC.assert.CORNER` (value: the slower of the two assertions to 0.1 VDD),
  `RSYNC.release.CORNER` (value: the swept releases that fail; the evidence lists, per release,
  the edge the output followed and its delay) and `RSYNC.window.CORNER` (the same for the
  releases inside the window);
- `Q.DELAYS`: your two delays within **10 %** of the checker's; `Q.EDGES` exact.
- The RSYNC and Q checks need a cell that passes LVS (against your schematic): when LVS fails
  they are reported as not measured (failing), with the reason. They run when EXT.function fails:
  they tell you what the clocked bench cannot (an output that follows the input, one edge early,
  never released).

```
source .venv/bin/activate
zalabs grade lab08 za_rstsync_1.gds --cdl za_rstsync_1.cdl --answers answers.csv
```
The reference measurement (our cell beside two of the kit's `sg13g2_dfrbp_1` as the same
synchroniser: area, assert delay, release CLK->Q and clock energy) is in
docs/reports/lab08_reset_sync.md; the model answers for the reference cell are in `solution/`
(written by `zalabs solution lab08`).

## Submission and points
For `zalabs grade-class` (a whole class at once): one folder per student, named by the student id,
holding these files (exact names; anything else is reported as an extra file, a missing required
file as `FILE.missing`). The GDS holds one cell whose top cell carries the file's name.

| file | role | required |
|---|---|---|
| `za_rstsync_1.gds` | cell | yes |
| `za_rstsync_1.cdl` | schematic | no |
| `answers.csv` | answers | yes |

Points per row, by check group (a check ID up to its first dot: `RSYNC.window.slow` is in `RSYNC`).
A group scores its points only when every check of the group passes; a group that was not graded
(an earlier failure stopped it, a file was missing) scores nothing.

| group | points |
|---|---|
| TPL | 10 |
| PIN | 5 |
| DRC | 10 |
| ABUT | 5 |
| LVS | 10 |
| EXT | 15 |
| RSYNC | 35 |
| Q | 10 |
