# Timed paths at tt

The paths of `designs/pipeline.v` were timed by OpenSTA with each library and the design's SPEF, and compared with one PSP transient of the whole design (`afring paths --workers 2 --library psp=liberty/sample/afring_psp_tt.lib --library katto=liberty/sample/afring_katto_tt.lib --runs build/runs/paths-report --report reports/paths-tt.md`, commit c6323a8, 28 s of which 28 s for the transient). Each arrival is taken from the clock port's 50% crossing to the D pin's, and a path passes within 10% of the transient's arrival.

| Pin | Edge | PSP transient (ps) | psp OpenSTA (ps) | psp error (%) | katto OpenSTA (ps) | katto error (%) |
|---|---|---|---|---|---|---|
| r2/D | fall | 221.89, 221.89 | 217.93 | -1.78 | 217.62 | -1.92 |
| r2/D | rise | 198.39, 198.39 | 198.13 | -0.13 | 198.98 | +0.30 |
| r3/D | fall | 365.87, 365.87 | 359.00 | -1.88 | 359.32 | -1.79 |
| r3/D | rise | 324.41, 324.41 | 324.46 | +0.01 | 325.60 | +0.37 |
| r4/D | fall | 421.87, 421.87 | 414.32 | -1.79 | 413.75 | -1.93 |
| r4/D | rise | 398.34, 398.34 | 394.46 | -0.97 | 395.05 | -0.82 |

## SDF and mapping

| Library | Worst SDF difference (ps) | OpenSTA messages | Counter cells | Unmapped cells |
|---|---|---|---|---|
| psp | 0.0020 | 0 | 4 sg13g2_dfrbp_1 | 0 |
| katto | 0.0010 | 0 | 4 sg13g2_dfrbp_1 | 0 |

## Figures

| Figure | Value |
|---|---|
| psp_worst_error_pct | 1.8789 |
| psp_edges_compared | 6 |
| unmatched_edges | 0 |
| katto_worst_error_pct | 1.92508 |
| katto_edges_compared | 6 |
| read_warnings | 0 |
| sdf_worst_difference_ps | 0.002 |
| sdf_files_read | 2 |
| unmapped_cells | 0 |
| libraries_mapped | 2 |
