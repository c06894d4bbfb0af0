# Drain-current extraction at tt

Written by `afring extract` (`afring extract --corner tt --workers 4 --report reports/extract-tt.md --pending signoff/pending`) at commit 6771e65+changes on 2026-12-20, with 4 workers in 93 s. Errors are |I_model - I_PSP| / I_PSP on the held-out points of both DC runs (the 25 mV grid and the band run), with VGt taken from the step 1 threshold. A geometry is written when its written form stays within 5% above threshold and 20% for -0.3 V <= VGt < 0.

## Geometries

| geometry | VT step 1 (V) | reference above (%) | reference below (%) | written above (%) | written below (%) | held-out points | written |
|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | 0.568 | 64.1 | 63.4 | 4.20 | 16.17 | 6875 | yes |
| lv_nmos_w0p42_l0p18 | 0.480 | 61.8 | 67.6 | 4.21 | 15.37 | 6989 | yes |
| lv_nmos_w0p42_l0p26 | 0.410 | 60.8 | 39.3 | 4.33 | 14.55 | 7130 | yes |
| lv_nmos_w0p42_l0p5 | 0.339 | 59.7 | 50.2 | 4.32 | 18.90 | 7244 | yes |
| lv_nmos_w0p42_l1 | 0.298 | 59.3 | 48.5 | 4.41 | 16.54 | 7329 | yes |
| lv_nmos_w0p42_l2 | 0.273 | 60.2 | 39.5 | 4.64 | 17.40 | 7329 | yes |
| lv_nmos_w0p42_l5 | 0.251 | 61.4 | 45.3 | 5.31 | 18.37 | 7329 | no |
| lv_nmos_w0p55_l0p13 | 0.564 | 64.1 | 59.1 | 4.16 | 15.27 | 6875 | yes |
| lv_nmos_w0p55_l0p18 | 0.478 | 61.6 | 66.0 | 4.79 | 16.01 | 6989 | yes |
| lv_nmos_w0p55_l0p26 | 0.410 | 60.5 | 38.2 | 4.64 | 15.63 | 7130 | yes |
| lv_nmos_w0p55_l0p5 | 0.340 | 59.3 | 48.3 | 4.55 | 17.32 | 7244 | yes |
| lv_nmos_w0p55_l1 | 0.300 | 60.7 | 47.5 | 4.52 | 18.91 | 7300 | yes |
| lv_nmos_w0p55_l2 | 0.276 | 60.3 | 40.7 | 4.67 | 17.56 | 7329 | yes |
| lv_nmos_w0p55_l5 | 0.253 | 61.2 | 42.9 | 5.25 | 18.29 | 7329 | no |
| lv_nmos_w0p64_l0p13 | 0.562 | 64.2 | 56.2 | 4.27 | 15.64 | 6875 | yes |
| lv_nmos_w0p64_l0p18 | 0.477 | 61.5 | 65.0 | 4.96 | 16.53 | 6989 | yes |
| lv_nmos_w0p64_l0p26 | 0.410 | 60.3 | 38.2 | 4.81 | 16.18 | 7130 | yes |
| lv_nmos_w0p64_l0p5 | 0.341 | 59.2 | 47.2 | 4.66 | 16.51 | 7244 | yes |
| lv_nmos_w0p64_l1 | 0.301 | 60.6 | 47.7 | 4.59 | 18.79 | 7300 | yes |
| lv_nmos_w0p64_l2 | 0.277 | 60.2 | 40.4 | 4.72 | 17.74 | 7329 | yes |
| lv_nmos_w0p64_l5 | 0.254 | 61.1 | 42.7 | 5.22 | 18.26 | 7329 | no |
| lv_nmos_w0p74_l0p13 | 0.560 | 64.1 | 53.2 | 4.39 | 16.10 | 6875 | yes |
| lv_nmos_w0p74_l0p18 | 0.476 | 61.4 | 64.5 | 5.10 | 16.95 | 6989 | no |
| lv_nmos_w0p74_l0p26 | 0.409 | 60.2 | 38.3 | 4.94 | 15.25 | 7130 | yes |
| lv_nmos_w0p74_l0p5 | 0.341 | 59.1 | 46.3 | 4.75 | 15.84 | 7244 | yes |
| lv_nmos_w0p74_l1 | 0.301 | 60.5 | 42.1 | 4.65 | 18.68 | 7300 | yes |
| lv_nmos_w0p74_l2 | 0.277 | 60.1 | 40.0 | 4.75 | 17.90 | 7329 | yes |
| lv_nmos_w0p74_l5 | 0.255 | 61.0 | 42.6 | 5.20 | 18.25 | 7329 | no |
| lv_nmos_w1p48_ng2_l0p13 | 0.560 | 64.1 | 53.2 | 4.39 | 16.10 | 6875 | yes |
| lv_nmos_w1p48_ng2_l0p18 | 0.476 | 61.4 | 64.5 | 5.10 | 16.95 | 6989 | no |
| lv_nmos_w1p48_ng2_l0p26 | 0.409 | 60.2 | 38.3 | 4.95 | 15.19 | 7130 | yes |
| lv_nmos_w1p48_ng2_l0p5 | 0.341 | 59.1 | 46.3 | 4.75 | 15.84 | 7244 | yes |
| lv_nmos_w1p48_ng2_l1 | 0.301 | 60.5 | 42.1 | 4.65 | 18.68 | 7300 | yes |
| lv_nmos_w1p48_ng2_l2 | 0.277 | 60.1 | 40.0 | 4.74 | 17.84 | 7329 | yes |
| lv_nmos_w1p48_ng2_l5 | 0.255 | 61.1 | 42.6 | 5.21 | 18.25 | 7329 | no |
| lv_pmos_w0p42_l0p13 | -0.495 | 58.6 | 51.9 | 3.41 | 18.29 | 6989 | yes |
| lv_pmos_w0p42_l0p18 | -0.461 | 61.4 | 52.6 | 3.51 | 17.91 | 7045 | yes |
| lv_pmos_w0p42_l0p26 | -0.429 | 60.3 | 51.0 | 3.00 | 15.73 | 7074 | yes |
| lv_pmos_w0p42_l0p5 | -0.393 | 57.2 | 38.1 | 3.28 | 11.32 | 7159 | yes |
| lv_pmos_w0p42_l1 | -0.374 | 57.1 | 38.2 | 3.98 | 15.72 | 7215 | yes |
| lv_pmos_w0p42_l2 | -0.365 | 56.4 | 39.4 | 4.59 | 17.85 | 7215 | yes |
| lv_pmos_w0p42_l5 | -0.360 | 56.8 | 40.7 | 5.40 | 19.55 | 7215 | no |
| lv_pmos_w0p64_l0p13 | -0.485 | 58.0 | 43.8 | 3.36 | 17.01 | 6989 | yes |
| lv_pmos_w0p64_l0p18 | -0.454 | 60.9 | 46.8 | 3.28 | 16.33 | 7045 | yes |
| lv_pmos_w0p64_l0p26 | -0.425 | 60.0 | 50.5 | 3.05 | 15.43 | 7130 | yes |
| lv_pmos_w0p64_l0p5 | -0.391 | 57.0 | 38.0 | 3.27 | 10.14 | 7159 | yes |
| lv_pmos_w0p64_l1 | -0.373 | 56.2 | 39.4 | 3.97 | 15.60 | 7215 | yes |
| lv_pmos_w0p64_l2 | -0.364 | 56.3 | 39.4 | 4.55 | 18.01 | 7215 | yes |
| lv_pmos_w0p64_l5 | -0.360 | 56.7 | 41.3 | 5.22 | 21.29 | 7215 | no |
| lv_pmos_w0p84_l0p13 | -0.480 | 57.6 | 40.1 | 3.00 | 16.50 | 6989 | yes |
| lv_pmos_w0p84_l0p18 | -0.451 | 60.5 | 60.3 | 3.34 | 15.56 | 7045 | yes |
| lv_pmos_w0p84_l0p26 | -0.423 | 59.3 | 49.2 | 3.08 | 15.50 | 7130 | yes |
| lv_pmos_w0p84_l0p5 | -0.390 | 56.9 | 38.0 | 3.27 | 10.96 | 7159 | yes |
| lv_pmos_w0p84_l1 | -0.373 | 56.1 | 39.4 | 3.96 | 15.62 | 7215 | yes |
| lv_pmos_w0p84_l2 | -0.365 | 56.2 | 39.3 | 4.53 | 18.03 | 7215 | yes |
| lv_pmos_w0p84_l5 | -0.361 | 56.7 | 41.3 | 5.23 | 21.40 | 7215 | no |
| lv_pmos_w1_l0p13 | -0.478 | 57.4 | 38.3 | 2.87 | 15.95 | 6989 | yes |
| lv_pmos_w1_l0p18 | -0.449 | 60.5 | 60.8 | 3.32 | 15.67 | 7074 | yes |
| lv_pmos_w1_l0p26 | -0.422 | 59.2 | 48.6 | 3.11 | 15.62 | 7130 | yes |
| lv_pmos_w1_l0p5 | -0.390 | 56.8 | 38.0 | 3.27 | 11.25 | 7159 | yes |
| lv_pmos_w1_l1 | -0.373 | 56.1 | 39.4 | 3.95 | 15.63 | 7215 | yes |
| lv_pmos_w1_l2 | -0.365 | 56.2 | 39.4 | 4.54 | 17.99 | 7215 | yes |
| lv_pmos_w1_l5 | -0.361 | 56.7 | 41.2 | 5.23 | 21.60 | 7215 | no |
| lv_pmos_w1p12_l0p13 | -0.477 | 57.3 | 38.2 | 2.87 | 15.50 | 6989 | yes |
| lv_pmos_w1p12_l0p18 | -0.449 | 59.0 | 60.3 | 3.42 | 14.40 | 7074 | yes |
| lv_pmos_w1p12_l0p26 | -0.421 | 59.1 | 48.3 | 3.13 | 15.70 | 7130 | yes |
| lv_pmos_w1p12_l0p5 | -0.390 | 56.8 | 38.0 | 3.27 | 11.40 | 7159 | yes |
| lv_pmos_w1p12_l1 | -0.373 | 56.1 | 39.3 | 3.95 | 15.64 | 7215 | yes |
| lv_pmos_w1p12_l2 | -0.365 | 56.2 | 40.6 | 4.54 | 17.97 | 7215 | yes |
| lv_pmos_w1p12_l5 | -0.361 | 56.7 | 41.2 | 5.24 | 21.04 | 7215 | no |
| lv_pmos_w2p24_ng2_l0p13 | -0.477 | 57.3 | 38.2 | 2.87 | 15.50 | 6989 | yes |
| lv_pmos_w2p24_ng2_l0p18 | -0.449 | 59.0 | 60.3 | 3.42 | 14.40 | 7074 | yes |
| lv_pmos_w2p24_ng2_l0p26 | -0.421 | 59.1 | 48.3 | 3.13 | 15.70 | 7130 | yes |
| lv_pmos_w2p24_ng2_l0p5 | -0.390 | 56.8 | 38.0 | 3.17 | 12.93 | 7159 | yes |
| lv_pmos_w2p24_ng2_l1 | -0.373 | 56.1 | 39.3 | 3.94 | 8.30 | 7215 | yes |
| lv_pmos_w2p24_ng2_l2 | -0.365 | 56.2 | 40.5 | 4.54 | 17.97 | 7215 | yes |
| lv_pmos_w2p24_ng2_l5 | -0.361 | 56.7 | 41.1 | 5.23 | 21.04 | 7215 | no |

