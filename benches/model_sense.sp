Artrise model fit: detector trip points, hysteresis and delay with their references and bias
.include $ROOT/netlists/artrise_sense.spice

vda vdda 0 {vdd}
vrs rsup 0 {vdd}
irs rsup iref 10u
rrs rsup iref 10meg
crs iref 0 1p

* enables through 50 ohm with 100 ps edges and the sequencer's pin buffers
ven ens 0 pwl(0 0 5n 0 5.1n {vdd})
ren ens s_det 50
rnl ens s_nl 50
* the buffers sit on VDDL, outside the VDDA current
vpn vpin 0 {vdd}
xb1 s_det 0 0 vpin vpin det_en sky130_fd_sc_hd__buf_1
xb2 s_nl 0 0 vpin vpin nl_on sky130_fd_sc_hd__buf_1

* VVDD up and down across both trip points at 0.05, 0.1 and 0.2 V/ns, into the rail's own
* 20 pF; 0.2 V lies below REF1 at every corner
.param ts1={(vdd-0.2)/0.05e9} ts2={(vdd-0.2)/0.1e9} ts3={(vdd-0.2)/0.2e9}
vvs vvs 0 pwl(0 0.2 20n 0.2 {20n+ts1} {vdd} {28n+ts1} {vdd} {28n+2*ts1} 0.2 {36n+2*ts1} 0.2
+ {36n+2*ts1+ts2} {vdd} {44n+2*ts1+ts2} {vdd} {44n+2*ts1+2*ts2} 0.2 {52n+2*ts1+2*ts2} 0.2
+ {52n+2*ts1+2*ts2+ts3} {vdd} {60n+2*ts1+2*ts2+ts3} {vdd} {60n+2*ts1+2*ts2+2*ts3} 0.2)
rvs vvs vvdd 1
cvs vvdd 0 20p

xsense vdda 0 vvdd iref det_en nl_on vbp_nl ms_start ms_end artrise_sense

* each output drives its pin buffer, as in the core
xbs ms_start 0 0 vpin vpin ms_start_q sky130_fd_sc_hd__buf_1
xbe ms_end 0 0 vpin vpin ms_end_q sky130_fd_sc_hd__buf_1
* the start latch input beside the header, about 100 um of met1
rms ms_start ms_start_w 12
cms ms_start_w 0 12f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vvdd ms_start ms_end vbp_nl iref det_en
tran 20p 200n
wrdata sense.dat v(vvdd) v(ms_start) v(ms_end) v(vbp_nl) v(iref) v(det_en)
.endc
.end
