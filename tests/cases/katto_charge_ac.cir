* Compiled compact model at one bias, with the gate, the drain and the source excited in turn
{card}
* gate excited
nexg dg gg sg bg katto {diffusions}
vg_g gg 0 dc {vg} ac 1
vd_g dg 0 dc {vd}
vs_g sg 0 dc {vs}
vb_g bg 0 dc {vb}

* drain excited
nexd dd gd sd bd katto {diffusions}
vg_d gd 0 dc {vg}
vd_d dd 0 dc {vd} ac 1
vs_d sd 0 dc {vs}
vb_d bd 0 dc {vb}

* source excited
nexs ds gs ss bs katto {diffusions}
vg_s gs 0 dc {vg}
vd_s ds 0 dc {vd}
vs_s ss 0 dc {vs} ac 1
vb_s bs 0 dc {vb}

.control
pre_osdi {osdi}
set num_threads=1
ac lin 1 {frequency} {frequency}
write capacitance.raw all
.endc
.end