## Gate figures

| figure | value |
|---|---|
| lv_nmos_above_vt_worst_pct | 4.958 |
| lv_nmos_below_vt_worst_pct | 18.911 |
| lv_nmos_held_out_points | 200386 |
| lv_nmos_band_held_out_points | 30408 |
| lv_nmos_low_vd_held_out_points | 11388 |
| lv_nmos_body_above_vt_worst_pct | 17.614 |
| lv_nmos_body_below_vt_worst_pct | 42.128 |
| lv_nmos_body_held_out_points | 220320 |
| lv_nmos_geometries_swept | 35 |
| lv_nmos_geometries_left_out | 7 |
| lv_nmos_vt_cc_worst_mv | 74.9 |
| lv_pmos_above_vt_worst_pct | 4.587 |
| lv_pmos_below_vt_worst_pct | 18.289 |
| lv_pmos_held_out_points | 256549 |
| lv_pmos_band_held_out_points | 39096 |
| lv_pmos_low_vd_held_out_points | 14577 |
| lv_pmos_body_above_vt_worst_pct | 15.018 |
| lv_pmos_body_below_vt_worst_pct | 39.158 |
| lv_pmos_body_held_out_points | 275184 |
| lv_pmos_geometries_swept | 42 |
| lv_pmos_geometries_left_out | 6 |
| lv_pmos_vt_cc_worst_mv | 27.9 |

