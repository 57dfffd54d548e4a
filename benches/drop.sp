Artrise header drop, ACTIVE held for 2 us at 10 mA
.include $ROOT/netlists/artrise_sense.spice
.include $ROOT/netlists/artrise_core.spice

.include $ROOT/benches/supply.spice

* ACTIVE control levels through the sequencer's output buffers
vact act 0 {vdd}
rsl act acts 50
vsl sl 0 0
rss sl sls 50
xb1 sls vgnd vgnd vddl vddl det_en sky130_fd_sc_hd__buf_1
xb2 sls vgnd vgnd vddl vddl nl_on sky130_fd_sc_hd__buf_1
xb3 sls vgnd vgnd vddl vddl arm sky130_fd_sc_hd__buf_1
xb4 acts vgnd vgnd vddl vddl post_on sky130_fd_sc_hd__buf_1
xb5 ms_start vgnd vgnd vddl vddl ms_start_q sky130_fd_sc_hd__buf_1
xb6 ms_end vgnd vgnd vddl vddl ms_end_q sky130_fd_sc_hd__buf_1

xcore vddl vdda vgnd vvdd iref det_en nl_on arm post_on ms_start ms_end artrise_core

* lane load: 10 mA beside the domain, whose clock and reset are held low
iload vvdd vgnd 10m
xdom vvdd vgnd sls sls prbs domain

.control
set num_threads=1
save vddl vvdd vgnd xcore.g3
tran 1n 2u
meas tran vddl_end avg vddl from=1.9u to=2u
meas tran vvdd_end avg vvdd from=1.9u to=2u
meas tran g3_end avg xcore.g3 from=1.9u to=2u
meas tran g3_early avg xcore.g3 from=0.1u to=0.2u
if vddl_end > 0 and vvdd_end > 0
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
