# Lab 4 - NAND4 progressive sizing and the Elmore chain delay

Lecture: "VLSI Design 2021-22, Lecture 9: CMOS Static Logic", sections "Chain Network
Elmore Delay", "Fanin considerations" and "Design Technique 1: Progressive sizing":
tpHL = 0.69 * sum_i C_i (R_1 + ... + R_i), R_1 the FET at the rail, C_N the output with its load.
"The FET closest to the output should be the smallest." You check this on SG13G2 with your own
layout, your own Elmore estimate and your own transient measurement.

## What to submit
1. Two cells, each graded on its own (`zalabs grade lab04 CELL.gds ...`):
   - `za_nand4_1`: Y = !(A & B & C & D), NMOS stack from Y: A, B, C, D (D next to VSS), every NMOS
     the same width (schematic `cells/za_nand4_1.cdl`: 0.74 um), four PMOS 1.12 um in parallel;
   - `za_nand4ps_1`: the same with a progressively sized stack: the NMOS next to Y the smallest,
     each one nearer VSS strictly wider (schematic `cells/za_nand4ps_1.cdl`: 0.74, 0.81, 0.88, 0.95 um).
   Template, pins, DRC, abutment, LVS and EXT.function as in Lab 1 (the kit's LVS also compares
   each transistor's W with the schematic); the sizing rule is checked again from your Magic
   extracted netlist (`SIZE`, below).
2. `elmore.csv`, your Elmore estimate and your own transient delay, one block per cell:

   ```
   cell,quantity,value
   za_nand4ps_1,R1_ohm,<R_1 in ohm>
   za_nand4ps_1,C1_fF,<C_1 in fF>
   za_nand4ps_1,V1_V,<V_1 in V>
   ... (R, C, V for i = 2, 3, 4)
   za_nand4ps_1,tpHL_ps,<your Elmore estimate in ps>
   za_nand4ps_1,tpHL_sim_ps,<your transient tpHL in ps>
   ```
   Chain index i = 1..4 counts from VSS, as the lecture: FET 1 is the NMOS next to VSS, node i is
   the node above FET i (node 4 is Y). Per i: `Ri_ohm`, `Ci_fF`, `Vi_V` (below); then `tpHL_ps`
   (your Elmore estimate) and `tpHL_sim_ps` (your transient measurement, same conditions).
3. `answers.csv` (`cell,question,answer`), one block per cell, from your numbers at 10 fF:
   - Q1: the input (A..D) whose rising edge, arriving last with the other three inputs already
     high, gives the slowest tpHL.
   - Q2: is your Elmore estimate `OVER` or `UNDER` your transient tpHL?

## The Elmore estimate, exactly as the checker recomputes it
Everything at typ (`.lib cornerMOSlv.lib mos_tt`, 1.20 V, 25 C) on your Magic C-only extracted
netlist (as `zalabs grade` extracts it) with the kit's PSP models.

- **Which transition.** The worst case of the chain model: the input of the FET next to VSS
  (D) rises last, A, B and C are already high. Before the edge D is off and A, B, C are on, so
  every inner node has been charged from Y through the on FETs: all of C_1..C_3 hold charge and
  the whole chain discharges through the FET next to VSS, which is what the lecture's sum
  describes. (If A rose last instead, the inner nodes would already sit at 0 V.)
  C_L = **10 fF** on Y; input ramp linear, 20-80 % time **0.0186 ns** (0-100 % = 0.0186/0.6 ns),
  the kit Liberty's smallest slew index, close to the step the Elmore model assumes.
- **R_i = Rw / W_i**, W_i the FET's width in um in your extracted netlist (parallel fingers with
  the same gate between the same two nodes add up). **Rw (ohm um)** is calibrated with one kit
  NMOS (`sg13_lv_nmos w=0.74u l=0.13u`), source and bulk at 0 V, drain held at VDD by 10 MOhm
  and loaded by 10 fF, and a second one by 30 fF; gate ramped 0 -> VDD with the ramp above;
  t50 = input 50 % to drain 50 %: Rw = 0.74 * (t50(30 fF) - t50(10 fF)) / (0.69 * 20 fF).
  (The FET's own capacitance and the input ramp cancel in the difference.)
- **V_i**: the voltage of node i before the edge: the DC operating point with D = 0 and
  A = B = C = VDD (the inner nodes end near VDD - Vtn; Y at VDD).
- **C_i = Q_i / V_i**, Q_i the charge node i gives up from V_i to 0 V:
  - wiring and overlap: the node's total extracted capacitance (every C element of your
    extracted netlist touching the net, coupling caps counted in full) times V_i;
  - junctions: Magic's C-only extraction does not hold the diffusion capacitance, it sits in
    the device model (AD/AS/PD/PS on each extracted transistor line). For every transistor
    terminal (drain or source) on node i: a copy of that transistor (its extracted line, same
    model and parameters), turned off (NMOS: gate, other terminal and bulk at 0 V; PMOS: at VDD),
    the terminal driven by a source ramping VDD -> 0 V in 100 ps; its charge is the integral of
    that source's current from the moment the ramp passes V_i to the end;
  - for node 4 (Y) add C_L * VDD (C_4 then includes the 10 fF).
