# Drain-current extraction at tt

Written by `afring extract` (`afring extract --corner tt --workers 2 --report reports/extract-tt.md --pending signoff/pending`) at commit 58c5c35+changes on 2026-12-19, with 2 workers in 62 s. Errors are |I_model - I_PSP| / I_PSP on held-out points, with VGt taken from the step 1 threshold. A geometry is written when its written form stays within 5% above threshold and 20% for -0.3 V <= VGt < 0.

## Geometries

| geometry | VT step 1 (V) | reference above (%) | reference below (%) | written above (%) | written below (%) | held-out points | written |
|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | 0.568 | 60.9 | 53.6 | 6.48 | 21.90 | 1733 | no |
| lv_nmos_w0p42_l0p18 | 0.480 | 60.3 | 63.5 | 4.96 | 19.58 | 1840 | yes |
| lv_nmos_w0p42_l0p26 | 0.410 | 57.8 | 32.6 | 5.94 | 16.61 | 1973 | no |
| lv_nmos_w0p42_l0p5 | 0.339 | 55.5 | 30.1 | 3.57 | 13.05 | 2080 | yes |
| lv_nmos_w0p42_l1 | 0.298 | 59.3 | 34.2 | 4.67 | 14.01 | 2160 | yes |
| lv_nmos_w0p42_l2 | 0.273 | 60.2 | 23.2 | 5.85 | 14.03 | 2160 | no |
| lv_nmos_w0p42_l5 | 0.251 | 61.2 | 40.7 | 3.67 | 14.77 | 2160 | yes |
| lv_nmos_w0p55_l0p13 | 0.564 | 59.2 | 44.6 | 5.49 | 23.80 | 1733 | no |
| lv_nmos_w0p55_l0p18 | 0.478 | 60.5 | 64.4 | 4.61 | 17.88 | 1840 | yes |
| lv_nmos_w0p55_l0p26 | 0.410 | 57.6 | 32.6 | 5.31 | 15.29 | 1973 | no |
| lv_nmos_w0p55_l0p5 | 0.340 | 54.7 | 29.5 | 3.82 | 12.83 | 2080 | yes |
| lv_nmos_w0p55_l1 | 0.300 | 60.6 | 38.8 | 3.35 | 13.55 | 2133 | yes |
| lv_nmos_w0p55_l2 | 0.276 | 60.1 | 40.7 | 3.60 | 14.56 | 2160 | yes |
| lv_nmos_w0p55_l5 | 0.253 | 60.6 | 42.5 | 3.65 | 14.63 | 2160 | yes |
| lv_nmos_w0p64_l0p13 | 0.562 | 60.2 | 40.8 | 5.05 | 23.24 | 1733 | no |
| lv_nmos_w0p64_l0p18 | 0.477 | 60.8 | 65.0 | 4.46 | 17.10 | 1840 | yes |
| lv_nmos_w0p64_l0p26 | 0.410 | 57.5 | 32.9 | 5.03 | 14.70 | 1973 | no |
| lv_nmos_w0p64_l0p5 | 0.341 | 54.4 | 29.9 | 3.43 | 12.81 | 2080 | yes |
| lv_nmos_w0p64_l1 | 0.301 | 60.3 | 39.6 | 3.37 | 13.57 | 2133 | yes |
| lv_nmos_w0p64_l2 | 0.277 | 59.9 | 40.4 | 3.55 | 14.31 | 2160 | yes |
| lv_nmos_w0p64_l5 | 0.254 | 60.3 | 41.8 | 3.62 | 14.57 | 2160 | yes |
| lv_nmos_w0p74_l0p13 | 0.560 | 61.1 | 41.5 | 4.69 | 22.61 | 1733 | no |
| lv_nmos_w0p74_l0p18 | 0.476 | 61.1 | 64.5 | 4.33 | 16.44 | 1840 | yes |
| lv_nmos_w0p74_l0p26 | 0.409 | 57.6 | 33.5 | 4.81 | 14.20 | 1973 | yes |
| lv_nmos_w0p74_l0p5 | 0.341 | 54.3 | 29.9 | 3.38 | 12.87 | 2080 | yes |
| lv_nmos_w0p74_l1 | 0.301 | 60.3 | 42.1 | 3.36 | 13.54 | 2133 | yes |
| lv_nmos_w0p74_l2 | 0.277 | 59.6 | 40.0 | 3.52 | 14.13 | 2160 | yes |
| lv_nmos_w0p74_l5 | 0.255 | 60.1 | 41.3 | 3.60 | 14.52 | 2160 | yes |
| lv_nmos_w1p48_ng2_l0p13 | 0.560 | 61.1 | 41.5 | 4.69 | 22.61 | 1733 | no |
| lv_nmos_w1p48_ng2_l0p18 | 0.476 | 61.1 | 64.5 | 4.33 | 16.44 | 1840 | yes |
| lv_nmos_w1p48_ng2_l0p26 | 0.409 | 57.6 | 33.5 | 4.81 | 14.20 | 1973 | yes |
| lv_nmos_w1p48_ng2_l0p5 | 0.341 | 54.2 | 29.9 | 3.38 | 12.87 | 2080 | yes |
| lv_nmos_w1p48_ng2_l1 | 0.301 | 60.3 | 42.1 | 3.35 | 13.47 | 2133 | yes |
| lv_nmos_w1p48_ng2_l2 | 0.277 | 59.7 | 40.0 | 3.50 | 14.11 | 2160 | yes |
| lv_nmos_w1p48_ng2_l5 | 0.255 | 60.1 | 41.3 | 3.61 | 14.52 | 2160 | yes |
| lv_pmos_w0p42_l0p13 | -0.495 | 56.1 | 26.5 | 5.31 | 15.17 | 1840 | no |
| lv_pmos_w0p42_l0p18 | -0.461 | 58.3 | 33.8 | 7.51 | 14.66 | 1893 | no |
| lv_pmos_w0p42_l0p26 | -0.429 | 59.2 | 37.7 | 4.27 | 14.13 | 1920 | yes |
| lv_pmos_w0p42_l0p5 | -0.393 | 52.9 | 27.1 | 5.58 | 13.07 | 2000 | no |
| lv_pmos_w0p42_l1 | -0.374 | 57.1 | 22.0 | 3.93 | 17.19 | 2053 | yes |
| lv_pmos_w0p42_l2 | -0.365 | 53.6 | 31.5 | 4.16 | 18.84 | 2053 | yes |
| lv_pmos_w0p42_l5 | -0.360 | 55.1 | 36.2 | 5.24 | 18.37 | 2053 | no |
| lv_pmos_w0p64_l0p13 | -0.485 | 55.2 | 31.0 | 3.91 | 15.25 | 1840 | yes |
| lv_pmos_w0p64_l0p18 | -0.454 | 59.9 | 39.2 | 8.05 | 10.59 | 1893 | no |
| lv_pmos_w0p64_l0p26 | -0.425 | 60.0 | 32.2 | 4.34 | 13.87 | 1973 | yes |
| lv_pmos_w0p64_l0p5 | -0.391 | 53.3 | 28.8 | 5.60 | 12.56 | 2000 | no |
| lv_pmos_w0p64_l1 | -0.373 | 55.9 | 25.2 | 3.95 | 12.29 | 2053 | yes |
| lv_pmos_w0p64_l2 | -0.364 | 53.6 | 31.7 | 4.21 | 19.07 | 2053 | yes |
| lv_pmos_w0p64_l5 | -0.360 | 55.1 | 36.8 | 4.25 | 22.38 | 2053 | no |
| lv_pmos_w0p84_l0p13 | -0.480 | 56.2 | 34.5 | 3.78 | 15.65 | 1840 | yes |
| lv_pmos_w0p84_l0p18 | -0.451 | 60.4 | 42.1 | 8.28 | 10.54 | 1893 | no |
| lv_pmos_w0p84_l0p26 | -0.423 | 58.9 | 28.6 | 4.75 | 15.10 | 1973 | yes |
| lv_pmos_w0p84_l0p5 | -0.390 | 53.4 | 29.3 | 5.54 | 12.66 | 2000 | no |
| lv_pmos_w0p84_l1 | -0.373 | 55.8 | 25.2 | 3.96 | 12.27 | 2053 | yes |
| lv_pmos_w0p84_l2 | -0.365 | 53.5 | 31.4 | 4.18 | 18.75 | 2053 | yes |
| lv_pmos_w0p84_l5 | -0.361 | 55.0 | 36.6 | 4.23 | 22.68 | 2053 | no |
| lv_pmos_w1_l0p13 | -0.478 | 56.7 | 36.0 | 3.84 | 15.89 | 1840 | yes |
| lv_pmos_w1_l0p18 | -0.449 | 60.5 | 40.3 | 8.37 | 11.93 | 1920 | no |
| lv_pmos_w1_l0p26 | -0.422 | 58.1 | 26.9 | 4.92 | 15.12 | 1973 | yes |
| lv_pmos_w1_l0p5 | -0.390 | 53.4 | 29.5 | 5.46 | 12.72 | 2000 | no |
| lv_pmos_w1_l1 | -0.373 | 55.8 | 25.1 | 3.97 | 12.26 | 2053 | yes |
| lv_pmos_w1_l2 | -0.365 | 53.4 | 31.4 | 4.13 | 15.15 | 2053 | yes |
| lv_pmos_w1_l5 | -0.361 | 55.0 | 36.4 | 4.24 | 22.88 | 2053 | no |
| lv_pmos_w1p12_l0p13 | -0.477 | 56.9 | 36.9 | 3.87 | 16.02 | 1840 | yes |
| lv_pmos_w1p12_l0p18 | -0.449 | 59.0 | 38.7 | 8.42 | 13.05 | 1920 | no |
| lv_pmos_w1p12_l0p26 | -0.421 | 57.7 | 26.1 | 5.04 | 13.65 | 1973 | no |
| lv_pmos_w1p12_l0p5 | -0.390 | 53.4 | 29.5 | 5.41 | 13.04 | 2000 | no |
| lv_pmos_w1p12_l1 | -0.373 | 55.9 | 24.9 | 3.97 | 12.25 | 2053 | yes |
| lv_pmos_w1p12_l2 | -0.365 | 53.7 | 33.0 | 4.11 | 15.13 | 2053 | yes |
| lv_pmos_w1p12_l5 | -0.361 | 54.9 | 36.3 | 4.22 | 15.84 | 2053 | yes |
| lv_pmos_w2p24_ng2_l0p13 | -0.477 | 56.9 | 36.9 | 3.87 | 16.02 | 1840 | yes |
| lv_pmos_w2p24_ng2_l0p18 | -0.449 | 59.0 | 38.7 | 8.42 | 13.05 | 1920 | no |
| lv_pmos_w2p24_ng2_l0p26 | -0.421 | 57.7 | 26.1 | 5.04 | 13.65 | 1973 | no |
| lv_pmos_w2p24_ng2_l0p5 | -0.390 | 53.4 | 29.5 | 5.41 | 13.04 | 2000 | no |
| lv_pmos_w2p24_ng2_l1 | -0.373 | 55.9 | 24.9 | 3.97 | 12.25 | 2053 | yes |
| lv_pmos_w2p24_ng2_l2 | -0.365 | 53.7 | 32.8 | 4.11 | 15.12 | 2053 | yes |
| lv_pmos_w2p24_ng2_l5 | -0.361 | 54.9 | 36.2 | 4.19 | 15.71 | 2053 | yes |

