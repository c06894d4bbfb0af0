# Drain-current extraction at tt

Written by `afring extract` (`afring extract --corner tt --workers 6 --report reports/extract-tt.md --pending signoff/pending`) at commit 2c377f1 on 2026-12-21, with 6 workers in 50 s. Errors are |I_model - I_PSP| / I_PSP on the held-out points of both DC runs (the 25 mV grid and the band run), with VGt taken from the step 1 threshold. A geometry is written when its written form stays within 5% above threshold and 20% for -0.3 V <= VGt < 0.

## Geometries

| geometry | VT step 1 (V) | reference above (%) | reference below (%) | written above (%) | written below (%) | held-out points | written |
|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | 0.568 | 64.0 | 62.2 | 4.21 | 16.14 | 7152 | yes |
| lv_nmos_w0p42_l0p18 | 0.479 | 61.7 | 66.3 | 4.21 | 15.33 | 7266 | yes |
| lv_nmos_w0p42_l0p26 | 0.410 | 60.7 | 42.5 | 4.34 | 14.59 | 7407 | yes |
| lv_nmos_w0p42_l0p5 | 0.338 | 59.5 | 53.4 | 4.31 | 18.81 | 7521 | yes |
| lv_nmos_w0p42_l1 | 0.298 | 59.0 | 51.5 | 4.40 | 16.52 | 7606 | yes |
| lv_nmos_w0p42_l2 | 0.273 | 60.0 | 42.1 | 4.64 | 17.37 | 7606 | yes |
| lv_nmos_w0p42_l5 | 0.250 | 61.2 | 48.3 | 5.32 | 18.38 | 7606 | no |
| lv_nmos_w0p55_l0p13 | 0.564 | 64.1 | 57.9 | 4.16 | 15.24 | 7152 | yes |
| lv_nmos_w0p55_l0p18 | 0.478 | 61.5 | 64.7 | 4.79 | 15.98 | 7266 | yes |
| lv_nmos_w0p55_l0p26 | 0.410 | 60.3 | 38.7 | 4.64 | 15.65 | 7407 | yes |
| lv_nmos_w0p55_l0p5 | 0.340 | 59.2 | 51.2 | 4.54 | 18.27 | 7521 | yes |
| lv_nmos_w0p55_l1 | 0.300 | 60.6 | 50.4 | 4.52 | 19.17 | 7606 | yes |
| lv_nmos_w0p55_l2 | 0.275 | 60.1 | 41.9 | 4.67 | 17.53 | 7606 | yes |
| lv_nmos_w0p55_l5 | 0.253 | 61.1 | 42.9 | 5.26 | 18.33 | 7606 | no |
| lv_nmos_w0p64_l0p13 | 0.561 | 64.1 | 54.9 | 4.28 | 15.66 | 7152 | yes |
| lv_nmos_w0p64_l0p18 | 0.477 | 61.4 | 65.0 | 4.96 | 16.50 | 7266 | yes |
| lv_nmos_w0p64_l0p26 | 0.409 | 60.2 | 38.3 | 4.81 | 14.88 | 7407 | yes |
| lv_nmos_w0p64_l0p5 | 0.340 | 59.0 | 50.1 | 4.65 | 17.40 | 7521 | yes |
| lv_nmos_w0p64_l1 | 0.300 | 60.4 | 49.6 | 4.58 | 19.62 | 7577 | yes |
| lv_nmos_w0p64_l2 | 0.276 | 60.0 | 41.7 | 4.71 | 18.31 | 7606 | yes |
| lv_nmos_w0p64_l5 | 0.254 | 61.0 | 42.7 | 5.23 | 18.31 | 7606 | no |
| lv_nmos_w0p74_l0p13 | 0.559 | 64.1 | 51.9 | 4.40 | 16.13 | 7152 | yes |
| lv_nmos_w0p74_l0p18 | 0.475 | 61.3 | 62.0 | 5.09 | 16.93 | 7266 | no |
| lv_nmos_w0p74_l0p26 | 0.409 | 60.0 | 38.3 | 4.95 | 13.53 | 7407 | yes |
| lv_nmos_w0p74_l0p5 | 0.340 | 58.9 | 49.0 | 4.74 | 16.70 | 7521 | yes |
| lv_nmos_w0p74_l1 | 0.301 | 60.3 | 49.0 | 4.64 | 19.83 | 7577 | yes |
| lv_nmos_w0p74_l2 | 0.276 | 59.9 | 40.3 | 4.74 | 18.38 | 7606 | yes |
| lv_nmos_w0p74_l5 | 0.254 | 60.9 | 42.6 | 5.22 | 18.31 | 7606 | no |
| lv_nmos_w1p48_ng2_l0p13 | 0.559 | 64.1 | 51.9 | 4.40 | 16.13 | 7152 | yes |
| lv_nmos_w1p48_ng2_l0p18 | 0.475 | 61.3 | 62.0 | 5.09 | 16.93 | 7266 | no |
| lv_nmos_w1p48_ng2_l0p26 | 0.409 | 60.0 | 38.3 | 4.95 | 13.53 | 7407 | yes |
| lv_nmos_w1p48_ng2_l0p5 | 0.340 | 58.9 | 49.0 | 4.74 | 16.70 | 7521 | yes |
| lv_nmos_w1p48_ng2_l1 | 0.301 | 60.3 | 49.0 | 4.64 | 19.83 | 7577 | yes |
| lv_nmos_w1p48_ng2_l2 | 0.276 | 59.9 | 40.3 | 4.74 | 18.38 | 7606 | yes |
| lv_nmos_w1p48_ng2_l5 | 0.254 | 60.9 | 42.6 | 5.22 | 18.31 | 7606 | no |
| lv_pmos_w0p42_l0p13 | -0.494 | 58.5 | 56.3 | 3.85 | 17.58 | 7266 | yes |
| lv_pmos_w0p42_l0p18 | -0.460 | 61.3 | 57.6 | 3.98 | 18.63 | 7322 | yes |
| lv_pmos_w0p42_l0p26 | -0.428 | 60.1 | 55.4 | 3.45 | 16.46 | 7351 | yes |
| lv_pmos_w0p42_l0p5 | -0.392 | 57.0 | 40.5 | 3.33 | 12.35 | 7436 | yes |
| lv_pmos_w0p42_l1 | -0.373 | 56.1 | 39.3 | 3.96 | 13.35 | 7492 | yes |
| lv_pmos_w0p42_l2 | -0.364 | 56.2 | 40.5 | 4.57 | 13.36 | 7492 | yes |
| lv_pmos_w0p42_l5 | -0.359 | 56.6 | 42.0 | 5.26 | 17.05 | 7492 | no |
| lv_pmos_w0p64_l0p13 | -0.484 | 57.8 | 47.9 | 3.74 | 17.39 | 7266 | yes |
| lv_pmos_w0p64_l0p18 | -0.453 | 60.7 | 51.4 | 3.66 | 17.42 | 7322 | yes |
| lv_pmos_w0p64_l0p26 | -0.424 | 60.0 | 54.7 | 3.27 | 14.82 | 7407 | yes |
| lv_pmos_w0p64_l0p5 | -0.390 | 56.8 | 39.4 | 3.29 | 12.20 | 7436 | yes |
| lv_pmos_w0p64_l1 | -0.372 | 56.0 | 39.3 | 3.93 | 13.22 | 7492 | yes |
| lv_pmos_w0p64_l2 | -0.364 | 56.1 | 40.4 | 4.54 | 14.37 | 7492 | yes |
| lv_pmos_w0p64_l5 | -0.360 | 56.5 | 42.0 | 5.28 | 18.15 | 7492 | no |
| lv_pmos_w0p84_l0p13 | -0.479 | 57.4 | 43.7 | 3.62 | 16.86 | 7266 | yes |
| lv_pmos_w0p84_l0p18 | -0.450 | 60.3 | 66.8 | 3.51 | 16.31 | 7351 | yes |
| lv_pmos_w0p84_l0p26 | -0.422 | 59.1 | 53.4 | 3.19 | 14.10 | 7407 | yes |
| lv_pmos_w0p84_l0p5 | -0.390 | 56.7 | 38.9 | 3.28 | 12.15 | 7436 | yes |
| lv_pmos_w0p84_l1 | -0.372 | 55.9 | 39.2 | 3.92 | 13.21 | 7492 | yes |
| lv_pmos_w0p84_l2 | -0.364 | 56.1 | 40.4 | 4.54 | 14.44 | 7492 | yes |
| lv_pmos_w0p84_l5 | -0.360 | 56.5 | 42.0 | 5.29 | 18.20 | 7492 | no |
| lv_pmos_w1_l0p13 | -0.477 | 57.2 | 41.8 | 3.55 | 16.62 | 7266 | yes |
| lv_pmos_w1_l0p18 | -0.448 | 58.8 | 65.5 | 3.44 | 15.79 | 7351 | yes |
| lv_pmos_w1_l0p26 | -0.421 | 59.0 | 52.7 | 3.17 | 13.87 | 7407 | yes |
| lv_pmos_w1_l0p5 | -0.389 | 56.6 | 38.7 | 3.27 | 12.12 | 7436 | yes |
| lv_pmos_w1_l1 | -0.372 | 55.9 | 39.2 | 3.92 | 13.21 | 7492 | yes |
| lv_pmos_w1_l2 | -0.364 | 56.0 | 40.4 | 4.54 | 14.38 | 7492 | yes |
| lv_pmos_w1_l5 | -0.360 | 56.5 | 42.0 | 5.30 | 18.24 | 7492 | no |
| lv_pmos_w1p12_l0p13 | -0.476 | 57.1 | 43.4 | 3.47 | 16.50 | 7266 | yes |
| lv_pmos_w1p12_l0p18 | -0.448 | 58.5 | 65.0 | 3.40 | 15.49 | 7351 | yes |
| lv_pmos_w1p12_l0p26 | -0.421 | 59.0 | 52.3 | 3.19 | 13.85 | 7407 | yes |
| lv_pmos_w1p12_l0p5 | -0.389 | 56.6 | 38.6 | 3.27 | 12.11 | 7436 | yes |
| lv_pmos_w1p12_l1 | -0.372 | 55.8 | 39.2 | 3.92 | 13.22 | 7492 | yes |
| lv_pmos_w1p12_l2 | -0.364 | 56.0 | 40.4 | 4.54 | 14.32 | 7492 | yes |
| lv_pmos_w1p12_l5 | -0.360 | 56.4 | 42.0 | 5.30 | 18.26 | 7492 | no |
| lv_pmos_w2p24_ng2_l0p13 | -0.476 | 57.1 | 43.4 | 3.47 | 16.50 | 7266 | yes |
| lv_pmos_w2p24_ng2_l0p18 | -0.448 | 58.5 | 65.0 | 3.40 | 15.49 | 7351 | yes |
| lv_pmos_w2p24_ng2_l0p26 | -0.421 | 59.0 | 52.3 | 3.19 | 13.85 | 7407 | yes |
| lv_pmos_w2p24_ng2_l0p5 | -0.389 | 56.6 | 38.6 | 3.27 | 12.11 | 7436 | yes |
| lv_pmos_w2p24_ng2_l1 | -0.372 | 55.8 | 39.2 | 3.92 | 13.21 | 7492 | yes |
| lv_pmos_w2p24_ng2_l2 | -0.364 | 56.0 | 40.4 | 4.54 | 14.31 | 7492 | yes |
| lv_pmos_w2p24_ng2_l5 | -0.360 | 56.4 | 42.0 | 5.30 | 18.26 | 7492 | no |

