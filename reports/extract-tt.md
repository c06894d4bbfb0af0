# Drain-current extraction at tt

Written by `afring extract` (`afring extract --corner tt --workers 8 --report reports/extract-tt.md --pending signoff/pending`) at commit 9f2983c on 2026-12-21, with 8 workers in 11 s. Errors are |I_model - I_PSP| / I_PSP on the held-out points of both DC runs (the 25 mV grid and the band run), with VGt taken from the step 1 threshold. A geometry is written when its written form stays within 5% above threshold and 20% for -0.3 V <= VGt < 0 on the rows from 5 mV up. Below threshold the held-out rows under 5 mV are judged apart: they decide nothing about which geometry is written, and the written geometries that miss the bound there stand in the pending row `r1:gate-low-vd`.

## Geometries

| geometry | VT step 1 (V) | reference above (%) | reference below (%) | written above (%) | written below (%) | written below, VD < 5 mV (%) | held-out points | written |
|---|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | 0.568 | 64.0 | 62.2 | 4.21 | 16.14 | 11.94 | 7077 | yes |
| lv_nmos_w0p42_l0p18 | 0.479 | 61.7 | 66.3 | 4.21 | 15.33 | 10.12 | 7191 | yes |
| lv_nmos_w0p42_l0p26 | 0.410 | 60.7 | 38.3 | 4.34 | 14.59 | 8.50 | 7332 | yes |
| lv_nmos_w0p42_l0p5 | 0.338 | 59.5 | 49.3 | 4.31 | 18.62 | 20.56 | 7446 | yes |
| lv_nmos_w0p42_l1 | 0.298 | 59.0 | 47.4 | 4.40 | 16.52 | 6.97 | 7531 | yes |
| lv_nmos_w0p42_l2 | 0.273 | 60.0 | 39.6 | 4.64 | 17.37 | 10.93 | 7531 | yes |
| lv_nmos_w0p42_l5 | 0.250 | 61.2 | 44.4 | 5.32 | 18.38 | 12.59 | 7531 | no |
| lv_nmos_w0p55_l0p13 | 0.564 | 64.1 | 57.9 | 4.16 | 15.24 | 11.65 | 7077 | yes |
| lv_nmos_w0p55_l0p18 | 0.478 | 61.5 | 64.7 | 4.79 | 15.98 | 12.21 | 7191 | yes |
| lv_nmos_w0p55_l0p26 | 0.410 | 60.3 | 38.2 | 4.64 | 15.65 | 10.22 | 7332 | yes |
| lv_nmos_w0p55_l0p5 | 0.340 | 59.2 | 47.4 | 4.54 | 16.54 | 18.27 | 7446 | yes |
| lv_nmos_w0p55_l1 | 0.300 | 60.6 | 46.5 | 4.52 | 19.49 | 21.36 | 7531 | yes |
| lv_nmos_w0p55_l2 | 0.275 | 60.1 | 41.0 | 4.67 | 17.53 | 8.97 | 7531 | yes |
| lv_nmos_w0p55_l5 | 0.253 | 61.1 | 42.9 | 5.26 | 18.33 | 12.63 | 7531 | no |
| lv_nmos_w0p64_l0p13 | 0.561 | 64.1 | 54.9 | 4.28 | 15.66 | 12.52 | 7077 | yes |
| lv_nmos_w0p64_l0p18 | 0.477 | 61.4 | 65.0 | 4.96 | 16.50 | 13.53 | 7191 | yes |
| lv_nmos_w0p64_l0p26 | 0.409 | 60.2 | 38.3 | 4.81 | 14.88 | 9.72 | 7332 | yes |
| lv_nmos_w0p64_l0p5 | 0.340 | 59.0 | 46.3 | 4.65 | 15.75 | 17.40 | 7446 | yes |
| lv_nmos_w0p64_l1 | 0.300 | 60.4 | 45.9 | 4.58 | 19.02 | 20.83 | 7502 | yes |
| lv_nmos_w0p64_l2 | 0.276 | 60.0 | 40.3 | 4.71 | 17.71 | 18.77 | 7531 | yes |
| lv_nmos_w0p64_l5 | 0.254 | 61.0 | 42.7 | 5.23 | 18.31 | 12.65 | 7531 | no |
| lv_nmos_w0p74_l0p13 | 0.559 | 64.1 | 51.9 | 4.40 | 16.13 | 13.36 | 7077 | yes |
| lv_nmos_w0p74_l0p18 | 0.475 | 61.3 | 62.0 | 5.09 | 16.93 | 14.65 | 7191 | no |
| lv_nmos_w0p74_l0p26 | 0.409 | 60.0 | 38.3 | 4.95 | 13.53 | 8.62 | 7332 | yes |
| lv_nmos_w0p74_l0p5 | 0.340 | 58.9 | 45.4 | 4.74 | 15.46 | 16.70 | 7446 | yes |
| lv_nmos_w0p74_l1 | 0.301 | 60.3 | 45.9 | 4.64 | 18.32 | 20.06 | 7502 | yes |
| lv_nmos_w0p74_l2 | 0.276 | 59.9 | 40.3 | 4.74 | 18.19 | 19.99 | 7531 | yes |
| lv_nmos_w0p74_l5 | 0.254 | 60.9 | 42.6 | 5.22 | 18.31 | 11.78 | 7531 | no |
| lv_nmos_w1p48_ng2_l0p13 | 0.559 | 64.1 | 51.9 | 4.40 | 16.13 | 13.36 | 7077 | yes |
| lv_nmos_w1p48_ng2_l0p18 | 0.475 | 61.3 | 62.0 | 5.09 | 16.93 | 14.65 | 7191 | no |
| lv_nmos_w1p48_ng2_l0p26 | 0.409 | 60.0 | 38.3 | 4.95 | 13.53 | 8.62 | 7332 | yes |
| lv_nmos_w1p48_ng2_l0p5 | 0.340 | 58.9 | 45.4 | 4.74 | 15.46 | 16.70 | 7446 | yes |
| lv_nmos_w1p48_ng2_l1 | 0.301 | 60.3 | 45.9 | 4.64 | 18.32 | 20.06 | 7502 | yes |
| lv_nmos_w1p48_ng2_l2 | 0.276 | 59.9 | 40.3 | 4.74 | 18.19 | 20.00 | 7531 | yes |
| lv_nmos_w1p48_ng2_l5 | 0.254 | 60.9 | 42.6 | 5.22 | 18.31 | 11.78 | 7531 | no |
| lv_pmos_w0p42_l0p13 | -0.494 | 58.5 | 50.7 | 3.79 | 18.05 | 21.30 | 7191 | yes |
| lv_pmos_w0p42_l0p18 | -0.460 | 61.3 | 51.6 | 3.68 | 18.10 | 22.09 | 7247 | yes |
| lv_pmos_w0p42_l0p26 | -0.428 | 60.1 | 50.0 | 3.14 | 16.36 | 19.83 | 7276 | yes |
| lv_pmos_w0p42_l0p5 | -0.392 | 57.0 | 38.0 | 3.44 | 12.39 | 15.07 | 7361 | yes |
| lv_pmos_w0p42_l1 | -0.373 | 56.1 | 39.3 | 4.08 | 13.05 | 12.69 | 7417 | yes |
| lv_pmos_w0p42_l2 | -0.364 | 56.2 | 40.5 | 4.63 | 15.04 | 12.22 | 7417 | yes |
| lv_pmos_w0p42_l5 | -0.359 | 56.6 | 42.0 | 5.15 | 17.68 | 11.62 | 7417 | no |
| lv_pmos_w0p64_l0p13 | -0.484 | 57.8 | 42.9 | 3.53 | 17.59 | 21.21 | 7191 | yes |
| lv_pmos_w0p64_l0p18 | -0.453 | 60.7 | 45.9 | 3.38 | 16.77 | 20.53 | 7247 | yes |
| lv_pmos_w0p64_l0p26 | -0.424 | 60.0 | 49.4 | 3.05 | 16.22 | 19.53 | 7332 | yes |
| lv_pmos_w0p64_l0p5 | -0.390 | 56.8 | 38.0 | 3.42 | 13.07 | 15.63 | 7361 | yes |
| lv_pmos_w0p64_l1 | -0.372 | 56.0 | 39.3 | 4.07 | 12.93 | 12.96 | 7417 | yes |
| lv_pmos_w0p64_l2 | -0.364 | 56.1 | 40.4 | 4.61 | 14.98 | 12.37 | 7417 | yes |
| lv_pmos_w0p64_l5 | -0.360 | 56.5 | 42.0 | 5.16 | 17.72 | 11.65 | 7417 | no |
| lv_pmos_w0p84_l0p13 | -0.479 | 57.4 | 39.0 | 3.25 | 17.26 | 20.73 | 7191 | yes |
| lv_pmos_w0p84_l0p18 | -0.450 | 60.3 | 60.8 | 3.34 | 15.98 | 19.49 | 7276 | yes |
| lv_pmos_w0p84_l0p26 | -0.422 | 59.1 | 48.2 | 3.08 | 16.10 | 19.33 | 7332 | yes |
| lv_pmos_w0p84_l0p5 | -0.390 | 56.7 | 38.0 | 3.41 | 13.20 | 15.72 | 7361 | yes |
| lv_pmos_w0p84_l1 | -0.372 | 55.9 | 39.2 | 4.06 | 12.92 | 13.10 | 7417 | yes |
| lv_pmos_w0p84_l2 | -0.364 | 56.1 | 40.4 | 4.61 | 15.01 | 12.44 | 7417 | yes |
| lv_pmos_w0p84_l5 | -0.360 | 56.5 | 42.0 | 5.17 | 17.77 | 11.67 | 7417 | no |
| lv_pmos_w1_l0p13 | -0.477 | 57.2 | 37.8 | 3.21 | 16.71 | 20.09 | 7191 | yes |
| lv_pmos_w1_l0p18 | -0.448 | 58.8 | 59.6 | 3.35 | 16.01 | 19.49 | 7276 | yes |
| lv_pmos_w1_l0p26 | -0.421 | 59.0 | 47.6 | 3.11 | 15.85 | 19.04 | 7332 | yes |
| lv_pmos_w1_l0p5 | -0.389 | 56.6 | 38.0 | 3.41 | 13.20 | 15.71 | 7361 | yes |
| lv_pmos_w1_l1 | -0.372 | 55.9 | 39.2 | 4.06 | 12.92 | 13.18 | 7417 | yes |
| lv_pmos_w1_l2 | -0.364 | 56.0 | 40.4 | 4.60 | 15.03 | 12.47 | 7417 | yes |
| lv_pmos_w1_l5 | -0.360 | 56.5 | 42.0 | 5.18 | 17.81 | 11.69 | 7417 | no |
| lv_pmos_w1p12_l0p13 | -0.476 | 57.1 | 38.8 | 3.23 | 16.25 | 19.57 | 7191 | yes |
| lv_pmos_w1p12_l0p18 | -0.448 | 58.5 | 59.1 | 3.34 | 16.10 | 19.58 | 7276 | yes |
| lv_pmos_w1p12_l0p26 | -0.421 | 59.0 | 47.3 | 3.13 | 15.69 | 18.84 | 7332 | yes |
| lv_pmos_w1p12_l0p5 | -0.389 | 56.6 | 38.0 | 3.41 | 13.19 | 15.69 | 7361 | yes |
| lv_pmos_w1p12_l1 | -0.372 | 55.8 | 39.2 | 4.06 | 12.93 | 13.22 | 7417 | yes |
| lv_pmos_w1p12_l2 | -0.364 | 56.0 | 40.4 | 4.60 | 15.05 | 12.49 | 7417 | yes |
| lv_pmos_w1p12_l5 | -0.360 | 56.4 | 42.0 | 5.19 | 17.84 | 11.69 | 7417 | no |
| lv_pmos_w2p24_ng2_l0p13 | -0.476 | 57.1 | 38.8 | 3.23 | 16.25 | 19.57 | 7191 | yes |
| lv_pmos_w2p24_ng2_l0p18 | -0.448 | 58.5 | 59.1 | 3.34 | 16.10 | 19.58 | 7276 | yes |
| lv_pmos_w2p24_ng2_l0p26 | -0.421 | 59.0 | 47.3 | 3.13 | 15.69 | 18.84 | 7332 | yes |
| lv_pmos_w2p24_ng2_l0p5 | -0.389 | 56.6 | 38.0 | 3.41 | 13.19 | 15.69 | 7361 | yes |
| lv_pmos_w2p24_ng2_l1 | -0.372 | 55.8 | 39.2 | 4.06 | 12.93 | 13.22 | 7417 | yes |
| lv_pmos_w2p24_ng2_l2 | -0.364 | 56.0 | 40.4 | 4.60 | 15.05 | 12.48 | 7417 | yes |
| lv_pmos_w2p24_ng2_l5 | -0.360 | 56.4 | 42.0 | 5.18 | 17.83 | 11.69 | 7417 | no |

