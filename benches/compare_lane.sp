* Reference header lane: package, neighbour, sources and domain of the wake bench around M3 alone
.param t_ready=66n

.include $ROOT/benches/supply.spice

* the bias that would sink iref is not here, so its source is parked in 10 kohm
rpark iref 0 10k

* neighbour lane, 10 mA at the corner's supply
rnb vddl vgnd {vdd/10m}

* bench clock and wake through 50 ohm with 100 ps edges, wake at 20 ns as in the wake bench
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rclk clks clk 50
vwk wks 0 pwl(0 0 19.95n 0 20.05n {vdd})
rwk wks wake 50

* ready from the bench at t_ready, through the same buffer as the sequencer's pin
vrdy rdys 0 pwl(0 0 {t_ready-50p} 0 {t_ready+50p} {vdd})
rrdy rdys s_ready 50
xb5 s_ready vgnd vgnd vddl vddl ready sky130_fd_sc_hd__buf_1

* Artrise's header with M1 and M2 held off, behind the drawn bus resistance of the core
xhdr vddl_hdr vvdd_hdr vddl vddl g3 header
rbd vddl vddl_hdr 0.404
rbv vvdd_hdr vvdd 0.404

xdom vvdd vgnd clk ready prbs domain
.ic v(vvdd)=0