## Gate figures

| figure | value |
|---|---|
| lv_nmos_above_vt_worst_pct | 4.957 |
| lv_nmos_below_vt_worst_pct | 19.833 |
| lv_nmos_held_out_points | 208171 |
| lv_nmos_band_held_out_points | 31948 |
| lv_nmos_low_vd_held_out_points | 19146 |
| lv_nmos_body_above_vt_worst_pct | 13.265 |
| lv_nmos_body_below_vt_worst_pct | 42.254 |
| lv_nmos_body_held_out_points | 220374 |
| lv_nmos_geometries_swept | 35 |
| lv_nmos_geometries_left_out | 7 |
| lv_nmos_vt_cc_worst_mv | 74.2 |
| lv_pmos_above_vt_worst_pct | 4.567 |
| lv_pmos_below_vt_worst_pct | 18.626 |
| lv_pmos_held_out_points | 266550 |
| lv_pmos_band_held_out_points | 41076 |
| lv_pmos_low_vd_held_out_points | 24551 |
| lv_pmos_body_above_vt_worst_pct | 14.618 |
| lv_pmos_body_below_vt_worst_pct | 40.538 |
| lv_pmos_body_held_out_points | 275454 |
| lv_pmos_geometries_swept | 42 |
| lv_pmos_geometries_left_out | 6 |
| lv_pmos_vt_cc_worst_mv | 28.7 |
| lv_nmos_cell_region_worst_pct | 22.935 |
| lv_nmos_cell_region_fit_worst_pct | 22.934 |
| lv_nmos_cell_geometries | 5 |
| lv_pmos_cell_region_worst_pct | 20.325 |
| lv_pmos_cell_region_fit_worst_pct | 18.295 |
| lv_pmos_cell_geometries | 6 |

