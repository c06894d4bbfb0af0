# Drain-current extraction at tt

Written by `afring extract` (`afring extract --corner tt --workers 6 --report reports/extract-tt.md --pending signoff/pending`) at commit c3e205c on 2026-12-19, with 6 workers in 41 s. Errors are |I_model - I_PSP| / I_PSP on held-out points, with VGt taken from the step 1 threshold. A geometry is written when its written form stays within 5% above threshold and 20% for -0.3 V <= VGt < 0.

## Geometries

| geometry | VT step 1 (V) | reference above (%) | reference below (%) | written above (%) | written below (%) | held-out points | written |
|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | 0.568 | 60.9 | 53.6 | 4.14 | 17.74 | 1733 | yes |
| lv_nmos_w0p42_l0p18 | 0.480 | 60.3 | 63.5 | 4.18 | 15.23 | 1840 | yes |
| lv_nmos_w0p42_l0p26 | 0.410 | 57.8 | 32.6 | 3.89 | 14.01 | 1973 | yes |
| lv_nmos_w0p42_l0p5 | 0.339 | 55.5 | 30.1 | 4.07 | 14.91 | 2080 | yes |
| lv_nmos_w0p42_l1 | 0.298 | 59.3 | 34.2 | 4.35 | 16.81 | 2160 | yes |
| lv_nmos_w0p42_l2 | 0.273 | 60.2 | 23.2 | 6.85 | 17.38 | 2160 | no |
| lv_nmos_w0p42_l5 | 0.251 | 61.2 | 40.7 | 4.48 | 17.36 | 2160 | yes |
| lv_nmos_w0p55_l0p13 | 0.564 | 59.2 | 44.6 | 4.06 | 16.50 | 1733 | yes |
| lv_nmos_w0p55_l0p18 | 0.478 | 60.5 | 64.4 | 3.95 | 14.73 | 1840 | yes |
| lv_nmos_w0p55_l0p26 | 0.410 | 57.6 | 32.6 | 4.16 | 14.16 | 1973 | yes |
| lv_nmos_w0p55_l0p5 | 0.340 | 54.7 | 29.5 | 4.08 | 15.74 | 2080 | yes |
| lv_nmos_w0p55_l1 | 0.300 | 60.6 | 38.8 | 4.45 | 16.05 | 2133 | yes |
| lv_nmos_w0p55_l2 | 0.276 | 60.1 | 40.7 | 4.27 | 17.71 | 2160 | yes |
| lv_nmos_w0p55_l5 | 0.253 | 60.6 | 42.5 | 4.46 | 17.37 | 2160 | yes |
| lv_nmos_w0p64_l0p13 | 0.562 | 60.2 | 40.8 | 4.05 | 15.33 | 1733 | yes |
| lv_nmos_w0p64_l0p18 | 0.477 | 60.8 | 65.0 | 4.04 | 15.29 | 1840 | yes |
| lv_nmos_w0p64_l0p26 | 0.410 | 57.5 | 32.9 | 4.83 | 14.27 | 1973 | yes |
| lv_nmos_w0p64_l0p5 | 0.341 | 54.4 | 29.9 | 4.20 | 16.17 | 2080 | yes |
| lv_nmos_w0p64_l1 | 0.301 | 60.3 | 39.6 | 4.48 | 16.00 | 2133 | yes |
| lv_nmos_w0p64_l2 | 0.277 | 59.9 | 40.4 | 4.20 | 17.88 | 2160 | yes |
| lv_nmos_w0p64_l5 | 0.254 | 60.3 | 41.8 | 4.47 | 17.38 | 2160 | yes |
| lv_nmos_w0p74_l0p13 | 0.560 | 61.1 | 41.5 | 4.20 | 14.70 | 1733 | yes |
| lv_nmos_w0p74_l0p18 | 0.476 | 61.1 | 64.5 | 4.14 | 15.73 | 1840 | yes |
| lv_nmos_w0p74_l0p26 | 0.409 | 57.6 | 33.5 | 5.26 | 14.40 | 1973 | no |
| lv_nmos_w0p74_l0p5 | 0.341 | 54.3 | 29.9 | 4.29 | 16.53 | 2080 | yes |
| lv_nmos_w0p74_l1 | 0.301 | 60.3 | 42.1 | 4.51 | 15.95 | 2133 | yes |
| lv_nmos_w0p74_l2 | 0.277 | 59.6 | 40.0 | 4.14 | 18.02 | 2160 | yes |
| lv_nmos_w0p74_l5 | 0.255 | 60.1 | 41.3 | 4.48 | 17.38 | 2160 | yes |
| lv_nmos_w1p48_ng2_l0p13 | 0.560 | 61.1 | 41.5 | 4.20 | 14.70 | 1733 | yes |
| lv_nmos_w1p48_ng2_l0p18 | 0.476 | 61.1 | 64.5 | 4.14 | 15.73 | 1840 | yes |
| lv_nmos_w1p48_ng2_l0p26 | 0.409 | 57.6 | 33.5 | 5.26 | 14.42 | 1973 | no |
| lv_nmos_w1p48_ng2_l0p5 | 0.341 | 54.2 | 29.9 | 4.29 | 16.53 | 2080 | yes |
| lv_nmos_w1p48_ng2_l1 | 0.301 | 60.3 | 42.1 | 4.50 | 15.94 | 2133 | yes |
| lv_nmos_w1p48_ng2_l2 | 0.277 | 59.7 | 40.0 | 4.12 | 17.95 | 2160 | yes |
| lv_nmos_w1p48_ng2_l5 | 0.255 | 60.1 | 41.3 | 4.48 | 17.38 | 2160 | yes |
| lv_pmos_w0p42_l0p13 | -0.495 | 56.1 | 26.5 | 2.99 | 12.89 | 1840 | yes |
| lv_pmos_w0p42_l0p18 | -0.461 | 58.3 | 33.8 | 4.44 | 11.61 | 1893 | yes |
| lv_pmos_w0p42_l0p26 | -0.429 | 59.2 | 37.7 | 2.71 | 10.18 | 1920 | yes |
| lv_pmos_w0p42_l0p5 | -0.393 | 52.9 | 27.1 | 2.91 | 12.24 | 2000 | yes |
| lv_pmos_w0p42_l1 | -0.374 | 57.1 | 22.0 | 5.10 | 12.14 | 2053 | no |
| lv_pmos_w0p42_l2 | -0.365 | 53.6 | 31.5 | 4.06 | 15.58 | 2053 | yes |
| lv_pmos_w0p42_l5 | -0.360 | 55.1 | 36.2 | 4.61 | 18.36 | 2053 | yes |
| lv_pmos_w0p64_l0p13 | -0.485 | 55.2 | 31.0 | 2.72 | 12.96 | 1840 | yes |
| lv_pmos_w0p64_l0p18 | -0.454 | 59.9 | 39.2 | 5.23 | 11.74 | 1893 | no |
| lv_pmos_w0p64_l0p26 | -0.425 | 60.0 | 32.2 | 3.57 | 11.32 | 1973 | yes |
| lv_pmos_w0p64_l0p5 | -0.391 | 53.3 | 28.8 | 2.96 | 11.05 | 2000 | yes |
| lv_pmos_w0p64_l1 | -0.373 | 55.9 | 25.2 | 3.56 | 11.07 | 2053 | yes |
| lv_pmos_w0p64_l2 | -0.364 | 53.6 | 31.7 | 4.04 | 15.47 | 2053 | yes |
| lv_pmos_w0p64_l5 | -0.360 | 55.1 | 36.8 | 4.57 | 21.92 | 2053 | no |
| lv_pmos_w0p84_l0p13 | -0.480 | 56.2 | 34.5 | 2.75 | 12.64 | 1840 | yes |
| lv_pmos_w0p84_l0p18 | -0.451 | 60.4 | 42.1 | 5.47 | 11.60 | 1893 | no |
| lv_pmos_w0p84_l0p26 | -0.423 | 58.9 | 28.6 | 3.22 | 11.98 | 1973 | yes |
| lv_pmos_w0p84_l0p5 | -0.390 | 53.4 | 29.3 | 2.91 | 11.01 | 2000 | yes |
| lv_pmos_w0p84_l1 | -0.373 | 55.8 | 25.2 | 3.54 | 10.36 | 2053 | yes |
| lv_pmos_w0p84_l2 | -0.365 | 53.5 | 31.4 | 4.02 | 15.41 | 2053 | yes |
| lv_pmos_w0p84_l5 | -0.361 | 55.0 | 36.6 | 4.57 | 21.11 | 2053 | no |
| lv_pmos_w1_l0p13 | -0.478 | 56.7 | 36.0 | 2.74 | 13.02 | 1840 | yes |
| lv_pmos_w1_l0p18 | -0.449 | 60.5 | 40.3 | 5.46 | 10.15 | 1920 | no |
| lv_pmos_w1_l0p26 | -0.422 | 58.1 | 26.9 | 3.05 | 12.28 | 1973 | yes |
| lv_pmos_w1_l0p5 | -0.390 | 53.4 | 29.5 | 2.89 | 11.00 | 2000 | yes |
| lv_pmos_w1_l1 | -0.373 | 55.8 | 25.1 | 3.52 | 10.18 | 2053 | yes |
| lv_pmos_w1_l2 | -0.365 | 53.4 | 31.4 | 4.02 | 15.38 | 2053 | yes |
| lv_pmos_w1_l5 | -0.361 | 55.0 | 36.4 | 4.56 | 21.32 | 2053 | no |
| lv_pmos_w1p12_l0p13 | -0.477 | 56.9 | 36.9 | 2.77 | 13.24 | 1840 | yes |
| lv_pmos_w1p12_l0p18 | -0.449 | 59.0 | 38.7 | 5.47 | 11.21 | 1920 | no |
| lv_pmos_w1p12_l0p26 | -0.421 | 57.7 | 26.1 | 2.96 | 12.45 | 1973 | yes |
| lv_pmos_w1p12_l0p5 | -0.390 | 53.4 | 29.5 | 2.89 | 10.99 | 2000 | yes |
| lv_pmos_w1p12_l1 | -0.373 | 55.9 | 24.9 | 3.50 | 9.99 | 2053 | yes |
| lv_pmos_w1p12_l2 | -0.365 | 53.7 | 33.0 | 4.01 | 15.33 | 2053 | yes |
| lv_pmos_w1p12_l5 | -0.361 | 54.9 | 36.3 | 4.56 | 17.47 | 2053 | yes |
| lv_pmos_w2p24_ng2_l0p13 | -0.477 | 56.9 | 36.9 | 2.77 | 13.24 | 1840 | yes |
| lv_pmos_w2p24_ng2_l0p18 | -0.449 | 59.0 | 38.7 | 5.47 | 11.21 | 1920 | no |
| lv_pmos_w2p24_ng2_l0p26 | -0.421 | 57.7 | 26.1 | 2.96 | 12.45 | 1973 | yes |
| lv_pmos_w2p24_ng2_l0p5 | -0.390 | 53.4 | 29.5 | 2.89 | 10.99 | 2000 | yes |
| lv_pmos_w2p24_ng2_l1 | -0.373 | 55.9 | 24.9 | 3.50 | 9.99 | 2053 | yes |
| lv_pmos_w2p24_ng2_l2 | -0.365 | 53.7 | 32.8 | 4.01 | 15.33 | 2053 | yes |
| lv_pmos_w2p24_ng2_l5 | -0.361 | 54.9 | 36.2 | 4.57 | 17.48 | 2053 | yes |

