# Drain-current extraction at tt

Written by `afring extract` (`afring extract --corner tt --workers 8 --report reports/extract-tt.md --pending signoff/pending`) at commit 7c2170c on 2026-12-20, with 8 workers in 38 s. Errors are |I_model - I_PSP| / I_PSP on the held-out points of both DC runs (the 25 mV grid and the band run), with VGt taken from the step 1 threshold. A geometry is written when its written form stays within 5% above threshold and 20% for -0.3 V <= VGt < 0.

## Geometries

| geometry | VT step 1 (V) | reference above (%) | reference below (%) | written above (%) | written below (%) | held-out points | written |
|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | 0.568 | 64.0 | 62.2 | 4.21 | 16.14 | 6875 | yes |
| lv_nmos_w0p42_l0p18 | 0.479 | 61.7 | 66.3 | 4.21 | 15.33 | 6989 | yes |
| lv_nmos_w0p42_l0p26 | 0.410 | 60.7 | 38.3 | 4.34 | 14.59 | 7130 | yes |
| lv_nmos_w0p42_l0p5 | 0.338 | 59.5 | 49.3 | 4.31 | 18.62 | 7244 | yes |
| lv_nmos_w0p42_l1 | 0.298 | 59.0 | 47.4 | 4.40 | 16.52 | 7329 | yes |
| lv_nmos_w0p42_l2 | 0.273 | 60.0 | 39.6 | 4.64 | 17.37 | 7329 | yes |
| lv_nmos_w0p42_l5 | 0.250 | 61.2 | 44.4 | 5.32 | 18.38 | 7329 | no |
| lv_nmos_w0p55_l0p13 | 0.564 | 64.1 | 57.9 | 4.16 | 15.24 | 6875 | yes |
| lv_nmos_w0p55_l0p18 | 0.478 | 61.5 | 64.7 | 4.79 | 15.98 | 6989 | yes |
| lv_nmos_w0p55_l0p26 | 0.410 | 60.3 | 38.2 | 4.64 | 15.65 | 7130 | yes |
| lv_nmos_w0p55_l0p5 | 0.340 | 59.2 | 47.4 | 4.54 | 16.54 | 7244 | yes |
| lv_nmos_w0p55_l1 | 0.300 | 60.6 | 46.5 | 4.52 | 19.49 | 7329 | yes |
| lv_nmos_w0p55_l2 | 0.275 | 60.1 | 41.0 | 4.67 | 17.53 | 7329 | yes |
| lv_nmos_w0p55_l5 | 0.253 | 61.1 | 42.9 | 5.26 | 18.33 | 7329 | no |
| lv_nmos_w0p64_l0p13 | 0.561 | 64.1 | 54.9 | 4.28 | 15.66 | 6875 | yes |
| lv_nmos_w0p64_l0p18 | 0.477 | 61.4 | 65.0 | 4.96 | 16.50 | 6989 | yes |
| lv_nmos_w0p64_l0p26 | 0.409 | 60.2 | 38.3 | 4.81 | 14.88 | 7130 | yes |
| lv_nmos_w0p64_l0p5 | 0.340 | 59.0 | 46.3 | 4.65 | 15.75 | 7244 | yes |
| lv_nmos_w0p64_l1 | 0.300 | 60.4 | 45.9 | 4.58 | 19.02 | 7300 | yes |
| lv_nmos_w0p64_l2 | 0.276 | 60.0 | 40.3 | 4.71 | 17.71 | 7329 | yes |
| lv_nmos_w0p64_l5 | 0.254 | 61.0 | 42.7 | 5.23 | 18.31 | 7329 | no |
| lv_nmos_w0p74_l0p13 | 0.559 | 64.1 | 51.9 | 4.40 | 16.13 | 6875 | yes |
| lv_nmos_w0p74_l0p18 | 0.475 | 61.3 | 62.0 | 5.09 | 16.93 | 6989 | no |
| lv_nmos_w0p74_l0p26 | 0.409 | 60.0 | 38.3 | 4.95 | 13.53 | 7130 | yes |
| lv_nmos_w0p74_l0p5 | 0.340 | 58.9 | 45.4 | 4.74 | 15.46 | 7244 | yes |
| lv_nmos_w0p74_l1 | 0.301 | 60.3 | 45.9 | 4.64 | 18.32 | 7300 | yes |
| lv_nmos_w0p74_l2 | 0.276 | 59.9 | 40.3 | 4.74 | 18.19 | 7329 | yes |
| lv_nmos_w0p74_l5 | 0.254 | 60.9 | 42.6 | 5.22 | 18.31 | 7329 | no |
| lv_nmos_w1p48_ng2_l0p13 | 0.559 | 64.1 | 51.9 | 4.40 | 16.13 | 6875 | yes |
| lv_nmos_w1p48_ng2_l0p18 | 0.475 | 61.3 | 62.0 | 5.09 | 16.93 | 6989 | no |
| lv_nmos_w1p48_ng2_l0p26 | 0.409 | 60.0 | 38.3 | 4.95 | 13.53 | 7130 | yes |
| lv_nmos_w1p48_ng2_l0p5 | 0.340 | 58.9 | 45.4 | 4.74 | 15.46 | 7244 | yes |
| lv_nmos_w1p48_ng2_l1 | 0.301 | 60.3 | 45.9 | 4.64 | 18.32 | 7300 | yes |
| lv_nmos_w1p48_ng2_l2 | 0.276 | 59.9 | 40.3 | 4.74 | 18.19 | 7329 | yes |
| lv_nmos_w1p48_ng2_l5 | 0.254 | 60.9 | 42.6 | 5.22 | 18.31 | 7329 | no |
| lv_pmos_w0p42_l0p13 | -0.494 | 58.5 | 50.7 | 3.59 | 18.05 | 6989 | yes |
| lv_pmos_w0p42_l0p18 | -0.460 | 61.3 | 51.6 | 3.46 | 18.10 | 7045 | yes |
| lv_pmos_w0p42_l0p26 | -0.428 | 60.1 | 50.0 | 2.99 | 16.36 | 7074 | yes |
| lv_pmos_w0p42_l0p5 | -0.392 | 57.0 | 38.0 | 3.21 | 12.39 | 7159 | yes |
| lv_pmos_w0p42_l1 | -0.373 | 56.1 | 39.3 | 3.85 | 13.05 | 7215 | yes |
| lv_pmos_w0p42_l2 | -0.364 | 56.2 | 40.5 | 4.44 | 15.04 | 7215 | yes |
| lv_pmos_w0p42_l5 | -0.359 | 56.6 | 42.0 | 5.15 | 17.68 | 7215 | no |
| lv_pmos_w0p64_l0p13 | -0.484 | 57.8 | 42.9 | 3.30 | 17.59 | 6989 | yes |
| lv_pmos_w0p64_l0p18 | -0.453 | 60.7 | 45.9 | 3.25 | 16.77 | 7045 | yes |
| lv_pmos_w0p64_l0p26 | -0.424 | 60.0 | 49.4 | 3.05 | 16.22 | 7130 | yes |
| lv_pmos_w0p64_l0p5 | -0.390 | 56.8 | 38.0 | 3.18 | 13.07 | 7159 | yes |
| lv_pmos_w0p64_l1 | -0.372 | 56.0 | 39.3 | 3.83 | 12.93 | 7215 | yes |
| lv_pmos_w0p64_l2 | -0.364 | 56.1 | 40.4 | 4.41 | 14.98 | 7215 | yes |
| lv_pmos_w0p64_l5 | -0.360 | 56.5 | 42.0 | 5.16 | 17.72 | 7215 | no |
| lv_pmos_w0p84_l0p13 | -0.479 | 57.4 | 39.0 | 3.01 | 17.26 | 6989 | yes |
| lv_pmos_w0p84_l0p18 | -0.450 | 60.3 | 60.8 | 3.34 | 15.98 | 7074 | yes |
| lv_pmos_w0p84_l0p26 | -0.422 | 59.1 | 48.2 | 3.08 | 16.10 | 7130 | yes |
| lv_pmos_w0p84_l0p5 | -0.390 | 56.7 | 38.0 | 3.17 | 13.20 | 7159 | yes |
| lv_pmos_w0p84_l1 | -0.372 | 55.9 | 39.2 | 3.82 | 12.92 | 7215 | yes |
| lv_pmos_w0p84_l2 | -0.364 | 56.1 | 40.4 | 4.40 | 15.01 | 7215 | yes |
| lv_pmos_w0p84_l5 | -0.360 | 56.5 | 42.0 | 5.17 | 17.77 | 7215 | no |
| lv_pmos_w1_l0p13 | -0.477 | 57.2 | 37.8 | 2.97 | 16.71 | 6989 | yes |
| lv_pmos_w1_l0p18 | -0.448 | 58.8 | 59.6 | 3.35 | 16.01 | 7074 | yes |
| lv_pmos_w1_l0p26 | -0.421 | 59.0 | 47.6 | 3.11 | 15.85 | 7130 | yes |
| lv_pmos_w1_l0p5 | -0.389 | 56.6 | 38.0 | 3.17 | 13.20 | 7159 | yes |
| lv_pmos_w1_l1 | -0.372 | 55.9 | 39.2 | 3.82 | 12.92 | 7215 | yes |
| lv_pmos_w1_l2 | -0.364 | 56.0 | 40.4 | 4.40 | 15.03 | 7215 | yes |
| lv_pmos_w1_l5 | -0.360 | 56.5 | 42.0 | 5.18 | 17.81 | 7215 | no |
| lv_pmos_w1p12_l0p13 | -0.476 | 57.1 | 38.8 | 2.99 | 16.25 | 6989 | yes |
| lv_pmos_w1p12_l0p18 | -0.448 | 58.5 | 59.1 | 3.34 | 16.10 | 7074 | yes |
| lv_pmos_w1p12_l0p26 | -0.421 | 59.0 | 47.3 | 3.13 | 15.69 | 7130 | yes |
| lv_pmos_w1p12_l0p5 | -0.389 | 56.6 | 38.0 | 3.16 | 13.19 | 7159 | yes |
| lv_pmos_w1p12_l1 | -0.372 | 55.8 | 39.2 | 3.82 | 12.93 | 7215 | yes |
| lv_pmos_w1p12_l2 | -0.364 | 56.0 | 40.4 | 4.40 | 15.05 | 7215 | yes |
| lv_pmos_w1p12_l5 | -0.360 | 56.4 | 42.0 | 5.19 | 17.84 | 7215 | no |
| lv_pmos_w2p24_ng2_l0p13 | -0.476 | 57.1 | 38.8 | 2.99 | 16.25 | 6989 | yes |
| lv_pmos_w2p24_ng2_l0p18 | -0.448 | 58.5 | 59.1 | 3.34 | 16.10 | 7074 | yes |
| lv_pmos_w2p24_ng2_l0p26 | -0.421 | 59.0 | 47.3 | 3.13 | 15.69 | 7130 | yes |
| lv_pmos_w2p24_ng2_l0p5 | -0.389 | 56.6 | 38.0 | 3.16 | 13.19 | 7159 | yes |
| lv_pmos_w2p24_ng2_l1 | -0.372 | 55.8 | 39.2 | 3.82 | 12.93 | 7215 | yes |
| lv_pmos_w2p24_ng2_l2 | -0.364 | 56.0 | 40.4 | 4.40 | 15.05 | 7215 | yes |
| lv_pmos_w2p24_ng2_l5 | -0.360 | 56.4 | 42.0 | 5.18 | 17.83 | 7215 | no |