## Held-out error histograms

Point counts by |error| over every swept geometry, written or not.

| device | form | region | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | reference | linear | 7227 | 5366 | 5645 | 4621 | 2673 | 2079 | 15 |
| lv_nmos | reference | saturation | 2729 | 3159 | 8298 | 15301 | 9841 | 22198 | 2137 |
| lv_nmos | reference | bridge | 1563 | 1661 | 4795 | 8184 | 17470 | 42476 | 5180 |
| lv_nmos | reference | sub-threshold | 7339 | 7125 | 19571 | 22690 | 21272 | 9758 | 360 |
| lv_nmos | written | linear | 9905 | 7054 | 10660 | 7 | 0 | 0 | 0 |
| lv_nmos | written | saturation | 18535 | 19018 | 26110 | 0 | 0 | 0 | 0 |
| lv_nmos | written | bridge | 15943 | 16509 | 36724 | 7949 | 4204 | 0 | 0 |
| lv_nmos | written | sub-threshold | 8529 | 8342 | 21564 | 25009 | 24671 | 0 | 0 |
| lv_pmos | reference | linear | 11342 | 4492 | 6345 | 4939 | 3101 | 1519 | 0 |
| lv_pmos | reference | saturation | 3149 | 3152 | 11501 | 18220 | 13087 | 25237 | 1632 |
| lv_pmos | reference | bridge | 1887 | 2168 | 5814 | 8837 | 19520 | 53981 | 5137 |
| lv_pmos | reference | sub-threshold | 19250 | 22139 | 39981 | 15952 | 6683 | 2313 | 124 |
| lv_pmos | written | linear | 6368 | 7642 | 17716 | 12 | 0 | 0 | 0 |
| lv_pmos | written | saturation | 23849 | 24121 | 28008 | 0 | 0 | 0 | 0 |
| lv_pmos | written | bridge | 23426 | 22579 | 37299 | 13562 | 478 | 0 | 0 |
| lv_pmos | written | sub-threshold | 18575 | 18158 | 33296 | 27448 | 8965 | 0 | 0 |