## Gate figures

| figure | value |
|---|---|
| lv_nmos_above_vt_worst_pct | 4.826 |
| lv_nmos_below_vt_worst_pct | 18.023 |
| lv_nmos_held_out_points | 64316 |
| lv_nmos_geometries_swept | 35 |
| lv_nmos_geometries_left_out | 3 |
| lv_nmos_vt_cc_worst_mv | 74.9 |
| lv_pmos_above_vt_worst_pct | 4.607 |
| lv_pmos_below_vt_worst_pct | 18.356 |
| lv_pmos_held_out_points | 65460 |
| lv_pmos_geometries_swept | 42 |
| lv_pmos_geometries_left_out | 9 |
| lv_pmos_vt_cc_worst_mv | 27.9 |

## Held-out error histograms

Point counts by |error| over every swept geometry, written or not.

| device | form | region | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | reference | linear | 5983 | 4432 | 4615 | 3218 | 106 | 71 | 0 |
| lv_nmos | reference | saturation | 2474 | 2830 | 7139 | 13624 | 4540 | 2005 | 103 |
| lv_nmos | reference | bridge | 87 | 95 | 290 | 504 | 1249 | 3105 | 510 |
| lv_nmos | reference | sub-threshold | 1532 | 1447 | 3800 | 2915 | 2835 | 856 | 57 |
| lv_nmos | written | linear | 5571 | 4639 | 8215 | 0 | 0 | 0 | 0 |
| lv_nmos | written | saturation | 6803 | 8320 | 17592 | 0 | 0 | 0 | 0 |
| lv_nmos | written | bridge | 697 | 764 | 2525 | 1022 | 832 | 0 | 0 |
| lv_nmos | written | sub-threshold | 799 | 739 | 2638 | 3782 | 5484 | 0 | 0 |
| lv_pmos | reference | linear | 9280 | 3389 | 5098 | 2878 | 85 | 77 | 0 |
| lv_pmos | reference | saturation | 2578 | 2661 | 9784 | 15507 | 5802 | 2261 | 165 |
| lv_pmos | reference | bridge | 117 | 95 | 618 | 745 | 1231 | 3739 | 335 |
| lv_pmos | reference | sub-threshold | 4124 | 3660 | 5584 | 2639 | 685 | 81 | 0 |
| lv_pmos | written | linear | 5197 | 6130 | 9480 | 0 | 0 | 0 | 0 |
| lv_pmos | written | saturation | 14968 | 12299 | 11491 | 0 | 0 | 0 | 0 |
| lv_pmos | written | bridge | 1404 | 1361 | 2029 | 1332 | 754 | 0 | 0 |
| lv_pmos | written | sub-threshold | 1518 | 1513 | 4347 | 7214 | 2110 | 71 | 0 |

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
