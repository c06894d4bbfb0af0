* afring test: PSP capacitances of {subckt} from slow ramps and from its own operating point
{header}
{netlist}

* ramp the gate through {gate} V at VD = 0
xa da ga 0 0 {subckt}
vga ga 0 pwl(0 {gate_low} 2n {gate_high})
vda da 0 0

* ramp the drain through {drain} V at a fixed gate
xb db gb 0 0 {subckt}
vgb gb 0 {bias_gate}
vdb db 0 pwl(0 {drain_low} 2n {drain_high})

* ramp the source through 0 V at the same gate and drain
xc dcc gc sc 0 {subckt}
vgc gc 0 {bias_gate}
vdc dcc 0 {drain}
vsc sc 0 pwl(0 {source_low} 2n {source_high})

* ramp the drain junction through {reverse} V with the gate at ground
xd dd 0 0 bd {subckt}
vdd dd 0 pwl(0 {reverse_low} 2n {reverse_high})
vbd bd 0 0

* hold one copy at the Cdg bias for PSP's own capacitances
xop dop gop 0 0 {subckt}
vgop gop 0 {op_gate}
vdop dop 0 {drain}

.control
set num_threads=1
tran 1p 2n 0 1p
write ramp.raw i(vga) i(vda) i(vgb) i(vgc) i(vbd)
op
let cdg = {device}[cdg] + {device}[cgdol]
let as = {device}[as]
let ad = {device}[ad]
let ps = {device}[ps]
let pd = {device}[pd]
write op.raw cdg as ad ps pd
.endc
.end
