# Charge model at tt

Written by `afring charge` (`afring charge --corner tt --workers 4 --report reports/charge-tt.md`) at commit 4aafc68 on 2026-12-20, with 4 workers in 11 s. No transient was run with the charge model. The PSP capacitances come from AC runs at 1 MHz of each instance of the devices netlist, with the kit computing as, ad, ps and pd from w and ng. Cgg = dQg/dVg and Cij = -dQi/dVj otherwise, for PSP and for the model alike, and Cdg of PSP is taken without the gm Rg Cgg term of its gate resistance. Errors are (C_model - C_PSP) / C_PSP.

Held-out points are the odd points of every sweep of the fit widths (the odd VG points at VD = 0 and 1.2 V, the odd VD points of the drain sweeps and the odd reverse biases of the junctions) and every point of the held-out width (sg13_lv_nmos 0.55 um, sg13_lv_pmos 0.84 um). The junction figure covers the drain and source junctions.

## Worst held-out errors

| device | Cgg (%) | Cgs (%) | Cgd (%) | Cdg (%) | junction (%) | held-out points | fit points |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 1.68 | 2.56 | 2.40 | 2.84 | 0.74 | 3260 | 2200 |
| sg13_lv_pmos | 1.64 | 2.16 | 2.76 | 2.63 | 1.08 | 3802 | 2750 |

## Held-out error histograms

Point counts by |error|.

| device | figure | 0-1% | 1-2% | 2-5% | 5-10% | 10-20% | 20-50% | >50% |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | Cgg | 741 | 23 | 0 | 0 | 0 | 0 | 0 |
| sg13_lv_nmos | Cgs | 601 | 145 | 18 | 0 | 0 | 0 | 0 |
| sg13_lv_nmos | Cgd | 616 | 132 | 16 | 0 | 0 | 0 | 0 |
| sg13_lv_nmos | Cdg | 681 | 65 | 18 | 0 | 0 | 0 | 0 |
| sg13_lv_nmos | junction | 204 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13_lv_pmos | Cgg | 771 | 120 | 0 | 0 | 0 | 0 | 0 |
| sg13_lv_pmos | Cgs | 780 | 108 | 3 | 0 | 0 | 0 | 0 |
| sg13_lv_pmos | Cgd | 797 | 88 | 6 | 0 | 0 | 0 | 0 |
| sg13_lv_pmos | Cdg | 776 | 107 | 8 | 0 | 0 | 0 | 0 |
| sg13_lv_pmos | junction | 235 | 3 | 0 | 0 | 0 | 0 | 0 |

## Held-out errors by sweep

Worst |error| in percent.

| device | sweep | Cgg | Cgs | Cgd | Cdg | junction |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | VD = 0 | 1.68 | 1.74 | 1.74 | 2.04 | - |
| sg13_lv_nmos | VD = 1.2 V | 1.35 | 2.56 | 2.24 | 2.84 | - |
| sg13_lv_nmos | drain sweeps | 1.14 | 2.46 | 2.40 | 2.20 | - |
| sg13_lv_nmos | junctions | - | - | - | - | 0.74 |
| sg13_lv_pmos | VD = 0 | 1.24 | 1.60 | 1.60 | 2.63 | - |
| sg13_lv_pmos | VD = 1.2 V | 1.43 | 2.16 | 1.91 | 1.67 | - |
| sg13_lv_pmos | drain sweeps | 1.64 | 2.09 | 2.76 | 1.97 | - |
| sg13_lv_pmos | junctions | - | - | - | - | 1.08 |

## Geometries

Worst |error| in percent over every point of the geometry, fit and held-out alike. The length series lies outside the fit and shows how far the constants carry beyond the cells' length.

The column Cgg at VG >= 1 V is the worst error of Cgg at VD = 0 in strong inversion, where the effective length sets the channel charge.