## Threshold band and low drain voltages

Held-out points of the written form with 0 <= VGt < 50 mV (band) and with VD < 20 mV (low VD), counted over every swept geometry; the worst errors are over the written geometries. Most of these points come from the band run.

| device | points | written worst above (%) | written worst below (%) | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | band | 4.41 | - | 9737 | 10647 | 19551 | 0 | 0 | 0 | 0 |
| lv_nmos | low VD | 4.96 | 19.83 | 7883 | 4442 | 5239 | 4396 | 2004 | 0 | 0 |
| lv_pmos | band | 4.35 | - | 15697 | 15569 | 16656 | 0 | 0 | 0 | 0 |
| lv_pmos | low VD | 4.57 | 18.63 | 3235 | 5253 | 14699 | 4474 | 1012 | 0 | 0 |

## Body factor

The written set of each geometry gets a body factor gamma, fitted on the source-bulk rows VSB = 0.2, 0.4, 0.6 V with the eight parameters held, and applied as the VT shift gamma (sqrt(phi + VSB) - sqrt(phi)) with phi = 2 U_F / beta from the NA of the set. The rows VSB = 0.1, 0.3, 0.5 V are held out. Each row's points are graded against that row's own step 1 threshold. The specification's gate stays at VSB = 0, so these errors decide nothing about which geometry is written.

