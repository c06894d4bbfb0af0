* afring DC sweep of {subckt}
{header}
{netlist}

* set abstol to 1 fA, because the default of 1 pA moves sub-threshold currents of long devices by up to 19%;
* a tighter reltol as well made some long PMOS sweeps run on without end
.options abstol=1e-15

* source and bulk tied, so the sweep has no body bias
xdut d g 0 0 {subckt}
vg g 0 0
vd d 0 {vd_lin}

.control
set num_threads=1
dc vg 0 {vg_stop} {vg_step}
write lin.raw v(g) v(d) i(vd)
dc vg 0 {vg_stop} {vg_step} vd {vd_start} {vd_stop} {vd_step}
write out.raw v(g) v(d) i(vd)
.endc
.end
