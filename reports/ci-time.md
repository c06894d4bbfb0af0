# CI step times

Measured by `.ci/run` on a clone of commit b44cab3 with `HOME` empty, on this project's 8-core machine, where `make` takes `WORKERS` from `nproc`. The signoff benches run with two workers whatever the machine, and so does each fault copy.

| Step | Time | Budget (2 cores) |
|---|---|---|
| `make install` | 11 s | 5 min with the unit tests |
| unit tests (`pytest`, 479 passed, 3 expected failures) | 46 s | |
| `make models`: extraction at tt on 8 workers, then the charge fit | 49 s and 14 s | |
| `make liberty-sample`: both sample libraries on 8 workers | 65 s | 15 min |
| signoff `extract`: spec (the extraction bench on two workers) | 180 s | 5 min |
| signoff `extract`: 3 planted faults | 210 s | 6 min with the other faults |
| signoff `ring`: spec at five supplies, and 2 planted faults | 16 s and 32 s | 3 min |
| signoff `sample_psp` and `sample_katto`, with the `compare` bench | 4 s and 86 s | 8 min |
| whole `.ci/run` | 12 min 43 s | 60 min |

## Benchmarks on two cores

Each benchmark holds its process to two cores with `taskset`, except the ring timing, which takes one. The two below were run at commit 46f94e9, beside each other on cores 0-1 and 2-3, and the model timings further down at commit e0704a1, with the same model, while the machine ran nothing else of the project's.

| Benchmark | Wall time | Of which ngspice | Limit |
|---|---|---|---|
| `make bench-extract`: 77 geometries at tt, first run, band run, body run, the Cox runs and every fit | 163 s | 87 s | 3 min |
| `afring characterise --workers 2`: `sg13g2_inv_1` with both model sets, 14 x 9 tables | 249 s | 98% of the processor time | 15 min |

Before the body run was added (commit 72322ac), the extraction with the first and band runs took 124 s on two cores.

## Compiled model against PSP

`make bench-osdi` times the first-run DC sweep of `sg13_lv_nmos` 0.74/0.13 um (2916 points) with PSP and with the compiled model, medians of five alternating runs on two cores. Most of the whole-run advantage is ngspice's start-up and the reading of the kit's library, which the net figures take out.

| Figure | PSP | compiled model | PSP / compiled |
|---|---|---|---|
| wall time, whole run | 0.427 s | 0.092 s | 4.64 |
| wall time, net of start-up | 0.115 s | 0.072 s | 1.59 |
| processor time, whole run | 0.422 s | 0.089 s | 4.75 |

`make bench-ring` times the 11-stage ring of `sg13g2_inv_1` at 1.2 V, 12 ns at a 1 ps maximum step, with both model sets, medians of five alternating runs on one core.

| Figure | PSP | compact model | PSP / compact |
|---|---|---|---|
| wall time | 8.41 s | 1.65 s | 5.08 |
| processor time | 8.39 s | 1.64 s | 5.11 |

A second `make bench-ring`, on the code of commit a2a5bcc, where the timing moved into the runner, gave 4.92 (wall) and 4.93 (processor), so the ratio sits at about 5 and the machine's noise decides which side of 5 one run falls. The ring wall times in `reports/ring-tt.md` come from one run with every ring of every supply in flight at once, so they vary more than these medians.
