# zalabs - graded standard-cell layout labs for IHP SG13G2

On a fresh machine, from this folder (a copy of `../shared` beside it holds the lecture):

```
make        # set up .venv, build every reference cell and its views, sign off, grade each with its lab's checker, write reports
make test   # every step of `make` (reports compared, not written) plus the blocks and the tests, with a summary (.ci/run calls this)
```

### What the machine must have, and what is installed
- Come with the machine image and are only checked (`make setup` prints one line for each that
  is missing, and stops with exit 2): `magic`, `netgen`, `klayout`, `ngspice`, `iverilog`, `vvp`,
  `yosys`, `openroad`, `sta`, `git` on PATH; OpenROAD-flow-scripts at `$FLOW_HOME`; the IHP
  SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`; `$PYTHON_EXE`, a Python with the klayout module (it runs
  the kit's run_drc.py and run_lvs.py). A `PDK_ROOT` that is unset or holds no `ihp-sg13g2`
  stops `make`, `zalabs grade` and `zalabs grade-class` at once with exit 2 and one line naming it
  (tests/test_setup.py tries a kit folder holding only a made-up kit, `nokit`).
- Installed by `.ci/run` from Debian's packages (`apt-get update`, then `apt-get install
  --no-upgrade`): `make`, `git`, `python3`, `python3-venv` (the venv), `time` (ORFS times its
  steps with it), `ca-certificates` (pip over HTTPS). Then `.ci/run` sets `HOME` to a new empty
  folder and runs `make test`; it passes so, as
  `env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME PYTHON_EXE=$PYTHON_EXE bash .ci/run`.
- Installed by the Makefile into `.venv` from PyPI, pinned in `requirements.txt`: klayout,
  pytest and its dependencies, setuptools (this package is installed editable without build
  isolation, so nothing unpinned is fetched).
- `PDK=ihp-sg13g2` is set for every tool the project starts (the Makefile exports it, and
  `zalabs` sets it for the tools it runs): the kit's ngspice `.spiceinit` loads its OSDI device
  models from `$PDK_ROOT/$PDK/...`, and this machine's default `PDK` names another kit, with which
  ngspice cannot load the PSP models.

Then `source .venv/bin/activate` and grade a student's cell:

```
zalabs grade lab01 STUDENT.gds [--top NAME] [--table FILE.csv] [--answers FILE.csv] [--cdl CELL.cdl] [--json REPORT.json]
```
`--cdl` is the student's own schematic, for a lab in which the student sizes the cell (lab09): LVS
compares the layout with it (W and L included) instead of `cells/NAME.cdl`; only its
`.SUBCKT NAME` block of M-form device lines is read, and a file without one fails LVS with the
reason. In a class folder it is `CELL.cdl` (role `schematic` in the lab's TASK.md).

## The labs (lecture: docs/references, copied from ../shared/references by `make references`)
| lab | cells (reference) | what is graded beyond the sign-off |
|---|---|---|
| lab01_duals | za_inv_1, za_nand2_1, za_nor2_1 | NAND2/NOR2 as duals, sizing table |
| lab02_nand2_delay | za_nand2_1 | the six input transitions (typ/slow, 2 loads), submitted table within 10 %, the lecture's questions |
| lab03_complex_gate | za_aoi_spf_1, za_aoi_wpf_1 | !(D + A(B+C)) shortest- vs worst-path-first: scheme from the extracted widths, delays of every toggling transition, area |
| lab04_progressive_sizing | za_nand4_1, za_nand4ps_1 | progressive widths, Elmore recomputed from extracted caps vs transient vs the student's estimate, load sweep |
| lab05_input_reordering | za_nand3_cout_1, za_nand3_crail_1 | critical input found in the extracted stack, measured speed-up |
| lab06_and8 | za_and8_tree_1, za_and8_buf_1 | fan-in per stage and the buffer stage found in the extracted netlist, load sweep and crossover |
| lab07_sync2 | za_sync2_1 | two flops in one row cell sharing a clock pair; the student sizes the first stage (their schematic, `--cdl`): the two-edge latency, the node between the stages (found through LVS, its extracted C), tau and T_W of the first stage at typ and slow, the MTBF at 200 MHz / 20 MHz beside two kit dfrbpq_1 |
| lab08_reset_sync | za_rstsync_1 | a reset synchroniser (two flops, the student's schematic, `--cdl`): the assertion within 1.00 ns with the clock stopped low and high, the release after exactly the second rising edge for 8 release times over the period and after the second or third inside the recovery/removal window, clean, at typ, slow and fast; the measurements run once LVS passes (EXT.function may fail: they say why); beside two kit dfrbp_1 |
| lab09_reset_glitch_filter | za_rstfilt_1 | the student sizes the filter (their schematic, `--cdl`); static CMOS stages from the extraction; the window (low pulses up to 0.40 ns ignored, from 1.80 ns passed) at typ, slow and fast with the threshold per corner, a burst ignored, a long reset held, prompt release; beside a kit delay gate + OR2 and a two-flop synchronous filter |

Each lab folder has `TASK.md` (what to draw, the rules, how to run the checker), `reference.py`
(the reference cells), hand-written `*.cdl` schematics and `*.v` models, `checker.py` (the list of
checks and the lab's own measurements) and `solution/` (model answers for the reference cells,
written by `zalabs solution LAB` and re-checked against a fresh measurement by every `make`).

## What `make` does and produces (all generated files under build/, git-ignored)
1. `setup`: a `.venv` (Python >= 3.11) with the pinned PyPI packages of `requirements.txt`
   (klayout, pytest) and this package; checks `$PDK_ROOT/ihp-sg13g2` (when the Makefile is read,
   before anything runs) and the tools.
2. `references`: `cp ../shared/references/* docs/references/`.
3. `cells` (`zalabs build`): every lab's reference cells from source. Transistors come from
   Magic's IHP generators (`sg13g2::sg13_lv_nmos_draw` / `sg13_lv_pmos_draw`, all devices of a
   build in one batched Magic call), placed and wired with klayout.db on the cell template
   (`src/zalabs/template.py`); multi-stage cells are composed of our own cells joined by Metal2.
   `build/gds/CELL.gds`.
4. `signoff`: the kit's `run_drc.py --no_density` (full deck) once over every cell alone plus every
   cell's abutment array (beside itself, sg13g2_inv_1, sg13g2_nand2_1, sg13g2_fill_1 and sg13g2_fill_2, N/FN/FS/S, rows sharing
   rails), counted from the lyrdb; the kit's `run_lvs.py` against each hand-written CDL (verdict
   from the lvsdb and log: it exits 0 on a mismatch); every cell extracted (Magic, C only) and
   simulated on every input vector and single-input transition at typ/slow/fast against its
   Verilog model (iverilog); an XOR of Activ, GatPoly and Metal1 against every kit cell of the same
   width in all orientations (no kit look-alike).
5. `views-check`: LEF (`lef/zalabs.lef`) regenerated and compared with the committed one; LEF
   pins vs GDS; LEF antenna areas vs GDS (`LEF.antenna`: gate area on inputs, diffusion area on
   outputs, counted as the kit's LEF counts them, reproduced on every kit cell by
   tests/test_lef_antenna.py). The Liberty
   (`lib/zalabs_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`) is checked through its
   stamps (`lib/zalabs_stamps.json`, see "Liberty stamps" below): every cell's groups must carry
   the stamp of its current extracted netlist, catalogue entry and area, the characterisation
   sources and the kit files they read (`VIEW.stamps`), and a sample of cells (one of each
   group: single stage, multi-stage, complex, flop; `views.sample_cells`, picked by a seed made
   from the committed stamps, so the same sources check the same cells on any day and machine,
   and the sample moves to other cells whenever a stamp moves) is characterised
   afresh and must give the committed groups byte for byte (`VIEW.sample`); then one arc per
   cell re-simulated off the table grid within 10 % (flip-flops: CLK->Q and one setup value),
   every default arc the worst of its state arcs, OpenSTA reads the Liberty with no warning and
   times a chain. The library Verilog `lib/zalabs.v` (each cell's hand-written model
   `cells/NAME.v` with a kit-style specify block from the typical Liberty, delays at
   0.0966 ns / 0.0234 pF) and CDL `lib/zalabs.cdl` (every `cells/NAME.cdl`, name order) are
   regenerated and compared too. `make views` regenerates the committed files, characterising
   only the cells whose stamp is stale (`make views-full`: every cell; `make views-check-full`:
   the check with every cell characterised afresh; `make views-hdl`: only the Verilog and CDL).
6. `grade`: every lab grades its reference cells with its checker and the model answers.
7. `reports`: `docs/reports/*.md` (area beside the kit, one per lab with ours beside the kit's,
   every cell beside the kit cell it stands for, and `synth_gcd.md`: ORFS's gcd synthesised by
   yosys + ABC onto our typical Liberty alone and onto the kit's, the cells ABC picks of each).
   They hold only what the same sources give again on any machine; run times are benchmarks
   and stand in this README (`make test` compares the reports, so a figure that moved from run
   to run would fail it). `docs/reports/block.md` is written by `make block-compare`, not by
   `make`, and is not compared.

`make test` (`zalabs ci`) runs every step of `make` (the reports compared with the committed ones
instead of written) plus the blocks and pytest, in six stages, and prints a one-screen summary
with their times, then the list of figures not yet met (docs/NOT_MET.md), whatever the result:
- `cells`: every cell rebuilt from source;
- `check`: ONE batch with the sign-off of every cell, the labs' reference grades and every test
  case of tests/cases (one kit DRC run over all of them under one top, one kit LVS run, the
  extracted simulations); the results land in build/results for the tests to read;
- `views`: the views check above (LEF, Liberty stamps and the afresh sample, re-simulation,
  OpenSTA, Verilog and CDL);
- `reports`: every report of `make` regenerated under build/reports/regenerated and compared with
  the committed docs/reports line by line (a changed figure fails with the report, the line and
  both values), and docs/references with ../shared/references (`make reports-check` alone);
- `block`: za_block (every cell once) and ORFS's gcd on our cells only, each placed and routed
  by OpenROAD-flow-scripts (the detailed router's seed fixed, `OR_SEED=-1`, its own default:
  gcd routed with and without it is the same to the byte; each run a short TMPDIR of its own),
  kit DRC on the cores the run was given, deep LVS, STA with SPEF at three corners;
- `pytest`: the tests, which read the batch's and the blocks' results rather than run them
  again (the damage table, bounded grades of broken files, the class gradebook, the flop and
  Liberty harness tests on the kit's own cells).

Measured (`env -i HOME=$(mktemp -d) ... bash .ci/run` on fresh clones, 46 cells unless said,
labs 1-9, 2026-12-17), stage by stage in seconds:

| run | cells | check | views | reports | block | pytest | total |
|---|---:|---:|---:|---:|---:|---:|---:|
| 8 cores, quiet machine (2f550fd; 3 tests then failed on the make environment, mended in 0368f8c) | 30 | 294 | 301 | 366 | 443 | 684 | 35.3 min |
| 8 cores, a `make` on another clone beside it for its first 24 min (0368f8c, 503 tests) | 33 | 352 | 633 | 590 | 554 | 703 | 47.8 min |
| 2 cores, `taskset -c 0,1` (0474ac5, 503 tests; two gcd flows on the other 6 cores during its check stage) | 34 | 691 | 789 | 1017 | 706 | 1114 | 72.5 min |
| 6 cores, `taskset -c 0-5` (60b86f4, 513 tests; a flop characterisation on the other 2 cores throughout) | 56 | 593 | 622 | 713 | 614 | 1240 | 63.9 min |
| 8 cores, 54 cells (8728f5a, 575 tests; a 2-core pytest run beside it for 15 min) | 35 | 439 | 486 | 510 | 632 | 810 | 48.5 min |

The reports stage (every report of `make` regenerated and compared) is new: 6 min on 8 cores,
17 min on 2 (lab09 306 s, lab07 263 s, kit_compare_flops 154 s, lab08 127 s, kit_compare 110 s).
On 2 cores the whole run is over the CI limit and our goal (specification.toml [limits]: 60 and
25 min; docs/NOT_MET.md).
Earlier, without the reports stage: 37.7 min on 2 cores (852cc51), 27.5 min on 8 shared cores.
Of the pytest stage, tests/test_load.py (a damaged lab07 copy graded on an idle core and on a core
shared with four ngspice runs) took 282 s in the 6-core run, the loaded grade most of it.

Machine tools used where they lie (nothing of theirs is copied in): `magic`, the kit's KLayout
decks via `$PYTHON_EXE`, `ngspice` with the kit's PSP models, `iverilog`, `sta` (OpenSTA), and
OpenROAD-flow-scripts (`$FLOW_HOME`) for the block; the kit under `$PDK_ROOT/ihp-sg13g2`.

## Choices and their reasons
- Extraction: Magic C-only (`extract all`, `ext2spice cthresh 0`): 0.3 s per cell, no extra venv;
  klayout-pex would need Python >= 3.12 and its LVS result checked separately; Magic's extresist
  double-counts coupling C on this Magic ("Toolchain facts for IHP SG13G2", Extraction) and is
  not used.
- Liberty stamps (`lib/zalabs_stamps.json`): characterising the whole library takes 18 min on
  8 cores (all three corners of 41 combinational cells, 5 flip-flops, 8 cells without timing;
  2026-12-18; 44 min on 2 cores for 31 combinational cells on 2026-12-17), far past the CI
  budget on 2 cores, and most landings change none of it. Each cell's
  Liberty groups are stamped with the sha256 of what made them: its extracted netlist (Magic's
  coupling capacitors put in a canonical order first: Magic writes them in an order that
  changes with the folder it runs in), its catalogue entry and area, the characterisation
  sources of its kind (`liberty.py`, `sim.py`, `edges.py` (the input edge) and `seqchar.py` for
  flops, or `liberty.py`, `sim.py` and `dccheck.py` for cells without timing) and the kit's
  model corner file and Liberty. `make views` characterises
  only the cells whose stamp is stale; the check (`make views-check`, CI) fails on any stale
  or hand-edited group and characterises the seeded sample afresh, which must reproduce the
  committed groups byte for byte (a cell's tables depend on its own decks only: a cell alone
  and in the full batch give the same bits). `make views-check-full` characterises everything.
- The input edge of every Liberty table (`zalabs.edges`): not a linear ramp but a gate's output
  edge, our za_inv_1 driving 200 fF from a fast source (a nearly linear pull, then a long tail),
  normalised and stretched so that its 20-80 % time is the index slew (`zalabs edges` records it
  again from the built za_inv_1 and says whether it still equals the stored one; a test does
  the same). With it our harness reads the kit's own inv_1 (extracted from the kit's GDS) within
  2.2 % of the kit's tables at every slew, from the second load on; with a linear ramp of the
  same 20-80 % time up to 18.7 % off (tests/test_edges.py prints both). The labs' benches keep
  the linear ramps their task sheets state (`sim.DelayRequest.edge`).
- Liberty characterisation (`sim.measure_many`): 16 cell instances per transient, runs of one
  input slew and neighbouring loads, 8 transients per ngspice deck (later ones `alter` the sources:
  the netlist expansion of the PSP devices was a third of a deck), leakage states in rounds of 4
  instances. All three corners of the 11 release-1 cells: 500 s on 2 cores (`taskset -c 0,1`),
  was 919 s. Known limit: with the 10 ps step, output slews under ~30 ps read up to 13 % high
  against a 0.5 ps step (delays within 0.3 %, supply charge within 0.3 %); a 5 ps step would
  give 3 % at about 20 % more time (a row of docs/NOT_MET.md).
- Load index by drive strength (`liberty.cell_conventions`): a cell of drive n (catalogue) is
  tabled over the kit's load index scaled by n after its first value, as the kit tables its own
  x2..x16 cells (sg13g2_buf_8: 0.001 ... 2.4 pF), so its max_capacitance can reach 0.3 pF x n.
  With the x1 index for every drive every output stopped at 0.3 pF, and OpenROAD's CTS, which
  infers its clock buffers from max_capacitance, built gcd's clock tree of za_buf_1 alone
  (clock slew 0.25 ns at the flops at the slow corner, 0.12 ns of skew against the path). The
  gcd flow also names our library to CTS (`CTS_LIB_NAME`, generated in gcd_cells.mk).
- Lab cells in a block: a lab's reference cell is a library cell like any other unless it was
  sized to teach rather than to perform. za_aoi_spf_1 and za_aoi_wpf_1 (lab 3, the lecture's
  unit sizing, PMOS unit 0.14 um) are 1.8-1.9x the kit's a21oi_1 at FO4 on one harness and are
  dont_use (as lab 7-9's cells, whose timing view is not their function): gcd had put two of
  them on its slowest path (slow WNS -1.395 ns with them, -1.158 ns without, 1 % more area).
- NAND/NOR with an inverted input (za_nand2b_1/_2, za_nor2b_1/_2, za_nand3b_1; `bubbled.py`):
  the input's inverter and the gate in one row pair sharing a rail column, Metal1 only, pins
  and functions as the kit's cells of the same name. Drive 1 puts the inverter's output next to
  Y (it arrives last, one inverter after its pin, and then finds the stack's inner node already
  at the rail); drive 2 puts the plain input there (the kit's order), which lets Y run in lanes
  inside the rows and leaves the gap between them to the inputs. NOR3/NOR4 of drive 2
  (`cells.norx2`): two PMOS stacks mirrored about one VDD column, each input's two gates joined
  by a Metal1 lane at its own height (the innermost by a GatPoly bar). On one harness the eight
  are 0.96-1.03x the kit's delays at FO4, none larger (nand2b_2, nand3b_1, nor3_2 and nor4_2 are
  one or two sites narrower: docs/reports/kit_compare.md, area.md). With them yosys + ABC maps
  gcd onto our Liberty alone in 259 cells, 0.96x the kit's combinational area (303 cells, 1.16x,
  without them: docs/reports/synth_gcd.md).
- Pin access is graded on the kit tech LEF's Metal2 grid: vertical, pitch 0.48, offset 0 (on the
  site grid); the block flow routes on this same grid (its own tracks script).
- Rules are read by the kit's rule IDs from the kit's DRC JSON (and its PCell tech JSON for the few
  the DRC JSON leaves out, e.g. Mn_c1); layers by name from the kit's sg13g2.lyp.

## Sequential characterisation (flip-flops)
- Function (`zalabs.seqsim.check_sequential`): one seeded random stimulus, >= 64 clock cycles
  (72 by default) on a quarter-period grid (period 4 ns): clock edges at half periods, D and the
  asynchronous pins only at the quarter points between them; the asynchronous pin asserted now
  and then (also across a rising edge) and, per pin, once with the clock stopped high and once
  stopped low around it. Q is sampled each cycle 0.2 ns before the next rising edge, in ngspice
  (typ/slow/fast, each transient bounded by its count of time points) and in iverilog on the Verilog model. Roles
  (clock, data, asynchronous pins and levels, outputs) are parameters: a synchroniser or a reset
  synchroniser runs on the same bench.
- Liberty (`zalabs.seqchar`): the kit's units, thresholds and 7x7 index; the structure of the
  kit's `sg13g2_dfrbpq_1` (ff group, `rising_edge`, `clear`/`preset`, `setup_rising`,
  `hold_rising`, `recovery_rising`, `removal_rising`, `min_pulse_width`). Constraints on a 5x5
  grid (our template `ZA_CONSTRAINT_5x5`): the first, second and last value of the kit's own
  constraint index (0.0186, 0.51636, 2.5074 ns) and, inside its first interval, the kit's delay
  index value 0.0966 ns and the geometric mean of the delay index's first two values
  (0.04239 ns); D (or RESET_B/SET_B) slew x CLK slew, Q loaded with 23.4 fF (the kit's second
  load index value). Why the two extra points: the flop re-simulation check found setup at
  0.098 ns slews 12-36 % (20-36 ps) off the interpolation of a 3x3 table on the kit's points
  for all three flops, and za_dff_1's setup 10.6 % off a 4x4 table with 0.0966 added (measured
  with the former stimulus, whose short CLK-low phase made setup fall as D got slower, see
  below): our setup times bend, and are not monotonic in the CLK slew, inside the kit's first
  interval (the CLK inverter switches below 50 % of VDD: a slow CLK samples before its 50 %
  crossing).
- Input edges: every edge a table is measured on is the library's driver-shaped edge
  (`zalabs.edges`) at the table's slew, placed by its 50 % crossing (a pulse narrower than its
  edges is its opening edge less its closing one). Edges that only set the flop's state (the
  clock pulse that loads it, the old D, the asynchronous level before the measured edge;
  `seqchar.Pwl.set`) are linear ramps of the fastest index slew: each corner of a shaped edge
  is a breakpoint at which ngspice shortens its step, and nothing measured depends on them.
- Only the constrained pin moves: in every trial of a setup or hold search the capturing CLK
  edge comes as long after the loading pulse (and the old D) as in the reference trial. With
  the CLK edge placed x + rd/2 after the loading pulse, a small setup offset was also a short
  CLK-low phase, and the flop's recovery from its falling edge read as setup (za_dff_1 typ at
  0.0186 ns slews: 152 ps where D alone needs 108 ps; the tables fell as D got slower); a hold
  trial's CLK edge came later for an earlier D (za_dffr_1 slow: -0.697 ns at a 2.5 ns D slew,
  -0.000 ns at 0.516 ns). The old D of a hold trial is held twice SETUP_MARGIN (1 ns) before the
  CLK edge: held 0.5 ns, about the setup time at slow, it was marginal itself (-118 ps instead of
  -161 ps). `LIB.constraints` (views check) fails a setup or recovery that falls, or a hold or
  removal that rises, with the constrained pin's slew by more than the searches' 2 ps
  resolution, as the criterion cannot make them.
- The reference trial of a search (the constrained pin far from the edge, a wide pulse) must
  pass; where it does not (za_dffr_1 at the slow corner needs a RESET_B pulse wider than the
  first guess with the clock high) it is retried at twice the offset, up to 8x.
- Constraint criterion: CLK->Q push-out of 10 %. Setup, hold and recovery are the smallest
  offset (50 % to 50 %) at which the flop still ends in the right state and CLK->Q is at most
  10 % longer than with the constrained pin far from the edge. Removal: the smallest release
  after the CLK edge at which Q stays within 10 % of VDD of its reset/set level. Search: bisection
  until two trials show a push-out, then 1/p linear in the offset (p ~ a/(x - x_m) at the start
  of the metastable tail), closed to 2 ps (trials 1 ps apart differ by less than the
  simulator's scatter); the passing end is written.
- A flop without a data pin (za_rstsync_1, the reset synchroniser: next state "1", RESET_B_OUT
  rises at the second rising edge after the release; `seqchar.Flop(data=None, latency=2)`):
  CLK->Q rise only, timed from the edge that moves Q (the 1 clocked into the first flop before
  it); clear as any flop; recovery through the second edge (the release x before an edge, Q
  must rise at the next edge within 10 % of its CLK->Q); removal: Q stays at its reset level
  through the next edge too; no setup or hold; every stimulus clocks it SETUP_MARGIN after a
  release (a pulse right after it fell inside the recovery time).
- Minimum pulse width (CLK high, CLK low, RESET_B/SET_B low, 3 slews, both pulse edges at that
  slew): the narrowest pulse after which Q still reaches the right state with its delay (from the
  capturing edge, or the assertion) at most 10 % longer than for a wide pulse; the wider of both
  data values (and both CLK levels for the asynchronous pulse).
- Power: the CLK pin carries the energy of a CLK edge with D static (Q unchanged); the CLK->Q arc
  carries the event energy less that CLK-rise energy (STA adds both); the clear/preset arc its
  whole event. Currents are integrated with Gear (the trapezoidal rule rings on source currents
  once the flop is quiet). The supply current at the measured edge's start is taken as leakage
  over the whole event, so nothing moves for 2 ns + 10 kOhm x load before it
  (`seqchar.quiet_time`): 0.5 ns after a D edge the flop still drew 18-26 uA at slow, which read
  as -17..-221 fJ of "leakage" and made every slow CLK->Q fall_power negative. `LIB.energy`
  (views check) fails any negative rise_power or fall_power of an output pin. Pin capacitance:
  the charge the pin's source delivers from the start of its edge to its 50 % crossing, over
  VDD / 2, as the combinational tables' (`liberty.py`). Leakage per (CLK, D, RESET_B, Q) state: a flop state is not a DC
  point of its own, so a transient sets it and runs on to 1 ms with growing steps (nodes
  between two off devices settle logarithmically: 2-5x the final power after 40 ns).
- A synchroniser (`Flop.latency` = 2, za_sync2_1): its Liberty is one ff group (the timing view
  of a synchroniser is one flop; the two-stage function is in its Verilog model and checked by
  the clocked bench). Every bench loads Q with `latency` CLK pulses; CLK->Q is the second
  stage's (D loaded into the first stage by a pulse before the measured edge); setup, hold and
  the CLK pulse widths follow the measured capture with one more CLK pulse and read Q after it,
  so the constraint found is the first stage's capture boundary (it may resolve late by up to
  that interval), not its own 10 % push-out: an optimistic setup for a cell whose input is
  asynchronous by design (the lab grades its metastability instead). dont_use.
- Metastability (`zalabs.metastab`): the setup bench at 0.0966 ns slews with tight tolerances;
  the capture boundary x_m bisected to 0.1 fs; offsets 1 fs..100 ps beyond it (3 per decade);
  least-squares CLK->Q = t0 - tau ln(delta) over the points at least twice the nominal CLK->Q;
  T_W = 2 exp((t0 - t_nom)/tau) (Ginosar 2011: MTBF = e^(S/tau) / (T_W F_C F_D)).
- Time (measured, `taskset -c 0,1`, machine shared with other jobs): three flops (the hand TG
  schematics za_sch_dff, za_sch_dffr, za_sch_dffs) x 3 corners: 674 s wall, 1088 s of ngspice
  CPU, 7797 trials (one trial per transient, 64 transients per deck: batching several
  instances per transient cost 2-4x more, their edges never line up). This is over the
  ~250 s the specification allows the flops (with the 500 s of the combinational cells, over its 900 s).
  Measured before the driver-shaped edges. With them, one flop at one corner (za_dff_1, typ,
  `taskset -c 2,3`, 2026-12-18, before the hold trials' longer wait for the old D): 110 s and
  1474 trials, against 66 s and 1404 trials with the ramps (the shaped edges' corners are
  breakpoints; the energy benches wait 2 ns + 10 kOhm x load); the library's 5 flops x 3
  corners: 696 s on 8 cores (`zalabs views --full`, 2026-12-18).

## Layout of the repository
- `specification.toml`: the values zalabs promises, each with its reason, read by the code and
  the tests (`spec.py`): the cell template, the corners (model section, V, T, RC), the blocks'
  SDC, the derates (none), Liberty's max_transition and max_capacitance rule, every tolerance
  (re-simulation, each lab's), each lab's limits (TASK.md states the same), the run-time limits, the counts (the time points a transient may
  take, the trials of a search) and the library plan (`[library.kit]`: every cell of the kit's sg13g2_stdcell and
  the cell of ours that stands for it; `[library.extra]`: the cells we add that the kit lacks,
  with the reason). Each planned cell not built yet is a row of docs/NOT_MET.md, one per family
  (`zalabs not-met --plan` writes them; tests/test_plan.py checks them against the plan, the
  kit's cell list and pins, and the catalogue). `speccheck.py` compares what the flows and
  checkers use (the SDC files, the STA scripts, our and the kit's Liberty headers, the template,
  the simulator's corners, the checkers' tolerances) with it; tests/test_spec.py runs it on main
  and on copies changed just past each value.
- `src/zalabs/`: `spec.py` (the specification), `tech.py` (kit layers and rules), `template.py` (cell template), `kitlef.py`,
  `magicgen.py` (batched Magic devices), `cellgen.py` (placement and wiring steps), `logic.py`
  (PDN and its dual), `cells.py` (all generators), `complexgates.py` (AOI/OAI, XOR/XNOR, MUX2), `bubbled.py` (NAND/NOR
  with an inverted input),
  `rowroute.py` (many stages in one NMOS and one PMOS row), `flops.py`, `syncs.py` (the two-flop
  synchroniser), `resetsync.py`, `filters.py` (the reset glitch filter), `catalogue.py` (the
  cells, plain data), `labs.py` (lab discovery), `sizing.py`, `procs.py` (child processes,
  simulator slots), `signoff.py`, `extract.py`, `sim.py`,
  `delay.py`, `elmore.py`, `seqsim.py` / `seqchar.py` / `metastab.py` (flip-flops),
  `pulsebench.py` (low-pulse bench: a filter's window, bursts, energy), `syncbench.py` (the
  synchroniser's latency bench, the node between its stages found through LVS, MTBF),
  `rsyncbench.py`, `dccheck.py`, `lef.py`, `liberty.py`, `sta.py`, `views.py`, `verilog.py`
  (library Verilog and CDL), `lookalike.py`, `grade.py`, `classgrade.py` (a whole class:
  gradebook, resume, shards), `pictures.py` (PNG and SVG of a grade), `checks/` (report
  table/JSON, GDS loading, template and pin-access checks), `build.py`, `reports.py`, `synth.py`
  (a design synthesised onto one library alone, yosys + ABC), `block.py`,
  `notmet.py`, `ci.py`, `cli.py`.
- `labs/labNN_topic/`: one folder per lab (see above).
- `flow/`: the block's configuration and sources for OpenROAD-flow-scripts.
- `tests/`: pytest; `tests/cases/` holds the project's own test inputs (damage functions that make
  broken copies of the references at test time, `classroom.py` that makes a small class from
  them, `checkout.py` that gives the tests which run `make` a copy of the checkout; no GDS is
  committed).

## Checker output
Each check has an ID (`TPL.width`, `PIN.access`, `DRC`, `ABUT`, `LVS`, `SIZE`, `EXT.function`,
`DLY.*`, `Q.*` ...), the measured value, the limit, PASS/FAIL and evidence (coordinates in um,
nets, delays), printed as a table and saved as JSON. Exit 0 only when every check passes, 1 when
one fails, 2 with a one-line message when the input cannot be graded (missing or unreadable file,
no or ambiguous top cell, a top cell that is not a cell of the lab, PDK_ROOT or a tool missing).

Beside the JSON report, every grade writes pictures: `CELL.png` (the cell in the kit's layer
colours, `sg13g2.lyp`, rendered with klayout.lay) with a magenta marker and label on each failing
check that has a location (DRC items, moved back from the scratch layout into the cell's own
coordinates; the pin without Metal2 access with its two nearest tracks in orange; the nets LVS
could not pair), `CELL_abutment.png` (the cell in its abutment array, ABUT items marked), and
where a lab measures delays against load (labs 04 and 06) `CELL_delay.svg`, the student's curves
solid and the reference's dashed. `pictures.json` maps each PNG to um. The plot is SVG written
directly: no plotting package to pin for a few polylines, and the file is a few kB of text that
any browser or Markdown viewer shows. A picture that cannot be made is a note in the report,
never a lost grade.

### Grade time (measured)
One reference cell per lab, graded alone with `taskset -c 0,1 zalabs grade LAB GDS --top CELL`
(without the answers file), one after another on a quiet machine (load 0.3), 2026-12-16:

| lab01 | lab02 | lab03 | lab04 | lab05 | lab06 | lab07 | lab08 | lab09 |
|---|---|---|---|---|---|---|---|---|
| 21.0 s | 21.9 s | 25.3 s | 23.7 s | 23.2 s | 60.1 s | 93.1 s | 64.2 s | 22.8 s |

Median 23.7 s, worst 93.1 s (lab07: the first stage's metastability bench at typ and slow). The
goal per lab on 2 cores (specification.toml [limits.grade_median_s_2_cores]) is not met by labs
06, 07 and 08 (docs/NOT_MET.md). Grade times are
benchmarks, not limits: nothing in a grade is cut by the clock. Every transient is bounded by its
count of time points (`specification.toml`, [counts]: a multiple of its span over its step cap,
plus a floor), every search by its count of trials; a run that reaches its count fails the check it
measured as not measured, with the count, the same on every machine however loaded. The JSON
report's `counts` says what the grade's transients took: how many, their time points, the largest
share of a count and any deck that reached one. tests/test_bounded.py grades damaged copies of
labs 01, 04, 06 and 07 and asserts their reports and counts; tests/test_load.py grades a damaged
lab07 copy on an idle core and on a core shared with four other ngspice runs and gets the same
JSON report.

## Grading a class
```
zalabs grade-class lab01 SUBMISSIONS/ --out RESULTS/ [-j N] [--shard I/N]
```
`SUBMISSIONS/` holds one folder per student, named by the student id, with the files the lab's
`TASK.md` lists under "Submission and points" (lab01: `za_inv_1.gds`, `za_nand2_1.gds`,
`za_nor2_1.gds`; lab02: `za_nand2_1.gds`, `delays.csv`, `answers.csv` ...). A GDS is named after
its cell and holds that cell as its top cell; each submitted cell is one gradebook row (student,
cell). A required file that is missing is a `FILE.missing` row, a file that cannot be graded
(not a layout, wrong top cell) `FILE.invalid`, an extra or misnamed file a note; none of them stops
the batch.

- Every row is graded by `python -m zalabs.cli grade` in its own process and scratch folder, `-j N`
  at a time (default: the cores this process may use), and waited for until it ends: grade-class
  sets no time limit of its own on a grade (what bounds a grade is `zalabs grade`'s, above), so it
  adds no dependence of a row on how busy the machine is. A crash is `GRADE.error`, a file that
  cannot be graded `FILE.invalid`: a FAIL row with its reason. The progress bar on stderr shows
  done/total, failures so far and the time left.
- `RESULTS/gradebook.csv`: student, lab, cell, PASS/FAIL, points, max_points, the points of each
  check group (from the TASK.md table: a group scores when all its checks pass), the failing check
  IDs, notes (missing/extra files, the same GDS as another student), the grade time.
- `RESULTS/students/STUDENT/report.md`: per cell the check table with each value beside the
  reference's, the failing checks' evidence beside the reference's, and the pictures. The reference
  cells are graded once per run folder (`RESULTS/reference/`, or a shared `--reference-dir`) and
  kept while the lab and the zalabs sources are unchanged.
- `RESULTS/summary.txt` (also printed): rows and students passed, the most common failing checks,
  the slowest grades.
- Resume: each row's result is written atomically the moment it is known
  (`RESULTS/students/S/CELL/result.json`) and the gradebook is rebuilt from those files. Running the
  same command again grades only rows whose files changed (sha256 of the submitted files and the
  lab id) or are new; an interrupted run (Ctrl-C, or SIGTERM from a scheduler: exit 130) keeps
  everything graded so far. Two students with the very same files are graded once.
  `--regrade` grades everything again, `--regrade-errors` the rows whose grade crashed. A row
  an earlier version stopped at its time limit (status `timeout` in its result.json) is graded
  again on the next run.
- Exit 0 when the gradebook was written (whatever the students' results), 2 when nothing could be
  graded (no such lab or folder, no "Submission and points" in TASK.md, the kit or a tool missing:
  checked once before anything runs), 130 when interrupted.

### A class over several machines
`--shard I/N` grades only the students whose id hashes to part I of N (a student keeps its part as
the class grows, so each part resumes on its own) and writes `gradebook-I-of-N.csv`;
`zalabs gradebook-merge PART... --out RESULTS/` joins the parts (it refuses a missing or doubled
part) into one `gradebook.csv`, `summary.txt` and `students/`. The parts can share one
`--out` folder on a shared file system or each have their own. A Slurm job array:
```
#!/bin/bash
#SBATCH --array=1-8 --cpus-per-task=4 --time=02:00:00
source .venv/bin/activate && export PDK=ihp-sg13g2
zalabs grade-class lab01 /shared/lab01/submissions --out /shared/lab01/results \
    --shard ${SLURM_ARRAY_TASK_ID}/8 -j ${SLURM_CPUS_PER_TASK} --reference-dir /shared/lab01/reference
```
then, after the array (`sbatch --dependency=afterok:JOBID`), `zalabs gradebook-merge
/shared/lab01/results --out /shared/lab01/results`. With GNU parallel over ssh (each host with
this repository set up at the same path and the submissions on a shared mount):
```
parallel -S host1,host2,host3 --workdir /opt/zalabs \
  'source .venv/bin/activate && PDK=ihp-sg13g2 zalabs grade-class lab01 /shared/sub --out /shared/res --shard {}/3' ::: 1 2 3
zalabs gradebook-merge /shared/res --out /shared/res
```
`tests/test_class.py` checks that two shards merged give the same gradebook as one run (grade
times aside).

### Benchmark (measured)
The class of the benchmark: 20 lab01 students with one GDS each (12 reference copies, 8 damaged:
DRC, ABUT, LVS, pin access), every file distinct so no grade is shared:
```
zalabs build --out build
python -m tests.cases.classroom build/gds build/bench          # writes build/bench/submissions
taskset -c 6,7 zalabs grade-class lab01 build/bench/submissions --out build/bench/j1 -j 1
taskset -c 6,7 zalabs grade-class lab01 build/bench/submissions --out build/bench/j2 -j 2
```
Measured on 2 cores of the shared 8-core machine (cores 6 and 7: cores 0-4 were saturated by other
jobs at the time, load average 14-18), the two runs back to back, reference grades timed apart:

| run | 20 grades, wall | per student | CPU (user+sys) per student |
|---|---|---|---|
| `-j 1` (one grade at a time: the single-grade time) | 712 s | 35.6 s | 32.0 s |
| `-j 2` | 377 s | 18.8 s | 36.2 s (with the 3 reference grades of this run) |

Goal: one grade's time divided by the 2 cores, 35.6 / 2 = 17.8 s; measured 18.8 s, 5.6 % over:
met. The three reference grades (once per results folder) took 67 s more at `-j 2` (444 s wall
in all). The two gradebooks are identical (grade times aside). A lone `zalabs grade` of these cells
measured 19-36 s on the same cores over the same hour, so the figures move with the machine's
load. An earlier run on cores 0-1 while other jobs saturated them: 44.5 s per student at `-j 2`
(one grade was stopped there by the per-grade time limit grade-class had then; it has none now).

