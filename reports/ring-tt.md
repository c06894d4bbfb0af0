# Ring and inverter transfer at tt

Written by `afring ring` (`afring ring --corner tt --workers 1 --split --report reports/ring-tt.md`) at commit e06ab6e on 2026-12-20, with 1 workers. The ring is the project's own chain of sg13g2_inv_1 cells, run with the kit's PSP netlist and with the same netlist after substitution of the compact model, from one deck template. The period is the mean interval between rising crossings of VDD/2 on the first node after the first two rising edges.

| VDD (V) | stages | PSP period (ps) | compact period (ps) | period error (%) | PSP edges | compact edges | PSP trip point (mV) | compact trip point (mV) | trip point error (mV) | PSP peak current (uA) | compact peak current (uA) | peak current error (%) | PSP ring wall time (s) | compact ring wall time (s) | PSP / compact time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.08 | 11 | 732.15 | 737.18 | 0.688 | 17 | 17 | 547.54 | 548.72 | 1.18 | 6.65 | 6.49 | 2.433 | 7.30 | 1.93 | 3.8 |
| 1.14 | 11 | 647.23 | 650.81 | 0.554 | 19 | 19 | 576.72 | 577.45 | 0.73 | 9.68 | 9.42 | 2.657 | 10.38 | 1.62 | 6.4 |
| 1.20 | 11 | 580.43 | 582.31 | 0.323 | 21 | 21 | 605.57 | 605.99 | 0.42 | 13.50 | 13.16 | 2.531 | 9.57 | 1.92 | 5.0 |
| 1.26 | 11 | 526.86 | 526.87 | 0.002 | 23 | 23 | 634.12 | 634.37 | 0.24 | 18.17 | 17.76 | 2.289 | 7.46 | 1.44 | 5.2 |
| 1.32 | 11 | 483.14 | 481.21 | 0.400 | 25 | 25 | 662.40 | 662.58 | 0.18 | 23.74 | 23.25 | 2.065 | 8.48 | 1.98 | 4.3 |

## Current and charges

Errors of the current and of the charges can cancel in the period. Two more compact rings per supply take every drain current, and then every charge, 1% higher (the charge step raises Cox and the overlap and junction constants and lowers mu0 against Cox, so the current stays). The current's part of the period error is its sensitivity times the signed peak-current error of the transfer, which stands in for the current error over the swing, and the charges take the rest. The last column is the charge error that the rest implies.

| VDD (V) | period error (%) | period per current (%/%) | period per charge (%/%) | peak current error (%) | part of the current (%) | part of the charges (%) | implied charge error (%) |
|---|---|---|---|---|---|---|---|
| 1.08 | +0.688 | -0.990 | +1.000 | -2.433 | +2.409 | -1.721 | -1.721 |
| 1.14 | +0.554 | -0.990 | +1.000 | -2.657 | +2.630 | -2.076 | -2.076 |
| 1.20 | +0.323 | -0.990 | +1.000 | -2.531 | +2.505 | -2.182 | -2.182 |
| 1.26 | +0.002 | -0.990 | +1.000 | -2.289 | +2.266 | -2.264 | -2.265 |
| 1.32 | -0.400 | -0.990 | +1.000 | -2.065 | +2.044 | -2.445 | -2.445 |
