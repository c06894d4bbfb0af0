# Timed paths at tt

The paths of `designs/pipeline.v` and of `designs/pipeline_buffered.v` (the same pipeline with its clock and data input each driven through two `sg13g2_inv_1`) were timed by OpenSTA with each library and the design's SPEF, and compared with one PSP transient of each whole design (`afring paths --workers 4 --report reports/paths-tt.md`, commit fbfcb60, 13 s, with 45 s of transients run side by side). Each arrival is taken from the clock port's 50% crossing to the D pin's, and a path passes within 10% of the transient's arrival. The transients drive every port by the libraries' input edge (the library's normalized_driver_waveform groups).

| Pin | Edge | PSP transient (ps) | psp OpenSTA (ps) | psp error (%) | katto OpenSTA (ps) | katto error (%) |
|---|---|---|---|---|---|---|
| r2/D | fall | 225.38, 225.38 | 221.94 | -1.52 | 221.70 | -1.63 |
| r2/D | rise | 201.89, 201.89 | 199.16 | -1.35 | 200.08 | -0.90 |
| r3/D | fall | 369.36, 369.36 | 357.76 | -3.14 | 358.39 | -2.97 |
| r3/D | rise | 327.92, 327.92 | 318.42 | -2.90 | 319.98 | -2.42 |
| r4/D | fall | 425.36, 425.36 | 419.60 | -1.35 | 419.35 | -1.41 |
| r4/D | rise | 401.84, 401.84 | 396.76 | -1.27 | 397.67 | -1.04 |

## Buffered clock and data (`designs/pipeline_buffered.v`)

| Pin | Edge | PSP transient (ps) | psp OpenSTA (ps) | psp error (%) | katto OpenSTA (ps) | katto error (%) |
|---|---|---|---|---|---|---|
| r2/D | fall | 347.14, 347.14 | 335.57 | -3.34 | 335.37 | -3.39 |
| r2/D | rise | 323.67, 323.67 | 312.80 | -3.36 | 313.74 | -3.07 |
| r3/D | fall | 491.15, 491.15 | 471.38 | -4.02 | 472.07 | -3.89 |
| r3/D | rise | 449.69, 449.69 | 432.06 | -3.92 | 433.64 | -3.57 |
| r4/D | fall | 547.14, 547.14 | 533.22 | -2.54 | 533.01 | -2.58 |
| r4/D | rise | 523.61, 523.61 | 510.40 | -2.52 | 511.33 | -2.35 |

## Port paths (`designs/ports.v`)

Each port drives one `sg13g2_inv_1` into one or four pins of a kind, with no wire; OpenSTA sets the port's transition and no wire, and one PSP transient at each port slew drives the port by the libraries' input edge at that slew. The arrival runs from the port's 50% crossing to the endpoint's: the register pin, or the output port of the first load inverter.

| Port | Load pin | Fanout | Port slew (ps) | Edge at the load pin | PSP transient (ps) | psp OpenSTA (ps) | psp error (%) | katto OpenSTA (ps) | katto error (%) |
|---|---|---|---|---|---|---|---|---|---|
| a_d1 | sg13g2_dfrbp_1/D | 1 | 18.6 | rise | 21.70 | 21.87 | +0.76 | 22.03 | +1.52 |
| a_d1 | sg13g2_dfrbp_1/D | 1 | 18.6 | fall | 21.56 | 21.75 | +0.85 | 21.67 | +0.48 |
| a_d4 | sg13g2_dfrbp_1/D | 4 | 18.6 | rise | 32.18 | 32.47 | +0.91 | 32.72 | +1.70 |
| a_d4 | sg13g2_dfrbp_1/D | 4 | 18.6 | fall | 30.58 | 30.89 | +1.00 | 30.87 | +0.96 |
| a_r1 | sg13g2_dfrbp_1/RESET_B | 1 | 18.6 | rise | 28.87 | 29.38 | +1.78 | 29.49 | +2.14 |
| a_r4 | sg13g2_dfrbp_1/RESET_B | 4 | 18.6 | rise | 58.59 | 60.19 | +2.73 | 60.25 | +2.84 |
| a_a1 | sg13g2_inv_1/A | 1 | 18.6 | rise | 43.32 | 46.05 | +6.29 | 46.07 | +6.34 |
| a_a1 | sg13g2_inv_1/A | 1 | 18.6 | fall | 40.61 | 43.31 | +6.63 | 43.35 | +6.74 |
| a_a4 | sg13g2_inv_1/A | 4 | 18.6 | rise | 79.33 | 82.60 | +4.12 | 82.79 | +4.37 |
| a_a4 | sg13g2_inv_1/A | 4 | 18.6 | fall | 68.12 | 67.79 | -0.49 | 67.98 | -0.22 |
| a_d1 | sg13g2_dfrbp_1/D | 1 | 174.0 | rise | 47.22 | 47.07 | -0.31 | 47.41 | +0.40 |
| a_d1 | sg13g2_dfrbp_1/D | 1 | 174.0 | fall | 52.58 | 52.33 | -0.49 | 52.30 | -0.54 |
| a_d4 | sg13g2_dfrbp_1/D | 4 | 174.0 | rise | 76.20 | 75.48 | -0.95 | 76.12 | -0.10 |
| a_d4 | sg13g2_dfrbp_1/D | 4 | 174.0 | fall | 87.28 | 86.00 | -1.47 | 86.45 | -0.94 |
| a_r1 | sg13g2_dfrbp_1/RESET_B | 1 | 174.0 | rise | 66.90 | 67.95 | +1.57 | 68.18 | +1.91 |
| a_r4 | sg13g2_dfrbp_1/RESET_B | 4 | 174.0 | rise | 128.36 | 128.92 | +0.43 | 129.39 | +0.80 |
| a_a1 | sg13g2_inv_1/A | 1 | 174.0 | rise | 86.75 | 91.85 | +5.88 | 92.27 | +6.37 |
| a_a1 | sg13g2_inv_1/A | 1 | 174.0 | fall | 94.56 | 94.64 | +0.09 | 95.19 | +0.67 |
| a_a4 | sg13g2_inv_1/A | 4 | 174.0 | rise | 151.43 | 151.77 | +0.23 | 152.65 | +0.80 |
| a_a4 | sg13g2_inv_1/A | 4 | 174.0 | fall | 152.39 | 151.43 | -0.63 | 152.61 | +0.14 |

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
| katto_worst_error_pct | 2.96974 |
| katto_edges_compared | 6 |
| buffered_katto_worst_error_pct | 3.8855 |
| buffered_katto_edges_compared | 6 |
| katto_port_worst_error_pct | 6.73847 |
| port_edges_compared | 20 |
| read_warnings | 0 |
| sdf_worst_difference_ps | 0.001 |
| sdf_files_read | 2 |
| unmapped_cells | 0 |
| libraries_mapped | 2 |
