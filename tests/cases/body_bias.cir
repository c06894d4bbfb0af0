* Body-bias probe of sg13_lv_nmos 0.74/0.13 um at VGS = 0.66 V, VDS = 0.6 V
.lib cornerMOSlv.lib mos_tt
.temp 25
xdut d g s 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
vg g 0 0.66
vd d 0 0.6
vs s 0 0

.control
set num_threads=1
op
let tied = -i(vd)
alter vs dc = 0.1
alter vg dc = 0.76
alter vd dc = 0.7
op
let biased = -i(vd)
let change = biased / op1.tied - 1
print change
.endc
.end
