* Artrise gated domain: PRBS7 generator and its decoupling
.subckt domain VVDD VGND clk rst_n prbs

* clock entry
* a clkbuf_1 loads the always-on clock with one gate and drives seven CLK pins (about 15 fF)
xck clk VGND VGND VVDD VVDD ck sky130_fd_sc_hd__clkbuf_1

* feedback, x^7 + x^6 + 1
* XNOR keeps the all-zero reset state legal, so all ones is the lock-up state
xfb q6 q7 VGND VGND VVDD VVDD d1 sky130_fd_sc_hd__xnor2_1

* shift register, reset to zero by rst_n
* dfrtp_1 is the smallest flop with an asynchronous active-low reset
xq1 ck d1 rst_n VGND VGND VVDD VVDD q1 sky130_fd_sc_hd__dfrtp_1
xq2 ck q1 rst_n VGND VGND VVDD VVDD q2 sky130_fd_sc_hd__dfrtp_1
xq3 ck q2 rst_n VGND VGND VVDD VVDD q3 sky130_fd_sc_hd__dfrtp_1
xq4 ck q3 rst_n VGND VGND VVDD VVDD q4 sky130_fd_sc_hd__dfrtp_1
xq5 ck q4 rst_n VGND VGND VVDD VVDD q5 sky130_fd_sc_hd__dfrtp_1
xq6 ck q5 rst_n VGND VGND VVDD VVDD q6 sky130_fd_sc_hd__dfrtp_1
xq7 ck q6 rst_n VGND VGND VVDD VVDD q7 sky130_fd_sc_hd__dfrtp_1

* observed output
* buf_1 keeps the probe and its wire off the feedback node
xob q7 VGND VGND VVDD VVDD prbs sky130_fd_sc_hd__buf_1

* decoupling, 20 pF
* 30 um x 30 um is the largest legal plate, 2 fF/um2 over 30.15 um x 30.15 um gives 1.818 pF, so 11 plates make 20.0 pF
xc1 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 VVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