- **tpHL = 0.69 * sum_i (C_i V_i / VDD) * (R_1 + ... + R_i).** Each node counts with the charge
  it really holds (the first moment of an RC ladder released from those initial voltages); with
  every V_i = VDD this is the lecture's formula.
- What the estimate leaves out (the reason it is not the transient): the inversion charge of the
  on FETs, and the upper FETs' weaker drive (their source rises above VSS, body effect); Rw is
  one FET's average over its swing. The checker prints its estimate beside the transient and
  yours; that comparison is reported, not graded.
- `tpHL_sim_ps`: the 50 % delay of that same transition (D last, 10 fF, 0.0186 ns, typ) on your
  extracted netlist in ngspice.

## How it is graded
```
source .venv/bin/activate
zalabs grade lab04 za_nand4ps_1.gds --table elmore.csv --answers answers.csv
```
- TPL, PIN, DRC, ABUT, LVS, EXT.function as in Lab 1 (EXT: every vector and single-input
  transition of the extracted cell at typ, slow and fast agrees with the Verilog model).
- `SIZE.progressive` (za_nand4ps_1): the series NMOS stack found in your extracted netlist from Y
  to VSS (`zalabs.delay.stack_order`), each FET's W: widths **strictly increasing** from Y to
  VSS (a step of 0.001 um or less counts as equal and fails). `SIZE.uniform` (za_nand4_1): all
  equal within 0.001 um.
- `ELM.estimate`: the checker's own Elmore estimate as above, with every term, printed beside the
  transient tpHL and yours (passes when it could be computed).
- `ELM.table`: your `Ri_ohm`, `Ci_fF` and `tpHL_ps` each within **10 %** of the checker's, `Vi_V`
  within **0.05 V**.
- `DLY.measured`: tpHL with each input rising last (the others high) at 1, 5, 10, 20, 50 and
  100 fF, typ, 0.0186 ns (24 transients, all must complete); the Elmore estimate at each load is
  printed beside them.
- `DLY.table`: your `tpHL_sim_ps` within **10 %** of the checker's measurement.
- `Q.Q1`, `Q.Q2`: your answers against what the checker's numbers say.

What progressive sizing gives on SG13G2 (load sweep, speed-up, area and input capacitance cost,
the kit's sg13g2_nand4_1 beside ours, same bench) is in docs/reports/lab04_progressive_sizing.md.
The model answers for the reference cells are in `solution/` (`table.csv`, `answers.csv`, written
by `zalabs solution lab04`, re-checked against a fresh measurement by every `make`).

## Submission and points
For `zalabs grade-class` (a whole class at once): one folder per student, named by the student id,
holding these files (exact names; anything else is reported as an extra file, a missing required
file as `FILE.missing`). Each GDS holds one cell whose top cell carries the file's name, and is
graded as its own gradebook row (student, cell).

| file | role | required |
|---|---|---|
| `za_nand4_1.gds` | cell | yes |
| `za_nand4ps_1.gds` | cell | yes |
| `elmore.csv` | table | yes |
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
| SIZE | 10 |
| ELM | 15 |
| DLY | 10 |
| Q | 15 |