## Gate figures

| figure | value |
|---|---|
| lv_nmos_above_vt_worst_pct | 4.955 |
| lv_nmos_below_vt_worst_pct | 19.578 |
| lv_nmos_held_out_points | 53678 |
| lv_nmos_geometries_swept | 35 |
| lv_nmos_geometries_left_out | 9 |
| lv_nmos_vt_cc_worst_mv | 74.9 |
| lv_pmos_above_vt_worst_pct | 4.925 |
| lv_pmos_below_vt_worst_pct | 19.068 |
| lv_pmos_held_out_points | 45781 |
| lv_pmos_geometries_swept | 42 |
| lv_pmos_geometries_left_out | 19 |
| lv_pmos_vt_cc_worst_mv | 27.9 |

## Held-out error histograms

Point counts by |error| over every swept geometry, written or not.

| device | form | region | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | reference | linear | 5983 | 4432 | 4615 | 3218 | 106 | 71 | 0 |
| lv_nmos | reference | saturation | 2474 | 2830 | 7139 | 13624 | 4540 | 2005 | 103 |
| lv_nmos | reference | bridge | 87 | 95 | 290 | 504 | 1249 | 3105 | 510 |
| lv_nmos | reference | sub-threshold | 1532 | 1447 | 3800 | 2915 | 2835 | 856 | 57 |
| lv_nmos | written | linear | 4968 | 4747 | 8710 | 0 | 0 | 0 | 0 |
| lv_nmos | written | saturation | 8753 | 9623 | 14339 | 0 | 0 | 0 | 0 |
| lv_nmos | written | bridge | 760 | 852 | 2366 | 1271 | 591 | 0 | 0 |
| lv_nmos | written | sub-threshold | 925 | 836 | 3070 | 4573 | 4002 | 36 | 0 |
| lv_pmos | reference | linear | 9280 | 3389 | 5098 | 2878 | 85 | 77 | 0 |
| lv_pmos | reference | saturation | 2578 | 2661 | 9784 | 15507 | 5802 | 2261 | 165 |
| lv_pmos | reference | bridge | 117 | 95 | 618 | 745 | 1231 | 3739 | 335 |
| lv_pmos | reference | sub-threshold | 4124 | 3660 | 5584 | 2639 | 685 | 81 | 0 |
| lv_pmos | written | linear | 5360 | 5752 | 9695 | 0 | 0 | 0 | 0 |
| lv_pmos | written | saturation | 10298 | 11088 | 17372 | 0 | 0 | 0 | 0 |
| lv_pmos | written | bridge | 1739 | 1558 | 2377 | 972 | 234 | 0 | 0 |
| lv_pmos | written | sub-threshold | 1590 | 1613 | 4545 | 6118 | 2820 | 87 | 0 |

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
