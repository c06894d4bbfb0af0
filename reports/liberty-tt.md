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

The compact library carries no leakage of sg13g2_inv_1, whose compact leakage misses PSP's by more than a factor of 1.35 in 1 of its 2 states, because the compact model has no gate current (`miss:gate-leakage`).

The compact library carries no leakage of sg13g2_dfrbp_1, whose compact leakage misses PSP's by more than a factor of 1.35 in 7 of its 12 states, because the compact model has no gate current (`miss:gate-leakage`).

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

## Full tables

`make liberty` writes the full tables of both cells with both model sets: `afring characterise --corner tt --workers 4 --constraints full --out build/liberty/full --runs build/runs/liberty-tt --pending signoff/pending` at commit 1233bf9+changes on 2026-12-20, with 4 workers in 2278 s. The delay tables hold 1664 compact points, of which 0 miss PSP by more than 5% and 2 ps. The constraint tables are on the kit's 4x4 grid (constrained slew by clock slew) and the pulse widths at each slew of its grid. A PSP search is seeded from the points before it along its column, and a compact search from the PSP value at the same point.

The searches took 11.3 runs per point on average (PSP and compact together, the far-value reference run of a point included), 4 at the least and 36 at the most.

Arcs left out of the full compact library:

- `arc:katto:sg13g2_dfrbp_1/CLK/CLK/min_pulse_width` left out of katto: min_pulse_width rise_constraint at 2.5074 ns is 538.45 ps against PSP 531.70 ps (+6.75 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 1233bf9+changes)
- `arc:katto:sg13g2_dfrbp_1/CLK/D/hold_rising` left out of katto: hold_rising fall_constraint at 2.5074 ns by 0.0186 ns is -328.49 ps against PSP -319.04 ps (-9.45 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 1233bf9+changes)
- `arc:katto:sg13g2_dfrbp_1/CLK/D/setup_rising` left out of katto: setup_rising fall_constraint at 0.51636 ns by 2.5074 ns is 2.06 ps against PSP 5.12 ps (-3.05 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 1233bf9+changes)
- `arc:katto:sg13g2_dfrbp_1/CLK/RESET_B/recovery_rising` left out of katto: recovery_rising rise_constraint at 2.5074 ns by 2.5074 ns is 395.18 ps against PSP 391.88 ps (+3.30 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 1233bf9+changes)
- `arc:katto:sg13g2_dfrbp_1/CLK/RESET_B/removal_rising` left out of katto: removal_rising rise_constraint at 2.5074 ns by 1.263 ns is -427.13 ps against PSP -422.88 ps (-4.25 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 1233bf9+changes)
- `arc:katto:sg13g2_dfrbp_1/RESET_B/RESET_B/min_pulse_width` left out of katto: min_pulse_width fall_constraint at 2.5074 ns is 752.96 ps against PSP 747.21 ps (+5.75 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 1233bf9+changes)

### sg13g2_dfrbp_1 CLK to D (setup_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 119.01 | 119.19 | +0.18 | 12 | 5 |
| 0.0186 | 0.51636 | 46.13 | 47.31 | +1.19 | 15 | 6 |
| 0.0186 | 1.263 | 5.35 | 7.54 | +2.18 | 11 | 6 |
| 0.0186 | 2.5074 | -36.67 | -34.17 | +2.50 | 13 | 5 |
| 0.51636 | 0.0186 | 280.66 | 279.78 | -0.88 | 17 | 6 |
| 0.51636 | 0.51636 | 192.84 | 193.20 | +0.36 | 13 | 5 |
| 0.51636 | 1.263 | 145.38 | 147.00 | +1.62 | 17 | 6 |
| 0.51636 | 2.5074 | 100.18 | 102.29 | +2.11 | 15 | 9 |
| 1.263 | 0.0186 | 418.24 | 417.53 | -0.71 | 14 | 6 |
| 1.263 | 0.51636 | 313.70 | 314.00 | +0.30 | 15 | 5 |
| 1.263 | 1.263 | 256.99 | 258.07 | +1.08 | 13 | 6 |
| 1.263 | 2.5074 | 206.26 | 207.91 | +1.64 | 12 | 9 |
| 2.5074 | 0.0186 | 561.72 | 562.42 | +0.70 | 15 | 5 |
| 2.5074 | 0.51636 | 443.53 | 445.03 | +1.50 | 15 | 6 |
| 2.5074 | 1.263 | 377.68 | 379.92 | +2.23 | 15 | 6 |
| 2.5074 | 2.5074 | 321.20 | 323.60 | +2.40 | 15 | 6 |

