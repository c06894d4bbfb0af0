# Libraries at tt

The sample libraries under `liberty/sample/` are written by `afring characterise --corner tt --workers 4 --out build/liberty/sample --pending signoff/pending` at commit 1233bf9+changes on 2026-12-20, with 4 workers in 617 s. Every table comes from the project's own ngspice runs of the kit's cell netlist, once with the PSP devices and once with the compact model. The kit's typical Liberty file gives the thresholds, the slew derating and the index grids of its delay, constraint and pulse-width templates, and nothing else. The sample holds the delays of both cells in full and the constraints of `sg13g2_dfrbp_1` at the fast corner of the grid.

## Against the kit's tables

signoff's `reference` check compares every delay and slew of a library with the kit's typical tables at the same points and reports the median error. The figures below are read from the `report.json` of the signoff runs that `make liberty-sample-update` makes right after this characterisation.

| library | configuration | verdict | median error against the kit (%) | bound (%) |
|---|---|---|---|---|
| afring_psp_tt | sample_psp | PASS | 2.81 | 25 |
| afring_katto_tt | sample_katto | PASS | 2.48 | 25 |

| configuration | figure | value |
|---|---|---|
| sample_psp | kit_median_error_tt_constraints_pct | 6.24 |
| sample_katto | kit_median_error_tt_constraints_pct | 6.69 |

## Compact sample against PSP

Before the compact library is written, every delay and slew point of every compact arc is compared with the PSP value at the same point. A point misses when it is off by more than 5% and by more than 2 ps. 0 of 1664 points miss.

