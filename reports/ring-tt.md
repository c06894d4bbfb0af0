# Ring and inverter transfer at tt

Written by `afring ring` (`afring ring --corner tt --workers 8 --split --report reports/ring-tt.md`) at commit 59f39b5 on 2026-12-21, with 8 workers. The ring is the project's own chain of sg13g2_inv_1 cells, run with the kit's PSP netlist and with the same netlist after substitution of the compact model, from one deck template. The period is the mean interval between rising crossings of VDD/2 on the first node after the first two rising edges.

| VDD (V) | stages | PSP period (ps) | compact period (ps) | period error (%) | PSP edges | compact edges | PSP trip point (mV) | compact trip point (mV) | trip point error (mV) | PSP peak current (uA) | compact peak current (uA) | peak current error (%) | PSP ring wall time (s) | compact ring wall time (s) | PSP / compact time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.08 | 11 | 732.15 | 737.19 | 0.688 | 17 | 17 | 547.54 | 548.72 | 1.18 | 6.65 | 6.49 | 2.433 | 2.54 | 0.53 | 4.8 |
| 1.14 | 11 | 647.23 | 650.81 | 0.554 | 19 | 19 | 576.72 | 577.45 | 0.73 | 9.68 | 9.42 | 2.657 | 2.99 | 0.56 | 5.3 |
| 1.20 | 11 | 580.43 | 582.31 | 0.324 | 21 | 21 | 605.57 | 605.99 | 0.42 | 13.50 | 13.16 | 2.531 | 2.76 | 0.50 | 5.5 |
| 1.26 | 11 | 526.86 | 526.87 | 0.002 | 23 | 23 | 634.12 | 634.37 | 0.24 | 18.17 | 17.76 | 2.289 | 3.06 | 0.61 | 5.0 |
| 1.32 | 11 | 483.14 | 481.21 | 0.400 | 25 | 25 | 662.40 | 662.58 | 0.18 | 23.74 | 23.25 | 2.065 | 3.05 | 0.58 | 5.3 |

## Current and charges

Errors of the current and of the charges can cancel in the period. Two more compact rings per supply take every drain current, and then every charge, 1% higher (the charge step raises Cox and the overlap and junction constants and lowers mu0 against Cox, so the current stays). The charge drawn from the supply per period moves with the charges and hardly with the current, so its error against PSP, times the period's sensitivity to charge, is the charges' part of the period error. The current takes the rest, which gives its effective error over the swing. The peak-current error of the transfer, at the trip point only, is shown beside it.

| VDD (V) | period error (%) | period per current (%/%) | period per charge (%/%) | supply charge error (%) | part of the charges (%) | part of the current (%) | effective current error (%) | peak current error (%) |
|---|---|---|---|---|---|---|---|---|
| 1.08 | +0.688 | -0.990 | +1.000 | -0.033 | -0.033 | +0.721 | -0.729 | -2.433 |
| 1.14 | +0.554 | -0.990 | +1.000 | -0.005 | -0.005 | +0.559 | -0.565 | -2.657 |
| 1.20 | +0.324 | -0.990 | +1.000 | +0.036 | +0.036 | +0.287 | -0.290 | -2.531 |
| 1.26 | +0.002 | -0.990 | +1.000 | +0.088 | +0.088 | -0.085 | +0.086 | -2.289 |
| 1.32 | -0.400 | -0.990 | +1.000 | +0.145 | +0.145 | -0.546 | +0.551 | -2.065 |
