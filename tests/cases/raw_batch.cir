raw reader batch analyses written with -r
V1 in 0 DC 1 AC 1 PULSE(0 1 50n 5n 5n 100n 200n)
R1 in out 1k
C1 out 0 10p
R2 out 0 4k
.op
.dc V1 0 1 0.25
.ac dec 5 1k 1g
.tran 2n 400n
.control
set num_threads=1
.endc
.end
