# Drain-current extraction at tt

Written by `afring extract` (`afring extract --workers 2 --report reports/extract-tt.md --pending signoff/pending.test`) at commit 3426654+changes on 2026-12-19, with 2 workers in 13 s. Errors are |I_model - I_PSP| / I_PSP on held-out points, with VGt taken from the step 1 threshold. A geometry is written when its written form stays within 5% above threshold and 20% for -0.3 V <= VGt < 0.

## Geometries

| geometry | VT step 1 (V) | reference above (%) | reference below (%) | written above (%) | written below (%) | held-out points | written |
|---|---|---|---|---|---|---|---|
| lv_nmos_w0p74_l0p13 | 0.560 | 61.1 | 41.5 | 6.46 | 19.28 | 1733 | no |
| lv_nmos_w0p74_l0p18 | 0.476 | 61.1 | 64.5 | 5.90 | 23.14 | 1840 | no |
| lv_nmos_w0p74_l0p26 | 0.409 | 57.6 | 33.5 | 7.10 | 22.41 | 1973 | no |
| lv_nmos_w0p74_l0p5 | 0.341 | 54.3 | 29.9 | 5.54 | 22.05 | 2080 | no |
| lv_nmos_w0p74_l1 | 0.301 | 60.3 | 42.1 | 7.41 | 19.67 | 2133 | no |
| lv_nmos_w0p74_l2 | 0.277 | 59.6 | 40.0 | 5.44 | 21.35 | 2160 | no |
| lv_nmos_w0p74_l5 | 0.255 | 60.1 | 41.3 | 7.65 | 21.07 | 2160 | no |
| lv_pmos_w1p12_l0p13 | -0.477 | 56.9 | 36.9 | 4.94 | 19.12 | 1840 | yes |
| lv_pmos_w1p12_l0p18 | -0.449 | 59.0 | 38.7 | 6.76 | 21.47 | 1920 | no |
| lv_pmos_w1p12_l0p26 | -0.421 | 57.7 | 26.1 | 7.99 | 20.59 | 1973 | no |
| lv_pmos_w1p12_l0p5 | -0.390 | 53.4 | 29.5 | 6.36 | 19.25 | 2000 | no |
| lv_pmos_w1p12_l1 | -0.373 | 55.9 | 24.9 | 5.42 | 12.30 | 2053 | no |
| lv_pmos_w1p12_l2 | -0.365 | 53.7 | 33.0 | 5.86 | 13.98 | 2053 | no |
| lv_pmos_w1p12_l5 | -0.361 | 54.9 | 36.3 | 6.79 | 18.70 | 2053 | no |

## Gate figures

| figure | value |
|---|---|
| lv_nmos_held_out_points | 0 |
| lv_nmos_geometries_swept | 7 |
| lv_nmos_geometries_left_out | 7 |
| lv_nmos_vt_cc_worst_mv | 71.1 |
| lv_pmos_above_vt_worst_pct | 4.941 |
| lv_pmos_below_vt_worst_pct | 19.121 |
| lv_pmos_held_out_points | 1840 |
| lv_pmos_geometries_swept | 7 |
| lv_pmos_geometries_left_out | 6 |
| lv_pmos_vt_cc_worst_mv | 27.9 |

## Held-out error histograms

Point counts by |error| over every swept geometry, written or not.

| device | form | region | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|---|
| lv_nmos | reference | linear | 1196 | 911 | 910 | 637 | 20 | 13 | 0 |
| lv_nmos | reference | saturation | 531 | 570 | 1373 | 2742 | 895 | 401 | 13 |
| lv_nmos | reference | bridge | 15 | 16 | 49 | 101 | 229 | 641 | 122 |
| lv_nmos | reference | sub-threshold | 264 | 278 | 734 | 665 | 582 | 171 | 0 |
| lv_nmos | written | linear | 717 | 770 | 1987 | 213 | 0 | 0 | 0 |
| lv_nmos | written | saturation | 1588 | 1631 | 3066 | 240 | 0 | 0 | 0 |
| lv_nmos | written | bridge | 100 | 84 | 314 | 328 | 347 | 0 | 0 |
| lv_nmos | written | sub-threshold | 73 | 80 | 310 | 449 | 1516 | 266 | 0 |
| lv_pmos | reference | linear | 1538 | 585 | 849 | 482 | 14 | 14 | 0 |
| lv_pmos | reference | saturation | 437 | 425 | 1638 | 2585 | 979 | 390 | 36 |
| lv_pmos | reference | bridge | 20 | 14 | 122 | 108 | 216 | 596 | 44 |
| lv_pmos | reference | sub-threshold | 809 | 699 | 903 | 287 | 81 | 21 | 0 |
| lv_pmos | written | linear | 661 | 610 | 2158 | 53 | 0 | 0 | 0 |
| lv_pmos | written | saturation | 1315 | 1304 | 3780 | 91 | 0 | 0 | 0 |
| lv_pmos | written | bridge | 131 | 124 | 411 | 314 | 140 | 0 | 0 |
| lv_pmos | written | sub-threshold | 207 | 228 | 602 | 875 | 837 | 51 | 0 |
