* afring leakage of {cell} at input state {state}
{header}
{cells}

xdut {ports} {cell}
vdd vdd 0 {vdd}
{inputs}

.control
{load_model}
set num_threads=1
op
write leakage.raw all
.endc
.end