## Held-out error histograms

Point counts by |error| over every swept geometry, written or not.

| device | form | region | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | reference | linear | 7244 | 5291 | 5525 | 4040 | 1819 | 1746 | 15 |
| lv_nmos | reference | saturation | 2790 | 3147 | 8091 | 15368 | 9898 | 22198 | 2193 |
| lv_nmos | reference | bridge | 1449 | 1541 | 4518 | 7588 | 15992 | 40902 | 5303 |
| lv_nmos | reference | sub-threshold | 6355 | 6382 | 18313 | 23318 | 20986 | 8629 | 368 |
| lv_nmos | written | linear | 8946 | 6358 | 10369 | 7 | 0 | 0 | 0 |
| lv_nmos | written | saturation | 18644 | 19163 | 25878 | 0 | 0 | 0 | 0 |
| lv_nmos | written | bridge | 12866 | 15311 | 36018 | 8885 | 4213 | 0 | 0 |
| lv_nmos | written | sub-threshold | 6857 | 7515 | 21257 | 23644 | 25078 | 0 | 0 |
| lv_pmos | reference | linear | 11421 | 4370 | 5846 | 4196 | 2174 | 1386 | 0 |
| lv_pmos | reference | saturation | 3096 | 3170 | 11348 | 18147 | 13210 | 25262 | 1695 |
| lv_pmos | reference | bridge | 1885 | 1780 | 5759 | 8887 | 17384 | 51833 | 5086 |
| lv_pmos | reference | sub-threshold | 19218 | 18727 | 36125 | 19401 | 6865 | 1537 | 31 |
| lv_pmos | written | linear | 5991 | 7547 | 15847 | 8 | 0 | 0 | 0 |
| lv_pmos | written | saturation | 26765 | 24397 | 24766 | 0 | 0 | 0 | 0 |
| lv_pmos | written | bridge | 23939 | 24283 | 34197 | 10070 | 125 | 0 | 0 |
| lv_pmos | written | sub-threshold | 12742 | 13059 | 35950 | 33843 | 6229 | 81 | 0 |

