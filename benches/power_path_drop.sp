Artrise power path drop, the drawn header held in ACTIVE by the drawn segment driver for 2 us
.include $ROOT/benches/supply.spice

* ACTIVE control levels through the sequencer's output buffers: arm low, post_on high, ms_start low
vact act 0 {vdd}
rsl act acts 50
vsl sl 0 0
rss sl sls 50
xb1 sls vgnd vgnd vddl vddl arm sky130_fd_sc_hd__buf_1
xb2 acts vgnd vgnd vddl vddl post_on sky130_fd_sc_hd__buf_1
xb3 sls vgnd vgnd vddl vddl ms_start sky130_fd_sc_hd__buf_1

xdrv vddl vgnd arm post_on ms_start g1 g3 seg_driver

* M2 parked at VDDA, which is joined to VDDL
rg2 vddl g2 50

* drawn bus metal, as rbd and rbv in the core netlist (layout/header.tcl prints them)
rbd vddl vddl_hdr 0.404
rbv vvdd_hdr vvdd 0.404
xhdr vddl_hdr vvdd_hdr g1 g2 g3 header

iload vvdd vgnd 10m

.control
set num_threads=1
save vddl vvdd vgnd g3
tran 1n 2u

* Every measure starts from a value it cannot return, so a failed one is caught before printing.
let vddl_end = -1
let vvdd_end = -1
let g3_end = -1
let g3_early = -1
meas tran vddl_end avg vddl from=1.9u to=2u
meas tran vvdd_end avg vvdd from=1.9u to=2u
meas tran g3_end avg g3 from=1.9u to=2u
meas tran g3_early avg g3 from=0.1u to=0.2u
if vddl_end > 0 and vvdd_end > 0 and g3_end > -0.5 and g3_early > -0.5
  let drop_mv = (vddl_end - vvdd_end)*1000
  let g3_drift_mv = abs(g3_end - g3_early)*1000
  echo "drop_mv = $&drop_mv"
  echo "g3_drift_mv = $&g3_drift_mv"
else
  echo "drop: measures failed"
  quit 1
end
.endc
.end