## Gate figures

| figure | value |
|---|---|
| lv_nmos_above_vt_worst_pct | 4.957 |
| lv_nmos_below_vt_worst_pct | 19.493 |
| lv_nmos_held_out_points | 206071 |
| lv_nmos_band_held_out_points | 31528 |
| lv_nmos_low_vd_held_out_points | 17046 |
| lv_nmos_low_vd_below_vt_worst_pct | 21.358 |
| lv_nmos_body_above_vt_worst_pct | 13.363 |
| lv_nmos_body_below_vt_worst_pct | 42.362 |
| lv_nmos_body_held_out_points | 220374 |
| lv_nmos_geometries_swept | 35 |
| lv_nmos_geometries_left_out | 7 |
| lv_nmos_vt_cc_worst_mv | 74.2 |
| lv_pmos_above_vt_worst_pct | 4.635 |
| lv_pmos_below_vt_worst_pct | 18.097 |
| lv_pmos_held_out_points | 263850 |
| lv_pmos_band_held_out_points | 40536 |
| lv_pmos_low_vd_held_out_points | 21851 |
| lv_pmos_low_vd_below_vt_worst_pct | 22.089 |
| lv_pmos_body_above_vt_worst_pct | 14.553 |
| lv_pmos_body_below_vt_worst_pct | 39.484 |
| lv_pmos_body_held_out_points | 275454 |
| lv_pmos_geometries_swept | 42 |
| lv_pmos_geometries_left_out | 6 |
| lv_pmos_vt_cc_worst_mv | 28.7 |
| lv_nmos_cell_region_worst_pct | 22.935 |
| lv_nmos_cell_region_fit_worst_pct | 22.934 |
| lv_nmos_cell_geometries | 5 |
| lv_pmos_cell_region_worst_pct | 21.296 |
| lv_pmos_cell_region_fit_worst_pct | 16.838 |
| lv_pmos_cell_geometries | 6 |