| device | gamma of the written sets (V^0.5) |
|---|---|
| lv_nmos | 0.269 to 0.288 |
| lv_pmos | 0.310 to 0.377 |

| device | VSB (V) | written worst above (%) | written worst below (%) | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | 0.1 | 6.07 | 25.49 | 18281 | 20814 | 40774 | 7175 | 7077 | 271 | 0 |
| lv_nmos | 0.3 | 9.81 | 35.83 | 17257 | 21417 | 32681 | 10248 | 7686 | 3537 | 0 |
| lv_nmos | 0.5 | 13.26 | 42.25 | 15816 | 22628 | 26652 | 9174 | 10991 | 5945 | 0 |
| lv_pmos | 0.1 | 5.55 | 17.99 | 31120 | 26788 | 37602 | 9606 | 4936 | 0 | 0 |
| lv_pmos | 0.3 | 10.13 | 29.83 | 19315 | 19442 | 43491 | 15073 | 8558 | 1797 | 0 |
| lv_pmos | 0.5 | 14.62 | 40.54 | 9806 | 11915 | 43666 | 23109 | 13440 | 3418 | 0 |

## Cell region

Worst |I_model - I_PSP| / I_PSP of the written form for -0.25 V <= VGt < 0 at VSB = 0, 0.1, 0.2 V, on the geometries that the transistors of the plan's seven cells (sg13g2_inv_1, sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1) use, read from the kit's cell netlist. Each row's VGt comes from its own step 1 threshold. The VSB = 0 points are those of the first run and the band run; the body row at 0.1 V is a held-out row with no fit point, and the row at 0.2 V a fit row of the body factor, whose lattice points are fit points. The stretch row of the specification bounds the held-out figure at 5%; it decides nothing about which geometry is written. 'Where' gives VGt / VD in volts of the worst held-out point.