## Gate figures

| figure | value |
|---|---|
| lv_nmos_above_vt_worst_pct | 4.957 |
| lv_nmos_below_vt_worst_pct | 19.493 |
| lv_nmos_held_out_points | 200415 |
| lv_nmos_band_held_out_points | 30408 |
| lv_nmos_low_vd_held_out_points | 11390 |
| lv_nmos_body_above_vt_worst_pct | 13.363 |
| lv_nmos_body_below_vt_worst_pct | 42.362 |
| lv_nmos_body_held_out_points | 220374 |
| lv_nmos_geometries_swept | 35 |
| lv_nmos_geometries_left_out | 7 |
| lv_nmos_vt_cc_worst_mv | 74.2 |
| lv_pmos_above_vt_worst_pct | 4.436 |
| lv_pmos_below_vt_worst_pct | 18.097 |
| lv_pmos_held_out_points | 256578 |
| lv_pmos_band_held_out_points | 39096 |
| lv_pmos_low_vd_held_out_points | 14579 |
| lv_pmos_body_above_vt_worst_pct | 14.553 |
| lv_pmos_body_below_vt_worst_pct | 39.484 |
| lv_pmos_body_held_out_points | 275454 |
| lv_pmos_geometries_swept | 42 |
| lv_pmos_geometries_left_out | 6 |
| lv_pmos_vt_cc_worst_mv | 28.7 |
| lv_nmos_cell_region_worst_pct | 22.935 |
| lv_nmos_cell_region_fit_worst_pct | 22.934 |
| lv_nmos_cell_geometries | 5 |
| lv_pmos_cell_region_worst_pct | 18.52 |
| lv_pmos_cell_region_fit_worst_pct | 16.838 |
| lv_pmos_cell_geometries | 6 |