| geometry | role | VT step 1 (V) | Cgg | Cgs | Cgd | Cdg | junction | Cgg at VG >= 1 V | Rg (ohm) | largest gm Rg Cgg / Cdg (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| lv_nmos_w0p42_l0p13 | fit | 0.568 | 1.35 | 2.57 | 2.40 | 2.85 | 0.16 | 0.56 | 238.6 | 18.4 |
| lv_nmos_w0p55_l0p13 | held-out width | 0.564 | 1.02 | 2.23 | 1.56 | 2.35 | 0.08 | 0.20 | 182.2 | 18.5 |
| lv_nmos_w0p64_l0p13 | fit | 0.561 | 1.24 | 2.08 | 1.75 | 2.10 | 0.17 | 0.36 | 156.6 | 18.7 |
| lv_nmos_w0p74_l0p13 | fit | 0.559 | 1.72 | 1.95 | 1.91 | 2.04 | 0.25 | 0.49 | 135.4 | 18.8 |
| lv_nmos_w1p48_ng2_l0p13 | fit | 0.559 | 1.71 | 2.35 | 1.93 | 2.09 | 0.74 | 0.36 | 67.7 | 19.0 |
| lv_nmos_w0p74_l0p26 | length series | 0.409 | 15.25 | 21.40 | 21.40 | 22.05 | 0.33 | 4.17 | 67.7 | 7.0 |
| lv_nmos_w0p74_l0p5 | length series | 0.340 | 32.44 | 53.69 | 53.69 | 54.68 | 0.34 | 6.42 | 35.2 | 2.6 |
| lv_nmos_w0p74_l1 | length series | 0.301 | 50.24 | 99.91 | 99.91 | 101.88 | 0.44 | 7.72 | 17.6 | 0.8 |
| lv_nmos_w0p74_l2 | length series | 0.276 | 64.80 | 161.50 | 184.14 | 164.67 | 1.25 | 8.38 | 8.8 | 0.2 |
| lv_pmos_w0p42_l0p13 | fit | -0.494 | 1.46 | 2.12 | 2.57 | 2.63 | 0.18 | 1.18 | 11.8 | 0.6 |
| lv_pmos_w0p64_l0p13 | fit | -0.484 | 1.09 | 1.62 | 2.73 | 1.77 | 0.18 | 0.46 | 7.8 | 0.5 |
| lv_pmos_w0p84_l0p13 | held-out width | -0.479 | 1.39 | 1.51 | 2.76 | 1.45 | 0.26 | 0.80 | 5.9 | 0.5 |
| lv_pmos_w1_l0p13 | fit | -0.477 | 1.55 | 1.58 | 2.80 | 1.58 | 0.33 | 0.96 | 5.0 | 0.5 |
| lv_pmos_w1p12_l0p13 | fit | -0.476 | 1.64 | 1.68 | 2.82 | 1.66 | 0.36 | 1.06 | 4.4 | 0.5 |
| lv_pmos_w2p24_ng2_l0p13 | fit | -0.476 | 1.40 | 2.16 | 2.61 | 1.67 | 1.08 | 0.80 | 2.2 | 0.5 |
| lv_pmos_w1p12_l0p26 | length series | -0.421 | 12.91 | 37.66 | 10.25 | 22.52 | 0.55 | 5.38 | 2.6 | 0.2 |
| lv_pmos_w1p12_l0p5 | length series | -0.389 | 31.84 | 102.54 | 28.96 | 63.46 | 0.99 | 4.65 | 1.5 | 0.1 |
| lv_pmos_w1p12_l1 | length series | -0.372 | 50.35 | 200.34 | 63.63 | 133.13 | 1.16 | 3.44 | 0.8 | 0.0 |
| lv_pmos_w1p12_l2 | length series | -0.364 | 62.30 | 332.03 | 104.05 | 236.44 | 1.21 | 2.60 | 0.4 | 0.0 |

## Constants

Least squares on the relative errors of the fit points, at most 200 evaluations per device type.

| constant | unit | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|---|
| dl | m | 6.925e-08 | 8.0128e-08 |
| dvt | V | -0.16399 | -0.078825 |
| n | - | 1.115 | 1.1806 |
| onset | V | 0.046582 | 0.057431 |
| centroid | V | 0.11004 | 0.028303 |
| dibl | - | -0.018405 | 0.03164 |
| gamma | V^0.5 | 0.21838 | 0.40323 |
| esat | V/m | 2.3925e+07 | 4.4057e+08 |
| cov | F/m | 2.7663e-10 | 2.4497e-10 |
| cov_bias | F/m | 2.1169e-10 | 1.9324e-10 |
| vov | V | -0.36462 | -0.46383 |
| wov | V | 0.68374 | 0.49312 |
| cfr | F/m | 2.0075e-10 | 9.6315e-11 |
| cjb | F/m^2 | 0.0010293 | 0.00087026 |
| vj | V | 0.67021 | 0.92693 |
| mjb | - | 0.31091 | 0.47005 |
| cjs | F/m | 2.4056e-11 | 3.3099e-11 |
| mjs | - | 0.28194 | 0.13973 |
| evaluations | - | 33 | 29 |
| rms fit error (%) | - | 0.691 | 0.692 |
