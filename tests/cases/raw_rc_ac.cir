raw reader RC low-pass AC
V1 in 0 DC 0 AC 1
R1 in mid 1k
C1 mid 0 10n
R2 mid out 10k
C2 out 0 1n
.control
set num_threads=1
ac dec 10 100 100meg
write raw_rc_ac.raw
.endc
.end
