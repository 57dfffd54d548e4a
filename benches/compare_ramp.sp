Single-ramp reference header: M3's gate ramped by one weak inverter
.include $ROOT/netlists/compare_ramp.spice
.include $ROOT/benches/compare_lane.sp
* the search in make compare found 0.948 um, and sets each of its own steps with --at
.param ramp_width=0.948

xdrv vddl vgnd wake g3 compare_ramp width={ramp_width}

.control
set num_threads=1
save wake clk ready vvdd vgnd vddl prbs g3 @rbd[i]
tran 20p 280n 0 50p
let i_hdr = @rbd[i]
set wr_singlescale
set wr_vecnames
wrdata wake.dat wake clk ready vvdd vgnd vddl prbs g3 i_hdr
.endc
.end
