* afring threshold band and low drain voltages of {subckt}
{header}
{netlist}

* set abstol to 1 fA, because the default of 1 pA moves sub-threshold currents of long devices by up to 19%;
* a tighter reltol as well made some long PMOS sweeps run on without end
.options abstol=1e-15

* source and bulk tied, so the sweep has no body bias
xdut d g 0 0 {subckt}
vg g 0 0
vd d 0 0

.control
set num_threads=1

* band at the drain voltages of 0.5 and 1 mV, where the channel is nearly at VD = 0
dc vg {band_start} {band_stop} {band_step} vd {tiny_start} {tiny_stop} {tiny_step}
write band_tiny.raw v(g) v(d) i(vd)

* band at the lowest drain voltages and the VT line
dc vg {band_start} {band_stop} {band_step} vd {low_start} {vd_lin} {low_step}
write band_low.raw v(g) v(d) i(vd)

* band at every drain row of the first run above the VT line
dc vg {band_start} {band_stop} {band_step} vd {vd_start} {vd_stop} {vd_step}
write band.raw v(g) v(d) i(vd)

* lowest drain voltages over the whole gate range
dc vg 0 {vg_stop} {vg_step} vd {low_start} {low_stop} {low_step}
write low.raw v(g) v(d) i(vd)
.endc
.end
