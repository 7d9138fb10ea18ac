# Lab 7 model answer: the reference's first stage and what it paid

Written by `zalabs solution lab07` from the checker's own measurement of za_sync2_1 (the comparison with the library's latch widths and two kit dfrbpq_1 is docs/reports/lab07_sync2.md).

| corner | tau ps | T_W ps | CLK->Q1 + setup2 ps | t_r ns | MTBF at 200 / 20 MHz |
|---|---:|---:|---:|---:|---:|
| typ | 56.28 | 16.5 | 420.8 | 4.579 | 1e23.0 years |
| slow | 106.69 | 24.4 | 650.8 | 4.349 | 1.65e+05 years |

The trade: the first stage's master inverter (m1 -> mb1) is widened from 0.42 / 0.42 to 0.74 / 0.84 um. It is the one device pair of the metastable loop that is not clocked, so the CLK pin load and the clock energy per cycle do not grow with it; it loads m1 with its gate (the input stage drives more: setup at D grows a little) and mb1 with its drain (tau falls less than the width grows), and it sits at the cell's edge, where its taller diffusion costs no routing track (the clocked feedback beside the crossed clock gates, widened too, left the channel router no way through). tau sits in an exponent: a 15 % smaller tau at slow is a factor of hundreds on the MTBF.