## Held-out error histograms

Point counts by |error| over every swept geometry, written or not.

| device | form | region | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | reference | linear | 7227 | 5366 | 5523 | 4040 | 1811 | 1719 | 15 |
| lv_nmos | reference | saturation | 2729 | 3159 | 8298 | 15301 | 9841 | 22198 | 2137 |
| lv_nmos | reference | bridge | 1464 | 1555 | 4494 | 7648 | 16176 | 40911 | 5161 |
| lv_nmos | reference | sub-threshold | 6970 | 6707 | 19036 | 21907 | 20422 | 8897 | 326 |
| lv_nmos | written | linear | 8949 | 6362 | 10383 | 7 | 0 | 0 | 0 |
| lv_nmos | written | saturation | 18537 | 19001 | 26125 | 0 | 0 | 0 | 0 |
| lv_nmos | written | bridge | 13568 | 15734 | 36953 | 7100 | 4054 | 0 | 0 |
| lv_nmos | written | sub-threshold | 8224 | 8165 | 20107 | 23725 | 24044 | 0 | 0 |
| lv_pmos | reference | linear | 11342 | 4492 | 5937 | 4140 | 2177 | 1340 | 0 |
| lv_pmos | reference | saturation | 3149 | 3152 | 11501 | 18220 | 13087 | 25237 | 1632 |
| lv_pmos | reference | bridge | 1771 | 2038 | 5443 | 8183 | 17587 | 52538 | 5080 |
| lv_pmos | reference | sub-threshold | 18835 | 21852 | 38849 | 15112 | 5756 | 1394 | 24 |
| lv_pmos | written | linear | 6193 | 7682 | 15547 | 6 | 0 | 0 | 0 |
| lv_pmos | written | saturation | 25196 | 24400 | 26382 | 0 | 0 | 0 | 0 |
| lv_pmos | written | bridge | 23309 | 22610 | 35236 | 11474 | 11 | 0 | 0 |
| lv_pmos | written | sub-threshold | 21293 | 19821 | 32957 | 22425 | 5326 | 0 | 0 |

