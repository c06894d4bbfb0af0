* afring {title}
{header}
{cells}

* cell under test, its supply, the input waveforms and the loads
xdut {ports} {cell}
vdd supply 0 {vdd}

* drive every pin through 1 mOhm, because with a source on the pin a settled run can stop with a time step too small
* at the next ramp corner ("trouble with node vdd#branch")
rvdd supply vdd 1m
{sources}
{loads}

.control
{load_model}
set num_threads=1
tran {step} {stop} 0 {max_step}
write sequence.raw {vectors}
.endc
.end
