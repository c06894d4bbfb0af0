raw reader divider DC sweep
* v(out) = 0.75 * v(in) and i(v1) = -v(in) / 4k
V1 in 0 DC 1
R1 in out 1k
R2 out 0 3k
.control
set num_threads=1
dc V1 0 2 0.25
write raw_divider.raw
set filetype=ascii
write raw_divider_ascii.raw
.endc
.end