## Threshold band and low drain voltages

Held-out points of the written form with 0 <= VGt < 50 mV (band) and with VD < 20 mV (low VD), counted over every swept geometry; the worst errors are over the written geometries. Most of these points come from the band run.

| device | points | written worst above (%) | written worst below (%) | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | band | 4.44 | - | 8251 | 10260 | 19499 | 0 | 0 | 0 | 0 |
| lv_nmos | low VD | 4.96 | 19.49 | 4361 | 2710 | 3400 | 2574 | 1224 | 0 | 0 |
| lv_pmos | band | 4.43 | - | 15868 | 15248 | 14496 | 0 | 0 | 0 | 0 |
| lv_pmos | low VD | 4.44 | 18.10 | 2978 | 3225 | 7874 | 2423 | 539 | 0 | 0 |

## Body factor

The written set of each geometry gets a body factor gamma, fitted on the source-bulk rows VSB = 0.2, 0.4, 0.6 V with the eight parameters held, and applied as the VT shift gamma (sqrt(phi + VSB) - sqrt(phi)) with phi = 2 U_F / beta from the NA of the set. The rows VSB = 0.1, 0.3, 0.5 V are held out. Each row's points are graded against that row's own step 1 threshold. The specification's gate stays at VSB = 0, so these errors decide nothing about which geometry is written.

| device | gamma of the written sets (V^0.5) |
|---|---|
| lv_nmos | 0.269 to 0.288 |
| lv_pmos | 0.310 to 0.377 |

