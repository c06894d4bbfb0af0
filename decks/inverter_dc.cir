* afring DC transfer of sg13g2_inv_1 at {vdd} V
{header}
{cells}

xinv out in vdd 0 sg13g2_inv_1
vdd vdd 0 {vdd}
vin in 0 0

.control
{load}
set num_threads=1
dc vin 0 {vdd} {step}
write transfer.raw v(in) v(out) i(vdd)
.endc
.end