| geometry | cells using it | held-out 0 V (%) | held-out 0.1 V (%) | held-out 0.2 V (%) | where at 0 V | where at 0.1 V | where at 0.2 V | fit 0 V (%) | fit 0.2 V (%) |
|---|---|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | 6 | 16.14 | 18.50 | 21.43 | -0.105 / 1.325 | -0.181 / 0.850 | -0.193 / 1.025 | 15.10 | 21.43 |
| lv_nmos_w0p55_l0p13 | 4 | 15.24 | 18.34 | 21.51 | -0.189 / 0.775 | -0.177 / 0.875 | -0.189 / 1.075 | 14.69 | 21.51 |
| lv_nmos_w0p64_l0p13 | 3 | 15.66 | 18.86 | 22.22 | -0.186 / 0.800 | -0.174 / 0.900 | -0.186 / 1.075 | 14.97 | 22.23 |
| lv_nmos_w0p74_l0p13 | 7 | 16.13 | 19.41 | 22.94 | -0.184 / 0.825 | -0.172 / 0.925 | -0.184 / 1.125 | 15.31 | 22.93 |
| lv_nmos_w1p48_ng2_l0p13 | 1 | 16.13 | 19.41 | 22.94 | -0.184 / 0.825 | -0.172 / 0.925 | -0.184 / 1.125 | 15.31 | 22.93 |
| lv_pmos_w0p42_l0p13 | 6 | 17.58 | 12.67 | 16.95 | -0.075 / 0.001 | -0.085 / 0.700 | -0.250 / 0.550 | 14.23 | 14.67 |
| lv_pmos_w0p64_l0p13 | 1 | 17.39 | 17.59 | 20.32 | -0.068 / 0.001 | -0.149 / 1.325 | -0.139 / 1.325 | 14.78 | 18.30 |
| lv_pmos_w0p84_l0p13 | 4 | 16.86 | 17.18 | 19.77 | -0.068 / 0.001 | -0.145 / 1.325 | -0.134 / 1.325 | 14.28 | 18.01 |
| lv_pmos_w1_l0p13 | 5 | 16.62 | 17.00 | 19.52 | -0.068 / 0.001 | -0.142 / 1.325 | -0.132 / 1.325 | 14.06 | 17.90 |
| lv_pmos_w1p12_l0p13 | 7 | 16.50 | 16.90 | 19.39 | -0.068 / 0.001 | -0.141 / 1.325 | -0.131 / 1.325 | 13.94 | 17.85 |
| lv_pmos_w2p24_ng2_l0p13 | 1 | 16.50 | 16.90 | 19.39 | -0.068 / 0.001 | -0.141 / 1.325 | -0.131 / 1.325 | 13.94 | 17.85 |

## Eq. 9 lines

theta and b of steps 1 to 4 against 1/LG (LG in um), and theta0, R and vsat from Eq. 9 with mu0 the mean over lengths.

| device | W (um) | theta line | b line | theta0 (1/V) | R (ohm) | vsat (m/s) | mu0 (m2/Vs) |
|---|---|---|---|---|---|---|---|
| lv_nmos | 0.42 | -0.0043/LG + 0.3437 | 0.1247/LG + -0.0217 | 0.3437 | -12.1 | 2.74e+05 | 0.03357 |
| lv_nmos | 0.55 | -0.0034/LG + 0.3327 | 0.1216/LG + -0.0271 | 0.3327 | -7.2 | 2.8e+05 | 0.03360 |
| lv_nmos | 0.64 | -0.0039/LG + 0.3333 | 0.1211/LG + -0.0343 | 0.3333 | -7.1 | 2.83e+05 | 0.03373 |
| lv_nmos | 0.74 | -0.0042/LG + 0.3335 | 0.1202/LG + -0.0373 | 0.3335 | -6.6 | 2.87e+05 | 0.03388 |
| lv_nmos | 1.48 ng=2 | -0.0042/LG + 0.3335 | 0.1202/LG + -0.0373 | 0.3335 | -3.3 | 2.87e+05 | 0.03388 |
| lv_pmos | 0.42 | -0.0045/LG + 0.3577 | 0.0323/LG + 0.0901 | 0.3577 | -40.7 | 3.59e+05 | 0.01080 |
| lv_pmos | 0.64 | -0.0057/LG + 0.3656 | 0.0256/LG + 0.0989 | 0.3656 | -35.6 | 4.53e+05 | 0.01030 |
| lv_pmos | 0.84 | -0.0057/LG + 0.3713 | 0.0239/LG + 0.1032 | 0.3713 | -27.7 | 4.77e+05 | 0.01006 |
| lv_pmos | 1 | -0.0040/LG + 0.3717 | 0.0227/LG + 0.1056 | 0.3717 | -16.3 | 4.79e+05 | 0.00993 |
| lv_pmos | 1.12 | -0.0040/LG + 0.3721 | 0.0219/LG + 0.1071 | 0.3721 | -14.9 | 4.94e+05 | 0.00984 |
| lv_pmos | 2.24 ng=2 | -0.0040/LG + 0.3721 | 0.0219/LG + 0.1071 | 0.3721 | -7.4 | 4.94e+05 | 0.00984 |
