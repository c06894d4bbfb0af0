* Compiled compact model of sg13_lv_nmos 0.74/0.13 um at one operating point in each region
{card}
* linear
nlinear dlinear glinear 0 0 katto
vglinear glinear 0 1.2
vdlinear dlinear 0 0.1

* saturation
nsaturation dsaturation gsaturation 0 0 katto
vgsaturation gsaturation 0 1.0
vdsaturation dsaturation 0 1.2

* bridge, 10 mV over VT
nbridge dbridge gbridge 0 0 katto
vgbridge gbridge 0 0.57
vdbridge dbridge 0 0.6

* sub-threshold
nweak dweak gweak 0 0 katto
vgweak gweak 0 0.3
vdweak dweak 0 0.6

* reverse drain voltage, bulk on the source rail
nreverse dreverse greverse 0 0 katto
vgreverse greverse 0 0.9
vdreverse dreverse 0 -0.3

* body bias VSB = 0.3 V, no terminal on ground
nbody dbody gbody sbody bbody katto
vgbody gbody 0 1.0
vdbody dbody 0 0.9
vsbody sbody 0 0.2
vbbody bbody 0 -0.1

.control
pre_osdi {osdi}
set num_threads=1
op
write regions.raw all
.endc
.end