| device | VSB (V) | written worst above (%) | written worst below (%) | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | 0.1 | 6.08 | 25.41 | 18335 | 20837 | 40619 | 7210 | 7109 | 282 | 0 |
| lv_nmos | 0.3 | 9.88 | 35.83 | 17354 | 21453 | 32472 | 10239 | 7743 | 3565 | 0 |
| lv_nmos | 0.5 | 13.36 | 42.36 | 15916 | 22748 | 26358 | 9161 | 11068 | 5955 | 0 |
| lv_pmos | 0.1 | 5.42 | 17.18 | 30810 | 29357 | 36733 | 8678 | 4474 | 0 | 0 |
| lv_pmos | 0.3 | 10.06 | 28.91 | 19227 | 21172 | 43168 | 14873 | 7322 | 1914 | 0 |
| lv_pmos | 0.5 | 14.55 | 39.48 | 9582 | 12318 | 44193 | 23674 | 12224 | 3363 | 0 |

## Cell region

Worst |I_model - I_PSP| / I_PSP of the written form for -0.25 V <= VGt < 0 at VSB = 0, 0.1, 0.2 V, on the geometries that the transistors of the plan's seven cells (sg13g2_inv_1, sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1) use, read from the kit's cell netlist. Each row's VGt comes from its own step 1 threshold. The VSB = 0 points are those of the first run and the band run; the body row at 0.1 V is a held-out row with no fit point, and the row at 0.2 V a fit row of the body factor, whose lattice points are fit points. The stretch row of the specification bounds the held-out figure at 5%; it decides nothing about which geometry is written. 'Where' gives VGt / VD in volts of the worst held-out point.

| geometry | cells using it | held-out 0 V (%) | held-out 0.1 V (%) | held-out 0.2 V (%) | where at 0 V | where at 0.1 V | where at 0.2 V | fit 0 V (%) | fit 0.2 V (%) |
|---|---|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | 6 | 16.14 | 18.50 | 21.43 | -0.105 / 1.325 | -0.181 / 0.850 | -0.193 / 1.025 | 15.10 | 21.43 |
| lv_nmos_w0p55_l0p13 | 4 | 15.24 | 18.34 | 21.51 | -0.189 / 0.775 | -0.177 / 0.875 | -0.189 / 1.075 | 14.69 | 21.51 |
| lv_nmos_w0p64_l0p13 | 3 | 15.66 | 18.86 | 22.22 | -0.186 / 0.800 | -0.174 / 0.900 | -0.186 / 1.075 | 14.97 | 22.23 |
| lv_nmos_w0p74_l0p13 | 7 | 16.13 | 19.41 | 22.94 | -0.184 / 0.825 | -0.172 / 0.925 | -0.184 / 1.125 | 15.31 | 22.93 |
| lv_nmos_w1p48_ng2_l0p13 | 1 | 16.13 | 19.41 | 22.94 | -0.184 / 0.825 | -0.172 / 0.925 | -0.184 / 1.125 | 15.31 | 22.93 |
| lv_pmos_w0p42_l0p13 | 6 | 18.05 | 15.72 | 18.20 | -0.069 / 0.005 | -0.160 / 1.325 | -0.150 / 1.325 | 13.97 | 16.57 |
| lv_pmos_w0p64_l0p13 | 1 | 17.59 | 15.92 | 18.52 | -0.068 / 0.005 | -0.149 / 1.325 | -0.139 / 1.325 | 13.06 | 16.84 |
| lv_pmos_w0p84_l0p13 | 4 | 17.26 | 15.59 | 18.08 | -0.068 / 0.005 | -0.145 / 1.325 | -0.134 / 1.325 | 12.65 | 16.67 |
| lv_pmos_w1_l0p13 | 5 | 16.71 | 15.60 | 18.05 | -0.068 / 0.005 | -0.142 / 1.325 | -0.132 / 1.325 | 12.63 | 16.73 |
| lv_pmos_w1p12_l0p13 | 7 | 16.25 | 15.68 | 18.10 | -0.068 / 0.005 | -0.141 / 1.325 | -0.131 / 1.325 | 12.70 | 16.83 |
| lv_pmos_w2p24_ng2_l0p13 | 1 | 16.25 | 15.68 | 18.10 | -0.068 / 0.005 | -0.141 / 1.325 | -0.131 / 1.325 | 12.70 | 16.83 |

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
