* Reverse drain voltage on sg13_lv_nmos 0.74/0.13 um, bulk on the source rail
.lib cornerMOSlv.lib mos_tt
.temp 25
xdut d g 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
vg g 0 0.6
vd d 0 -0.1

.control
set num_threads=1
op
let drain = -i(vd)
print drain
.endc
.end
