# CI step times

Measured by `.ci/run` on clean clones with `HOME` empty and a copy of `../shared` beside them, held to two cores with `taskset -c 0,1`, so that `make` took two workers from the affinity. The signoff benches run with two workers whatever the machine, and so does each fault copy. Every line of the logs carries the time at which it was written. The lines are those of the architecture plan (CI, Budgets), and each figure is read from the log of the run that heads its column.

The run of 86b0f40 is the last before the cut. The runs of 0b903db, 94116f2, 0c3bb53 and 4a2229a are after it, on the same machine, which ran nothing else of the project's during them. Between the first two, the compare bench's constraint searches were put into one pool of workers and the fits of the extraction share a softplus, which changes no figure of the model files. 0c3bb53 has the code of 94116f2 with the sample libraries renewed from its run.

| Line of the plan | 86b0f40 | 0b903db | 94116f2 | 0c3bb53 | 4a2229a | Budget (2 cores) |
|---|---|---|---|---|---|---|
| install and unit tests | 12 s and 322 s (5.6 min) | 10 s and 189 s (3.3 min) | 12 s and 203 s (3.6 min) | 13 s and 231 s (4.1 min) | 8 s and 169 s (3.0 min) | 5 min |
| DC extraction at tt and the charge fit (`make models` before, the charge fit alone after) | 178 s and 15 s (3.2 min) | 30 s, of which the charge fit 13 s (the DC sets come from signoff's bench) | 35 s, of which the charge fit 15 s | 31 s, of which the charge fit 13 s | 16 s, of which the charge fit 13 s | 3 min |
| extraction at tt under signoff, with its three faults | 172 s and 213 s (6.4 min) | 176 s and 182 s (5.97 min) | 136 s and 179 s (5.25 min) | 161 s and 145 s (5.1 min) | 126 s and 143 s (4.5 min) | 6 min |
| ring and inverter DC, five supplies, both model sets, with two faults | 39 s and 60 s | 45 s and 67 s | 38 s and 69 s | 48 s and 70 s | 43 s and 63 s | 3 min |
| sample characterisation, both model sets | 1204 s (20.1 min) | 793 s (13.2 min) | 834 s (13.9 min) | 809 s (13.5 min) | 919 s (15.3 min) | 15 min |
| compare bench of the compact sample | 485 s (8.1 min) | 452 s (7.5 min) | 344 s (5.7 min) | 386 s (6.4 min) | 449 s (7.5 min) | 6 min |
| signoff on the two sample libraries without the compare bench, and the master-latch fault | 31 s, 38 s and 36 s | 33 s and 40 s | 34 s and 26 s | 34 s and 36 s | 27 s, 63 s and 52 s | 3 min |
| timed paths, SDF and Yosys mapping (`paths.toml`) | not built | 30 s | 26 s | 31 s | 71 s | 3 min |
| whole `.ci/run` | 47 min 14 s | 34 min 30 s | 32 min 39 s | 33 min 40 s | 35 min 10 s | 60 min |

The cut uses the two levers of the plan and three more. The delay grids now grow only on the axis of each miss (user guide, Characterisation and Liberty). The misses of the sample lie on the light-load column, so `sg13g2_inv_1` went from 14 slews by 9 loads to 8 by 10, and the clock arcs of `sg13g2_dfrbp_1` from 13 by 9 to 7 by 9, while its clear arcs stayed at 7 by 8. The compact library now holds 1048 delay and slew points in place of 1664, none over the bound, and no between-point miss is left. `make ci` runs signoff's extraction first and takes the DC model sets that its bench writes, which are equal to those of `make models` in every value, so CI extracts twice (the bench and the PMOS sign fault) in place of three times. The extraction's fits also keep the doping bisection of each eta, which the Jacobian steps of the other parameters repeat, and share one softplus between VGe and F(VGt). Neither changes a bit of the model files (compared value by value against the sets of `make models` of commit 71f0cd3), and together they cut the fits of the 77 geometries under signoff from 88 s (CI of ab52449) to 52 s (CI of 94116f2) on two workers. The unit tests run in two pytest processes at once, because most tests wait on a single ngspice run, and took 203 s in place of 322 s.

Every line of 94116f2 is inside its budget, the compare bench by 16 s. The run of 0c3bb53, with the same code, took 386 s for the compare bench, 26 s over its 6 min, while every other line stayed inside. The same command alone on two cores of this machine, with no signoff check beside it, took 328 s (a run that then stopped on a since-mended error in its last step, after every simulation) and 398 s, so the host moves this line by about 20% from run to run. signoff's own `logic` and `arcs` checks of the compact library run beside the bench on the same two cores (10 s to 60 s and 54 s to 72 s in these runs). The line stands in `miss:ci-budget`. In the run of 0b903db, before its constraint searches shared one pool, it took 452 s.

The paths bench runs one PSP transient of `designs/pipeline.v` (22 to 26 s), the OpenSTA runs of both libraries with their SDF round trips, and two Yosys mappings. From 968c817 on it also runs the transient of `designs/pipeline_buffered.v` and two transients of `designs/ports.v`, which took it to 71 s.

In the run of 4a2229a every input edge of the benches is the driver waveform and the extraction fits the band's 1.5 mV row (user guide, Characterisation and Liberty, and Fit points and held-out points). A rising edge of the driver waveform lasts 221 ps at a 0.1 ns slew against 167 ps of a straight ramp, and the grid of `sg13g2_inv_1` grew from 8 slews by 10 loads to 10 by 11, so the sample characterisation took 919 s, 19 s over its 15 min, with 1779 s of ngspice processor time, and the compare bench 449 s, over its 6 min as before. Both lines stand in `miss:ci-budget`. The extraction under signoff took 126 s and 143 s, inside its line.

## Silent stretches of the CI log

Before the progress lines, the clone of d6661f6 printed one line at the start of the sample characterisation and nothing more for 1263 s, and inside signoff nothing for 441 s (the compare bench) and 239 s (the extraction faults), read from the size of its log sampled every 2 s. In the run of 94116f2 the longest silent stretch is 102 s, inside the unit tests, where the two pytest processes print one dot per test and a long search runs in each. Outside the unit tests it is 43 s, between two progress lines of the compare bench's `sg13g2_dfrbp_1` delay runs.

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
