Artrise sleep current, VVDD held at VGND through 1 kohm
.include $ROOT/netlists/artrise_sense.spice
.include $ROOT/netlists/artrise_core.spice

.include $ROOT/benches/supply.spice

* SLEEP control levels through the sequencer's output buffers
vsl sl 0 0
rss sl sls 50
xb1 sls vgnd vgnd vddl vddl det_en sky130_fd_sc_hd__buf_1
xb2 sls vgnd vgnd vddl vddl nl_on sky130_fd_sc_hd__buf_1
xb3 sls vgnd vgnd vddl vddl arm sky130_fd_sc_hd__buf_1
xb4 sls vgnd vgnd vddl vddl post_on sky130_fd_sc_hd__buf_1
xb5 ms_start vgnd vgnd vddl vddl ms_start_q sky130_fd_sc_hd__buf_1
xb6 ms_end vgnd vgnd vddl vddl ms_end_q sky130_fd_sc_hd__buf_1

xcore vddl vdda vgnd vvdd iref det_en nl_on arm post_on ms_start ms_end artrise_core

* a leaky lane: the domain with its clock and reset held low, VVDD pulled to VGND
xdom vvdd vgnd sls sls prbs domain
rleak vvdd vgnd 1k

.control
set num_threads=1
save vbrd#branch vda#branch vvdd
tran 2n 1u
meas tran ivdd avg vbrd#branch from=0.8u to=1u
meas tran ivdda avg vda#branch from=0.8u to=1u
meas tran vvdd_end avg vvdd from=0.8u to=1u
if ivdd < 0
  let sleep_ua = -ivdd*1e6
  let sleep_vdda_ua = ivdda*1e6
  let vvdd_sleep_mv = vvdd_end*1000
  echo "sleep_ua = $&sleep_ua"
  echo "sleep_vdda_ua = $&sleep_vdda_ua"
  echo "vvdd_sleep_mv = $&vvdd_sleep_mv"
else
  echo "sleep: supply current measure failed"
  quit 1
end
.endc
.end
