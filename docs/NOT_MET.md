# Figures not yet met

The one list of figures the project states but does not yet reach: a budget, a goal against the
kit, a lecture claim our numbers do not reproduce, a grade time. `make test` prints it at the end
of every run; `make release` refuses while it holds a row. A row leaves only when the figure is
met and measured (say where); it is never reworded to pass.

| figure | target | measured | where |
|---|---|---|---|
| Lecture: progressive sizing of the NAND4 stack "can reduce delay by more than 20%" | > 20 % worst-case tpHL reduction | 8.5-12.6 % (za_nand4ps_1 vs za_nand4_1, 1-100 fF, typ) | docs/reports/lab04_progressive_sizing.md (make reports) |
| CI time at today's size, `taskset -c 0,1 make test` on a fresh clone (issue 11) | <= 25 min on 2 cores | not measured on 2 cores; 36.7 min on 8 shared cores (`.ci/run`, before za_rstfilt_1) | README "make test" (stage times) |
| Marginal CI cost of one more combinational cell (issue 11) | <= 30 s on 2 cores | not measured | README "make test" |
| Whole Liberty characterisation, three corners, every cell (issues 12, 14) | <= 900 s on 2 cores | not measured on 2 cores; 773 s wall on 8 shared cores, 4634 s of CPU (42 cells, `make views-full`, 2026-12-16) | `make views-full` |
| Grade time of a student cell, every lab (issue 11) | <= 45 s per lab on 2 cores (median), any input <= 120 s | lab01 35.6 s per grade on 2 cores (grade-class -j 1, README); lab08 (za_rstsync_1, 49 sites) 59-72 s on 2 shared cores (`taskset`, load 6-15; the kit DRC of the cell and its abutment array 39-56 s of it; docs/reports/lab08_reset_sync.md); other labs not measured on 2 cores | `taskset -c 0,1 zalabs grade LAB GDS` |
| gcd on our cells only, slow-corner WNS (issue 14) | no worse than gcd on kit cells | -1.495 ns vs -1.032 ns (kit) | docs/reports/block.md (`make block-compare`) |
