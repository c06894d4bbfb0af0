# Timed paths at tt

The paths of `designs/pipeline.v` and of `designs/pipeline_buffered.v` (the same pipeline with its clock and data input each driven through two `sg13g2_inv_1`) were timed by OpenSTA with each library and the design's SPEF, and compared with one PSP transient of each whole design (`afring paths --workers 4 --report reports/paths-tt.md`, commit 053bad6, 32 s, with 113 s of transients run side by side). Each arrival is taken from the clock port's 50% crossing to the D pin's, and a path passes within 10% of the transient's arrival. The transients drive every port by the libraries' input edge (the library's normalized_driver_waveform groups).

| Pin | Edge | PSP transient (ps) | psp OpenSTA (ps) | psp error (%) | katto OpenSTA (ps) | katto error (%) |
|---|---|---|---|---|---|---|
| r2/D | fall | 225.38, 225.38 | 221.94 | -1.52 | 221.93 | -1.53 |
| r2/D | rise | 201.89, 201.89 | 199.16 | -1.35 | 200.27 | -0.80 |
| r3/D | fall | 369.36, 369.36 | 357.76 | -3.14 | 358.78 | -2.86 |
| r3/D | rise | 327.92, 327.92 | 318.42 | -2.90 | 320.25 | -2.34 |
| r4/D | fall | 425.36, 425.36 | 419.60 | -1.35 | 419.76 | -1.32 |
| r4/D | rise | 401.84, 401.84 | 396.76 | -1.27 | 398.06 | -0.94 |

## Buffered clock and data (`designs/pipeline_buffered.v`)

| Pin | Edge | PSP transient (ps) | psp OpenSTA (ps) | psp error (%) | katto OpenSTA (ps) | katto error (%) |
|---|---|---|---|---|---|---|
| r2/D | fall | 347.14, 347.14 | 335.57 | -3.34 | 335.72 | -3.29 |
| r2/D | rise | 323.67, 323.67 | 312.80 | -3.36 | 314.07 | -2.96 |
| r3/D | fall | 491.15, 491.15 | 471.38 | -4.02 | 472.58 | -3.78 |
| r3/D | rise | 449.69, 449.69 | 432.06 | -3.92 | 434.05 | -3.48 |
| r4/D | fall | 547.14, 547.14 | 533.22 | -2.54 | 533.56 | -2.48 |
| r4/D | rise | 523.61, 523.61 | 510.40 | -2.52 | 511.85 | -2.25 |

## Port paths (`designs/ports.v`)

Each port drives one `sg13g2_inv_1` into one or four pins of a kind, with no wire; OpenSTA sets the port's transition and no wire, and one PSP transient at each port slew drives the port by the libraries' input edge at that slew. The arrival runs from the port's 50% crossing to the endpoint's: the register pin, or the output port of the first load inverter.

| Port | Load pin | Fanout | Port slew (ps) | Edge at the load pin | PSP transient (ps) | psp OpenSTA (ps) | psp error (%) | katto OpenSTA (ps) | katto error (%) |
|---|---|---|---|---|---|---|---|---|---|
| a_d1 | sg13g2_dfrbp_1/D | 1 | 18.6 | rise | 21.70 | 21.87 | +0.76 | 22.07 | +1.69 |
| a_d1 | sg13g2_dfrbp_1/D | 1 | 18.6 | fall | 21.56 | 21.75 | +0.85 | 21.67 | +0.48 |
| a_d4 | sg13g2_dfrbp_1/D | 4 | 18.6 | rise | 32.18 | 32.47 | +0.91 | 32.77 | +1.86 |
| a_d4 | sg13g2_dfrbp_1/D | 4 | 18.6 | fall | 30.58 | 30.89 | +1.00 | 30.87 | +0.95 |
| a_r1 | sg13g2_dfrbp_1/RESET_B | 1 | 18.6 | rise | 28.87 | 29.38 | +1.78 | 29.53 | +2.30 |
| a_r4 | sg13g2_dfrbp_1/RESET_B | 4 | 18.6 | rise | 58.59 | 60.19 | +2.73 | 60.35 | +3.01 |
| a_a1 | sg13g2_inv_1/A | 1 | 18.6 | rise | 43.32 | 46.05 | +6.29 | 46.12 | +6.46 |
| a_a1 | sg13g2_inv_1/A | 1 | 18.6 | fall | 40.61 | 43.31 | +6.63 | 43.38 | +6.80 |
| a_a4 | sg13g2_inv_1/A | 4 | 18.6 | rise | 79.33 | 82.60 | +4.12 | 82.89 | +4.49 |
| a_a4 | sg13g2_inv_1/A | 4 | 18.6 | fall | 68.12 | 67.79 | -0.49 | 68.02 | -0.15 |
| a_d1 | sg13g2_dfrbp_1/D | 1 | 174.0 | rise | 47.22 | 47.07 | -0.31 | 47.57 | +0.74 |
| a_d1 | sg13g2_dfrbp_1/D | 1 | 174.0 | fall | 52.58 | 52.33 | -0.49 | 52.28 | -0.57 |
| a_d4 | sg13g2_dfrbp_1/D | 4 | 174.0 | rise | 76.20 | 75.48 | -0.95 | 76.33 | +0.18 |
| a_d4 | sg13g2_dfrbp_1/D | 4 | 174.0 | fall | 87.28 | 86.00 | -1.47 | 86.43 | -0.97 |
| a_r1 | sg13g2_dfrbp_1/RESET_B | 1 | 174.0 | rise | 66.90 | 67.95 | +1.57 | 68.38 | +2.21 |
| a_r4 | sg13g2_dfrbp_1/RESET_B | 4 | 174.0 | rise | 128.36 | 128.92 | +0.43 | 129.66 | +1.02 |
| a_a1 | sg13g2_inv_1/A | 1 | 174.0 | rise | 86.75 | 91.85 | +5.88 | 92.47 | +6.60 |
| a_a1 | sg13g2_inv_1/A | 1 | 174.0 | fall | 94.56 | 94.64 | +0.09 | 95.25 | +0.73 |
| a_a4 | sg13g2_inv_1/A | 4 | 174.0 | rise | 151.43 | 151.77 | +0.23 | 152.90 | +0.97 |
| a_a4 | sg13g2_inv_1/A | 4 | 174.0 | fall | 152.39 | 151.43 | -0.63 | 152.67 | +0.19 |

## SDF and mapping

| Library | Worst SDF difference (ps) | OpenSTA messages | Counter cells | Unmapped cells |
|---|---|---|---|---|
| psp | 0.0010 | 0 | 4 sg13g2_dfrbp_1 | 0 |
| katto | 0.0010 | 0 | 4 sg13g2_dfrbp_1 | 0 |

## Figures

| Figure | Value |
|---|---|
| unmatched_edges | 0 |
| psp_worst_error_pct | 3.14247 |
| psp_edges_compared | 6 |
| buffered_psp_worst_error_pct | 4.02497 |
| buffered_psp_edges_compared | 6 |
| psp_port_worst_error_pct | 6.62521 |
| katto_worst_error_pct | 2.86443 |
| katto_edges_compared | 6 |
| buffered_katto_worst_error_pct | 3.77983 |
| buffered_katto_edges_compared | 6 |
| katto_port_worst_error_pct | 6.80002 |
| port_edges_compared | 20 |
| read_warnings | 0 |
| sdf_worst_difference_ps | 0.001 |
| sdf_files_read | 2 |
| unmapped_cells | 0 |
| libraries_mapped | 2 |