## Held-out error histograms

Point counts by |error| over every swept geometry, written or not.

| device | form | region | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | reference | linear | 7227 | 5366 | 5620 | 4469 | 2437 | 1967 | 15 |
| lv_nmos | reference | saturation | 2729 | 3159 | 8298 | 15301 | 9841 | 22198 | 2137 |
| lv_nmos | reference | bridge | 1535 | 1636 | 4708 | 8041 | 17123 | 42058 | 5178 |
| lv_nmos | reference | sub-threshold | 7233 | 7017 | 19431 | 22477 | 21038 | 9519 | 350 |
| lv_nmos | written | linear | 9637 | 6874 | 10583 | 7 | 0 | 0 | 0 |
| lv_nmos | written | saturation | 18537 | 19001 | 26125 | 0 | 0 | 0 | 0 |
| lv_nmos | written | bridge | 15231 | 16267 | 37273 | 7343 | 4165 | 0 | 0 |
| lv_nmos | written | sub-threshold | 8424 | 8344 | 20828 | 24881 | 24580 | 8 | 0 |
| lv_pmos | reference | linear | 11342 | 4492 | 6245 | 4724 | 2842 | 1463 | 0 |
| lv_pmos | reference | saturation | 3149 | 3152 | 11501 | 18220 | 13087 | 25237 | 1632 |
| lv_pmos | reference | bridge | 1858 | 2125 | 5729 | 8647 | 19024 | 53573 | 5128 |
| lv_pmos | reference | sub-threshold | 19137 | 22072 | 39661 | 15723 | 6429 | 2065 | 95 |
| lv_pmos | written | linear | 6193 | 7682 | 17172 | 61 | 0 | 0 | 0 |
| lv_pmos | written | saturation | 25196 | 24400 | 26382 | 0 | 0 | 0 | 0 |
| lv_pmos | written | bridge | 23705 | 23183 | 37198 | 11953 | 45 | 0 | 0 |
| lv_pmos | written | sub-threshold | 21510 | 20374 | 34019 | 23237 | 6024 | 18 | 0 |

