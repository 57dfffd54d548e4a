* Artrise lane: package, neighbour, sources, sequencer and domain around the core
.include $ROOT/netlists/artrise_sense.spice
.include $ROOT/netlists/artrise_core.spice

.param t_sleep=1 t_reset=1 vvdd_start=0 sleep_for=12e-9 clock_held=0
* the earlier interrupt time as a node voltage, which the control section can read
vint t_interrupt 0 {min(t_sleep, t_reset)}

.include $ROOT/benches/supply.spice

* neighbour lane, 10 mA at the corner's supply
rnb vddl vgnd {vdd/10m}

* bench clock, reset and wake through 50 ohm with 100 ps edges
* wake is launched on the falling clock edge at 20 ns
* t_sleep drops wake for sleep_for (12 ns) and t_reset asserts rst_n for 8 ns; both default past the run
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 6n 0 6.1n {vdd} {t_reset-50e-12} {vdd} {t_reset+50e-12} 0 {t_reset+8e-9-50e-12} 0 {t_reset+8e-9+50e-12} {vdd})
rrst rsts rst_n 50
vwk wks 0 pwl(0 0 19.95n 0 20.05n {vdd} {t_sleep-50e-12} {vdd} {t_sleep+50e-12} 0 {t_sleep+sleep_for-50e-12} 0 {t_sleep+sleep_for+50e-12} {vdd})
rwk wks wake 50

* sequencer
abin [clk rst_n wake ms_start_q ms_end_q] [d_clk d_rst d_wake d_start d_end] adc_half
aseq [d_clk d_rst d_wake d_start d_end] [d_det d_nl d_arm d_post d_ready d_timeout] fsm
about [d_det d_nl d_arm d_post d_ready d_timeout] [s_det s_nl s_arm s_post s_ready timeout] dac_rail
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dac_rail dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1e-15)
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/artrise_cosim.vvp"] delay=200p

* bridges reach the core through the buffers of the sequencer's pins
xb1 s_det vgnd vgnd vddl vddl det_en sky130_fd_sc_hd__buf_1
xb2 s_nl vgnd vgnd vddl vddl nl_on sky130_fd_sc_hd__buf_1
xb3 s_arm vgnd vgnd vddl vddl arm sky130_fd_sc_hd__buf_1
xb4 s_post vgnd vgnd vddl vddl post_on sky130_fd_sc_hd__buf_1
xb5 s_ready vgnd vgnd vddl vddl ready sky130_fd_sc_hd__buf_1
xb6 ms_start vgnd vgnd vddl vddl ms_start_q sky130_fd_sc_hd__buf_1
xb7 ms_end vgnd vgnd vddl vddl ms_end_q sky130_fd_sc_hd__buf_1

xcore vddl vdda vgnd vvdd iref det_en nl_on arm post_on ms_start ms_end artrise_core

* domain clock gate on VDDL
* clock_held = 1 holds the domain's clock low while wake is low, as a user holds its inputs in sleep;
* otherwise the gate's enable sits at VDDL and the clock runs free in sleep
ren1 wake clk_en {clock_held ? 1 : 1e12}
ren2 vddl clk_en {clock_held ? 1e12 : 1}
xcg clk clk_en vgnd vgnd vddl vddl dclk sky130_fd_sc_hd__and2_1

* gated domain, released by ready; it starts discharged after a long sleep,
* or part charged (vvdd_start) after a short one
xdom vvdd vgnd dclk ready prbs domain
.ic v(vvdd)={vvdd_start}

