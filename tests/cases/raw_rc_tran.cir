raw reader RC transient
V1 in 0 PULSE(0 1.2 10n 1n 1n 200n 400n)
R1 in out 1k
C1 out 0 20p
R2 out 0 100k
.control
set num_threads=1
tran 1n 1u
write raw_rc_tran.raw
.endc
.end
