* afring transient of design {module}
{header}
{cells}

* drive the supply and every input port through 1 mOhm, because a source right on a node can stop a settled run
* with a time step too small at the next ramp corner
vsupply supply 0 {vdd}
rsupply supply vdd 1m
{sources}

* cells
{instances}

* wire capacitance
{wires}

* current tolerance of 1 fA
.options abstol=1e-15

.control
set num_threads=1
tran {step} {stop} 0 {max_step}
write design.raw {vectors}
.endc
.end