## Threshold band and low drain voltages

Held-out points of the written form with 0 <= VGt < 50 mV (band) and with VD < 20 mV (low VD), counted over every swept geometry; the worst errors are over the written geometries. Most of these points come from the band run.

| device | points | written worst above (%) | written worst below (%) | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | band | 4.44 | - | 9334 | 10545 | 19531 | 0 | 0 | 0 | 0 |
| lv_nmos | low VD | 4.96 | 21.36 | 6910 | 3936 | 4642 | 3972 | 1871 | 8 | 0 |
| lv_pmos | band | 4.47 | - | 15936 | 15646 | 15704 | 6 | 0 | 0 | 0 |
| lv_pmos | low VD | 4.63 | 22.09 | 3591 | 4351 | 12523 | 3769 | 1271 | 18 | 0 |

## Body factor

The written set of each geometry gets a body factor gamma, fitted on the source-bulk rows VSB = 0.2, 0.4, 0.6 V with the eight parameters held, and applied as the VT shift gamma (sqrt(phi + VSB) - sqrt(phi)) with phi = 2 U_F / beta from the NA of the set. The rows VSB = 0.1, 0.3, 0.5 V are held out. Each row's points are graded against that row's own step 1 threshold. The specification's gate stays at VSB = 0, so these errors decide nothing about which geometry is written.

