# CI step times

Measured by `.ci/run` on a clone of commit 07e613c with `HOME` empty, on this project's 8-core machine. The extraction bench and the fault copy run `afring extract --workers 2`, so they take two workers. Earlier clean-clone runs of the same steps took between 2 min 28 s and 4 min, depending on what else the machine was running.

| Step | Time | Budget |
|---|---|---|
| `make install` (pip, editable with the test extra) | 11 s | 5 min with the unit tests |
| unit tests (`pytest`, 195 passed, 5 expected failures) | 10 s | |
| signoff spec: extraction bench, 77 geometries at tt | 107 s | 5 min |
| signoff faults: 2 planted faults, each in its own copy | 112 s | 5 min |
| whole `.ci/run` | 4 min 4 s | 60 min |

The benchmarks were run with `taskset -c 0,1`, which holds the whole process to two cores, at commit b2a9425. A first run of the 77 took 92 s. They took 62 s and 16 s at commit 1465cfb, before delta was kept non-negative and the shape check was added.

| Benchmark (`taskset -c 0,1`, 2 workers) | Wall time | Of which ngspice | Limit |
|---|---|---|---|
| `make bench-extract`: 77 geometries and 2 Cox runs at tt, fits included | 86 s | 12 s | 5 min |
| the 14 geometries of the inverter widths (W = 0.74 um NMOS, 1.12 um PMOS) | 24 s | 3 s | 2 min |

The 14-geometry figure comes from `afring extract --netlist` on a netlist that holds only those subcircuits and the two Cox devices.
