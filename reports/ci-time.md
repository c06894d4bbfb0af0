# CI step times

Measured by `.ci/run` on clean clones with `HOME` empty, held to two cores with `taskset -c 0,1`, so that `make` took two workers from `nproc`. The signoff benches run with two workers whatever the machine, and so does each fault copy. The clone of commit f2782e5 had no `../shared/lock` beside it, so signoff's `lock` check was not applicable there; the clone of commit 6b30b72 (the cell-region figure) had a copy of it and passed the check in every configuration. During the run of 6b30b72 the other six cores ran `make liberty` and a characterisation of `sg13g2_sdfbbp_1`, so its times include that contention. The clone of commit 7a914d3 (the latches and the clock gate) had a copy of `../shared` beside it and passed the `lock` check in every configuration, while the machine ran nothing else of the project's. The clone of commit 86b0f40 (the layout by release) ran on the machine of this session, whose cores are slower than those of the runs before it: the clone of d6661f6, whose afring code is that of 7a914d3, took 49 min 28 s there with the other six cores busy, of which 1262 s for the sample characterisation and 312 s for the unit tests. The 86b0f40 run had the machine to itself, and every line of its log carries the time at which it was written. The budget is that of the architecture plan (CI, Budgets).

| Step | f2782e5 | 6b30b72 | 7a914d3 | 86b0f40 | Budget (2 cores) |
|---|---|---|---|---|---|
| `make install` | 11 s | 10 s | 10 s | 12 s | 5 min with the unit tests |
| unit tests (`pytest`) | 125 s (693 passed, 4 expected failures) | 84 s (719 passed, 4 expected failures) | 210 s (951 passed, 4 expected failures) | 322 s (964 passed, 4 expected failures) | |
| `make models`: extraction at tt, then the charge fit | 168 s and 15 s | 116 s and 9 s | 100 s and 11 s | 178 s and 15 s | |
| `make liberty-sample`: `sg13g2_inv_1` in full and `sg13g2_dfrbp_1` with delays in full and the constraints at the fast corner, both model sets | 1112 s | 967 s | 893 s | 1204 s | 15 min |
| signoff `extract`: spec (the extraction bench on two workers) | 158 s | 159 s | 128 s | 172 s | 5 min |
| signoff `extract`: 3 planted faults | 166 s | 152 s | 154 s | 213 s | 8 min with the other faults |
| signoff `ring`: spec at five supplies, and 2 planted faults | 29 s and 60 s | 28 s and 46 s | 33 s and 55 s | 39 s and 60 s | 3 min |
| signoff `sample_psp` | 34 s | 57 s | 35 s | 31 s | 8 min with `sample_katto` |
| signoff `sample_katto` without the `compare` bench | 69 s | 66 s | 90 s | 38 s | |
| `compare` bench of `sample_katto`: PSP again at 1664 delay and slew points, and 9 constraint points searched again | 461 s | 492 s | 374 s | 485 s | 6 min |
| fault `master-latch`: the two setup searches of the fast corner with both model sets | 36 s | 42 s | 30 s | 36 s | 8 min with the other faults |
| whole `.ci/run` | 40 min 24 s | 36 min 19 s | 34 min 32 s | 47 min 14 s | 60 min |

Two lines overrun their budget in the first two runs. There the sample characterisation took 16 to 18.5 min against 15 min and the compare bench 7.7 to 8.2 min against 6 min, because the flip-flop's delay tables grew from the kit's 7x7 grid to 13 slews by 9 loads for the clock arcs and 7 by 8 for the clear arcs, each clear point at two side states, and every PSP point of them is run again by the compare bench. The whole run stays inside 60 minutes with 20 minutes to spare, and the faults take 4.4 min of their 8. In the run of 7a914d3 the sample characterisation took 893 s (14.9 min), just inside its 15 min, and the compare bench 374 s (6.2 min), still over its 6 min. The unit tests grew by the second simulations of the latches and the clock gate, whose 13 searches run on as many threads as the machine has cores, and install and tests took 3.7 of their 5 min.

On the slower machine of the 86b0f40 run every simulation line is longer. Install and unit tests took 5.6 min against 5, the extraction of `make models` 3.2 min against 3, the extraction under signoff with its faults 6.4 min against 6, the sample characterisation 20.1 min against 15 and the compare bench 8.1 min against 6. The clone of d6661f6, whose code predates the layout change, took alike times on the same machine (312 s of unit tests, 167 s of extraction and 1262 s of sample characterisation, with the other cores busy), so the overruns come with the machine rather than with the layout change. The whole run stays inside 60 minutes with 13 minutes to spare.

## Silent stretches of the CI log

Before the progress lines, the clone of d6661f6 printed one line at the start of the sample characterisation and nothing more for 1263 s, and inside signoff nothing for 441 s (the compare bench) and 239 s (the extraction faults), read from the size of its log sampled every 2 s. In the run of 86b0f40 the longest silent stretch is 98 s, inside the unit tests, where pytest prints one dot per test and one test runs that long. Outside the unit tests it is 54 s, between two lines of 20 delay runs of `sg13g2_dfrbp_1` in the compare bench.

The `.ci/run` of commit 4376ab6, whose code is that of f2782e5, on six cores of this 8-core machine (`taskset -c 2-7`) took the times below for the steps that depend on the worker count.

| Step | Time on six cores |
|---|---|
| extraction at tt | 58 s |
| `make liberty-sample` | 347 s |
| whole `.ci/run` | 25 min 30 s |

## Constraint searches

The sample's constraint points are seeded from the committed sample library (PSP) and from the PSP value (compact model). In the run above, a PSP search took 4 to 9 runs and a compact search 6 to 11, the far-value reference run of setup, hold and recovery included. The compact searches' 4 ps bracket, chosen for the slow slews of the full tables, where the compact model differs from PSP by up to 10 ps, costs one or two runs more at the fast corner than a 1 ps bracket did (5 to 8 runs at commit 7e4d524).

`make liberty` (the run of the full tables in `reports/liberty-tt.md`, six workers, 24 min; it started at commit a152a61 and recorded b46ee09, the commit checked out when it ended, whose afring code differs only in the runner's reading of stop times; `afring characterise` now records the commit at its start) searches 108 points per model set. A PSP search took 13.0 runs on average: 6 to 11 inside the tables, 11 to 17 on the first row and column, which are seeded by a line through the points before them or not at all, and 16 to 36 for the pulse widths, which have no metric for the secant step and two or four side states. A compact search took 7.6 runs on average.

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

## Full tables

`make liberty` of the seven cells (the run in `reports/liberty-tt.md`, commit 6e56156) took 106 min on eight workers: 6261 s of characterisation after the model files were made again. A `.ci/run` held to two of the cores ran beside it for its first hour. The cells are characterised one after another, so the latches wait for the tail of `sg13g2_sdfbbp_1`, whose pulse widths of RESET_B and SET_B run 16 side states each, point after point along one chain.
