* afring driver waveform: {cell} on a straight ramp of {ramp} s into {fanout} of its own inputs
{header}
{cells}

* driver cell, its supply, the input ramp up and down and the loads, whose outputs are left open
{driver}
vdd vdd 0 {vdd}
vin in 0 {source}
{loads}

* current tolerance of 1 fA
.options abstol=1e-15

.control
set num_threads=1
tran {step} {stop} 0 {max_step}
write driver.raw v(in) v(out)
.endc
.end
