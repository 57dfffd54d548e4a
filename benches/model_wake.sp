Artrise wake from sleep on the Verilog-A model, sequencer in d_cosim
.include $ROOT/benches/model_core.spice
.include $ROOT/benches/supply.spice

* neighbour lane, 10 mA at the corner's supply
rnb vddl vgnd {vdd/10m}

* bench clock, reset and wake through 50 ohm with 100 ps edges, wake at 20 ns
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 6n 0 6.1n {vdd})
rrst rsts rst_n 50
vwk wks 0 pwl(0 0 19.95n 0 20.05n {vdd})
rwk wks wake 50

* sequencer
abin [clk rst_n wake ms_start_q ms_end_q] [d_clk d_rst d_wake d_start d_end] adc_half
aseq [d_clk d_rst d_wake d_start d_end] [d_det d_nl d_arm d_post d_ready d_timeout] fsm
about [d_det d_nl d_arm d_post d_ready d_timeout] [s_det s_nl s_arm s_post s_ready timeout] dac_rail
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dac_rail dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1e-15)
.model fsm d_cosim simulation="ivlng" sim_args=["./sequencer.vvp"] delay=200p

* the sequencer's pin buffers, as in the wake bench
xb1 s_det vgnd vgnd vddl vddl det_en sky130_fd_sc_hd__buf_1
xb2 s_nl vgnd vgnd vddl vddl nl_on sky130_fd_sc_hd__buf_1
xb3 s_arm vgnd vgnd vddl vddl arm sky130_fd_sc_hd__buf_1
xb4 s_post vgnd vgnd vddl vddl post_on sky130_fd_sc_hd__buf_1
xb5 s_ready vgnd vgnd vddl vddl ready sky130_fd_sc_hd__buf_1
xb6 ms_start vgnd vgnd vddl vddl ms_start_q sky130_fd_sc_hd__buf_1
xb7 ms_end vgnd vgnd vddl vddl ms_end_q sky130_fd_sc_hd__buf_1

xcore vddl vdda vgnd vvdd iref det_en nl_on arm post_on ms_start ms_end artrise_model

* gated domain, discharged after a long sleep
ndom vvdd vgnd clk ready model_domain
.ic v(vvdd)=0

* Gear integration: with the trapezoidal rule the step collapsed at the first MS_END edge at tt,
* on the bridge of the sequencer's outputs
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save wake clk ready ms_start ms_end vvdd vgnd vddl timeout vda#branch xcore.g1 xcore.vbp_nl xcore.g3 xcore.vddl_hdr xcore.vvdd_hdr
tran 20p 160n 0 50p
let i_vdda = vda#branch
wrdata model_wake.dat wake clk ready ms_start ms_end vvdd vgnd vddl i_vdda xcore.g1 xcore.vbp_nl xcore.g3 xcore.vddl_hdr xcore.vvdd_hdr
.endc
.end
