Abrupt reference header: M3 switched by one strong inverter
.include $ROOT/netlists/compare_abrupt.spice
.include $ROOT/benches/compare_lane.sp

xdrv vddl vgnd wake g3 compare_abrupt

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
