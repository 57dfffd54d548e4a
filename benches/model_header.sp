Artrise model fit: header segment current against gate and drain voltage, and gate charge
* one gate at a time is swept; the other two sit at VDDL, so their segments are off
xhdr vddl vvdd g1 g2 g3 header
vdl vddl 0 {vdd}
vd vvdd 0 0

* gate charge with VVDD at VGND, where the segments saturate as in a wake: each gate swings to
* VGND over 2 ns and back, one after the other
vg1 g1 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 3n 0 5n 0 7n {vdd})
vg2 g2 0 dc {vdd} pwl(0 {vdd} 9n {vdd} 11n 0 13n 0 15n {vdd})
vg3 g3 0 dc {vdd} pwl(0 {vdd} 17n {vdd} 19n 0 21n 0 23n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vddl)
set supply = $&supply

* current against gate and drain
dc vg1 0 $supply 0.05 vd 0 $supply 0.1
let id = i(vd)
wrdata header_m1.dat v(vvdd) id
dc vg2 0 $supply 0.05 vd 0 $supply 0.1
let id = i(vd)
wrdata header_m2.dat v(vvdd) id
dc vg3 0 $supply 0.05 vd 0 $supply 0.1
let id = i(vd)
wrdata header_m3.dat v(vvdd) id

tran 10p 25n
let ig1 = -i(vg1)
let ig2 = -i(vg2)
let ig3 = -i(vg3)
let isource = -i(vdl)
wrdata header_gates.dat v(g1) v(g2) v(g3) ig1 ig2 ig3 isource
.endc
.end
