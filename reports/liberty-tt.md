# Libraries at tt

The sample libraries under `liberty/sample/` are written by `afring characterise --corner tt --workers 8 --out build/liberty/sample --pending signoff/pending` at commit 4f4e6f7 on 2026-12-21, with 8 workers in 103 s. Every table comes from the project's own ngspice runs of the kit's cell netlist, once with the PSP devices and once with the compact model. The kit's typical Liberty file gives the thresholds, the slew derating and the index grids of its delay, constraint and pulse-width templates, and nothing else. Every input edge of the benches is the driver waveform that both libraries carry in their `normalized_driver_waveform` groups, the output of sg13g2_inv_1 driven by a straight ramp of 0.0966 ns into 4 of its own inputs, from a PSP run, scaled to each slew. A pin's capacitance is the mean of the charge that it draws up to its input edge's 50% crossing over half the swing and the charge over the whole edge over the swing, at the first slew and the lightest load (user guide, Characterisation and Liberty). The sample holds the delays of both cells in full and the constraints of `sg13g2_dfrbp_1` at the fast corner of the grid.

## Against the kit's tables

signoff's `reference` check compares every delay and slew of a library with the kit's typical tables at the same points and reports the median error. The figures below are read from the `report.json` of the signoff runs that `make ci` or `make liberty-sample-update` makes right after this characterisation.

| library | configuration | verdict | median error against the kit (%) | bound (%) |
|---|---|---|---|---|
| afring_psp_tt | sample_psp | PASS | 2.48 | 25 |
| afring_katto_tt | sample_katto | PASS | 2.51 | 25 |

| configuration | figure | value |
|---|---|---|
| sample_psp | kit_median_error_tt_constraints_pct | 5.35 |
| sample_katto | kit_median_error_tt_constraints_pct | 5.38 |

## Compact sample against PSP

Before the compact library is written, every delay and slew point of every compact arc is compared with the PSP value at the same point. A point misses when it is off by more than 5% and by more than 2 ps. 0 of 1168 points miss.

