* afring C-V runs of {subckt}
{header}
{netlist}

* excite one terminal per copy, with source and bulk at ground
xgate d_g g_g 0 b_g {subckt}
vg_g g_g 0 dc 0 ac 1
vd_g d_g 0 dc 0
vb_g b_g 0 dc 0
xdrain d_d g_d 0 b_d {subckt}
vg_d g_d 0 dc 0
vd_d d_d 0 dc 0 ac 1
vb_d b_d 0 dc 0
xsource d_s g_s s_s b_s {subckt}
vg_s g_s 0 dc 0
vd_s d_s 0 dc 0
vs_s s_s 0 dc 0 ac 1
vb_s b_s 0 dc 0

* reverse bias one diffusion per junction copy, with the gate at ground
xjdrain d_jd 0 0 b_jd {subckt}
vd_jd d_jd 0 dc 0 ac 1
vb_jd b_jd 0 dc 0
xjsource 0 0 s_js b_js {subckt}
vs_js s_js 0 dc 0 ac 1
vb_js b_js 0 dc 0

.control
set num_threads=1
set appendwrite

* sweep the gate at both drain voltages
* The AC points at 10 and 100 MHz give the gate resistance, whose delay adds gm Rg Cgg to the AC Cdg.
foreach vdv {vd_low} {vd_high}
  let k = 0
  while k < {gate_points}
    let vgv = {vg_start} + k * {vg_step}
    alter vg_g dc = $&vgv
    alter vg_d dc = $&vgv
    alter vg_s dc = $&vgv
    alter vd_g dc = $vdv
    alter vd_d dc = $vdv
    alter vd_s dc = $vdv
    ac dec 1 {frequency} {high_frequency}
    let bias_vg = vgv + 0 * frequency
    let bias_vd = $vdv + 0 * frequency
    write gate.raw i(vg_g) i(vd_g) i(vg_d) i(vg_s) bias_vg bias_vd
    destroy
    let k = k + 1
  end
end

* sweep the drain at fixed gate voltages
foreach vgv {drain_gates}
  let k = 0
  while k < {drain_points}
    let vdv = k * {vd_step}
    alter vg_g dc = $vgv
    alter vg_d dc = $vgv
    alter vg_s dc = $vgv
    alter vd_g dc = $&vdv
    alter vd_d dc = $&vdv
    alter vd_s dc = $&vdv
    ac dec 1 {frequency} {high_frequency}
    let bias_vg = $vgv + 0 * frequency
    let bias_vd = vdv + 0 * frequency
    write drain.raw i(vg_g) i(vd_g) i(vg_d) i(vg_s) bias_vg bias_vd
    destroy
    let k = k + 1
  end
end

* sweep the reverse bias of both junctions
let k = 0
while k < {junction_points}
  let vrv = k * {vr_step}
  alter vd_jd dc = $&vrv
  alter vs_js dc = $&vrv
  ac dec 1 {frequency} {high_frequency}
  let bias_vr = vrv + 0 * frequency
  write junction.raw i(vb_jd) i(vb_js) bias_vr
  destroy
  let k = k + 1
end
.endc
.end
