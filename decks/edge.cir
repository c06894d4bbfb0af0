* afring {edge} edge of {cell} at {slew} ns and {load} pF
{header}
{cells}

* cell under test, its supply, the input edge ({shape}) and the load
xdut {ports} {cell}
vdd vdd 0 {vdd}
vin in 0 {source}
cload out 0 {load}p

.control
{load_model}
set num_threads=1
tran {step} {stop} 0 {max_step}
write edge.raw v(in) v(out) i(vin) i(vdd)
.endc
.end