| cell | arc | table | points | worst error (%) | at slew (ns) | at load (pF) | worst difference (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A to Y (combinational) | cell_fall | 110 | +0.96 | 1.8852 | 0.3 | 19.93 |
| sg13g2_inv_1 | A to Y (combinational) | fall_transition | 110 | +1.88 | 1.8852 | 0.0122 | 15.51 |
| sg13g2_inv_1 | A to Y (combinational) | cell_rise | 110 | +0.87 | 0.0576 | 0.0024 | 14.27 |
| sg13g2_inv_1 | A to Y (combinational) | rise_transition | 110 | -1.24 | 0.0186 | 0.001 | 12.17 |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | cell_rise | 63 | +0.74 | 2.5074 | 0.3 | 9.61 |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | cell_fall | 63 | +0.75 | 1.263 | 0.039 | 7.96 |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | rise_transition | 63 | -1.42 | 2.5074 | 0.001 | 11.80 |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | fall_transition | 63 | -0.56 | 0.0966 | 0.3 | 5.00 |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | cell_rise | 63 | +0.87 | 0.6408 | 0.0234 | 9.76 |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | cell_fall | 63 | +0.84 | 2.5074 | 0.0648 | 9.09 |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | rise_transition | 63 | -0.97 | 0.0966 | 0.3 | 11.76 |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | fall_transition | 63 | +1.09 | 0.174 | 0.0122 | 4.65 |
| sg13g2_dfrbp_1 | RESET_B to Q (clear) | cell_fall | 56 | +0.72 | 2.5074 | 0.3 | 9.61 |
| sg13g2_dfrbp_1 | RESET_B to Q (clear) | fall_transition | 56 | -0.66 | 1.263 | 0.001 | 5.00 |
| sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | cell_rise | 56 | +0.84 | 0.0186 | 0.039 | 11.33 |
| sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | rise_transition | 56 | -0.95 | 1.263 | 0.3 | 11.56 |

## Sample constraints against PSP

Each constraint point is searched with PSP and then with the compact model, seeded from the PSP value. An arc is kept in the compact library when the difference plus 0.5 ps (the two searches' brackets) is within 3 ps at every point.

### sg13g2_dfrbp_1 CLK to D (setup_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 118.49 | 118.53 | +0.04 | 5 | 8 |

### sg13g2_dfrbp_1 CLK to D (setup_rising) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 116.97 | 116.44 | -0.53 | 5 | 6 |

### sg13g2_dfrbp_1 CLK to D (hold_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -44.34 | -45.95 | -1.61 | 5 | 6 |

### sg13g2_dfrbp_1 CLK to D (hold_rising) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -20.67 | -21.97 | -1.30 | 5 | 6 |

### sg13g2_dfrbp_1 CLK to RESET_B (recovery_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 127.96 | 127.78 | -0.17 | 5 | 6 |

### sg13g2_dfrbp_1 CLK to RESET_B (removal_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -101.50 | -102.25 | -0.75 | 4 | 6 |

### sg13g2_dfrbp_1 CLK to CLK (min_pulse_width) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 106.61 | 106.11 | -0.50 | 6 | 8 |

### sg13g2_dfrbp_1 CLK to CLK (min_pulse_width) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 126.61 | 126.61 | +0.00 | 6 | 8 |

### sg13g2_dfrbp_1 RESET_B to RESET_B (min_pulse_width) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 98.38 | 98.63 | +0.25 | 9 | 11 |

| cell | figure | PSP | compact | difference (%) |
|---|---|---|---|---|
| sg13g2_inv_1 | A capacitance (fF) | 2.926 | 2.928 | +0.06 |
| sg13g2_inv_1 | A rise_capacitance (fF) | 2.987 | 2.990 | +0.11 |
| sg13g2_inv_1 | A fall_capacitance (fF) | 2.864 | 2.865 | +0.02 |
| sg13g2_inv_1 | leakage at !A (pW) | 40.66 | 37.49 | -7.79 |
| sg13g2_inv_1 | leakage at A (pW) | 79.53 | 57.22 | -28.05 |
| sg13g2_dfrbp_1 | CLK capacitance (fF) | 2.764 | 2.760 | -0.15 |
| sg13g2_dfrbp_1 | CLK rise_capacitance (fF) | 2.818 | 2.810 | -0.29 |
| sg13g2_dfrbp_1 | CLK fall_capacitance (fF) | 2.709 | 2.709 | -0.00 |
| sg13g2_dfrbp_1 | D capacitance (fF) | 1.205 | 1.207 | +0.18 |
| sg13g2_dfrbp_1 | D rise_capacitance (fF) | 1.180 | 1.182 | +0.21 |
| sg13g2_dfrbp_1 | D fall_capacitance (fF) | 1.231 | 1.232 | +0.15 |
| sg13g2_dfrbp_1 | RESET_B capacitance (fF) | 3.685 | 3.667 | -0.49 |
| sg13g2_dfrbp_1 | RESET_B rise_capacitance (fF) | 3.645 | 3.611 | -0.92 |
| sg13g2_dfrbp_1 | RESET_B fall_capacitance (fF) | 3.725 | 3.722 | -0.06 |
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

The delay tables start from the kit's 7x7 grid and gained points where bilinear interpolation between points missed a simulated point between them by more than 5% and 2 ps. A missed grid cell gains a point only on the axis of its miss, which the midpoints of its edges show, and on both axes when neither edge misses alone. The clock or enable arcs, the data arcs of a latch and the clear arcs grow their grids apart.

| cell | arc | slews | loads |
|---|---|---|---|
| sg13g2_inv_1 | A to Y (combinational) | 10 | 11 |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | 7 | 9 |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | 7 | 9 |
| sg13g2_dfrbp_1 | RESET_B to Q (clear) | 7 | 8 |
| sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | 7 | 8 |

0 between-point misses were left after the last round.

## Slow-slew constraint points

The constraint points of `sg13g2_dfrbp_1` and `sg13g2_dllrq_1` below were searched by the runs below (`make constraints-slow`), with PSP and with the written sets of the model file, at commit 4f4e6f7 on 2026-12-21 at tt. Every input edge is the driver waveform, the output of sg13g2_inv_1 driven by a straight ramp of 0.0966 ns into 4 of its own inputs, from a PSP run, scaled to each slew. A point misses when the compact value is more than 3 ps from PSP's. The runs:

- `afring constraints --corner tt --workers 8 --cell sg13g2_dfrbp_1 --timing-type setup_rising --timing-type hold_rising --point -1 -1 --runs build/runs/slow-tt --results build/liberty/slow/tt/sg13g2_dfrbp_1--1_-1.json`
- `afring constraints --corner tt --workers 8 --cell sg13g2_dfrbp_1 --timing-type setup_rising --timing-type hold_rising --point -1 0 --runs build/runs/slow-tt --results build/liberty/slow/tt/sg13g2_dfrbp_1--1_0.json`
- `afring constraints --corner tt --workers 8 --cell sg13g2_dllrq_1 --timing-type setup_rising --timing-type hold_rising --point -1 -1 --runs build/runs/slow-tt --results build/liberty/slow/tt/sg13g2_dllrq_1--1_-1.json`
- `afring constraints --corner tt --workers 8 --cell sg13g2_dllrq_1 --timing-type setup_rising --timing-type hold_rising --point -1 0 --runs build/runs/slow-tt --results build/liberty/slow/tt/sg13g2_dllrq_1--1_0.json`

| cell | arc | table | constrained by related slew | PSP (ps) | compact (ps) | difference (ps) | within 3 ps |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK to D (setup_rising) | rise_constraint | 2.5074 by 2.5074 ns | 308.32 | 310.59 | +2.27 | yes |
| sg13g2_dfrbp_1 | CLK to D (setup_rising) | fall_constraint | 2.5074 by 2.5074 ns | 301.94 | 302.16 | +0.23 | yes |
| sg13g2_dfrbp_1 | CLK to D (hold_rising) | rise_constraint | 2.5074 by 2.5074 ns | -244.81 | -247.49 | -2.67 | yes |
| sg13g2_dfrbp_1 | CLK to D (hold_rising) | fall_constraint | 2.5074 by 2.5074 ns | -192.37 | -195.79 | -3.42 | no, arc left out of the full compact library |
| sg13g2_dfrbp_1 | CLK to D (setup_rising) | rise_constraint | 2.5074 by 0.0186 ns | 529.43 | 529.93 | +0.50 | yes |
| sg13g2_dfrbp_1 | CLK to D (setup_rising) | fall_constraint | 2.5074 by 0.0186 ns | 550.03 | 551.16 | +1.14 | yes |
| sg13g2_dfrbp_1 | CLK to D (hold_rising) | rise_constraint | 2.5074 by 0.0186 ns | -260.02 | -264.40 | -4.38 | no, arc left out of the full compact library |
| sg13g2_dfrbp_1 | CLK to D (hold_rising) | fall_constraint | 2.5074 by 0.0186 ns | -277.65 | -285.49 | -7.84 | no, arc left out of the full compact library |
| sg13g2_dllrq_1 | GATE_N to D (setup_rising) | rise_constraint | 2.5074 by 2.5074 ns | 109.05 | 108.76 | -0.29 | yes |
| sg13g2_dllrq_1 | GATE_N to D (setup_rising) | fall_constraint | 2.5074 by 2.5074 ns | 289.35 | 291.85 | +2.50 | yes |
| sg13g2_dllrq_1 | GATE_N to D (hold_rising) | rise_constraint | 2.5074 by 2.5074 ns | -104.39 | -103.89 | +0.50 | yes |
| sg13g2_dllrq_1 | GATE_N to D (hold_rising) | fall_constraint | 2.5074 by 2.5074 ns | -241.09 | -243.34 | -2.25 | yes |
| sg13g2_dllrq_1 | GATE_N to D (setup_rising) | rise_constraint | 2.5074 by 0.0186 ns | 320.41 | 321.44 | +1.04 | yes |
| sg13g2_dllrq_1 | GATE_N to D (setup_rising) | fall_constraint | 2.5074 by 0.0186 ns | 284.44 | 285.74 | +1.30 | yes |
| sg13g2_dllrq_1 | GATE_N to D (hold_rising) | rise_constraint | 2.5074 by 0.0186 ns | -313.68 | -314.55 | -0.88 | yes |
| sg13g2_dllrq_1 | GATE_N to D (hold_rising) | fall_constraint | 2.5074 by 0.0186 ns | -279.21 | -280.46 | -1.25 | yes |

0 of 16 points miss on arcs that the full compact library keeps, and 3 on arcs that it leaves out.

## Full tables

`make liberty` writes the full tables of `sg13g2_inv_1`, `sg13g2_dfrbp_1`, `sg13g2_dfrbp_2`, `sg13g2_sdfbbp_1`, `sg13g2_dlhq_1`, `sg13g2_dllrq_1`, `sg13g2_slgcp_1` with both model sets: `afring characterise --corner tt --workers 8 --constraints full --out build/liberty/full --runs build/runs/liberty-tt --pending signoff/pending --cell sg13g2_inv_1 --cell sg13g2_dfrbp_1 --cell sg13g2_dfrbp_2 --cell sg13g2_sdfbbp_1 --cell sg13g2_dlhq_1 --cell sg13g2_dllrq_1 --cell sg13g2_slgcp_1` at commit 6e56156+changes on 2026-12-20, with 8 workers in 6261 s. The delay tables hold 4400 compact points, of which 0 miss PSP by more than 5% and 2 ps. The constraint tables are on the kit's 4x4 grid (constrained slew by the slew of the clock or the latch enable) and the pulse widths at each slew of its grid. A PSP search is seeded from the points before it along its column, and a compact search from the PSP value at the same point.

The searches took 9.8 runs per point on average (PSP and compact together, the far-value reference run of a point included), 5 at the least and 74 at the most.

Arcs left out of the full compact library:

- `arc:katto:sg13g2_dfrbp_1/CLK/CLK/min_pulse_width` left out of katto: min_pulse_width rise_constraint at 2.5074 ns is 538.32 ps against PSP 531.70 ps (+6.62 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_1/CLK/D/hold_rising` left out of katto: hold_rising fall_constraint at 2.5074 ns by 0.0186 ns is -328.48 ps against PSP -319.04 ps (-9.44 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_1/CLK/D/setup_rising` left out of katto: setup_rising fall_constraint at 0.51636 ns by 2.5074 ns is 2.03 ps against PSP 5.16 ps (-3.13 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_1/CLK/RESET_B/recovery_rising` left out of katto: recovery_rising rise_constraint at 2.5074 ns by 2.5074 ns is 395.24 ps against PSP 391.93 ps (+3.31 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_1/CLK/RESET_B/removal_rising` left out of katto: removal_rising rise_constraint at 2.5074 ns by 1.263 ns is -427.17 ps against PSP -422.92 ps (-4.25 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_1/RESET_B/RESET_B/min_pulse_width` left out of katto: min_pulse_width fall_constraint at 2.5074 ns is 752.84 ps against PSP 747.21 ps (+5.62 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_2/CLK/CLK/min_pulse_width` left out of katto: min_pulse_width rise_constraint at 2.5074 ns is 550.84 ps against PSP 543.59 ps (+7.25 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_2/CLK/D/hold_rising` left out of katto: hold_rising fall_constraint at 2.5074 ns by 0.0186 ns is -342.91 ps against PSP -333.73 ps (-9.18 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_2/CLK/D/setup_rising` left out of katto: setup_rising fall_constraint at 0.51636 ns by 2.5074 ns is 2.72 ps against PSP 6.03 ps (-3.31 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_2/CLK/RESET_B/recovery_rising` left out of katto: recovery_rising rise_constraint at 2.5074 ns by 2.5074 ns is 396.41 ps against PSP 392.97 ps (+3.44 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_2/CLK/RESET_B/removal_rising` left out of katto: removal_rising rise_constraint at 2.5074 ns by 1.263 ns is -429.79 ps against PSP -425.67 ps (-4.12 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dfrbp_2/RESET_B/RESET_B/min_pulse_width` left out of katto: min_pulse_width fall_constraint at 2.5074 ns is 757.32 ps against PSP 751.57 ps (+5.75 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dlhq_1/GATE/D/hold_falling` left out of katto: hold_falling rise_constraint at 2.5074 ns by 2.5074 ns is -281.21 ps against PSP -277.96 ps (-3.25 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dlhq_1/GATE/D/setup_falling` left out of katto: setup_falling rise_constraint at 2.5074 ns by 2.5074 ns is 348.31 ps against PSP 345.13 ps (+3.18 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dlhq_1/GATE/GATE/min_pulse_width` left out of katto: min_pulse_width rise_constraint at 2.5074 ns is 388.50 ps against PSP 382.00 ps (+6.50 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dllrq_1/GATE_N/RESET_B/recovery_rising` left out of katto: recovery_rising rise_constraint at 2.5074 ns by 0.0186 ns is 163.05 ps against PSP 156.73 ps (+6.32 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_dllrq_1/GATE_N/RESET_B/removal_rising` left out of katto: removal_rising rise_constraint at 2.5074 ns by 0.0186 ns is -149.75 ps against PSP -143.00 ps (-6.75 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width` left out of katto: min_pulse_width rise_constraint at 2.5074 ns is 520.67 ps against PSP 514.92 ps (+5.75 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/CLK/D/hold_rising` left out of katto: hold_rising fall_constraint at 2.5074 ns by 0.0186 ns is -487.52 ps against PSP -482.59 ps (-4.93 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/CLK/D/setup_rising` left out of katto: setup_rising fall_constraint at 2.5074 ns by 0.0186 ns is 581.50 ps against PSP 577.23 ps (+4.27 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/CLK/SCD/hold_rising` left out of katto: hold_rising rise_constraint at 2.5074 ns by 0.0186 ns is -586.54 ps against PSP -579.94 ps (-6.60 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/CLK/SCD/setup_rising` left out of katto: setup_rising rise_constraint at 2.5074 ns by 2.5074 ns is 480.96 ps against PSP 476.16 ps (+4.80 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/CLK/SCE/hold_rising` left out of katto: hold_rising fall_constraint at 2.5074 ns by 2.5074 ns is -223.72 ps against PSP -220.77 ps (-2.95 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/CLK/SCE/setup_rising` left out of katto: setup_rising fall_constraint at 2.5074 ns by 2.5074 ns is 236.51 ps against PSP 233.72 ps (+2.79 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/CLK/SET_B/recovery_rising` left out of katto: recovery_rising rise_constraint at 2.5074 ns by 1.263 ns is 520.10 ps against PSP 534.39 ps (-14.28 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/CLK/SET_B/removal_rising` left out of katto: removal_rising rise_constraint at 2.5074 ns by 0.0186 ns is -201.83 ps against PSP -196.83 ps (-5.00 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/RESET_B/RESET_B/min_pulse_width` left out of katto: min_pulse_width fall_constraint at 2.5074 ns is 565.09 ps against PSP 558.84 ps (+6.25 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_sdfbbp_1/SET_B/SET_B/min_pulse_width` left out of katto: min_pulse_width fall_constraint at 2.5074 ns is 554.87 ps against PSP 550.62 ps (+4.25 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_slgcp_1/CLK/CLK/min_pulse_width` left out of katto: min_pulse_width rise_constraint at 2.5074 ns is 512.91 ps against PSP 502.91 ps (+10.00 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_slgcp_1/CLK/GATE/hold_rising` left out of katto: hold_rising fall_constraint at 2.5074 ns by 0.0186 ns is -477.04 ps against PSP -473.42 ps (-3.63 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_slgcp_1/CLK/GATE/setup_rising` left out of katto: setup_rising fall_constraint at 0.0186 ns by 2.5074 ns is -109.62 ps against PSP -104.62 ps (-5.00 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_slgcp_1/CLK/SCE/hold_rising` left out of katto: hold_rising fall_constraint at 2.5074 ns by 0.0186 ns is -436.42 ps against PSP -433.42 ps (-3.00 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)
- `arc:katto:sg13g2_slgcp_1/CLK/SCE/setup_rising` left out of katto: setup_rising fall_constraint at 0.51636 ns by 2.5074 ns is 22.25 ps against PSP 28.00 ps (-5.75 ps), past 2.5 ps (afring_katto_tt of afring characterise --constraints full at tt, commit 6e56156+changes)

The largest compact minus PSP difference of each check kind, over every point of every constraint arc, kept or left out (pin, table and constrained by related slew in ns):

| cell | setup | hold | recovery | removal | pulse width |
|---|---|---|---|---|---|
| sg13g2_inv_1 | none | none | none | none | none |
| sg13g2_dfrbp_1 | -3.13 ps (D, fall, 0.51636 by 2.5074) | -9.44 ps (D, fall, 2.5074 by 0.0186) | +3.31 ps (RESET_B, rise, 2.5074 by 2.5074) | -4.25 ps (RESET_B, rise, 2.5074 by 1.263) | +6.62 ps (CLK, rise, 2.5074) |
| sg13g2_dfrbp_2 | -3.31 ps (D, fall, 0.51636 by 2.5074) | -9.18 ps (D, fall, 2.5074 by 0.0186) | +3.44 ps (RESET_B, rise, 2.5074 by 2.5074) | -4.12 ps (RESET_B, rise, 2.5074 by 1.263) | +7.25 ps (CLK, rise, 2.5074) |
| sg13g2_sdfbbp_1 | +4.80 ps (SCD, rise, 2.5074 by 2.5074) | -6.60 ps (SCD, rise, 2.5074 by 0.0186) | -14.28 ps (SET_B, rise, 2.5074 by 1.263) | -5.00 ps (SET_B, rise, 2.5074 by 0.0186) | +6.25 ps (RESET_B, fall, 2.5074) |
| sg13g2_dlhq_1 | +3.18 ps (D, rise, 2.5074 by 2.5074) | -3.25 ps (D, rise, 2.5074 by 2.5074) | none | none | +6.50 ps (GATE, rise, 2.5074) |
| sg13g2_dllrq_1 | +2.36 ps (D, fall, 2.5074 by 0.51636) | -2.25 ps (D, fall, 1.263 by 1.263) | +6.32 ps (RESET_B, rise, 2.5074 by 0.0186) | -6.75 ps (RESET_B, rise, 2.5074 by 0.0186) | +2.38 ps (GATE_N, fall, 1.263) |
| sg13g2_slgcp_1 | -5.75 ps (SCE, fall, 0.51636 by 2.5074) | -3.63 ps (GATE, fall, 2.5074 by 0.0186) | none | none | +10.00 ps (CLK, rise, 2.5074) |

Median |afring - kit| / kit of every delay and transition table at the grid points of the kit's typical tables, the afring table interpolated there (project's own comparison; signoff's `reference` check judges the sample only):

| cell | PSP median (%) | compact median (%) | points | arcs without a kit table |
|---|---|---|---|---|
| sg13g2_inv_1 | 4.50 | 4.18 | 196 | none |
| sg13g2_dfrbp_1 | 2.21 | 1.98 | 588 | none |
| sg13g2_dfrbp_2 | 3.13 | 2.96 | 588 | none |
| sg13g2_sdfbbp_1 | 2.43 | 2.24 | 784 | none |
| sg13g2_dlhq_1 | 1.03 | 1.64 | 392 | none |
| sg13g2_dllrq_1 | 1.48 | 1.78 | 490 | none |
| sg13g2_slgcp_1 | 1.08 | 1.62 | 196 | none |

### sg13g2_dfrbp_1 CLK to D (setup_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 119.01 | 119.20 | +0.19 | 12 | 8 |
| 0.0186 | 0.51636 | 46.13 | 47.34 | +1.22 | 15 | 8 |
| 0.0186 | 1.263 | 5.35 | 7.45 | +2.10 | 11 | 6 |
| 0.0186 | 2.5074 | -36.67 | -34.01 | +2.66 | 13 | 7 |
| 0.51636 | 0.0186 | 280.66 | 279.68 | -0.98 | 17 | 6 |
| 0.51636 | 0.51636 | 192.77 | 193.10 | +0.33 | 11 | 8 |
| 0.51636 | 1.263 | 145.46 | 147.00 | +1.54 | 11 | 8 |
| 0.51636 | 2.5074 | 100.21 | 102.38 | +2.17 | 6 | 6 |
| 1.263 | 0.0186 | 418.24 | 417.47 | -0.76 | 14 | 5 |
| 1.263 | 0.51636 | 313.78 | 314.00 | +0.22 | 10 | 8 |
| 1.263 | 1.263 | 257.03 | 257.94 | +0.91 | 11 | 8 |
| 1.263 | 2.5074 | 206.30 | 207.90 | +1.60 | 11 | 8 |
| 2.5074 | 0.0186 | 561.72 | 562.32 | +0.59 | 15 | 8 |
| 2.5074 | 0.51636 | 443.53 | 444.95 | +1.42 | 11 | 8 |
| 2.5074 | 1.263 | 377.79 | 379.79 | +2.00 | 11 | 5 |
| 2.5074 | 2.5074 | 321.29 | 323.66 | +2.37 | 11 | 7 |

### sg13g2_dfrbp_1 CLK to D (setup_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 118.42 | 118.01 | -0.42 | 12 | 6 |
| 0.0186 | 0.51636 | -7.70 | -8.87 | -1.16 | 17 | 6 |
| 0.0186 | 1.263 | -87.21 | -88.96 | -1.75 | 15 | 6 |
| 0.0186 | 2.5074 | -168.09 | -170.22 | -2.13 | 9 | 7 |
| 0.51636 | 0.0186 | 296.82 | 296.04 | -0.78 | 17 | 6 |
| 0.51636 | 0.51636 | 172.01 | 170.39 | -1.61 | 9 | 6 |
| 0.51636 | 1.263 | 89.31 | 86.83 | -2.48 | 6 | 7 |
| 0.51636 | 2.5074 | 5.16 | 2.03 | -3.13 | 6 | 10 |
| 1.263 | 0.0186 | 451.07 | 450.52 | -0.55 | 13 | 6 |
| 1.263 | 0.51636 | 328.78 | 327.89 | -0.89 | 9 | 6 |
| 1.263 | 1.263 | 247.68 | 245.95 | -1.73 | 9 | 6 |
| 1.263 | 2.5074 | 163.32 | 160.69 | -2.63 | 9 | 6 |
| 2.5074 | 0.0186 | 622.54 | 623.93 | +1.39 | 15 | 8 |
| 2.5074 | 0.51636 | 496.70 | 498.82 | +2.12 | 6 | 6 |
| 2.5074 | 1.263 | 420.44 | 421.72 | +1.28 | 7 | 8 |
| 2.5074 | 2.5074 | 338.88 | 339.36 | +0.48 | 9 | 8 |

### sg13g2_dfrbp_1 CLK to D (hold_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -43.60 | -45.14 | -1.54 | 16 | 6 |
| 0.0186 | 0.51636 | -0.36 | -2.25 | -1.88 | 13 | 5 |
| 0.0186 | 1.263 | 30.05 | 27.90 | -2.15 | 11 | 7 |
| 0.0186 | 2.5074 | 64.93 | 62.77 | -2.16 | 11 | 7 |
| 0.51636 | 0.0186 | -158.48 | -161.36 | -2.88 | 10 | 10 |
| 0.51636 | 0.51636 | -130.66 | -132.70 | -2.04 | 11 | 7 |
| 0.51636 | 1.263 | -100.89 | -102.89 | -2.00 | 9 | 6 |
| 0.51636 | 2.5074 | -66.01 | -67.84 | -1.83 | 9 | 5 |
| 1.263 | 0.0186 | -221.43 | -225.16 | -3.74 | 15 | 10 |
| 1.263 | 0.51636 | -224.62 | -227.29 | -2.67 | 13 | 6 |
| 1.263 | 1.263 | -197.14 | -199.21 | -2.07 | 6 | 7 |
| 1.263 | 2.5074 | -162.68 | -164.30 | -1.62 | 9 | 6 |
| 2.5074 | 0.0186 | -273.73 | -278.88 | -5.16 | 10 | 10 |
| 2.5074 | 0.51636 | -314.69 | -319.13 | -4.44 | 13 | 10 |
| 2.5074 | 1.263 | -295.72 | -299.24 | -3.52 | 11 | 10 |
| 2.5074 | 2.5074 | -263.93 | -266.41 | -2.48 | 6 | 7 |

### sg13g2_dfrbp_1 CLK to D (hold_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -21.68 | -22.92 | -1.24 | 16 | 6 |
| 0.0186 | 0.51636 | 76.81 | 76.14 | -0.67 | 15 | 6 |
| 0.0186 | 1.263 | 141.86 | 141.66 | -0.20 | 11 | 6 |
| 0.0186 | 2.5074 | 212.12 | 212.57 | +0.45 | 13 | 8 |
| 0.51636 | 0.0186 | -160.56 | -163.93 | -3.37 | 17 | 10 |
| 0.51636 | 0.51636 | -79.63 | -80.93 | -1.30 | 10 | 6 |
| 0.51636 | 1.263 | -16.74 | -17.10 | -0.36 | 8 | 6 |
| 0.51636 | 2.5074 | 54.41 | 55.12 | +0.71 | 9 | 8 |
| 1.263 | 0.0186 | -241.09 | -247.47 | -6.38 | 15 | 8 |
| 1.263 | 0.51636 | -201.73 | -204.94 | -3.20 | 13 | 10 |
| 1.263 | 1.263 | -148.79 | -150.60 | -1.81 | 11 | 5 |
| 1.263 | 2.5074 | -81.68 | -82.04 | -0.36 | 8 | 6 |
| 2.5074 | 0.0186 | -319.04 | -328.48 | -9.44 | 13 | 7 |
| 2.5074 | 0.51636 | -329.52 | -335.91 | -6.39 | 11 | 8 |
| 2.5074 | 1.263 | -292.88 | -298.04 | -5.16 | 10 | 10 |
| 2.5074 | 2.5074 | -234.55 | -238.00 | -3.45 | 11 | 10 |

### sg13g2_dfrbp_1 CLK to RESET_B (recovery_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 128.28 | 128.34 | +0.06 | 16 | 8 |
| 0.0186 | 0.51636 | 55.55 | 56.66 | +1.11 | 15 | 8 |
| 0.0186 | 1.263 | 14.85 | 16.83 | +1.98 | 11 | 6 |
| 0.0186 | 2.5074 | -27.28 | -24.56 | +2.72 | 13 | 7 |
| 0.51636 | 0.0186 | 281.87 | 279.83 | -2.04 | 16 | 7 |
| 0.51636 | 0.51636 | 199.11 | 198.67 | -0.44 | 11 | 6 |
| 0.51636 | 1.263 | 155.11 | 156.04 | +0.93 | 6 | 8 |
| 0.51636 | 2.5074 | 111.76 | 113.51 | +1.74 | 9 | 5 |
| 1.263 | 0.0186 | 427.27 | 424.92 | -2.35 | 15 | 7 |
| 1.263 | 0.51636 | 332.54 | 331.91 | -0.63 | 11 | 6 |
| 1.263 | 1.263 | 282.04 | 282.93 | +0.89 | 11 | 8 |
| 1.263 | 2.5074 | 234.67 | 236.67 | +2.00 | 9 | 5 |
| 2.5074 | 0.0186 | 605.12 | 604.40 | -0.72 | 15 | 5 |
| 2.5074 | 0.51636 | 500.38 | 501.14 | +0.76 | 11 | 8 |
| 2.5074 | 1.263 | 443.61 | 445.77 | +2.17 | 11 | 6 |
| 2.5074 | 2.5074 | 391.93 | 395.24 | +3.31 | 8 | 7 |

### sg13g2_dfrbp_1 CLK to RESET_B (removal_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -101.50 | -102.25 | -0.75 | 14 | 6 |
| 0.0186 | 0.51636 | -42.25 | -44.00 | -1.75 | 13 | 7 |
| 0.0186 | 1.263 | -7.13 | -9.50 | -2.37 | 13 | 9 |
| 0.0186 | 2.5074 | 31.17 | 28.29 | -2.87 | 11 | 9 |
| 0.51636 | 0.0186 | -250.12 | -249.12 | +1.00 | 16 | 6 |
| 0.51636 | 0.51636 | -182.37 | -182.87 | -0.50 | 10 | 6 |
| 0.51636 | 1.263 | -145.75 | -147.25 | -1.50 | 7 | 6 |
| 0.51636 | 2.5074 | -107.21 | -109.33 | -2.13 | 7 | 9 |
| 1.263 | 0.0186 | -382.56 | -383.06 | -0.50 | 14 | 6 |
| 1.263 | 0.51636 | -308.06 | -309.56 | -1.50 | 10 | 7 |
| 1.263 | 1.263 | -268.44 | -270.44 | -2.00 | 7 | 8 |
| 1.263 | 2.5074 | -228.40 | -230.90 | -2.50 | 7 | 8 |
| 2.5074 | 0.0186 | -539.54 | -543.29 | -3.75 | 13 | 8 |
| 2.5074 | 0.51636 | -463.79 | -467.79 | -4.00 | 7 | 8 |
| 2.5074 | 1.263 | -422.92 | -427.17 | -4.25 | 7 | 9 |
| 2.5074 | 2.5074 | -382.38 | -386.50 | -4.12 | 8 | 9 |

### sg13g2_dfrbp_1 CLK to CLK (min_pulse_width) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 104.86 | 104.36 | -0.50 | 30 | 8 |
| 0.51636 |  | 269.86 | 272.36 | +2.50 | 30 | 11 |
| 1.263 |  | 396.74 | 401.24 | +4.50 | 21 | 11 |
| 2.5074 |  | 531.70 | 538.32 | +6.62 | 21 | 11 |

### sg13g2_dfrbp_1 CLK to CLK (min_pulse_width) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 127.86 | 127.86 | +0.00 | 16 | 8 |
| 0.51636 |  | 256.11 | 258.11 | +2.00 | 26 | 8 |
| 1.263 |  | 353.99 | 356.74 | +2.75 | 21 | 10 |
| 2.5074 |  | 442.36 | 444.99 | +2.62 | 31 | 11 |

### sg13g2_dfrbp_1 RESET_B to RESET_B (min_pulse_width) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 98.38 | 98.63 | +0.25 | 28 | 11 |
| 0.51636 |  | 367.13 | 369.38 | +2.25 | 36 | 13 |
| 1.263 |  | 550.26 | 554.26 | +4.00 | 36 | 13 |
| 2.5074 |  | 747.21 | 752.84 | +5.62 | 31 | 14 |

### sg13g2_dfrbp_2 CLK to D (setup_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 116.18 | 116.08 | -0.10 | 16 | 8 |
| 0.0186 | 0.51636 | 45.77 | 47.09 | +1.33 | 15 | 8 |
| 0.0186 | 1.263 | 5.99 | 8.11 | +2.12 | 15 | 6 |
| 0.0186 | 2.5074 | -35.76 | -33.16 | +2.60 | 11 | 9 |
| 0.51636 | 0.0186 | 277.28 | 276.37 | -0.91 | 17 | 6 |
| 0.51636 | 0.51636 | 192.17 | 192.63 | +0.46 | 11 | 8 |
| 0.51636 | 1.263 | 146.05 | 147.64 | +1.59 | 11 | 8 |
| 0.51636 | 2.5074 | 101.05 | 103.51 | +2.46 | 8 | 7 |
| 1.263 | 0.0186 | 413.84 | 413.13 | -0.70 | 14 | 5 |
| 1.263 | 0.51636 | 312.81 | 313.25 | +0.44 | 11 | 8 |
| 1.263 | 1.263 | 257.49 | 258.80 | +1.31 | 11 | 8 |
| 1.263 | 2.5074 | 207.39 | 209.25 | +1.86 | 11 | 6 |
| 2.5074 | 0.0186 | 555.65 | 556.29 | +0.64 | 15 | 8 |
| 2.5074 | 0.51636 | 442.18 | 443.96 | +1.78 | 11 | 5 |
| 2.5074 | 1.263 | 378.42 | 380.68 | +2.26 | 11 | 7 |
| 2.5074 | 2.5074 | 322.61 | 325.20 | +2.59 | 11 | 7 |

### sg13g2_dfrbp_2 CLK to D (setup_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 118.98 | 118.34 | -0.64 | 12 | 6 |
| 0.0186 | 0.51636 | -7.18 | -8.38 | -1.20 | 17 | 6 |
| 0.0186 | 1.263 | -86.63 | -88.67 | -2.04 | 15 | 7 |
| 0.0186 | 2.5074 | -167.40 | -169.73 | -2.33 | 9 | 7 |
| 0.51636 | 0.0186 | 297.38 | 296.43 | -0.95 | 17 | 6 |
| 0.51636 | 0.51636 | 173.01 | 171.13 | -1.88 | 9 | 5 |
| 0.51636 | 1.263 | 90.06 | 87.36 | -2.69 | 6 | 6 |
| 0.51636 | 2.5074 | 6.03 | 2.72 | -3.31 | 6 | 10 |
| 1.263 | 0.0186 | 451.84 | 451.16 | -0.67 | 13 | 6 |
| 1.263 | 0.51636 | 329.69 | 328.74 | -0.95 | 9 | 6 |
| 1.263 | 1.263 | 248.87 | 246.74 | -2.13 | 9 | 7 |
| 1.263 | 2.5074 | 164.53 | 161.67 | -2.86 | 6 | 10 |
| 2.5074 | 0.0186 | 623.85 | 625.22 | +1.37 | 15 | 8 |
| 2.5074 | 0.51636 | 497.95 | 499.81 | +1.86 | 5 | 6 |
| 2.5074 | 1.263 | 421.74 | 422.74 | +0.99 | 7 | 8 |
| 2.5074 | 2.5074 | 340.41 | 340.56 | +0.15 | 9 | 8 |

### sg13g2_dfrbp_2 CLK to D (hold_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -42.52 | -44.11 | -1.58 | 12 | 6 |
| 0.0186 | 0.51636 | 1.13 | -0.77 | -1.89 | 13 | 5 |
| 0.0186 | 1.263 | 31.31 | 29.12 | -2.18 | 9 | 7 |
| 0.0186 | 2.5074 | 66.14 | 64.04 | -2.10 | 11 | 7 |
| 0.51636 | 0.0186 | -155.60 | -158.30 | -2.70 | 11 | 6 |
| 0.51636 | 0.51636 | -128.67 | -130.71 | -2.04 | 10 | 7 |
| 0.51636 | 1.263 | -99.44 | -101.44 | -2.00 | 9 | 6 |
| 0.51636 | 2.5074 | -64.46 | -66.46 | -2.00 | 9 | 6 |
| 1.263 | 0.0186 | -217.65 | -221.07 | -3.43 | 15 | 10 |
| 1.263 | 0.51636 | -221.90 | -224.54 | -2.63 | 13 | 6 |
| 1.263 | 1.263 | -195.30 | -197.39 | -2.09 | 6 | 7 |
| 1.263 | 2.5074 | -160.93 | -162.55 | -1.62 | 9 | 6 |
| 2.5074 | 0.0186 | -268.52 | -273.31 | -4.79 | 10 | 10 |
| 2.5074 | 0.51636 | -310.27 | -314.85 | -4.57 | 13 | 10 |
| 2.5074 | 1.263 | -293.50 | -296.92 | -3.43 | 11 | 10 |
| 2.5074 | 2.5074 | -261.74 | -264.24 | -2.50 | 6 | 7 |

### sg13g2_dfrbp_2 CLK to D (hold_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -23.17 | -24.50 | -1.33 | 16 | 6 |
| 0.0186 | 0.51636 | 76.38 | 75.83 | -0.55 | 15 | 6 |
| 0.0186 | 1.263 | 141.67 | 141.46 | -0.20 | 12 | 8 |
| 0.0186 | 2.5074 | 211.87 | 212.30 | +0.43 | 13 | 8 |
| 0.51636 | 0.0186 | -165.84 | -169.06 | -3.22 | 17 | 10 |
| 0.51636 | 0.51636 | -80.29 | -81.45 | -1.16 | 11 | 6 |
| 0.51636 | 1.263 | -16.87 | -17.06 | -0.19 | 9 | 6 |
| 0.51636 | 2.5074 | 54.25 | 55.21 | +0.96 | 9 | 8 |
| 1.263 | 0.0186 | -251.12 | -257.27 | -6.15 | 15 | 8 |
| 1.263 | 0.51636 | -202.59 | -205.59 | -3.00 | 13 | 10 |
| 1.263 | 1.263 | -148.50 | -150.15 | -1.65 | 11 | 6 |
| 1.263 | 2.5074 | -81.42 | -81.50 | -0.08 | 8 | 8 |
| 2.5074 | 0.0186 | -333.73 | -342.91 | -9.18 | 13 | 6 |
| 2.5074 | 0.51636 | -330.47 | -336.67 | -6.20 | 12 | 8 |
| 2.5074 | 1.263 | -291.95 | -296.77 | -4.82 | 11 | 10 |
| 2.5074 | 2.5074 | -233.27 | -236.30 | -3.02 | 11 | 10 |

### sg13g2_dfrbp_2 CLK to RESET_B (recovery_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 125.31 | 125.23 | -0.08 | 16 | 8 |
| 0.0186 | 0.51636 | 55.30 | 56.24 | +0.94 | 15 | 8 |
| 0.0186 | 1.263 | 15.34 | 17.55 | +2.21 | 15 | 6 |
| 0.0186 | 2.5074 | -26.33 | -23.71 | +2.61 | 13 | 9 |
| 0.51636 | 0.0186 | 278.66 | 276.62 | -2.04 | 16 | 7 |
| 0.51636 | 0.51636 | 198.57 | 198.30 | -0.28 | 11 | 6 |
| 0.51636 | 1.263 | 155.67 | 156.68 | +1.00 | 6 | 8 |
| 0.51636 | 2.5074 | 112.76 | 114.56 | +1.80 | 9 | 8 |
| 1.263 | 0.0186 | 424.19 | 421.85 | -2.34 | 15 | 7 |
| 1.263 | 0.51636 | 331.98 | 331.59 | -0.39 | 11 | 6 |
| 1.263 | 1.263 | 282.52 | 283.52 | +1.01 | 11 | 8 |
| 1.263 | 2.5074 | 235.74 | 237.93 | +2.19 | 5 | 6 |
| 2.5074 | 0.0186 | 602.27 | 601.63 | -0.63 | 15 | 5 |
| 2.5074 | 0.51636 | 500.49 | 501.29 | +0.81 | 11 | 8 |
| 2.5074 | 1.263 | 444.29 | 446.46 | +2.17 | 11 | 6 |
| 2.5074 | 2.5074 | 392.97 | 396.41 | +3.44 | 8 | 9 |

### sg13g2_dfrbp_2 CLK to RESET_B (removal_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -102.75 | -103.50 | -0.75 | 14 | 6 |
| 0.0186 | 0.51636 | -43.50 | -45.25 | -1.75 | 13 | 7 |
| 0.0186 | 1.263 | -8.38 | -11.00 | -2.63 | 13 | 9 |
| 0.0186 | 2.5074 | 29.67 | 26.79 | -2.87 | 11 | 9 |
| 0.51636 | 0.0186 | -251.50 | -250.75 | +0.75 | 15 | 7 |
| 0.51636 | 0.51636 | -184.00 | -184.50 | -0.50 | 9 | 6 |
| 0.51636 | 1.263 | -147.38 | -148.88 | -1.50 | 7 | 6 |
| 0.51636 | 2.5074 | -108.83 | -110.96 | -2.13 | 7 | 9 |
| 1.263 | 0.0186 | -384.88 | -385.38 | -0.50 | 14 | 7 |
| 1.263 | 0.51636 | -310.13 | -311.63 | -1.50 | 9 | 7 |
| 1.263 | 1.263 | -270.50 | -272.50 | -2.00 | 7 | 8 |
| 1.263 | 2.5074 | -230.21 | -232.83 | -2.62 | 7 | 9 |
| 2.5074 | 0.0186 | -542.92 | -546.42 | -3.50 | 13 | 8 |
| 2.5074 | 0.51636 | -466.79 | -470.79 | -4.00 | 8 | 8 |
| 2.5074 | 1.263 | -425.67 | -429.79 | -4.12 | 8 | 9 |
| 2.5074 | 2.5074 | -384.75 | -388.75 | -4.00 | 8 | 8 |

### sg13g2_dfrbp_2 CLK to CLK (min_pulse_width) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 122.42 | 121.92 | -0.50 | 30 | 8 |
| 0.51636 |  | 277.67 | 280.17 | +2.50 | 27 | 11 |
| 1.263 |  | 406.54 | 411.29 | +4.75 | 20 | 11 |
| 2.5074 |  | 543.59 | 550.84 | +7.25 | 20 | 10 |

### sg13g2_dfrbp_2 CLK to CLK (min_pulse_width) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 129.75 | 129.75 | +0.00 | 16 | 8 |
| 0.51636 |  | 256.62 | 258.62 | +2.00 | 26 | 8 |
| 1.263 |  | 354.69 | 357.44 | +2.75 | 21 | 11 |
| 2.5074 |  | 443.12 | 445.62 | +2.50 | 32 | 11 |

### sg13g2_dfrbp_2 RESET_B to RESET_B (min_pulse_width) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 99.82 | 100.07 | +0.25 | 22 | 11 |
| 0.51636 |  | 369.57 | 371.82 | +2.25 | 36 | 13 |
| 1.263 |  | 553.70 | 557.70 | +4.00 | 36 | 13 |
| 2.5074 |  | 751.57 | 757.32 | +5.75 | 31 | 14 |

### sg13g2_sdfbbp_1 CLK to D (setup_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 127.72 | 128.16 | +0.44 | 16 | 8 |
| 0.0186 | 0.51636 | 51.87 | 53.03 | +1.16 | 11 | 8 |
| 0.0186 | 1.263 | 16.08 | 17.97 | +1.89 | 15 | 6 |
| 0.0186 | 2.5074 | -21.73 | -19.62 | +2.11 | 12 | 6 |
| 0.51636 | 0.0186 | 287.95 | 288.05 | +0.10 | 17 | 8 |
| 0.51636 | 0.51636 | 203.56 | 204.52 | +0.95 | 11 | 8 |
| 0.51636 | 1.263 | 164.87 | 166.24 | +1.37 | 6 | 8 |
| 0.51636 | 2.5074 | 126.22 | 128.14 | +1.92 | 9 | 6 |
| 1.263 | 0.0186 | 422.01 | 422.96 | +0.96 | 14 | 8 |
| 1.263 | 0.51636 | 330.63 | 332.12 | +1.49 | 11 | 8 |
| 1.263 | 1.263 | 288.52 | 290.11 | +1.58 | 6 | 8 |
| 1.263 | 2.5074 | 247.81 | 249.41 | +1.60 | 8 | 8 |
| 2.5074 | 0.0186 | 564.08 | 566.74 | +2.66 | 15 | 7 |
| 2.5074 | 0.51636 | 469.95 | 472.98 | +3.03 | 6 | 7 |
| 2.5074 | 1.263 | 427.19 | 430.26 | +3.07 | 9 | 7 |
| 2.5074 | 2.5074 | 385.89 | 388.61 | +2.72 | 9 | 7 |

### sg13g2_sdfbbp_1 CLK to D (setup_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 168.28 | 168.26 | -0.02 | 15 | 5 |
| 0.0186 | 0.51636 | 33.24 | 32.03 | -1.21 | 17 | 5 |
| 0.0186 | 1.263 | -53.85 | -55.72 | -1.87 | 11 | 5 |
| 0.0186 | 2.5074 | -133.56 | -135.45 | -1.89 | 14 | 5 |
| 0.51636 | 0.0186 | 322.28 | 322.81 | +0.53 | 17 | 8 |
| 0.51636 | 0.51636 | 188.42 | 187.74 | -0.69 | 9 | 5 |
| 0.51636 | 1.263 | 100.57 | 98.95 | -1.62 | 6 | 6 |
| 0.51636 | 2.5074 | 18.36 | 16.56 | -1.80 | 6 | 5 |
| 1.263 | 0.0186 | 448.30 | 450.10 | +1.81 | 14 | 5 |
| 1.263 | 0.51636 | 317.26 | 317.87 | +0.61 | 9 | 8 |
| 1.263 | 1.263 | 230.07 | 229.97 | -0.10 | 9 | 5 |
| 1.263 | 2.5074 | 146.32 | 145.65 | -0.68 | 5 | 5 |
| 2.5074 | 0.0186 | 577.23 | 581.50 | +4.27 | 15 | 6 |
| 2.5074 | 0.51636 | 448.48 | 451.76 | +3.27 | 9 | 7 |
| 2.5074 | 1.263 | 363.35 | 366.00 | +2.65 | 9 | 7 |
| 2.5074 | 2.5074 | 279.71 | 282.09 | +2.38 | 9 | 7 |

### sg13g2_sdfbbp_1 CLK to D (hold_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -88.95 | -89.89 | -0.94 | 14 | 6 |
| 0.0186 | 0.51636 | -35.35 | -37.00 | -1.65 | 12 | 6 |
| 0.0186 | 1.263 | -1.64 | -3.64 | -2.00 | 14 | 7 |
| 0.0186 | 2.5074 | 36.00 | 33.75 | -2.25 | 10 | 11 |
| 0.51636 | 0.0186 | -245.02 | -246.64 | -1.62 | 17 | 6 |
| 0.51636 | 0.51636 | -183.89 | -185.41 | -1.53 | 11 | 6 |
| 0.51636 | 1.263 | -148.90 | -150.79 | -1.89 | 7 | 5 |
| 0.51636 | 2.5074 | -111.51 | -113.51 | -2.00 | 10 | 7 |
| 1.263 | 0.0186 | -365.62 | -368.65 | -3.03 | 15 | 10 |
| 1.263 | 0.51636 | -305.39 | -307.66 | -2.27 | 9 | 7 |
| 1.263 | 1.263 | -269.98 | -271.80 | -1.83 | 9 | 5 |
| 1.263 | 2.5074 | -231.42 | -233.30 | -1.88 | 7 | 5 |
| 2.5074 | 0.0186 | -489.79 | -494.33 | -4.54 | 15 | 10 |
| 2.5074 | 0.51636 | -436.73 | -440.96 | -4.22 | 11 | 10 |
| 2.5074 | 1.263 | -404.65 | -408.13 | -3.47 | 6 | 10 |
| 2.5074 | 2.5074 | -367.48 | -370.21 | -2.72 | 9 | 10 |

### sg13g2_sdfbbp_1 CLK to D (hold_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -99.84 | -99.40 | +0.45 | 15 | 8 |
| 0.0186 | 0.51636 | 17.84 | 18.59 | +0.75 | 12 | 8 |
| 0.0186 | 1.263 | 93.83 | 94.81 | +0.98 | 12 | 8 |
| 0.0186 | 2.5074 | 171.16 | 172.41 | +1.26 | 12 | 8 |
| 0.51636 | 0.0186 | -251.69 | -252.21 | -0.53 | 17 | 6 |
| 0.51636 | 0.51636 | -136.26 | -136.03 | +0.23 | 8 | 8 |
| 0.51636 | 1.263 | -57.82 | -57.27 | +0.56 | 9 | 8 |
| 0.51636 | 2.5074 | 23.42 | 24.30 | +0.88 | 6 | 8 |
| 1.263 | 0.0186 | -368.23 | -370.70 | -2.46 | 15 | 7 |
| 1.263 | 0.51636 | -258.85 | -260.30 | -1.44 | 11 | 6 |
| 1.263 | 1.263 | -182.15 | -183.21 | -1.05 | 9 | 6 |
| 1.263 | 2.5074 | -100.42 | -100.85 | -0.42 | 9 | 6 |
| 2.5074 | 0.0186 | -482.59 | -487.52 | -4.93 | 15 | 10 |
| 2.5074 | 0.51636 | -380.74 | -384.66 | -3.92 | 11 | 10 |
| 2.5074 | 1.263 | -308.41 | -312.27 | -3.86 | 7 | 10 |
| 2.5074 | 2.5074 | -229.83 | -233.05 | -3.22 | 6 | 10 |

### sg13g2_sdfbbp_1 CLK to SCD (setup_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 155.37 | 156.12 | +0.75 | 13 | 8 |
| 0.0186 | 0.51636 | 78.53 | 80.13 | +1.60 | 15 | 8 |
| 0.0186 | 1.263 | 43.40 | 45.65 | +2.24 | 15 | 6 |
| 0.0186 | 2.5074 | 5.95 | 8.50 | +2.54 | 9 | 7 |
| 0.51636 | 0.0186 | 320.31 | 319.04 | -1.28 | 17 | 6 |
| 0.51636 | 0.51636 | 239.43 | 239.38 | -0.05 | 8 | 8 |
| 0.51636 | 1.263 | 202.41 | 203.08 | +0.67 | 9 | 8 |
| 0.51636 | 2.5074 | 164.72 | 165.99 | +1.28 | 9 | 8 |
| 1.263 | 0.0186 | 473.69 | 473.57 | -0.12 | 15 | 6 |
| 1.263 | 0.51636 | 388.11 | 389.17 | +1.06 | 7 | 8 |
| 1.263 | 1.263 | 348.99 | 350.73 | +1.74 | 8 | 5 |
| 1.263 | 2.5074 | 309.72 | 312.02 | +2.29 | 9 | 7 |
| 2.5074 | 0.0186 | 644.18 | 647.88 | +3.70 | 15 | 7 |
| 2.5074 | 0.51636 | 555.82 | 560.32 | +4.50 | 6 | 10 |
| 2.5074 | 1.263 | 515.99 | 520.77 | +4.77 | 9 | 10 |
| 2.5074 | 2.5074 | 476.16 | 480.96 | +4.80 | 9 | 10 |

### sg13g2_sdfbbp_1 CLK to SCD (setup_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 192.93 | 192.19 | -0.74 | 16 | 5 |
| 0.0186 | 0.51636 | 59.15 | 57.49 | -1.66 | 17 | 6 |
| 0.0186 | 1.263 | -26.95 | -29.26 | -2.31 | 10 | 7 |
| 0.0186 | 2.5074 | -106.71 | -109.20 | -2.49 | 14 | 7 |
| 0.51636 | 0.0186 | 337.66 | 336.00 | -1.66 | 17 | 6 |
| 0.51636 | 0.51636 | 203.44 | 200.64 | -2.80 | 6 | 10 |
| 0.51636 | 1.263 | 117.16 | 113.77 | -3.39 | 9 | 10 |
| 0.51636 | 2.5074 | 36.17 | 32.74 | -3.43 | 9 | 10 |
| 1.263 | 0.0186 | 467.10 | 466.66 | -0.45 | 15 | 5 |
| 1.263 | 0.51636 | 333.78 | 332.16 | -1.62 | 9 | 6 |
| 1.263 | 1.263 | 248.23 | 245.89 | -2.34 | 9 | 7 |
| 1.263 | 2.5074 | 166.02 | 163.55 | -2.46 | 9 | 7 |
| 2.5074 | 0.0186 | 604.99 | 608.15 | +3.16 | 15 | 7 |
| 2.5074 | 0.51636 | 472.51 | 474.81 | +2.30 | 9 | 7 |
| 2.5074 | 1.263 | 388.47 | 389.86 | +1.40 | 9 | 8 |
| 2.5074 | 2.5074 | 306.72 | 307.92 | +1.20 | 9 | 8 |

### sg13g2_sdfbbp_1 CLK to SCD (hold_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -116.57 | -117.94 | -1.37 | 16 | 6 |
| 0.0186 | 0.51636 | -61.90 | -63.92 | -2.02 | 14 | 8 |
| 0.0186 | 1.263 | -28.73 | -31.13 | -2.40 | 13 | 10 |
| 0.0186 | 2.5074 | 8.45 | 5.83 | -2.62 | 11 | 11 |
| 0.51636 | 0.0186 | -278.86 | -278.51 | +0.35 | 15 | 8 |
| 0.51636 | 0.51636 | -220.99 | -221.42 | -0.43 | 9 | 6 |
| 0.51636 | 1.263 | -187.10 | -188.08 | -0.98 | 9 | 6 |
| 0.51636 | 2.5074 | -150.24 | -151.38 | -1.13 | 10 | 6 |
| 1.263 | 0.0186 | -423.09 | -425.25 | -2.17 | 15 | 7 |
| 1.263 | 0.51636 | -366.00 | -368.06 | -2.06 | 9 | 7 |
| 1.263 | 1.263 | -331.80 | -333.96 | -2.16 | 9 | 7 |
| 1.263 | 2.5074 | -294.18 | -296.68 | -2.50 | 7 | 11 |
| 2.5074 | 0.0186 | -579.94 | -586.54 | -6.60 | 11 | 10 |
| 2.5074 | 0.51636 | -528.19 | -534.12 | -5.93 | 11 | 10 |
| 2.5074 | 1.263 | -496.06 | -501.48 | -5.42 | 8 | 10 |
| 2.5074 | 2.5074 | -459.01 | -464.07 | -5.07 | 9 | 8 |

### sg13g2_sdfbbp_1 CLK to SCD (hold_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -126.93 | -126.07 | +0.86 | 16 | 8 |
| 0.0186 | 0.51636 | -13.19 | -12.18 | +1.01 | 15 | 8 |
| 0.0186 | 1.263 | 60.80 | 61.85 | +1.05 | 15 | 8 |
| 0.0186 | 2.5074 | 137.07 | 138.35 | +1.28 | 13 | 8 |
| 0.51636 | 0.0186 | -269.04 | -267.34 | +1.70 | 16 | 5 |
| 0.51636 | 0.51636 | -157.39 | -155.13 | +2.26 | 8 | 7 |
| 0.51636 | 1.263 | -82.33 | -80.22 | +2.10 | 9 | 6 |
| 0.51636 | 2.5074 | -4.96 | -2.75 | +2.22 | 9 | 6 |
| 1.263 | 0.0186 | -390.06 | -390.51 | -0.44 | 15 | 6 |
| 1.263 | 0.51636 | -283.07 | -282.63 | +0.44 | 7 | 8 |
| 1.263 | 1.263 | -210.35 | -209.66 | +0.69 | 8 | 8 |
| 1.263 | 2.5074 | -132.89 | -132.00 | +0.89 | 9 | 8 |
| 2.5074 | 0.0186 | -515.35 | -519.98 | -4.63 | 15 | 10 |
| 2.5074 | 0.51636 | -414.19 | -417.63 | -3.45 | 11 | 10 |
| 2.5074 | 1.263 | -344.98 | -348.18 | -3.19 | 6 | 10 |
| 2.5074 | 2.5074 | -270.40 | -273.20 | -2.80 | 6 | 10 |

### sg13g2_sdfbbp_1 CLK to SCE (setup_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 207.27 | 206.53 | -0.74 | 16 | 5 |
| 0.0186 | 0.51636 | 72.26 | 70.63 | -1.63 | 17 | 6 |
| 0.0186 | 1.263 | -14.53 | -16.92 | -2.39 | 11 | 7 |
| 0.0186 | 2.5074 | -94.02 | -96.56 | -2.54 | 14 | 7 |
| 0.51636 | 0.0186 | 312.82 | 312.15 | -0.67 | 15 | 5 |
| 0.51636 | 0.51636 | 178.07 | 176.29 | -1.78 | 9 | 5 |
| 0.51636 | 1.263 | 91.38 | 88.97 | -2.40 | 9 | 7 |
| 0.51636 | 2.5074 | 11.87 | 9.34 | -2.53 | 9 | 7 |
| 1.263 | 0.0186 | 386.87 | 386.21 | -0.66 | 15 | 5 |
| 1.263 | 0.51636 | 252.13 | 250.41 | -1.72 | 9 | 6 |
| 1.263 | 1.263 | 165.50 | 163.13 | -2.38 | 9 | 7 |
| 1.263 | 2.5074 | 86.16 | 83.66 | -2.50 | 9 | 7 |
| 2.5074 | 0.0186 | 473.00 | 472.87 | -0.13 | 13 | 5 |
| 2.5074 | 0.51636 | 338.44 | 337.06 | -1.38 | 9 | 6 |
| 2.5074 | 1.263 | 251.80 | 249.76 | -2.04 | 9 | 7 |
| 2.5074 | 2.5074 | 172.46 | 170.42 | -2.04 | 9 | 7 |

### sg13g2_sdfbbp_1 CLK to SCE (setup_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 153.83 | 153.68 | -0.15 | 13 | 6 |
| 0.0186 | 0.51636 | 81.13 | 81.95 | +0.82 | 15 | 8 |
| 0.0186 | 1.263 | 45.42 | 46.78 | +1.37 | 15 | 8 |
| 0.0186 | 2.5074 | 7.59 | 9.34 | +1.75 | 11 | 5 |
| 0.51636 | 0.0186 | 259.66 | 259.58 | -0.08 | 15 | 8 |
| 0.51636 | 0.51636 | 184.94 | 185.79 | +0.85 | 8 | 8 |
| 0.51636 | 1.263 | 149.11 | 150.71 | +1.60 | 9 | 8 |
| 0.51636 | 2.5074 | 111.27 | 113.00 | +1.73 | 9 | 5 |
| 1.263 | 0.0186 | 322.11 | 322.74 | +0.62 | 15 | 8 |
| 1.263 | 0.51636 | 246.56 | 248.12 | +1.56 | 9 | 8 |
| 1.263 | 1.263 | 210.95 | 212.95 | +2.00 | 9 | 5 |
| 1.263 | 2.5074 | 173.13 | 175.54 | +2.41 | 9 | 7 |
| 2.5074 | 0.0186 | 383.63 | 384.46 | +0.83 | 13 | 8 |
| 2.5074 | 0.51636 | 306.89 | 308.49 | +1.60 | 9 | 8 |
| 2.5074 | 1.263 | 271.30 | 273.61 | +2.31 | 9 | 7 |
| 2.5074 | 2.5074 | 233.72 | 236.51 | +2.79 | 9 | 7 |

### sg13g2_sdfbbp_1 CLK to SCE (hold_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -138.11 | -137.09 | +1.03 | 12 | 8 |
| 0.0186 | 0.51636 | -21.33 | -19.98 | +1.35 | 11 | 8 |
| 0.0186 | 1.263 | 54.34 | 55.83 | +1.49 | 11 | 8 |
| 0.0186 | 2.5074 | 131.57 | 133.17 | +1.60 | 12 | 8 |
| 0.51636 | 0.0186 | -243.93 | -242.83 | +1.11 | 15 | 8 |
| 0.51636 | 0.51636 | -127.19 | -125.64 | +1.54 | 9 | 8 |
| 0.51636 | 1.263 | -51.71 | -50.13 | +1.58 | 9 | 8 |
| 0.51636 | 2.5074 | 25.53 | 27.43 | +1.90 | 9 | 6 |
| 1.263 | 0.0186 | -318.14 | -317.03 | +1.11 | 11 | 8 |
| 1.263 | 0.51636 | -201.56 | -200.08 | +1.47 | 9 | 8 |
| 1.263 | 1.263 | -126.01 | -124.41 | +1.60 | 9 | 8 |
| 1.263 | 2.5074 | -48.80 | -46.98 | +1.81 | 9 | 5 |
| 2.5074 | 0.0186 | -404.25 | -403.81 | +0.44 | 11 | 8 |
| 2.5074 | 0.51636 | -288.20 | -287.38 | +0.82 | 9 | 8 |
| 2.5074 | 1.263 | -212.27 | -211.36 | +0.91 | 9 | 8 |
| 2.5074 | 2.5074 | -134.81 | -133.71 | +1.10 | 9 | 8 |

### sg13g2_sdfbbp_1 CLK to SCE (hold_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -118.48 | -119.03 | -0.55 | 16 | 6 |
| 0.0186 | 0.51636 | -65.69 | -66.96 | -1.27 | 10 | 6 |
| 0.0186 | 1.263 | -32.11 | -33.72 | -1.62 | 13 | 6 |
| 0.0186 | 2.5074 | 5.28 | 3.48 | -1.79 | 10 | 5 |
| 0.51636 | 0.0186 | -224.34 | -224.98 | -0.64 | 15 | 6 |
| 0.51636 | 0.51636 | -169.48 | -170.83 | -1.34 | 9 | 6 |
| 0.51636 | 1.263 | -135.75 | -137.62 | -1.87 | 9 | 5 |
| 0.51636 | 2.5074 | -98.20 | -100.20 | -2.00 | 6 | 7 |
| 1.263 | 0.0186 | -286.46 | -287.79 | -1.34 | 15 | 6 |
| 1.263 | 0.51636 | -230.93 | -232.96 | -2.02 | 9 | 8 |
| 1.263 | 1.263 | -197.49 | -199.89 | -2.40 | 9 | 10 |
| 1.263 | 2.5074 | -160.13 | -162.65 | -2.52 | 9 | 11 |
| 2.5074 | 0.0186 | -347.26 | -348.73 | -1.48 | 13 | 6 |
| 2.5074 | 0.51636 | -290.99 | -293.16 | -2.16 | 9 | 7 |
| 2.5074 | 1.263 | -257.79 | -260.41 | -2.62 | 9 | 10 |
| 2.5074 | 2.5074 | -220.77 | -223.72 | -2.95 | 10 | 11 |

### sg13g2_sdfbbp_1 CLK to RESET_B (recovery_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 72.42 | 71.78 | -0.64 | 16 | 6 |
| 0.0186 | 0.51636 | -44.99 | -45.57 | -0.57 | 12 | 6 |
| 0.0186 | 1.263 | -117.13 | -117.74 | -0.61 | 15 | 6 |
| 0.0186 | 2.5074 | -192.55 | -193.51 | -0.96 | 13 | 6 |
| 0.51636 | 0.0186 | 221.72 | 221.19 | -0.53 | 17 | 6 |
| 0.51636 | 0.51636 | 101.24 | 100.89 | -0.35 | 6 | 6 |
| 0.51636 | 1.263 | 27.06 | 26.69 | -0.36 | 8 | 6 |
| 0.51636 | 2.5074 | -49.05 | -49.79 | -0.74 | 9 | 6 |
| 1.263 | 0.0186 | 332.09 | 331.30 | -0.80 | 9 | 6 |
| 1.263 | 0.51636 | 207.46 | 207.03 | -0.43 | 7 | 6 |
| 1.263 | 1.263 | 130.38 | 129.86 | -0.52 | 6 | 6 |
| 1.263 | 2.5074 | 52.13 | 51.35 | -0.79 | 8 | 6 |
| 2.5074 | 0.0186 | 451.80 | 451.49 | -0.32 | 15 | 5 |
| 2.5074 | 0.51636 | 322.14 | 322.08 | -0.06 | 7 | 5 |
| 2.5074 | 1.263 | 241.57 | 241.39 | -0.17 | 6 | 5 |
| 2.5074 | 2.5074 | 160.51 | 159.87 | -0.64 | 6 | 6 |

### sg13g2_sdfbbp_1 CLK to RESET_B (removal_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -41.75 | -42.25 | -0.50 | 14 | 6 |
| 0.0186 | 0.51636 | 65.50 | 65.50 | +0.00 | 13 | 6 |
| 0.0186 | 1.263 | 135.87 | 136.12 | +0.25 | 13 | 6 |
| 0.0186 | 2.5074 | 211.17 | 211.92 | +0.75 | 11 | 6 |
| 0.51636 | 0.0186 | -188.00 | -189.00 | -1.00 | 15 | 6 |
| 0.51636 | 0.51636 | -77.75 | -78.25 | -0.50 | 7 | 6 |
| 0.51636 | 1.263 | -6.88 | -6.88 | +0.00 | 7 | 6 |
| 0.51636 | 2.5074 | 68.17 | 68.67 | +0.50 | 7 | 6 |
| 1.263 | 0.0186 | -290.88 | -292.50 | -1.62 | 15 | 7 |
| 1.263 | 0.51636 | -178.13 | -178.88 | -0.75 | 7 | 6 |
| 1.263 | 1.263 | -106.00 | -106.25 | -0.25 | 7 | 6 |
| 1.263 | 2.5074 | -30.46 | -29.96 | +0.50 | 7 | 6 |
| 2.5074 | 0.0186 | -398.08 | -400.46 | -2.38 | 13 | 9 |
| 2.5074 | 0.51636 | -283.96 | -285.46 | -1.50 | 8 | 7 |
| 2.5074 | 1.263 | -210.08 | -210.83 | -0.75 | 7 | 6 |
| 2.5074 | 2.5074 | -133.29 | -133.04 | +0.25 | 7 | 6 |

### sg13g2_sdfbbp_1 CLK to SET_B (recovery_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 31.61 | 32.16 | +0.55 | 15 | 8 |
| 0.0186 | 0.51636 | -111.01 | -111.55 | -0.54 | 17 | 5 |
| 0.0186 | 1.263 | -208.71 | -210.37 | -1.66 | 10 | 6 |
| 0.0186 | 2.5074 | -301.92 | -304.42 | -2.50 | 15 | 7 |
| 0.51636 | 0.0186 | 171.62 | 171.34 | -0.27 | 17 | 5 |
| 0.51636 | 0.51636 | 26.02 | 25.01 | -1.01 | 5 | 5 |
| 0.51636 | 1.263 | -72.33 | -74.16 | -1.83 | 7 | 5 |
| 0.51636 | 2.5074 | -170.35 | -173.01 | -2.66 | 7 | 6 |
| 1.263 | 0.0186 | 467.45 | 463.64 | -3.81 | 15 | 10 |
| 1.263 | 0.51636 | 242.27 | 236.24 | -6.03 | 15 | 8 |
| 1.263 | 1.263 | 107.53 | 103.56 | -3.97 | 13 | 10 |
| 1.263 | 2.5074 | -3.08 | -6.42 | -3.34 | 8 | 10 |
| 2.5074 | 0.0186 | 1075.30 | 1067.39 | -7.91 | 13 | 6 |
| 2.5074 | 0.51636 | 745.39 | 731.28 | -14.11 | 10 | 12 |
| 2.5074 | 1.263 | 534.39 | 520.10 | -14.28 | 15 | 12 |
| 2.5074 | 2.5074 | 337.30 | 323.77 | -13.52 | 12 | 12 |

### sg13g2_sdfbbp_1 CLK to SET_B (removal_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 28.00 | 27.75 | -0.25 | 14 | 6 |
| 0.0186 | 0.51636 | 157.50 | 158.00 | +0.50 | 15 | 6 |
| 0.0186 | 1.263 | 242.00 | 243.25 | +1.25 | 13 | 6 |
| 0.0186 | 2.5074 | 327.83 | 329.83 | +2.00 | 13 | 6 |
| 0.51636 | 0.0186 | -63.00 | -64.00 | -1.00 | 13 | 6 |
| 0.51636 | 0.51636 | 64.50 | 64.25 | -0.25 | 7 | 6 |
| 0.51636 | 1.263 | 147.25 | 147.75 | +0.50 | 7 | 6 |
| 0.51636 | 2.5074 | 232.33 | 233.58 | +1.25 | 7 | 7 |
| 1.263 | 0.0186 | -122.00 | -124.75 | -2.75 | 13 | 8 |
| 1.263 | 0.51636 | 5.50 | 3.50 | -2.00 | 7 | 8 |
| 1.263 | 1.263 | 87.50 | 86.00 | -1.50 | 7 | 6 |
| 1.263 | 2.5074 | 171.33 | 170.83 | -0.50 | 7 | 6 |
| 2.5074 | 0.0186 | -196.83 | -201.83 | -5.00 | 11 | 8 |
| 2.5074 | 0.51636 | -69.33 | -73.58 | -4.25 | 7 | 8 |
| 2.5074 | 1.263 | 11.92 | 8.17 | -3.75 | 7 | 8 |
| 2.5074 | 2.5074 | 95.00 | 92.00 | -3.00 | 7 | 8 |

### sg13g2_sdfbbp_1 CLK to CLK (min_pulse_width) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 94.42 | 94.42 | +0.00 | 16 | 8 |
| 0.51636 |  | 260.67 | 262.92 | +2.25 | 18 | 10 |
| 1.263 |  | 384.04 | 388.04 | +4.00 | 24 | 10 |
| 2.5074 |  | 514.92 | 520.67 | +5.75 | 20 | 10 |

### sg13g2_sdfbbp_1 CLK to CLK (min_pulse_width) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 125.60 | 125.35 | -0.25 | 16 | 8 |
| 0.51636 |  | 253.85 | 255.60 | +1.75 | 27 | 9 |
| 1.263 |  | 351.98 | 354.48 | +2.50 | 21 | 11 |
| 2.5074 |  | 440.02 | 442.39 | +2.38 | 20 | 11 |

### sg13g2_sdfbbp_1 RESET_B to RESET_B (min_pulse_width) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 147.84 | 148.84 | +1.00 | 38 | 25 |
| 0.51636 |  | 313.71 | 315.96 | +2.25 | 56 | 27 |
| 1.263 |  | 440.65 | 445.27 | +4.62 | 72 | 28 |
| 2.5074 |  | 558.84 | 565.09 | +6.25 | 74 | 27 |

### sg13g2_sdfbbp_1 SET_B to SET_B (min_pulse_width) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 92.78 | 92.28 | -0.50 | 30 | 29 |
| 0.51636 |  | 308.03 | 310.03 | +2.00 | 46 | 29 |
| 1.263 |  | 434.53 | 437.78 | +3.25 | 63 | 31 |
| 2.5074 |  | 550.62 | 554.87 | +4.25 | 60 | 31 |

### sg13g2_dlhq_1 GATE to D (setup_falling) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 96.72 | 96.62 | -0.10 | 16 | 8 |
| 0.0186 | 0.51636 | 96.32 | 96.32 | -0.00 | 6 | 5 |
| 0.0186 | 1.263 | 147.84 | 148.18 | +0.34 | 9 | 8 |
| 0.0186 | 2.5074 | 242.02 | 243.01 | +0.99 | 8 | 8 |
| 0.51636 | 0.0186 | 209.45 | 209.57 | +0.12 | 15 | 8 |
| 0.51636 | 0.51636 | 189.53 | 190.41 | +0.88 | 7 | 8 |
| 0.51636 | 1.263 | 212.67 | 214.12 | +1.45 | 13 | 8 |
| 0.51636 | 2.5074 | 263.05 | 265.50 | +2.45 | 13 | 7 |
| 1.263 | 0.0186 | 287.97 | 288.52 | +0.55 | 14 | 8 |
| 1.263 | 0.51636 | 255.85 | 257.28 | +1.43 | 11 | 8 |
| 1.263 | 1.263 | 265.13 | 267.11 | +1.98 | 11 | 6 |
| 1.263 | 2.5074 | 296.02 | 298.78 | +2.76 | 7 | 7 |
| 2.5074 | 0.0186 | 373.98 | 375.56 | +1.58 | 13 | 9 |
| 2.5074 | 0.51636 | 331.31 | 333.75 | +2.44 | 11 | 7 |
| 2.5074 | 1.263 | 328.99 | 331.75 | +2.76 | 11 | 7 |
| 2.5074 | 2.5074 | 345.13 | 348.31 | +3.18 | 7 | 7 |

### sg13g2_dlhq_1 GATE to D (setup_falling) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 46.48 | 45.38 | -1.09 | 16 | 6 |
| 0.0186 | 0.51636 | -72.53 | -73.02 | -0.49 | 17 | 6 |
| 0.0186 | 1.263 | -141.82 | -142.54 | -0.72 | 15 | 6 |
| 0.0186 | 2.5074 | -211.03 | -211.35 | -0.32 | 13 | 6 |
| 0.51636 | 0.0186 | 152.84 | 152.06 | -0.78 | 15 | 6 |
| 0.51636 | 0.51636 | 28.61 | 28.77 | +0.16 | 11 | 8 |
| 0.51636 | 1.263 | -44.78 | -44.77 | +0.01 | 9 | 8 |
| 0.51636 | 2.5074 | -119.47 | -119.07 | +0.39 | 11 | 8 |
| 1.263 | 0.0186 | 217.49 | 217.68 | +0.20 | 15 | 8 |
| 1.263 | 0.51636 | 87.45 | 88.45 | +1.00 | 11 | 8 |
| 1.263 | 1.263 | 10.24 | 11.15 | +0.91 | 5 | 8 |
| 1.263 | 2.5074 | -67.84 | -66.58 | +1.26 | 6 | 8 |
| 2.5074 | 0.0186 | 278.80 | 279.24 | +0.44 | 13 | 8 |
| 2.5074 | 0.51636 | 142.75 | 144.04 | +1.29 | 11 | 8 |
| 2.5074 | 1.263 | 61.53 | 62.58 | +1.04 | 9 | 8 |
| 2.5074 | 2.5074 | -20.15 | -18.80 | +1.35 | 6 | 8 |

### sg13g2_dlhq_1 GATE to D (hold_falling) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -89.00 | -88.75 | +0.25 | 14 | 6 |
| 0.0186 | 0.51636 | -56.50 | -57.00 | -0.50 | 11 | 6 |
| 0.0186 | 1.263 | -36.00 | -37.00 | -1.00 | 11 | 6 |
| 0.0186 | 2.5074 | -13.33 | -14.58 | -1.25 | 9 | 6 |
| 0.51636 | 0.0186 | -203.75 | -203.50 | +0.25 | 13 | 6 |
| 0.51636 | 0.51636 | -167.25 | -168.00 | -0.75 | 7 | 6 |
| 0.51636 | 1.263 | -148.50 | -149.75 | -1.25 | 7 | 6 |
| 0.51636 | 2.5074 | -125.83 | -127.83 | -2.00 | 7 | 8 |
| 1.263 | 0.0186 | -282.88 | -283.38 | -0.50 | 13 | 7 |
| 1.263 | 0.51636 | -240.13 | -241.50 | -1.38 | 9 | 7 |
| 1.263 | 1.263 | -221.63 | -223.13 | -1.50 | 8 | 6 |
| 1.263 | 2.5074 | -199.71 | -201.96 | -2.25 | 7 | 8 |
| 2.5074 | 0.0186 | -369.38 | -370.75 | -1.38 | 12 | 7 |
| 2.5074 | 0.51636 | -319.88 | -321.88 | -2.00 | 10 | 8 |
| 2.5074 | 1.263 | -299.38 | -301.75 | -2.38 | 7 | 9 |
| 2.5074 | 2.5074 | -277.96 | -281.21 | -3.25 | 7 | 9 |

### sg13g2_dlhq_1 GATE to D (hold_falling) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.75 | -36.25 | +0.50 | 14 | 6 |
| 0.0186 | 0.51636 | 80.00 | 80.50 | +0.50 | 15 | 6 |
| 0.0186 | 1.263 | 152.13 | 152.88 | +0.75 | 13 | 6 |
| 0.0186 | 2.5074 | 228.33 | 228.58 | +0.25 | 11 | 6 |
| 0.51636 | 0.0186 | -145.50 | -145.25 | +0.25 | 13 | 6 |
| 0.51636 | 0.51636 | -23.00 | -23.25 | -0.25 | 9 | 6 |
| 0.51636 | 1.263 | 51.25 | 51.25 | +0.00 | 8 | 6 |
| 0.51636 | 2.5074 | 128.71 | 128.21 | -0.50 | 7 | 6 |
| 1.263 | 0.0186 | -210.63 | -211.13 | -0.50 | 13 | 6 |
| 1.263 | 0.51636 | -82.38 | -83.63 | -1.25 | 9 | 6 |
| 1.263 | 1.263 | -4.88 | -5.88 | -1.00 | 7 | 6 |
| 1.263 | 2.5074 | 74.83 | 73.58 | -1.25 | 7 | 6 |
| 2.5074 | 0.0186 | -271.92 | -272.67 | -0.75 | 11 | 6 |
| 2.5074 | 0.51636 | -137.92 | -139.17 | -1.25 | 9 | 6 |
| 2.5074 | 1.263 | -56.67 | -57.92 | -1.25 | 7 | 6 |
| 2.5074 | 2.5074 | 25.79 | 24.54 | -1.25 | 7 | 6 |

### sg13g2_dlhq_1 GATE to GATE (min_pulse_width) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 72.42 | 72.42 | +0.00 | 29 | 8 |
| 0.51636 |  | 224.17 | 226.67 | +2.50 | 27 | 10 |
| 1.263 |  | 312.04 | 316.04 | +4.00 | 35 | 10 |
| 2.5074 |  | 382.00 | 388.50 | +6.50 | 21 | 11 |

### sg13g2_dllrq_1 GATE_N to D (setup_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 89.65 | 89.81 | +0.16 | 15 | 8 |
| 0.0186 | 0.51636 | -28.85 | -29.42 | -0.57 | 17 | 6 |
| 0.0186 | 1.263 | -83.86 | -84.97 | -1.10 | 17 | 6 |
| 0.0186 | 2.5074 | -123.46 | -125.17 | -1.71 | 9 | 6 |
| 0.51636 | 0.0186 | 197.22 | 197.36 | +0.14 | 15 | 8 |
| 0.51636 | 0.51636 | 80.95 | 80.42 | -0.53 | 9 | 6 |
| 0.51636 | 1.263 | 23.46 | 22.75 | -0.71 | 8 | 6 |
| 0.51636 | 2.5074 | -19.54 | -20.95 | -1.41 | 6 | 6 |
| 1.263 | 0.0186 | 273.10 | 273.76 | +0.66 | 15 | 8 |
| 1.263 | 0.51636 | 155.59 | 155.52 | -0.07 | 9 | 8 |
| 1.263 | 1.263 | 95.43 | 95.00 | -0.43 | 8 | 8 |
| 1.263 | 2.5074 | 48.92 | 47.91 | -1.01 | 6 | 6 |
| 2.5074 | 0.0186 | 357.58 | 358.95 | +1.38 | 13 | 8 |
| 2.5074 | 0.51636 | 237.29 | 238.13 | +0.84 | 8 | 8 |
| 2.5074 | 1.263 | 173.98 | 174.30 | +0.32 | 6 | 8 |
| 2.5074 | 2.5074 | 123.72 | 123.27 | -0.45 | 5 | 8 |

### sg13g2_dllrq_1 GATE_N to D (setup_rising) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 91.87 | 92.20 | +0.33 | 16 | 8 |
| 0.0186 | 0.51636 | 95.20 | 95.97 | +0.78 | 5 | 8 |
| 0.0186 | 1.263 | 155.97 | 157.24 | +1.27 | 12 | 8 |
| 0.0186 | 2.5074 | 269.11 | 271.09 | +1.98 | 11 | 6 |
| 0.51636 | 0.0186 | 195.87 | 196.38 | +0.51 | 15 | 8 |
| 0.51636 | 0.51636 | 183.44 | 184.98 | +1.54 | 11 | 8 |
| 0.51636 | 1.263 | 218.10 | 220.00 | +1.91 | 13 | 6 |
| 0.51636 | 2.5074 | 291.28 | 293.24 | +1.96 | 13 | 6 |
| 1.263 | 0.0186 | 258.76 | 259.96 | +1.19 | 15 | 8 |
| 1.263 | 0.51636 | 236.57 | 238.89 | +2.32 | 11 | 7 |
| 1.263 | 1.263 | 259.96 | 262.26 | +2.30 | 11 | 7 |
| 1.263 | 2.5074 | 316.59 | 318.59 | +2.00 | 10 | 5 |
| 2.5074 | 0.0186 | 318.83 | 319.79 | +0.96 | 13 | 8 |
| 2.5074 | 0.51636 | 287.82 | 290.18 | +2.36 | 11 | 7 |
| 2.5074 | 1.263 | 302.25 | 304.42 | +2.16 | 11 | 6 |
| 2.5074 | 2.5074 | 346.86 | 348.65 | +1.79 | 11 | 5 |

### sg13g2_dllrq_1 GATE_N to D (hold_rising) rise_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -74.75 | -74.50 | +0.25 | 14 | 6 |
| 0.0186 | 0.51636 | 37.75 | 38.25 | +0.50 | 13 | 6 |
| 0.0186 | 1.263 | 91.50 | 92.50 | +1.00 | 13 | 6 |
| 0.0186 | 2.5074 | 134.08 | 135.83 | +1.75 | 11 | 6 |
| 0.51636 | 0.0186 | -187.50 | -187.50 | +0.00 | 13 | 6 |
| 0.51636 | 0.51636 | -74.50 | -73.75 | +0.75 | 7 | 6 |
| 0.51636 | 1.263 | -17.88 | -17.00 | +0.87 | 8 | 7 |
| 0.51636 | 2.5074 | 26.46 | 27.96 | +1.50 | 7 | 6 |
| 1.263 | 0.0186 | -265.38 | -265.88 | -0.50 | 13 | 7 |
| 1.263 | 0.51636 | -150.13 | -149.88 | +0.25 | 7 | 6 |
| 1.263 | 1.263 | -90.50 | -90.00 | +0.50 | 7 | 6 |
| 1.263 | 2.5074 | -43.42 | -42.17 | +1.25 | 7 | 6 |
| 2.5074 | 0.0186 | -351.17 | -352.54 | -1.38 | 11 | 7 |
| 2.5074 | 0.51636 | -232.42 | -233.17 | -0.75 | 7 | 7 |
| 2.5074 | 1.263 | -169.29 | -169.79 | -0.50 | 7 | 6 |
| 2.5074 | 2.5074 | -118.96 | -118.46 | +0.50 | 7 | 6 |

### sg13g2_dllrq_1 GATE_N to D (hold_rising) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -84.00 | -84.25 | -0.25 | 14 | 6 |
| 0.0186 | 0.51636 | -61.50 | -62.75 | -1.25 | 11 | 6 |
| 0.0186 | 1.263 | -60.00 | -61.50 | -1.50 | 11 | 6 |
| 0.0186 | 2.5074 | -69.75 | -70.50 | -0.75 | 9 | 6 |
| 0.51636 | 0.0186 | -190.00 | -190.25 | -0.25 | 13 | 6 |
| 0.51636 | 0.51636 | -164.00 | -165.50 | -1.50 | 7 | 6 |
| 0.51636 | 1.263 | -163.00 | -164.50 | -1.50 | 7 | 6 |
| 0.51636 | 2.5074 | -172.00 | -173.25 | -1.25 | 7 | 6 |
| 1.263 | 0.0186 | -253.50 | -254.50 | -1.00 | 13 | 6 |
| 1.263 | 0.51636 | -222.00 | -224.00 | -2.00 | 9 | 8 |
| 1.263 | 1.263 | -220.25 | -222.50 | -2.25 | 7 | 8 |
| 1.263 | 2.5074 | -229.25 | -231.25 | -2.00 | 7 | 8 |
| 2.5074 | 0.0186 | -313.58 | -314.58 | -1.00 | 11 | 6 |
| 2.5074 | 0.51636 | -276.08 | -278.08 | -2.00 | 9 | 8 |
| 2.5074 | 1.263 | -272.33 | -274.33 | -2.00 | 7 | 8 |
| 2.5074 | 2.5074 | -281.33 | -283.08 | -1.75 | 7 | 6 |

### sg13g2_dllrq_1 GATE_N to RESET_B (recovery_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -4.43 | -3.09 | +1.34 | 15 | 8 |
| 0.0186 | 0.51636 | -120.80 | -120.74 | +0.06 | 13 | 8 |
| 0.0186 | 1.263 | -185.49 | -186.50 | -1.01 | 15 | 6 |
| 0.0186 | 2.5074 | -241.39 | -243.93 | -2.53 | 9 | 7 |
| 0.51636 | 0.0186 | 54.25 | 56.47 | +2.22 | 15 | 6 |
| 0.51636 | 0.51636 | -54.98 | -53.41 | +1.57 | 10 | 8 |
| 0.51636 | 1.263 | -118.46 | -117.89 | +0.57 | 9 | 8 |
| 0.51636 | 2.5074 | -176.46 | -177.49 | -1.03 | 8 | 6 |
| 1.263 | 0.0186 | 100.25 | 104.07 | +3.82 | 13 | 9 |
| 1.263 | 0.51636 | -9.39 | -6.22 | +3.17 | 9 | 7 |
| 1.263 | 1.263 | -72.69 | -70.69 | +2.00 | 9 | 5 |
| 1.263 | 2.5074 | -130.30 | -129.71 | +0.59 | 9 | 8 |
| 2.5074 | 0.0186 | 156.73 | 163.05 | +6.32 | 10 | 10 |
| 2.5074 | 0.51636 | 47.26 | 52.84 | +5.58 | 9 | 10 |
| 2.5074 | 1.263 | -15.82 | -11.09 | +4.72 | 9 | 10 |
| 2.5074 | 2.5074 | -72.75 | -69.52 | +3.23 | 9 | 7 |

### sg13g2_dllrq_1 GATE_N to RESET_B (removal_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 36.75 | 36.25 | -0.50 | 14 | 6 |
| 0.0186 | 0.51636 | 148.50 | 148.75 | +0.25 | 13 | 6 |
| 0.0186 | 1.263 | 213.88 | 215.63 | +1.75 | 13 | 6 |
| 0.0186 | 2.5074 | 272.08 | 275.08 | +3.00 | 11 | 8 |
| 0.51636 | 0.0186 | -36.25 | -38.12 | -1.87 | 13 | 7 |
| 0.51636 | 0.51636 | 74.00 | 72.50 | -1.50 | 7 | 6 |
| 0.51636 | 1.263 | 138.13 | 138.13 | +0.00 | 7 | 6 |
| 0.51636 | 2.5074 | 196.33 | 197.83 | +1.50 | 7 | 6 |
| 1.263 | 0.0186 | -85.75 | -89.75 | -4.00 | 13 | 8 |
| 1.263 | 0.51636 | 24.50 | 21.00 | -3.50 | 7 | 8 |
| 1.263 | 1.263 | 88.38 | 85.88 | -2.50 | 7 | 8 |
| 1.263 | 2.5074 | 146.08 | 145.33 | -0.75 | 7 | 6 |
| 2.5074 | 0.0186 | -143.00 | -149.75 | -6.75 | 11 | 8 |
| 2.5074 | 0.51636 | -33.00 | -39.25 | -6.25 | 7 | 8 |
| 2.5074 | 1.263 | 30.38 | 25.13 | -5.25 | 7 | 8 |
| 2.5074 | 2.5074 | 87.58 | 83.83 | -3.75 | 7 | 8 |

### sg13g2_dllrq_1 GATE_N to GATE_N (min_pulse_width) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 95.97 | 95.97 | +0.00 | 26 | 8 |
| 0.51636 |  | 261.97 | 263.60 | +1.62 | 18 | 9 |
| 1.263 |  | 384.72 | 387.10 | +2.38 | 25 | 11 |
| 2.5074 |  | 516.56 | 518.56 | +2.00 | 20 | 8 |

### sg13g2_dllrq_1 RESET_B to RESET_B (min_pulse_width) fall_constraint

Arc kept.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 77.07 | 75.32 | -1.75 | 16 | 8 |
| 0.51636 |  | 260.07 | 259.32 | -0.75 | 18 | 9 |
| 1.263 |  | 363.32 | 362.19 | -1.12 | 25 | 10 |
| 2.5074 |  | 456.03 | 454.40 | -1.62 | 22 | 10 |

### sg13g2_slgcp_1 CLK to GATE (setup_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 87.84 | 88.04 | +0.21 | 11 | 8 |
| 0.0186 | 0.51636 | 49.27 | 47.95 | -1.32 | 13 | 6 |
| 0.0186 | 1.263 | 54.98 | 52.94 | -2.04 | 14 | 7 |
| 0.0186 | 2.5074 | 66.80 | 63.09 | -3.71 | 9 | 10 |
| 0.51636 | 0.0186 | 240.95 | 241.20 | +0.26 | 17 | 8 |
| 0.51636 | 0.51636 | 189.63 | 188.01 | -1.62 | 11 | 6 |
| 0.51636 | 1.263 | 193.64 | 191.08 | -2.57 | 5 | 6 |
| 0.51636 | 2.5074 | 204.43 | 200.39 | -4.03 | 7 | 10 |
| 1.263 | 0.0186 | 356.20 | 357.21 | +1.01 | 10 | 8 |
| 1.263 | 0.51636 | 295.55 | 294.10 | -1.45 | 11 | 6 |
| 1.263 | 1.263 | 297.99 | 295.46 | -2.53 | 5 | 7 |
| 1.263 | 2.5074 | 307.92 | 303.56 | -4.36 | 7 | 10 |
| 2.5074 | 0.0186 | 473.98 | 476.23 | +2.25 | 15 | 6 |
| 2.5074 | 0.51636 | 405.36 | 405.08 | -0.28 | 11 | 5 |
| 2.5074 | 1.263 | 407.29 | 406.17 | -1.12 | 7 | 5 |
| 2.5074 | 2.5074 | 418.29 | 415.19 | -3.10 | 9 | 10 |

### sg13g2_slgcp_1 CLK to GATE (setup_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 93.75 | 92.75 | -1.00 | 14 | 6 |
| 0.0186 | 0.51636 | 9.13 | 7.38 | -1.75 | 14 | 6 |
| 0.0186 | 1.263 | -47.31 | -51.06 | -3.75 | 13 | 8 |
| 0.0186 | 2.5074 | -104.62 | -109.62 | -5.00 | 11 | 8 |
| 0.51636 | 0.0186 | 242.75 | 242.75 | +0.00 | 16 | 6 |
| 0.51636 | 0.51636 | 155.38 | 154.12 | -1.25 | 7 | 6 |
| 0.51636 | 1.263 | 98.44 | 95.19 | -3.25 | 7 | 8 |
| 0.51636 | 2.5074 | 38.63 | 33.63 | -5.00 | 7 | 8 |
| 1.263 | 0.0186 | 357.00 | 358.50 | +1.50 | 14 | 7 |
| 1.263 | 0.51636 | 267.38 | 267.75 | +0.38 | 8 | 7 |
| 1.263 | 1.263 | 212.44 | 210.94 | -1.50 | 7 | 6 |
| 1.263 | 2.5074 | 152.38 | 149.38 | -3.00 | 8 | 8 |
| 2.5074 | 0.0186 | 473.67 | 477.17 | +3.50 | 13 | 8 |
| 2.5074 | 0.51636 | 382.29 | 384.54 | +2.25 | 7 | 8 |
| 2.5074 | 1.263 | 329.85 | 330.85 | +1.00 | 8 | 7 |
| 2.5074 | 2.5074 | 273.79 | 275.79 | +2.00 | 7 | 6 |

### sg13g2_slgcp_1 CLK to GATE (hold_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -50.50 | -50.25 | +0.25 | 14 | 6 |
| 0.0186 | 0.51636 | -20.50 | -21.00 | -0.50 | 11 | 6 |
| 0.0186 | 1.263 | -9.00 | -9.25 | -0.25 | 12 | 6 |
| 0.0186 | 2.5074 | -6.83 | -6.58 | +0.25 | 9 | 6 |
| 0.51636 | 0.0186 | -198.00 | -198.25 | -0.25 | 15 | 6 |
| 0.51636 | 0.51636 | -154.25 | -154.75 | -0.50 | 9 | 6 |
| 0.51636 | 1.263 | -140.75 | -141.00 | -0.25 | 7 | 6 |
| 0.51636 | 2.5074 | -137.83 | -137.58 | +0.25 | 7 | 6 |
| 1.263 | 0.0186 | -302.50 | -303.50 | -1.00 | 16 | 6 |
| 1.263 | 0.51636 | -254.63 | -255.38 | -0.75 | 10 | 6 |
| 1.263 | 1.263 | -238.50 | -238.75 | -0.25 | 8 | 7 |
| 1.263 | 2.5074 | -233.58 | -233.21 | +0.38 | 7 | 7 |
| 2.5074 | 0.0186 | -406.29 | -408.54 | -2.25 | 14 | 9 |
| 2.5074 | 0.51636 | -359.79 | -362.04 | -2.25 | 8 | 9 |
| 2.5074 | 1.263 | -344.17 | -345.42 | -1.25 | 8 | 6 |
| 2.5074 | 2.5074 | -338.75 | -339.00 | -0.25 | 8 | 6 |

### sg13g2_slgcp_1 CLK to GATE (hold_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -93.50 | -92.50 | +1.00 | 14 | 6 |
| 0.0186 | 0.51636 | 11.12 | 12.12 | +1.00 | 14 | 6 |
| 0.0186 | 1.263 | 70.06 | 71.56 | +1.50 | 14 | 6 |
| 0.0186 | 2.5074 | 120.54 | 123.04 | +2.50 | 11 | 8 |
| 0.51636 | 0.0186 | -242.50 | -242.50 | +0.00 | 15 | 6 |
| 0.51636 | 0.51636 | -140.12 | -139.62 | +0.50 | 7 | 6 |
| 0.51636 | 1.263 | -78.19 | -76.94 | +1.25 | 7 | 6 |
| 0.51636 | 2.5074 | -22.96 | -20.96 | +2.00 | 9 | 6 |
| 1.263 | 0.0186 | -356.75 | -358.38 | -1.62 | 13 | 7 |
| 1.263 | 0.51636 | -259.00 | -260.00 | -1.00 | 10 | 6 |
| 1.263 | 1.263 | -199.06 | -199.56 | -0.50 | 7 | 6 |
| 1.263 | 2.5074 | -143.58 | -142.83 | +0.75 | 7 | 6 |
| 2.5074 | 0.0186 | -473.42 | -477.04 | -3.62 | 13 | 9 |
| 2.5074 | 0.51636 | -381.17 | -384.29 | -3.12 | 10 | 9 |
| 2.5074 | 1.263 | -325.60 | -328.35 | -2.75 | 10 | 8 |
| 2.5074 | 2.5074 | -273.63 | -275.50 | -1.87 | 8 | 7 |

### sg13g2_slgcp_1 CLK to SCE (setup_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 93.17 | 93.30 | +0.14 | 15 | 8 |
| 0.0186 | 0.51636 | 53.89 | 52.70 | -1.19 | 13 | 6 |
| 0.0186 | 1.263 | 59.87 | 57.83 | -2.04 | 14 | 7 |
| 0.0186 | 2.5074 | 71.72 | 68.08 | -3.64 | 9 | 10 |
| 0.51636 | 0.0186 | 256.16 | 256.66 | +0.50 | 17 | 8 |
| 0.51636 | 0.51636 | 205.67 | 204.35 | -1.31 | 11 | 6 |
| 0.51636 | 1.263 | 209.75 | 207.59 | -2.17 | 5 | 7 |
| 0.51636 | 2.5074 | 220.57 | 216.92 | -3.66 | 7 | 10 |
| 1.263 | 0.0186 | 382.79 | 384.00 | +1.21 | 12 | 8 |
| 1.263 | 0.51636 | 323.38 | 322.29 | -1.10 | 11 | 6 |
| 1.263 | 1.263 | 326.02 | 323.75 | -2.27 | 6 | 7 |
| 1.263 | 2.5074 | 335.83 | 331.74 | -4.08 | 7 | 10 |
| 2.5074 | 0.0186 | 515.38 | 517.90 | +2.52 | 15 | 7 |
| 2.5074 | 0.51636 | 448.60 | 448.46 | -0.14 | 11 | 5 |
| 2.5074 | 1.263 | 450.46 | 449.41 | -1.05 | 7 | 5 |
| 2.5074 | 2.5074 | 460.78 | 457.69 | -3.10 | 9 | 10 |

### sg13g2_slgcp_1 CLK to SCE (setup_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 96.50 | 95.25 | -1.25 | 14 | 6 |
| 0.0186 | 0.51636 | 14.50 | 12.50 | -2.00 | 13 | 8 |
| 0.0186 | 1.263 | -41.75 | -45.50 | -3.75 | 13 | 8 |
| 0.0186 | 2.5074 | -98.50 | -103.50 | -5.00 | 11 | 8 |
| 0.51636 | 0.0186 | 224.50 | 222.50 | -2.00 | 15 | 8 |
| 0.51636 | 0.51636 | 143.75 | 141.00 | -2.75 | 7 | 8 |
| 0.51636 | 1.263 | 87.25 | 82.75 | -4.50 | 7 | 8 |
| 0.51636 | 2.5074 | 28.00 | 22.25 | -5.75 | 7 | 8 |
| 1.263 | 0.0186 | 326.75 | 327.00 | +0.25 | 13 | 6 |
| 1.263 | 0.51636 | 245.25 | 244.50 | -0.75 | 7 | 6 |
| 1.263 | 1.263 | 190.00 | 187.25 | -2.75 | 7 | 8 |
| 1.263 | 2.5074 | 130.50 | 126.50 | -4.00 | 8 | 8 |
| 2.5074 | 0.0186 | 433.67 | 436.67 | +3.00 | 14 | 9 |
| 2.5074 | 0.51636 | 351.42 | 353.67 | +2.25 | 7 | 8 |
| 2.5074 | 1.263 | 298.54 | 299.29 | +0.75 | 8 | 7 |
| 2.5074 | 2.5074 | 241.04 | 240.42 | -0.62 | 7 | 7 |

### sg13g2_slgcp_1 CLK to SCE (hold_rising) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -55.50 | -55.25 | +0.25 | 14 | 6 |
| 0.0186 | 0.51636 | -25.00 | -25.75 | -0.75 | 11 | 7 |
| 0.0186 | 1.263 | -13.88 | -14.25 | -0.37 | 12 | 7 |
| 0.0186 | 2.5074 | -11.71 | -11.46 | +0.25 | 10 | 6 |
| 0.51636 | 0.0186 | -213.75 | -214.50 | -0.75 | 15 | 6 |
| 0.51636 | 0.51636 | -170.50 | -171.50 | -1.00 | 9 | 6 |
| 0.51636 | 1.263 | -157.12 | -157.87 | -0.75 | 7 | 6 |
| 0.51636 | 2.5074 | -153.96 | -154.21 | -0.25 | 7 | 6 |
| 1.263 | 0.0186 | -330.75 | -332.13 | -1.38 | 16 | 7 |
| 1.263 | 0.51636 | -283.25 | -284.25 | -1.00 | 9 | 6 |
| 1.263 | 1.263 | -266.88 | -267.63 | -0.75 | 7 | 6 |
| 1.263 | 2.5074 | -261.71 | -261.71 | +0.00 | 7 | 6 |
| 2.5074 | 0.0186 | -450.75 | -453.38 | -2.62 | 13 | 9 |
| 2.5074 | 0.51636 | -404.00 | -406.50 | -2.50 | 7 | 9 |
| 2.5074 | 1.263 | -387.38 | -389.00 | -1.62 | 7 | 7 |
| 2.5074 | 2.5074 | -381.21 | -381.71 | -0.50 | 7 | 7 |

### sg13g2_slgcp_1 CLK to SCE (hold_rising) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -93.50 | -92.25 | +1.25 | 14 | 6 |
| 0.0186 | 0.51636 | 8.12 | 9.37 | +1.25 | 14 | 6 |
| 0.0186 | 1.263 | 65.56 | 67.06 | +1.50 | 13 | 6 |
| 0.0186 | 2.5074 | 114.29 | 116.79 | +2.50 | 11 | 8 |
| 0.51636 | 0.0186 | -224.00 | -222.00 | +2.00 | 15 | 6 |
| 0.51636 | 0.51636 | -124.12 | -122.13 | +2.00 | 7 | 6 |
| 0.51636 | 1.263 | -64.44 | -62.19 | +2.25 | 7 | 9 |
| 0.51636 | 2.5074 | -12.08 | -9.08 | +3.00 | 8 | 8 |
| 1.263 | 0.0186 | -326.63 | -326.63 | +0.00 | 14 | 6 |
| 1.263 | 0.51636 | -231.00 | -230.50 | +0.50 | 10 | 6 |
| 1.263 | 1.263 | -172.81 | -172.06 | +0.75 | 7 | 6 |
| 1.263 | 2.5074 | -119.21 | -117.71 | +1.50 | 7 | 6 |
| 2.5074 | 0.0186 | -433.42 | -436.42 | -3.00 | 13 | 8 |
| 2.5074 | 0.51636 | -342.54 | -345.29 | -2.75 | 9 | 8 |
| 2.5074 | 1.263 | -288.23 | -290.73 | -2.50 | 8 | 9 |
| 2.5074 | 2.5074 | -237.75 | -239.38 | -1.62 | 8 | 7 |

### sg13g2_slgcp_1 CLK to CLK (min_pulse_width) rise_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 85.87 | 86.12 | +0.25 | 15 | 7 |
| 0.51636 |  | 251.24 | 253.87 | +2.62 | 16 | 9 |
| 1.263 |  | 371.31 | 377.31 | +6.00 | 15 | 8 |
| 2.5074 |  | 502.91 | 512.91 | +10.00 | 13 | 8 |

### sg13g2_slgcp_1 CLK to CLK (min_pulse_width) fall_constraint

Arc left out of the compact library.

| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | PSP runs | compact runs |
|---|---|---|---|---|---|---|
| 0.0186 |  | 99.57 | 98.82 | -0.75 | 16 | 8 |
| 0.51636 |  | 253.82 | 255.57 | +1.75 | 30 | 8 |
| 1.263 |  | 374.45 | 376.45 | +2.00 | 20 | 8 |
| 2.5074 |  | 505.24 | 506.49 | +1.25 | 20 | 8 |