## Threshold band and low drain voltages

Held-out points of the written form with 0 <= VGt < 50 mV (band) and with VD < 20 mV (low VD), counted over every swept geometry; the worst errors are over the written geometries. Most of these points come from the band run.

| device | points | written worst above (%) | written worst below (%) | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | band | 4.41 | - | 8323 | 10570 | 19117 | 0 | 0 | 0 | 0 |
| lv_nmos | low VD | 4.96 | 18.91 | 4140 | 2691 | 3621 | 2511 | 1304 | 0 | 0 |
| lv_pmos | band | 4.59 | - | 16086 | 16431 | 13089 | 6 | 0 | 0 | 0 |
| lv_pmos | low VD | 4.59 | 18.29 | 2108 | 2807 | 8263 | 3345 | 509 | 5 | 0 |

## Body factor

The written set of each geometry gets a body factor gamma, fitted on the source-bulk rows VSB = 0.2, 0.4, 0.6 V with the eight parameters held, and applied as the VT shift gamma (sqrt(phi + VSB) - sqrt(phi)) with phi = 2 U_F / beta from the NA of the set. The rows VSB = 0.1, 0.3, 0.5 V are held out. Each row's points are graded against that row's own step 1 threshold. The specification's gate stays at VSB = 0, so these errors decide nothing about which geometry is written.