### sg13g2_dfrbp_1 CLK to D (setup_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 118.42 | 117.92 | -0.50 | 12 | 5 |
| 0.0186 | 0.51636 | -7.70 | -8.80 | -1.10 | 17 | 6 |
| 0.0186 | 1.263 | -87.21 | -88.92 | -1.71 | 15 | 6 |
| 0.0186 | 2.5074 | -168.09 | -170.21 | -2.11 | 9 | 6 |
| 0.51636 | 0.0186 | 296.82 | 296.07 | -0.75 | 17 | 6 |
| 0.51636 | 0.51636 | 172.10 | 170.50 | -1.61 | 13 | 6 |
| 0.51636 | 1.263 | 89.27 | 86.75 | -2.52 | 17 | 8 |
| 0.51636 | 2.5074 | 5.12 | 2.06 | -3.05 | 17 | 10 |
| 1.263 | 0.0186 | 451.07 | 450.47 | -0.60 | 13 | 6 |
| 1.263 | 0.51636 | 328.71 | 327.95 | -0.76 | 13 | 6 |
| 1.263 | 1.263 | 247.73 | 245.98 | -1.75 | 14 | 6 |
| 1.263 | 2.5074 | 163.25 | 160.69 | -2.55 | 15 | 8 |
| 2.5074 | 0.0186 | 622.54 | 623.89 | +1.35 | 15 | 6 |
| 2.5074 | 0.51636 | 496.71 | 498.76 | +2.05 | 15 | 8 |
| 2.5074 | 1.263 | 420.44 | 421.77 | +1.33 | 15 | 6 |
| 2.5074 | 2.5074 | 338.87 | 339.32 | +0.45 | 15 | 5 |

### sg13g2_dfrbp_1 CLK to D (hold_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -43.60 | -45.04 | -1.44 | 16 | 6 |
| 0.0186 | 0.51636 | -0.36 | -2.21 | -1.84 | 13 | 6 |
| 0.0186 | 1.263 | 30.05 | 27.92 | -2.13 | 11 | 6 |
| 0.0186 | 2.5074 | 64.93 | 62.79 | -2.15 | 11 | 6 |
| 0.51636 | 0.0186 | -158.48 | -161.44 | -2.96 | 10 | 10 |
| 0.51636 | 0.51636 | -130.74 | -132.61 | -1.87 | 17 | 6 |
| 0.51636 | 1.263 | -100.86 | -102.77 | -1.92 | 13 | 6 |
| 0.51636 | 2.5074 | -65.93 | -67.81 | -1.88 | 13 | 6 |
| 1.263 | 0.0186 | -221.43 | -225.21 | -3.78 | 15 | 10 |
| 1.263 | 0.51636 | -224.62 | -227.29 | -2.68 | 15 | 7 |
| 1.263 | 1.263 | -197.15 | -199.19 | -2.05 | 15 | 6 |
| 1.263 | 2.5074 | -162.70 | -164.23 | -1.53 | 15 | 6 |
| 2.5074 | 0.0186 | -273.73 | -278.94 | -5.21 | 10 | 7 |
| 2.5074 | 0.51636 | -314.59 | -319.15 | -4.56 | 15 | 7 |
| 2.5074 | 1.263 | -295.87 | -299.22 | -3.35 | 14 | 10 |
| 2.5074 | 2.5074 | -263.98 | -266.50 | -2.52 | 14 | 8 |

### sg13g2_dfrbp_1 CLK to D (hold_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -21.68 | -22.92 | -1.24 | 16 | 8 |
| 0.0186 | 0.51636 | 76.81 | 76.20 | -0.61 | 15 | 6 |
| 0.0186 | 1.263 | 141.86 | 141.64 | -0.21 | 11 | 5 |
| 0.0186 | 2.5074 | 212.12 | 212.56 | +0.44 | 13 | 5 |
| 0.51636 | 0.0186 | -160.56 | -164.05 | -3.48 | 17 | 10 |
| 0.51636 | 0.51636 | -79.58 | -80.83 | -1.24 | 17 | 6 |
| 0.51636 | 1.263 | -16.70 | -17.08 | -0.38 | 17 | 4 |
| 0.51636 | 2.5074 | 54.53 | 54.98 | +0.45 | 17 | 5 |
| 1.263 | 0.0186 | -241.09 | -247.47 | -6.38 | 15 | 7 |
| 1.263 | 0.51636 | -201.60 | -205.04 | -3.44 | 15 | 10 |
| 1.263 | 1.263 | -148.67 | -150.58 | -1.91 | 15 | 6 |
| 1.263 | 2.5074 | -81.67 | -82.06 | -0.39 | 10 | 4 |
| 2.5074 | 0.0186 | -319.04 | -328.49 | -9.45 | 13 | 12 |
| 2.5074 | 0.51636 | -329.54 | -335.91 | -6.38 | 15 | 7 |
| 2.5074 | 1.263 | -292.88 | -298.08 | -5.20 | 15 | 8 |
| 2.5074 | 2.5074 | -234.52 | -237.89 | -3.37 | 15 | 10 |

