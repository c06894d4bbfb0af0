# Sample libraries at tt

The libraries under `liberty/sample/` are written by `afring characterise` (`afring characterise --corner tt --workers 6 --out build/liberty/sample --pending signoff/pending`) at commit 3af420b+changes on 2026-12-20, with 6 workers in 86 s. Every table comes from the project's own ngspice runs of the kit's cell netlist, once with the PSP devices and once with the compact model. The kit's typical Liberty file gives the thresholds, the slew derating and the 7x7 index grid of its delay template, and nothing else.

## Against the kit's tables

signoff's `reference` check compares every delay and slew of a library with the kit's typical tables at the same points and reports the median error. The figures below are read from the `report.json` of the signoff runs that `make liberty-sample-update` makes right after this characterisation.

| library | configuration | verdict | median error against the kit (%) | bound (%) |
|---|---|---|---|---|
| afring_psp_tt | sample_psp | PASS | 6.01 | 25 |
| afring_katto_tt | sample_katto | PASS | 5.89 | 25 |

## Compact model against PSP

Before the compact library is written, every table point of every compact arc is compared with the PSP value at the same point. A point misses when it is off by more than 5% and by more than 2 ps, and an arc with a miss is left out of the compact library. 0 of 504 points miss, and 0 arcs are left out.

| cell | table | points | worst error (%) | at slew (ns) | at load (pF) | worst difference (ps) |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 126 | +1.04 | 1.8852 | 0.18 | 17.95 |
| sg13g2_inv_1 | fall_transition | 126 | -2.09 | 0.0186 | 0.001 | 12.72 |
| sg13g2_inv_1 | cell_rise | 126 | +0.78 | 0.0186 | 0.3 | 10.31 |
| sg13g2_inv_1 | rise_transition | 126 | -1.55 | 0.0186 | 0.001 | 12.62 |

| cell | figure | PSP | compact | difference (%) |
|---|---|---|---|---|
| sg13g2_inv_1 | A capacitance (fF) | 3.749 | 3.740 | -0.23 |
| sg13g2_inv_1 | A rise_capacitance (fF) | 3.749 | 3.741 | -0.23 |
| sg13g2_inv_1 | A fall_capacitance (fF) | 3.749 | 3.740 | -0.24 |
| sg13g2_inv_1 | leakage at !A (pW) | 40.66 | 37.49 | -7.79 |
| sg13g2_inv_1 | leakage at A (pW) | 79.53 | 57.22 | -28.05 |

## Grid

The tables start from the kit's 7x7 grid and gained points where bilinear interpolation between points missed a simulated point between them by more than 5% and 2 ps, loads in one round and slews in the next. sg13g2_inv_1 ended with 14 slews and 9 loads.
0 between-point misses were left after the last round.
