raw reader two DC sweeps in one file
V1 in 0 DC 1
R1 in out 2k
R2 out 0 2k
R3 out 0 1meg
.control
set num_threads=1
dc V1 0 1 0.1
dc V1 -1 3 0.5
* name both plots, because "write file all" saves only the current one
write raw_two_dc.raw dc1.all dc2.all
.endc
.end