### sg13g2_dfrbp_1 CLK to RESET_B (recovery_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 128.28 | 128.33 | +0.05 | 16 | 5 |
| 0.0186 | 0.51636 | 55.55 | 56.61 | +1.06 | 15 | 6 |
| 0.0186 | 1.263 | 14.85 | 16.88 | +2.02 | 11 | 8 |
| 0.0186 | 2.5074 | -27.28 | -24.65 | +2.62 | 13 | 7 |
| 0.51636 | 0.0186 | 281.87 | 279.85 | -2.02 | 16 | 6 |
| 0.51636 | 0.51636 | 199.19 | 198.59 | -0.60 | 17 | 6 |
| 0.51636 | 1.263 | 155.08 | 156.08 | +0.99 | 17 | 6 |
| 0.51636 | 2.5074 | 111.78 | 113.48 | +1.70 | 17 | 9 |
| 1.263 | 0.0186 | 427.27 | 424.91 | -2.35 | 15 | 5 |
| 1.263 | 0.51636 | 332.48 | 331.88 | -0.60 | 12 | 6 |
| 1.263 | 1.263 | 281.96 | 283.07 | +1.10 | 11 | 6 |
| 1.263 | 2.5074 | 234.76 | 236.68 | +1.92 | 15 | 9 |
| 2.5074 | 0.0186 | 605.12 | 604.36 | -0.76 | 15 | 8 |
| 2.5074 | 0.51636 | 500.30 | 501.08 | +0.77 | 10 | 6 |
| 2.5074 | 1.263 | 443.69 | 445.80 | +2.11 | 11 | 6 |
| 2.5074 | 2.5074 | 391.88 | 395.18 | +3.30 | 12 | 8 |

### sg13g2_dfrbp_1 CLK to RESET_B (removal_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -101.50 | -102.25 | -0.75 | 14 | 6 |
| 0.0186 | 0.51636 | -42.25 | -44.00 | -1.75 | 13 | 6 |
| 0.0186 | 1.263 | -7.13 | -9.38 | -2.25 | 13 | 6 |
| 0.0186 | 2.5074 | 31.17 | 28.42 | -2.75 | 11 | 8 |
| 0.51636 | 0.0186 | -250.12 | -249.12 | +1.00 | 16 | 6 |
| 0.51636 | 0.51636 | -182.25 | -183.00 | -0.75 | 15 | 6 |
| 0.51636 | 1.263 | -145.88 | -147.12 | -1.25 | 15 | 6 |
| 0.51636 | 2.5074 | -107.33 | -109.33 | -2.00 | 15 | 6 |
| 1.263 | 0.0186 | -382.56 | -383.06 | -0.50 | 14 | 6 |
| 1.263 | 0.51636 | -308.00 | -309.63 | -1.62 | 13 | 7 |
| 1.263 | 1.263 | -268.50 | -270.50 | -2.00 | 14 | 7 |
| 1.263 | 2.5074 | -228.33 | -230.83 | -2.50 | 13 | 8 |
| 2.5074 | 0.0186 | -539.54 | -543.29 | -3.75 | 13 | 8 |
| 2.5074 | 0.51636 | -463.83 | -467.83 | -4.00 | 14 | 8 |
| 2.5074 | 1.263 | -422.88 | -427.13 | -4.25 | 11 | 9 |
| 2.5074 | 2.5074 | -382.38 | -386.38 | -4.00 | 12 | 8 |

### sg13g2_dfrbp_1 CLK to CLK (min_pulse_width) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 104.86 | 104.36 | -0.50 | 30 | 8 |
| 0.51636 |  | 269.86 | 272.36 | +2.50 | 30 | 9 |
| 1.263 |  | 396.74 | 401.24 | +4.50 | 21 | 11 |
| 2.5074 |  | 531.70 | 538.45 | +6.75 | 21 | 12 |

### sg13g2_dfrbp_1 CLK to CLK (min_pulse_width) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 127.86 | 127.86 | +0.00 | 16 | 6 |
| 0.51636 |  | 256.11 | 258.11 | +2.00 | 26 | 8 |
| 1.263 |  | 353.99 | 356.74 | +2.75 | 21 | 10 |
| 2.5074 |  | 442.36 | 444.99 | +2.62 | 31 | 11 |

### sg13g2_dfrbp_1 RESET_B to RESET_B (min_pulse_width) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 98.38 | 98.63 | +0.25 | 28 | 9 |
| 0.51636 |  | 367.13 | 369.38 | +2.25 | 36 | 11 |
| 1.263 |  | 550.26 | 554.26 | +4.00 | 36 | 13 |
| 2.5074 |  | 747.21 | 752.96 | +5.75 | 31 | 13 |
