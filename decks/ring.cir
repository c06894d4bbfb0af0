* afring ring of sg13g2_inv_1 at {vdd} V
{header}
{cells}
{ring}

* supply and start-up: the first node is held low for the operating point
xring vdd 0 afring_ring
vdd vdd 0 {vdd}
.ic v(xring.n1)=0

.control
{load}
set num_threads=1
tran {step} {stop} 0 {max_step}
{measures}
write ring.raw v(xring.n1) i(vdd)
.endc
.end
