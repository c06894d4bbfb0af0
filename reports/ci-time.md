# CI step times

Measured on a clone of commit 1465cfb with `HOME` empty, on this project's 8-core machine. The extraction bench and the fault copy run `afring extract --workers 2`, so they take two workers. The benchmarks were run at the same commit with `taskset -c 0,1`, which holds the whole process to two cores.

| Step | Time | Budget |
|---|---|---|
| `make install` (pip, editable with the test extra) | 10 s | 5 min with the unit tests |
| unit tests (`pytest`, 168 passed, 2 expected failures) | 8 s | |
| signoff spec: extraction bench, 77 geometries at tt | 64 s | 5 min |
| signoff faults: 2 planted faults, each in its own copy | 62 s | 5 min |
| whole `.ci/run` | 2 min 28 s | 60 min |

| Benchmark (`taskset -c 0,1`, 2 workers) | Wall time | Of which ngspice | Limit |
|---|---|---|---|
| `make bench-extract`: 77 geometries and 2 Cox runs at tt, fits included | 62 s | 15 s | 5 min |
| the 14 geometries of the inverter widths (W = 0.74 um NMOS, 1.12 um PMOS) | 16 s | 3 s | 2 min |

The 14-geometry figure comes from `afring extract --netlist` on a netlist that holds only those subcircuits and the two Cox devices.
