* afring leakage of {cell} at {state}
{header}
{cells}

* cell under test at one input state, held in its stored state by node sets from a transient
xdut {ports} {cell}
vdd vdd 0 {vdd}
{sources}
{nodesets}

.control
{load_model}
set num_threads=1
op
write state.raw all
.endc
.end
