# Ring and inverter transfer at tt

Written by `afring ring` (`afring ring --corner tt --workers 6 --split --report reports/ring-tt.md`) at commit df5c43b on 2026-12-21, with 6 workers. The ring is the project's own chain of sg13g2_inv_1 cells, run with the kit's PSP netlist and with the same netlist after substitution of the compact model, from one deck template. The period is the mean interval between rising crossings of VDD/2 on the first node after the first two rising edges.

| VDD (V) | stages | PSP period (ps) | compact period (ps) | period error (%) | PSP edges | compact edges | PSP trip point (mV) | compact trip point (mV) | trip point error (mV) | PSP peak current (uA) | compact peak current (uA) | peak current error (%) | PSP ring wall time (s) | compact ring wall time (s) | PSP / compact time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.08 | 11 | 732.15 | 738.07 | 0.809 | 17 | 17 | 547.54 | 548.60 | 1.05 | 6.65 | 6.48 | 2.608 | 8.63 | 2.07 | 4.2 |
| 1.14 | 11 | 647.23 | 651.53 | 0.664 | 19 | 19 | 576.72 | 577.28 | 0.56 | 9.68 | 9.40 | 2.868 | 9.01 | 2.29 | 3.9 |
| 1.20 | 11 | 580.43 | 582.89 | 0.424 | 21 | 21 | 605.57 | 605.79 | 0.21 | 13.50 | 13.13 | 2.764 | 8.37 | 1.80 | 4.7 |
| 1.26 | 11 | 526.86 | 527.35 | 0.093 | 23 | 23 | 634.12 | 634.13 | 0.00 | 18.17 | 17.71 | 2.536 | 9.19 | 1.32 | 7.0 |
| 1.32 | 11 | 483.14 | 481.60 | 0.319 | 25 | 25 | 662.40 | 662.31 | 0.09 | 23.74 | 23.19 | 2.318 | 9.27 | 1.63 | 5.7 |

## Current and charges

Errors of the current and of the charges can cancel in the period. Two more compact rings per supply take every drain current, and then every charge, 1% higher (the charge step raises Cox and the overlap and junction constants and lowers mu0 against Cox, so the current stays). The charge drawn from the supply per period moves with the charges and hardly with the current, so its error against PSP, times the period's sensitivity to charge, is the charges' part of the period error. The current takes the rest, which gives its effective error over the swing. The peak-current error of the transfer, at the trip point only, is shown beside it.

| VDD (V) | period error (%) | period per current (%/%) | period per charge (%/%) | supply charge error (%) | part of the charges (%) | part of the current (%) | effective current error (%) | peak current error (%) |
|---|---|---|---|---|---|---|---|---|
| 1.08 | +0.809 | -0.990 | +1.000 | -0.031 | -0.031 | +0.841 | -0.849 | -2.609 |
| 1.14 | +0.665 | -0.990 | +1.000 | -0.003 | -0.003 | +0.668 | -0.674 | -2.868 |
| 1.20 | +0.424 | -0.990 | +1.000 | +0.038 | +0.038 | +0.385 | -0.389 | -2.764 |
| 1.26 | +0.093 | -0.990 | +1.000 | +0.089 | +0.089 | +0.003 | -0.004 | -2.536 |
| 1.32 | -0.319 | -0.990 | +1.000 | +0.147 | +0.147 | -0.465 | +0.470 | -2.318 |
