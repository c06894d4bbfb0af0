# Charge model at tt

Written by `afring charge` (`afring charge --corner tt --workers 2 --report reports/charge-tt.md`) at commit ceba29e+changes on 2026-12-20, with 2 workers in 29 s. No transient was run with the charge model. The PSP capacitances come from AC runs at 1 MHz of each instance of the devices netlist, with the kit computing as, ad, ps and pd from w and ng. Cgg = dQg/dVg and Cij = -dQi/dVj otherwise, for PSP and for the model alike, and Cdg of PSP is taken without the gm Rg Cgg term of its gate resistance. Errors are (C_model - C_PSP) / C_PSP.

Held-out points are the odd points of every sweep of the fit widths (the odd VG points at VD = 0 and 1.2 V, the odd VD points of the drain sweeps and the odd reverse biases of the junctions) and every point of the held-out width (sg13_lv_nmos 0.55 um, sg13_lv_pmos 0.84 um). The junction figure covers the drain and source junctions.

## Worst held-out errors

| device | Cgg (%) | Cgs (%) | Cgd (%) | Cdg (%) | junction (%) | held-out points | fit points |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 1.68 | 2.54 | 2.39 | 2.89 | 0.73 | 3260 | 2200 |
| sg13_lv_pmos | 1.61 | 2.34 | 2.53 | 2.53 | 1.05 | 3802 | 2750 |

## Held-out error histograms

Point counts by |error|.

| device | figure | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | Cgg | 743 | 21 | 0 | 0 | 0 | 0 | 0 |
| sg13_lv_nmos | Cgs | 598 | 149 | 17 | 0 | 0 | 0 | 0 |
| sg13_lv_nmos | Cgd | 606 | 139 | 19 | 0 | 0 | 0 | 0 |
| sg13_lv_nmos | Cdg | 681 | 65 | 18 | 0 | 0 | 0 | 0 |
| sg13_lv_nmos | junction | 204 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13_lv_pmos | Cgg | 729 | 162 | 0 | 0 | 0 | 0 | 0 |
| sg13_lv_pmos | Cgs | 778 | 111 | 2 | 0 | 0 | 0 | 0 |
| sg13_lv_pmos | Cgd | 789 | 94 | 8 | 0 | 0 | 0 | 0 |
| sg13_lv_pmos | Cdg | 774 | 112 | 5 | 0 | 0 | 0 | 0 |
| sg13_lv_pmos | junction | 236 | 2 | 0 | 0 | 0 | 0 | 0 |

## Held-out errors by sweep

Worst |error| in percent.

| device | sweep | Cgg | Cgs | Cgd | Cdg | junction |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | VD = 0 | 1.68 | 1.75 | 1.75 | 2.03 | - |
| sg13_lv_nmos | VD = 1.2 V | 1.35 | 2.54 | 2.28 | 2.89 | - |
| sg13_lv_nmos | drain sweeps | 1.15 | 2.49 | 2.39 | 2.23 | - |
| sg13_lv_nmos | junctions | - | - | - | - | 0.73 |
| sg13_lv_pmos | VD = 0 | 1.25 | 1.67 | 1.67 | 2.53 | - |
| sg13_lv_pmos | VD = 1.2 V | 1.49 | 2.22 | 1.86 | 1.72 | - |
| sg13_lv_pmos | drain sweeps | 1.61 | 2.34 | 2.53 | 1.85 | - |
| sg13_lv_pmos | junctions | - | - | - | - | 1.05 |

## Geometries

Worst |error| in percent over every point of the geometry, fit and held-out alike. The length series lies outside the fit and shows how far the constants carry beyond the cells' length.

The column Cgg at VG >= 1 V is the worst error of Cgg at VD = 0 in strong inversion, where the effective length sets the channel charge.