| cell | arc | table | points | worst error (%) | at slew (ns) | at load (pF) | worst difference (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A to Y (combinational) | cell_fall | 126 | +1.04 | 1.8852 | 0.18 | 17.95 |
| sg13g2_inv_1 | A to Y (combinational) | fall_transition | 126 | -2.09 | 0.0186 | 0.001 | 12.72 |
| sg13g2_inv_1 | A to Y (combinational) | cell_rise | 126 | +0.78 | 0.0186 | 0.3 | 10.31 |
| sg13g2_inv_1 | A to Y (combinational) | rise_transition | 126 | -1.55 | 0.0186 | 0.001 | 12.62 |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | cell_rise | 117 | +0.76 | 2.5074 | 0.3 | 10.17 |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | cell_fall | 117 | +0.78 | 2.5074 | 0.0234 | 8.41 |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | rise_transition | 117 | -1.54 | 2.5074 | 0.001 | 11.80 |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | fall_transition | 117 | -0.56 | 0.0186 | 0.3 | 5.00 |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | cell_rise | 117 | +0.87 | 2.5074 | 0.0234 | 10.22 |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | cell_fall | 117 | +0.86 | 2.5074 | 0.0648 | 9.57 |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | rise_transition | 117 | -0.97 | 0.0186 | 0.3 | 11.76 |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | fall_transition | 117 | +1.10 | 0.4854 | 0.0122 | 4.66 |
| sg13g2_dfrbp_1 | RESET_B to Q (clear) | cell_fall | 56 | +0.71 | 2.5074 | 0.3 | 9.93 |
| sg13g2_dfrbp_1 | RESET_B to Q (clear) | fall_transition | 56 | -0.60 | 0.6408 | 0.001 | 5.00 |
| sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | cell_rise | 56 | +0.84 | 0.0186 | 0.039 | 11.65 |
| sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | rise_transition | 56 | -0.95 | 2.5074 | 0.3 | 11.56 |

## Sample constraints against PSP

Each constraint point is searched with PSP and then with the compact model, seeded from the PSP value. An arc is kept in the compact library when the difference plus 0.5 ps (the two searches' brackets) is within 3 ps at every point.

### sg13g2_dfrbp_1 CLK to D (setup_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 119.11 | 119.19 | +0.08 | 5 | 5 |

### sg13g2_dfrbp_1 CLK to D (setup_rising) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 118.50 | 117.90 | -0.60 | 5 | 6 |

### sg13g2_dfrbp_1 CLK to D (hold_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -43.55 | -45.04 | -1.49 | 5 | 6 |

### sg13g2_dfrbp_1 CLK to D (hold_rising) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -21.58 | -22.92 | -1.34 | 5 | 8 |

### sg13g2_dfrbp_1 CLK to RESET_B (recovery_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 128.35 | 128.33 | -0.01 | 5 | 5 |

### sg13g2_dfrbp_1 CLK to RESET_B (removal_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -101.50 | -102.25 | -0.75 | 4 | 6 |

### sg13g2_dfrbp_1 CLK to CLK (min_pulse_width) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 104.86 | 104.36 | -0.50 | 6 | 8 |

### sg13g2_dfrbp_1 CLK to CLK (min_pulse_width) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 127.86 | 127.86 | +0.00 | 6 | 6 |

### sg13g2_dfrbp_1 RESET_B to RESET_B (min_pulse_width) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 98.38 | 98.63 | +0.25 | 9 | 9 |

| cell | figure | PSP | compact | difference (%) |
|---|---|---|---|---|
| sg13g2_inv_1 | A capacitance (fF) | 3.749 | 3.740 | -0.23 |
| sg13g2_inv_1 | A rise_capacitance (fF) | 3.749 | 3.741 | -0.23 |
| sg13g2_inv_1 | A fall_capacitance (fF) | 3.749 | 3.740 | -0.24 |
| sg13g2_inv_1 | leakage at !A (pW) | 40.66 | 37.49 | -7.79 |
| sg13g2_inv_1 | leakage at A (pW) | 79.53 | 57.22 | -28.05 |
| sg13g2_dfrbp_1 | CLK capacitance (fF) | 3.749 | 3.740 | -0.23 |
| sg13g2_dfrbp_1 | CLK rise_capacitance (fF) | 3.749 | 3.740 | -0.23 |
| sg13g2_dfrbp_1 | CLK fall_capacitance (fF) | 3.749 | 3.740 | -0.23 |
| sg13g2_dfrbp_1 | D capacitance (fF) | 1.720 | 1.720 | -0.01 |
| sg13g2_dfrbp_1 | D rise_capacitance (fF) | 1.720 | 1.720 | -0.01 |
| sg13g2_dfrbp_1 | D fall_capacitance (fF) | 1.720 | 1.720 | -0.01 |
| sg13g2_dfrbp_1 | RESET_B capacitance (fF) | 3.982 | 3.813 | -4.25 |
| sg13g2_dfrbp_1 | RESET_B rise_capacitance (fF) | 3.893 | 3.813 | -2.06 |
| sg13g2_dfrbp_1 | RESET_B fall_capacitance (fF) | 4.071 | 3.813 | -6.34 |
| sg13g2_dfrbp_1 | leakage at !CLK&!D&!RESET_B&!Q&Q_N (pW) | 454.29 | 312.51 | -31.21 |
| sg13g2_dfrbp_1 | leakage at !CLK&!D&RESET_B&!Q&Q_N (pW) | 481.89 | 341.42 | -29.15 |
| sg13g2_dfrbp_1 | leakage at !CLK&!D&RESET_B&Q&!Q_N (pW) | 610.58 | 478.51 | -21.63 |
| sg13g2_dfrbp_1 | leakage at !CLK&D&!RESET_B&!Q&Q_N (pW) | 453.32 | 324.33 | -28.45 |
| sg13g2_dfrbp_1 | leakage at !CLK&D&RESET_B&!Q&Q_N (pW) | 592.90 | 482.35 | -18.65 |
| sg13g2_dfrbp_1 | leakage at !CLK&D&RESET_B&Q&!Q_N (pW) | 586.10 | 439.69 | -24.98 |
| sg13g2_dfrbp_1 | leakage at CLK&!D&!RESET_B&!Q&Q_N (pW) | 453.53 | 297.02 | -34.51 |
| sg13g2_dfrbp_1 | leakage at CLK&!D&RESET_B&!Q&Q_N (pW) | 486.23 | 336.22 | -30.85 |
| sg13g2_dfrbp_1 | leakage at CLK&!D&RESET_B&Q&!Q_N (pW) | 594.25 | 452.81 | -23.80 |
| sg13g2_dfrbp_1 | leakage at CLK&D&!RESET_B&!Q&Q_N (pW) | 452.56 | 308.83 | -31.76 |
| sg13g2_dfrbp_1 | leakage at CLK&D&RESET_B&!Q&Q_N (pW) | 561.53 | 416.13 | -25.89 |
| sg13g2_dfrbp_1 | leakage at CLK&D&RESET_B&Q&!Q_N (pW) | 604.76 | 444.89 | -26.44 |

The compact library carries no leakage of sg13g2_inv_1: 1 of its states miss PSP's by more than a factor of 1.35, the compact model having no gate current (`miss:gate-leakage`).

The compact library carries no leakage of sg13g2_dfrbp_1: 7 of its states miss PSP's by more than a factor of 1.35, the compact model having no gate current (`miss:gate-leakage`).

## Grid

The delay tables start from the kit's 7x7 grid and gained points where bilinear interpolation between points missed a simulated point between them by more than 5% and 2 ps, loads in one round and slews in the next. The clock arcs and the clear arcs of a flip-flop grow their grids apart.

| cell | arc | slews | loads |
|---|---|---|---|
| sg13g2_inv_1 | A to Y (combinational) | 14 | 9 |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | 13 | 9 |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | 13 | 9 |
| sg13g2_dfrbp_1 | RESET_B to Q (clear) | 7 | 8 |
| sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | 7 | 8 |

0 between-point misses were left after the last round.
