* afring gate capacitance of {subckt}
{header}
{netlist}

* drain, source and bulk at ground, gate in strong inversion
xdut 0 g 0 0 {subckt}
vg g 0 dc {vg} ac 1

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
write cv.raw v(g) i(vg)
.endc
.end