| device | gamma of the written sets (V^0.5) |
|---|---|
| lv_nmos | 0.269 to 0.298 |
| lv_pmos | 0.310 to 0.374 |

| device | VSB (V) | written worst above (%) | written worst below (%) | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | 0.1 | 6.93 | 25.71 | 18111 | 20651 | 40022 | 7907 | 7380 | 321 | 0 |
| lv_nmos | 0.3 | 12.66 | 35.92 | 17510 | 22322 | 30122 | 9838 | 8975 | 4005 | 0 |
| lv_nmos | 0.5 | 17.61 | 42.13 | 17259 | 21426 | 25355 | 8926 | 11568 | 6671 | 1 |
| lv_pmos | 0.1 | 5.43 | 20.90 | 30111 | 30178 | 38635 | 9592 | 1345 | 137 | 0 |
| lv_pmos | 0.3 | 10.44 | 29.25 | 19933 | 20771 | 44661 | 16396 | 5104 | 757 | 0 |
| lv_pmos | 0.5 | 15.02 | 39.16 | 9975 | 12390 | 45133 | 25157 | 10898 | 1639 | 0 |

## Eq. 9 lines

theta and b of steps 1 to 4 against 1/LG (LG in um), and theta0, R and vsat from Eq. 9 with mu0 the mean over lengths.

| device | W (um) | theta line | b line | theta0 (1/V) | R (ohm) | vsat (m/s) | mu0 (m2/Vs) |
|---|---|---|---|---|---|---|---|
| lv_nmos | 0.42 | -0.0040/LG + 0.3486 | 0.1252/LG + -0.0231 | 0.3486 | -11.2 | 2.74e+05 | 0.03371 |
| lv_nmos | 0.55 | -0.0031/LG + 0.3376 | 0.1227/LG + -0.0325 | 0.3376 | -6.5 | 2.78e+05 | 0.03374 |
| lv_nmos | 0.64 | -0.0035/LG + 0.3380 | 0.1216/LG + -0.0357 | 0.3380 | -6.3 | 2.83e+05 | 0.03388 |
| lv_nmos | 0.74 | -0.0038/LG + 0.3384 | 0.1207/LG + -0.0387 | 0.3384 | -6.0 | 2.87e+05 | 0.03402 |
| lv_nmos | 1.48 ng=2 | -0.0038/LG + 0.3384 | 0.1206/LG + -0.0386 | 0.3384 | -3.0 | 2.87e+05 | 0.03402 |
| lv_pmos | 0.42 | -0.0031/LG + 0.3577 | 0.0324/LG + 0.0890 | 0.3577 | -27.4 | 3.51e+05 | 0.01084 |
| lv_pmos | 0.64 | -0.0056/LG + 0.3730 | 0.0258/LG + 0.0975 | 0.3730 | -34.5 | 4.51e+05 | 0.01036 |
| lv_pmos | 0.84 | -0.0054/LG + 0.3787 | 0.0228/LG + 0.1022 | 0.3787 | -26.1 | 5.02e+05 | 0.01011 |
| lv_pmos | 1 | -0.0055/LG + 0.3797 | 0.0226/LG + 0.1043 | 0.3797 | -22.7 | 5.01e+05 | 0.00996 |
| lv_pmos | 1.12 | -0.0037/LG + 0.3796 | 0.0221/LG + 0.1057 | 0.3796 | -13.7 | 4.9e+05 | 0.00990 |
| lv_pmos | 2.24 ng=2 | -0.0037/LG + 0.3799 | 0.0221/LG + 0.1057 | 0.3799 | -6.9 | 4.9e+05 | 0.00990 |
