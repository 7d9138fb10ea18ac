# Figures not yet met

The one list of figures the project states but does not yet reach: a budget, a goal against the
kit, a lecture claim our numbers do not reproduce, a grade time. `make test` prints it at the end
of every run; `make release` refuses while it holds a row. A row leaves only when the figure is
met and measured (say where); it is never reworded to pass.

| figure | target | measured | where |
|---|---|---|---|
| Lecture: progressive sizing of the NAND4 stack "can reduce delay by more than 20%" | > 20 % worst-case tpHL reduction | 8.5-12.6 % (za_nand4ps_1 vs za_nand4_1, 1-100 fF, typ) | docs/reports/lab04_progressive_sizing.md (make reports) |
| CI time at today's size, `taskset -c 0,1 .ci/run` on a fresh clone | <= 25 min on 2 cores (and within the 60 min CI limit) | 72.5 min on 2 cores (`env -i ... taskset -c 0,1 bash .ci/run` on a fresh clone of 0474ac5, 46 cells, 2026-12-17; two gcd flows on the other 6 cores during its check stage): cells 34 s, check 691 s, views 789 s, reports 1017 s (the stage that regenerates and compares every report of `make`, new today), block 706 s, pytest 1114 s; 63.9 min on 6 cores (60b86f4, 513 tests, with a flop characterisation on the other 2 cores; test_load.py, new, 282 s of it); 35.3 min on 8 quiet cores (2f550fd); 37.7 min on 2 cores before the reports stage (852cc51) | README "make test" (stage times) |
| Marginal CI cost of one more combinational cell | <= 30 s on 2 cores | not measured | README "make test" |
| Whole Liberty characterisation, three corners, every cell | <= 900 s on 2 cores | 2643 s on 2 cores (`taskset -c 2,3 zalabs views --full` on a fresh clone of 9f717d2, 2026-12-17, another 2-core job beside it): 31 combinational cells 859 s, 5 flip-flops 1782 s, 8 without timing 1 s; 5194 s of CPU; the regenerated files equal the committed ones byte for byte. 679 s on 8 cores | `make views-full` |
| Grade time of a student cell, every lab | <= 45 s per lab on 2 cores (median), any input <= 120 s (benchmarks: no grade is cut by the clock) | one reference per lab alone, `taskset -c 0,1`, quiet machine: labs 01-05 and 09 21-25 s, lab06 60.1 s, lab07 93.1 s, lab08 64.2 s (median 23.7 s, worst 93.1 s; 2026-12-16); under load lab07 once took 111 s, when a 120 s deadline still cut grades (there is none now) | README "Grade time" |
| gcd on our cells only, slow-corner WNS | no worse than gcd on kit cells | -1.158 ns vs -1.032 ns (kit); was -1.504 on 2026-12-16, before za_dff_1 was resized, CTS took za_buf_8 and the lab03 AOI teaching cells became dont_use; typ 0.308 vs 0.381, fast 1.047 vs 1.033 (met); area met: 1.009x. On the worst slow path the logic between the flops is 3.126 ns vs the kit's 3.327; the gap is the flop: setup 0.404 vs 0.189 ns and CLK->Q 0.397 vs 0.316 ns, where our harness reads the kit's own flop 1.4x the kit Liberty's setup (docs/reports/kit_compare_flops.md); on one harness mux2, xor2 and xnor2 are 0.90-1.00x the kit's (docs/reports/kit_compare.md) | docs/reports/block.md (`make block-compare`) |
| Grade time of a lab07 cell (za_sync2_1: sign-off checks, latency at typ and slow, the first stage's metastability bench and the second stage's setup at typ and slow) | <= 45 s on 2 cores, any input <= 120 s (benchmarks) | 75 s (`taskset -c 0,1`, 8 cores shared with two other jobs, load about 8); the measurement alone 54 s (16 rounds of trials; the tight-tolerance bisection to 0.1 fs is 9 of them); at load 9-12 the reference's grade took 111 s and was then cut by the 120 s deadline grades had (its SYNC and Q checks reported not measured; grades have no deadline now: counts bound them) (kit DRC 56 s; one trial per round instead of three: 95 s for the measurement alone, worse) | `taskset -c 0,1 zalabs grade lab07 build/gds/za_sync2_1.gds`, docs/reports/lab07_sync2.md |
| No test-only switch in the product | the product has no parameter or environment variable that only a test or a developer's run uses | three remain, each waived until it moves into the tests as a patch on a copy: ZA_ALLOW_KIT (block.py lines 365-402: the environment variable that lets a developer's block run use kit cells of named kinds while ours are missing; it stays because it was written for a library that lacked a buffer, inverter, flop or tie cell, and every kind the flow needs (NEEDED_KINDS) is ours now, so CI never sets it and test_block asserts the CI path runs with none allowed); `untimed_ok` (verilog.py, views.hdl_views: lets the library Verilog be written without timing, for a test); `seqchar.TRACE` (a module list that records every search trial, for a developer's measurement of the searches). ZALABS_NOT_MET and ZALABS_SIM_SLOTS are gone (the release tests work on a copy of the checkout; the simulator slots follow the cores given) | src/zalabs/block.py, verilog.py, views.py, seqchar.py |
