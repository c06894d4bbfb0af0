* afring source-bulk sweep of {subckt}
{header}
{netlist}

* set abstol to 1 fA, because the default of 1 pA moves sub-threshold currents of long devices by up to 19%;
* a tighter reltol as well made some long PMOS sweeps run on without end
.options abstol=1e-15

* source at ground, bulk below it by VSB
xdut d g 0 b {subckt}
vg g 0 0
vd d 0 {vd_lin}
vb b 0 0

.control
set num_threads=1
set appendwrite

* VT line and drain rows at each source-bulk bias
foreach bulk {bulk_list}
  alter vb dc = $bulk
  alter vd dc = {vd_lin}
  dc vg 0 {vg_stop} {vg_step}
  write body.raw v(g) v(d) v(b) i(vd)
  dc vg 0 {vg_stop} {vg_step} vd {vd_start} {vd_stop} {vd_step}
  write body.raw v(g) v(d) v(b) i(vd)
end
.endc
.end
