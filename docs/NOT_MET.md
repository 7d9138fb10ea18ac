# Figures not yet met

The one list of figures the project states but does not yet reach: a budget, a goal against the
kit, a lecture claim our numbers do not reproduce, a grade time. `make test` prints it at the end
of every run; `make release` refuses while it holds a row. A row leaves only when the figure is
met and measured (say where); it is never reworded to pass.

| figure | target | measured | where |
|---|---|---|---|
| Lecture: progressive sizing of the NAND4 stack "can reduce delay by more than 20%" | > 20 % worst-case tpHL reduction | 8.5-12.6 % (za_nand4ps_1 vs za_nand4_1, 1-100 fF, typ) | docs/reports/lab04_progressive_sizing.md (make reports) |