| geometry | role | VT step 1 (V) | Cgg | Cgs | Cgd | Cdg | junction | Cgg at VG >= 1 V | Rg (ohm) | largest gm Rg Cgg / Cdg (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | fit | 0.568 | 1.35 | 2.57 | 2.39 | 2.90 | 0.18 | 0.56 | 238.6 | 18.4 |
| lv_nmos_w0p55_l0p13 | held-out width | 0.564 | 0.98 | 2.23 | 1.58 | 2.39 | 0.08 | 0.20 | 182.2 | 18.5 |
| lv_nmos_w0p64_l0p13 | fit | 0.562 | 1.27 | 2.07 | 1.77 | 2.14 | 0.17 | 0.30 | 156.6 | 18.7 |
| lv_nmos_w0p74_l0p13 | fit | 0.560 | 1.76 | 1.95 | 2.17 | 2.08 | 0.26 | 0.43 | 135.4 | 18.8 |
| lv_nmos_w1p48_ng2_l0p13 | fit | 0.560 | 1.76 | 2.35 | 2.23 | 2.14 | 0.73 | 0.29 | 67.7 | 19.0 |
| lv_nmos_w0p74_l0p26 | length series | 0.409 | 15.17 | 21.42 | 21.42 | 21.99 | 0.34 | 4.30 | 67.7 | 7.0 |
| lv_nmos_w0p74_l0p5 | length series | 0.341 | 32.25 | 53.54 | 53.54 | 54.41 | 0.34 | 6.62 | 35.2 | 2.6 |
| lv_nmos_w0p74_l1 | length series | 0.301 | 49.80 | 99.63 | 99.63 | 101.36 | 0.40 | 7.96 | 17.6 | 0.8 |
| lv_nmos_w0p74_l2 | length series | 0.277 | 64.30 | 160.43 | 187.95 | 163.25 | 1.10 | 8.64 | 8.8 | 0.2 |
| lv_pmos_w0p42_l0p13 | fit | -0.495 | 1.52 | 2.34 | 2.54 | 2.53 | 0.20 | 1.04 | 11.8 | 0.6 |
| lv_pmos_w0p64_l0p13 | fit | -0.485 | 1.10 | 1.50 | 2.09 | 1.70 | 0.20 | 0.49 | 7.8 | 0.5 |
| lv_pmos_w0p84_l0p13 | held-out width | -0.480 | 1.37 | 1.56 | 2.11 | 1.47 | 0.29 | 0.82 | 5.9 | 0.5 |
| lv_pmos_w1_l0p13 | fit | -0.478 | 1.52 | 1.58 | 2.14 | 1.60 | 0.35 | 0.99 | 5.0 | 0.5 |
| lv_pmos_w1p12_l0p13 | fit | -0.477 | 1.61 | 1.61 | 2.15 | 1.68 | 0.39 | 1.08 | 4.4 | 0.5 |
| lv_pmos_w2p24_ng2_l0p13 | fit | -0.477 | 1.43 | 2.22 | 1.87 | 1.75 | 1.05 | 0.83 | 2.2 | 0.5 |
| lv_pmos_w1p12_l0p26 | length series | -0.421 | 12.59 | 37.42 | 10.08 | 22.54 | 0.56 | 5.68 | 2.6 | 0.2 |
| lv_pmos_w1p12_l0p5 | length series | -0.390 | 31.05 | 101.69 | 26.94 | 63.16 | 1.00 | 5.08 | 1.5 | 0.1 |
| lv_pmos_w1p12_l1 | length series | -0.373 | 49.17 | 198.55 | 59.75 | 132.34 | 1.17 | 3.94 | 0.8 | 0.0 |
| lv_pmos_w1p12_l2 | length series | -0.365 | 60.86 | 329.00 | 96.85 | 234.63 | 1.22 | 3.14 | 0.4 | 0.0 |

## Constants

Least squares on the relative errors of the fit points, at most 200 evaluations per device type.

| constant | unit | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|---|
| dl | m | 6.8936e-08 | 7.9561e-08 |
| dvt | V | -0.16587 | -0.084704 |
| n | - | 1.1159 | 1.1865 |
| onset | V | 0.045162 | 0.055327 |
| centroid | V | 0.11359 | 0.033936 |
| dibl | - | -0.017203 | 0.034702 |
| gamma | V^0.5 | 0.21701 | 0.40173 |
| esat | V/m | 2.3841e+07 | 3.7448e+08 |
| cov | F/m | 2.9254e-10 | 2.5712e-10 |
| cov_bias | F/m | 1.803e-10 | 1.6877e-10 |
| vov | V | -0.36249 | -0.4665 |
| wov | V | 0.58364 | 0.43603 |
| cfr | F/m | 2.0075e-10 | 9.6322e-11 |
| cjb | F/m^2 | 0.001028 | 0.00087209 |
| vjb | V | 0.6609 | 0.9129 |
| mjb | - | 0.30533 | 0.46884 |
| cjs | F/m | 2.4197e-11 | 3.2852e-11 |
| vjs | V | 0.72127 | 1.4253 |
| mjs | - | 0.30937 | 0.17496 |
| evaluations | - | 38 | 46 |
| rms fit error (%) | - | 0.704 | 0.700 |
