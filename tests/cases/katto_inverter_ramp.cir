* sg13g2_inv_1 with the compiled compact model, driven up and down by a ramp
{cells}
xinv out in vdd 0 sg13g2_inv_1
vdd vdd 0 {vdd}
vin in 0 pwl(0 0 200p 0 300p {vdd} 700p {vdd} 800p 0)

.control
pre_osdi {osdi}
set num_threads=1
tran 1p 1200p 0 1p
write ramp.raw v(in) v(out) i(vdd)
.endc
.end