| device | gamma of the written sets (V^0.5) |
|---|---|
| lv_nmos | 0.269 to 0.288 |
| lv_pmos | 0.310 to 0.377 |

| device | VSB (V) | written worst above (%) | written worst below (%) | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | 0.1 | 6.08 | 25.41 | 18335 | 20837 | 40619 | 7211 | 7108 | 282 | 0 |
| lv_nmos | 0.3 | 9.88 | 35.83 | 17354 | 21453 | 32472 | 10239 | 7743 | 3565 | 0 |
| lv_nmos | 0.5 | 13.36 | 42.36 | 15916 | 22748 | 26358 | 9161 | 11068 | 5955 | 0 |
| lv_pmos | 0.1 | 5.42 | 17.18 | 30810 | 29357 | 36733 | 8678 | 4474 | 0 | 0 |
| lv_pmos | 0.3 | 10.06 | 28.91 | 19227 | 21172 | 43168 | 14873 | 7322 | 1914 | 0 |
| lv_pmos | 0.5 | 14.55 | 39.48 | 9582 | 12318 | 44193 | 23674 | 12224 | 3363 | 0 |

## Cell region

Worst |I_model - I_PSP| / I_PSP of the written form for -0.25 V <= VGt < 0 at VSB = 0, 0.1, 0.2 V, on the geometries that the transistors of the plan's seven cells (sg13g2_inv_1, sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1) use, read from the kit's cell netlist. Each row's VGt comes from its own step 1 threshold. The VSB = 0 points are those of the first run and the band run; the body row at 0.1 V is a held-out row with no fit point, and the row at 0.2 V a fit row of the body factor, whose lattice points are fit points. The stretch row of the specification bounds the held-out figure at 5%; it decides nothing about which geometry is written. 'Where' gives VGt / VD in volts of the worst held-out point.

| geometry | cells using it | held-out 0 V (%) | held-out 0.1 V (%) | held-out 0.2 V (%) | where at 0 V | where at 0.1 V | where at 0.2 V | fit 0 V (%) | fit 0.2 V (%) |
|---|---|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | 6 | 16.14 | 18.50 | 21.43 | -0.105 / 1.325 | -0.181 / 0.85 | -0.193 / 1.025 | 15.10 | 21.43 |
| lv_nmos_w0p55_l0p13 | 4 | 15.24 | 18.34 | 21.51 | -0.189 / 0.775 | -0.177 / 0.875 | -0.189 / 1.075 | 14.69 | 21.51 |
| lv_nmos_w0p64_l0p13 | 3 | 15.66 | 18.86 | 22.22 | -0.186 / 0.8 | -0.174 / 0.9 | -0.186 / 1.075 | 14.97 | 22.23 |
| lv_nmos_w0p74_l0p13 | 7 | 16.13 | 19.41 | 22.94 | -0.184 / 0.825 | -0.172 / 0.925 | -0.184 / 1.125 | 15.31 | 22.93 |
| lv_nmos_w1p48_ng2_l0p13 | 1 | 16.13 | 19.41 | 22.94 | -0.184 / 0.825 | -0.172 / 0.925 | -0.184 / 1.125 | 15.31 | 22.93 |
| lv_pmos_w0p42_l0p13 | 6 | 21.30 | 15.72 | 18.20 | -0.068 / 0.0005 | -0.160 / 1.325 | -0.150 / 1.325 | 13.97 | 16.57 |
| lv_pmos_w0p64_l0p13 | 1 | 21.21 | 15.92 | 18.52 | -0.068 / 0.0005 | -0.149 / 1.325 | -0.139 / 1.325 | 13.06 | 16.84 |
| lv_pmos_w0p84_l0p13 | 4 | 20.73 | 15.59 | 18.08 | -0.068 / 0.0005 | -0.145 / 1.325 | -0.134 / 1.325 | 12.65 | 16.67 |
| lv_pmos_w1_l0p13 | 5 | 20.09 | 15.60 | 18.05 | -0.068 / 0.0005 | -0.142 / 1.325 | -0.132 / 1.325 | 12.63 | 16.73 |
| lv_pmos_w1p12_l0p13 | 7 | 19.57 | 15.68 | 18.10 | -0.068 / 0.0005 | -0.141 / 1.325 | -0.131 / 1.325 | 12.70 | 16.83 |
| lv_pmos_w2p24_ng2_l0p13 | 1 | 19.57 | 15.68 | 18.10 | -0.068 / 0.0005 | -0.141 / 1.325 | -0.131 / 1.325 | 12.70 | 16.83 |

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
