# Figures not yet met

The one list of figures the project states but does not yet reach: a budget, a goal against the
kit, a lecture claim our numbers do not reproduce, a grade time; and every planned cell not
built yet (the rows "Planned cells not built", one per family with its missing drives, written
by `zalabs not-met --plan` from the library plan in specification.toml [library] and the
catalogue; tests/test_plan.py checks them). `make test` prints it at the end of every run; `make
release` refuses while it holds a row. A row leaves only when the figure is met and measured
(say where); it is never reworded to pass.

| figure | target | measured | where |
|---|---|---|---|
| Lecture: progressive sizing of the NAND4 stack "can reduce delay by more than 20%" | > 20 % worst-case tpHL reduction | 8.5-12.6 % (za_nand4ps_1 vs za_nand4_1, 1-100 fF, typ) | docs/reports/lab04_progressive_sizing.md (make reports) |
| CI time at today's size, `taskset -c 0,1 .ci/run` on a fresh clone | <= 25 min on 2 cores ([limits.ci_goal_minutes_2_cores]; and within [limits.ci_minutes_2_cores], 60 min) | 72.5 min on 2 cores (`env -i ... taskset -c 0,1 bash .ci/run` on a fresh clone of 0474ac5, 46 cells, 2026-12-17; two gcd flows on the other 6 cores during its check stage): cells 34 s, check 691 s, views 789 s, reports 1017 s (the stage that regenerates and compares every report of `make`, new today), block 706 s, pytest 1114 s; 63.9 min on 6 cores (60b86f4, 513 tests, with a flop characterisation on the other 2 cores; test_load.py, new, 282 s of it); 48.5 min on 8 cores with 54 cells (8728f5a, 575 tests: cells 35 s, check 439 s, views 486 s, reports 510 s, block 632 s, pytest 810 s); 35.3 min on 8 quiet cores (2f550fd); 37.7 min on 2 cores before the reports stage (852cc51) | README "make test" (stage times) |
| Marginal CI cost of one more combinational cell | <= 30 s on 2 cores | about 18-26 s, not yet a CI difference: the eight inverted-input and four-input gates' own items of the check batch (8 sign-offs, 32 damage-suite and 8 library cases, one kit DRC and one kit LVS run) took 99.7 s and their kit_compare rows (ours and the kit cells on one harness) 43.0 s on 2 cores (`taskset -c 0,1`, 2026-12-17): 17.8 s per cell; in the whole batch the kit DRC costs about twice as much per cell as in that small one (404 s for 132 distinct cells on 5 cores), which would make it about 26 s. Owed: two 2-core CI runs with and without them | README "make test" |
| Whole Liberty characterisation, three corners, every cell | <= 900 s on 2 cores | 1063 s on 8 cores with the driver-shaped input edges (`zalabs views --full`, 54 cells, 2026-12-18: 41 combinational cells 355 s, 5 flip-flops 707 s, 8 without timing 1 s; the former ramps took 1584 s on 8 cores for the same cells); not measured on 2 cores since: 2643 s there on 2026-12-17 (`taskset -c 2,3 zalabs views --full`, 9f717d2, 31 combinational cells 859 s, 5 flip-flops 1782 s) | `make views-full` |
| Grade time of a student cell, every lab | <= 45 s per lab on 2 cores (median, [limits.grade_median_s_2_cores]), any input <= 120 s ([limits.grade_any_s_2_cores]; benchmarks: no grade is cut by the clock) | one reference per lab alone, `taskset -c 0,1`, quiet machine: labs 01-05 and 09 21-25 s, lab06 60.1 s, lab07 93.1 s, lab08 64.2 s (median 23.7 s, worst 93.1 s; 2026-12-16); under load lab07 once took 111 s, when a 120 s deadline still cut grades (there is none now) | README "Grade time" |
| Grade time of a lab07 cell (za_sync2_1: sign-off checks, latency at typ and slow, the first stage's metastability bench and the second stage's setup at typ and slow) | <= 45 s on 2 cores, any input <= 120 s (benchmarks) | 75 s (`taskset -c 0,1`, 8 cores shared with two other jobs, load about 8); the measurement alone 54 s (16 rounds of trials; the tight-tolerance bisection to 0.1 fs is 9 of them); at load 9-12 the reference's grade took 111 s and was then cut by the 120 s deadline grades had (its SYNC and Q checks reported not measured; grades have no deadline now: counts bound them) (kit DRC 56 s; one trial per round instead of three: 95 s for the measurement alone, worse) | `taskset -c 0,1 zalabs grade lab07 build/gds/za_sync2_1.gds`, docs/reports/lab07_sync2.md |
| No test-only switch in the product | the product builds no must-fail design and has no parameter or environment variable that only a test or a developer's run uses | two remain. (1) resetsync.py's variants (`rstsync_variant`, `variant_plan`, VARIANTS, VARIANT_JOINS, VARIANT_SEED and the `flops`/`release`/`polarity` arguments of `rstsync_netlist`): the lab 8 must-fail cells of tests/cases/registry.py (one flop, an asynchronous release, the wrong reset polarity) are built by the product's generator; they move into tests/cases as patches on the reference's plan and netlist, which needs the generator's row plan and Metal2 joins opened to the tests. (2) `seqchar.TRACE`, a module list that records every search trial for a developer's measurement of the searches; it stays until the next change to seqchar.py, because any edit there makes every flop's Liberty stamp stale (a whole re-characterisation), and it changes no result. ZA_ALLOW_KIT (block.py: kit cells of named kinds in a developer's block run) and `untimed_ok` (verilog.py, views.hdl_views: the library Verilog without timing, for a test) are gone: a library missing a kind the flow needs is refused, and every logic cell is in the Liberty | src/zalabs/resetsync.py; src/zalabs/seqchar.py (TRACE) |
| Waiver: LVS nets matched with a warning | every pair of the kit LVS's cross-reference a plain Match | nets of the drive-2 cells (za_nand2_2, za_nor2_2, za_nand2b_2, za_nor2b_2, za_nor3_2, za_nor4_2) pair as MatchWithWarning: their two stacks are interchangeable, so the inner nodes pair either way and the compare picks one; taken as a match. A device, pin, circuit or subcircuit with MatchWithWarning (a device's W or L differ) fails | src/zalabs/signoff.py (_OK_NET); tests/test_signoff.py |
| Waiver: the flop re-simulation floor | every re-simulated flop table within [tolerances.resim] (10 %) of the Liberty | a setup time may also differ by [tolerances.resim_constraint_floor_ps] (4 ps): the two searches' resolution (2 x 2 ps) | src/zalabs/seqchar.py (RESIM_FLOOR); specification.toml |
| Waiver: kit cells a block of ours may hold | every cell of za_block and gcd ours | the kit's fill cells (only for a library without fill cells: ours has za_fill_1 .. za_fill_8 and the flow fills with them) and the kit's antenna diode (our library has none yet; none was inserted so far) stay allowed; every other kit cell is dont_use and fails the block check | src/zalabs/block.py (EXEMPT_KINDS) |
| Exclusion: damage-suite kinds that do not apply to a cell | every damage kind on every combinational cell | 21 of 164 pairs not applicable, each confirmed from the cell's structure and printed with its reason: two inputs swapped on the 9 one-input cells; an inner node cut on the 9 cells where every internal node drives a gate (inverters, buffers, za_rstfilt_1); the only contact of a node removed on za_nand2_2, za_xnor2_1 and za_xor2_1, whose input A has two contacts (the damage is not yet aimed at another node there) | tests/test_damage_suite.py |
| Timing derates | on-chip variation modelled in the blocks' STA | none: no set_timing_derate in any STA run ([derates]: the corners' models and the extracted SPEF carry the variation we time) | specification.toml [derates]; tests/test_spec.py |
| RC corners of the slow and fast corners | slow timed with a worst RC and fast with a best RC | both with the typical RC: the platform has one OpenRCX rule set (rcx_patterns.rules) | specification.toml [corners]; src/zalabs/block.py |
| Liberty output slews under about 30 ps | within 3 % of a 0.5 ps time step | up to 13 % high with the 10 ps step cap (delays within 0.3 %, supply charge within 0.3 %); a 5 ps step would give 3 % for about 20 % more time | README "Choices and their reasons" (Liberty characterisation) |
| Liberty lookup between the first two load index values | a cell of ours driven by a real inverter (ours or the kit's inv_1) within [tolerances.real_driver] (5 %) of our Liberty at the slew that arrives and the load it drives, at every load, at typ and slow | between the load index values 1 fF and 23.4 fF (the kit's first two, which our tables share) the bilinear interpolation reads delays and transitions fast: at 5 fF 64 of 168 lookups at typ and 60 of 168 at slow are more than 5 % fast, down to lib/sim 0.855 (typ) and 0.846 (slow) (za_inv_1), and the driver za_inv_1's own delay behind 5 fF (about 8 fF with the pin) reads 0.881 (typ) and 0.894 (slow); our harness itself at the very slew and load reads up to 14 % above the table (za_inv_1 typ, 0.615 ns, 5 fF: 0.1367 against 0.1177 ns), so the table's points are right and what lies between them is not (a load index value near 5 fF, 7x8 tables, would close it). From 23.4 fF on every lookup is within 5 % (336 cell-arc and 84 driver-delay comparisons at each corner). A listed miss of tests/test_real_driver.py (run of 2026-12-18 on the re-characterised library) | tests/test_real_driver.py (MISS_ROW) |
| Driver transition into a flop's rising CLK pin | our za_inv_1 driving a cell: its output transition within [tolerances.real_driver] (5 %) of its rise/fall_transition at the load it drives (extra capacitor + the driven pin's Liberty capacitance) | into za_dff_1's CLK, rising, behind 40 fF: lib/sim 0.923 at typ and 0.924 at slow (the driver's slow tail lets the flop's clock inverters switch and draw their Miller charge: the plain capacitor that gives the driver the same slew is 7.6 fF, the one that gives the same delay 4.4 fF, and NLDM holds one capacitance per pin edge, set for the delay); into every other pin within 5 % from 23.4 fF on. A listed miss of tests/test_real_driver.py (run of 2026-12-18 on the re-characterised library) | tests/test_real_driver.py (CLK_MISS_ROW) |
| Planned cells not built: za_a21o | za_a21o_1, za_a21o_2 signed off and in the views (the kit's sg13g2_a21o_1, sg13g2_a21o_2) | not built: za_a21o_1, za_a21o_2 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_a21oi | za_a21oi_1, za_a21oi_2 signed off and in the views (the kit's sg13g2_a21oi_1, sg13g2_a21oi_2) | not built: za_a21oi_2; built: za_a21oi_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_a221oi | za_a221oi_1 signed off and in the views (the kit's sg13g2_a221oi_1) | not built: za_a221oi_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_and3 | za_and3_1, za_and3_2 signed off and in the views (the kit's sg13g2_and3_1, sg13g2_and3_2) | not built: za_and3_1, za_and3_2 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_and4 | za_and4_1, za_and4_2 signed off and in the views (the kit's sg13g2_and4_1, sg13g2_and4_2) | not built: za_and4_1, za_and4_2 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_antennanp | za_antennanp signed off and in the views (the kit's sg13g2_antennanp) | not built: za_antennanp | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_buf | za_buf_1, za_buf_2, za_buf_4, za_buf_8, za_buf_16 signed off and in the views (the kit's sg13g2_buf_1, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_buf_16) | not built: za_buf_16; built: za_buf_1, za_buf_2, za_buf_4, za_buf_8 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_dffr | za_dffr_1, za_dffr_2 signed off and in the views (the kit's sg13g2_dfrbpq_1, sg13g2_dfrbpq_2) | not built: za_dffr_2; built: za_dffr_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_dfrbp | za_dfrbp_1, za_dfrbp_2 signed off and in the views (the kit's sg13g2_dfrbp_1, sg13g2_dfrbp_2) | not built: za_dfrbp_1, za_dfrbp_2 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_dlhq | za_dlhq_1 signed off and in the views (the kit's sg13g2_dlhq_1) | not built: za_dlhq_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_dlhr | za_dlhr_1 signed off and in the views (the kit's sg13g2_dlhr_1) | not built: za_dlhr_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_dlhrq | za_dlhrq_1 signed off and in the views (the kit's sg13g2_dlhrq_1) | not built: za_dlhrq_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_dllr | za_dllr_1 signed off and in the views (the kit's sg13g2_dllr_1) | not built: za_dllr_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_dllrq | za_dllrq_1 signed off and in the views (the kit's sg13g2_dllrq_1) | not built: za_dllrq_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_dlygate4sd1 | za_dlygate4sd1_1 signed off and in the views (the kit's sg13g2_dlygate4sd1_1) | not built: za_dlygate4sd1_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_dlygate4sd2 | za_dlygate4sd2_1 signed off and in the views (the kit's sg13g2_dlygate4sd2_1) | not built: za_dlygate4sd2_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_dlygate4sd3 | za_dlygate4sd3_1 signed off and in the views (the kit's sg13g2_dlygate4sd3_1) | not built: za_dlygate4sd3_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_ebufn | za_ebufn_2, za_ebufn_4, za_ebufn_8 signed off and in the views (the kit's sg13g2_ebufn_2, sg13g2_ebufn_4, sg13g2_ebufn_8) | not built: za_ebufn_2, za_ebufn_4, za_ebufn_8 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_einvn | za_einvn_2, za_einvn_4, za_einvn_8 signed off and in the views (the kit's sg13g2_einvn_2, sg13g2_einvn_4, sg13g2_einvn_8) | not built: za_einvn_2, za_einvn_4, za_einvn_8 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_inv | za_inv_1, za_inv_2, za_inv_4, za_inv_8, za_inv_16 signed off and in the views (the kit's sg13g2_inv_1, sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_inv_16) | not built: za_inv_16; built: za_inv_1, za_inv_2, za_inv_4, za_inv_8 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_lgcp | za_lgcp_1 signed off and in the views (the kit's sg13g2_lgcp_1) | not built: za_lgcp_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_mux2 | za_mux2_1, za_mux2_2 signed off and in the views (the kit's sg13g2_mux2_1, sg13g2_mux2_2) | not built: za_mux2_2; built: za_mux2_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_mux4 | za_mux4_1 signed off and in the views (the kit's sg13g2_mux4_1) | not built: za_mux4_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_or3 | za_or3_1, za_or3_2 signed off and in the views (the kit's sg13g2_or3_1, sg13g2_or3_2) | not built: za_or3_1, za_or3_2 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_or4 | za_or4_1, za_or4_2 signed off and in the views (the kit's sg13g2_or4_1, sg13g2_or4_2) | not built: za_or4_1, za_or4_2 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_sdfbbp | za_sdfbbp_1 signed off and in the views (the kit's sg13g2_sdfbbp_1) | not built: za_sdfbbp_1 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_sdfrbp | za_sdfrbp_1, za_sdfrbp_2 signed off and in the views (the kit's sg13g2_sdfrbp_1, sg13g2_sdfrbp_2) | not built: za_sdfrbp_1, za_sdfrbp_2 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_sdfrbpq | za_sdfrbpq_1, za_sdfrbpq_2 signed off and in the views (the kit's sg13g2_sdfrbpq_1, sg13g2_sdfrbpq_2) | not built: za_sdfrbpq_1, za_sdfrbpq_2 | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_sighold | za_sighold signed off and in the views (the kit's sg13g2_sighold) | not built: za_sighold | specification.toml [library]; src/zalabs/catalogue.py |
| Planned cells not built: za_slgcp | za_slgcp_1 signed off and in the views (the kit's sg13g2_slgcp_1) | not built: za_slgcp_1 | specification.toml [library]; src/zalabs/catalogue.py |
