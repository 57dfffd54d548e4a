Artrise model fit: gate ramps of M1, M2 and M3 into the header, from the sequencer's pins
.include $ROOT/netlists/artrise_sense.spice
.include $ROOT/netlists/artrise_core.spice

vdl vddl 0 {vdd}
vrs rsup 0 {vdd}
irs rsup iref 10u
rrs rsup iref 10meg
crs iref 0 1p

* sequencer pins through 50 ohm with 100 ps edges and the pin buffers
* det_en and nl_on at 5 ns; arm 9 to 30 ns, ended by the time limit; arm again at 40 ns, ended by
* MS_START when VVDD steps up at 43 ns; post_on 65 to 100 ns; nl_on falls at 95 ns, and det_en at
* 130 ns, once the M2 gate diode's sinks have retired (21 ns at ss); the run goes on to 300 ns,
* because M3's gate takes over 100 ns to rise at ss
vdn dns 0 pwl(0 0 5n 0 5.1n {vdd} 130n {vdd} 130.1n 0)
vnl nls 0 pwl(0 0 5n 0 5.1n {vdd} 95n {vdd} 95.1n 0)
var ars 0 pwl(0 0 9n 0 9.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 55n {vdd} 55.1n 0)
vpo pos 0 pwl(0 0 65n 0 65.1n {vdd} 100n {vdd} 100.1n 0)
rdn dns s_det 50
rnl nls s_nl 50
rar ars s_arm 50
rpo pos s_post 50
xb1 s_det 0 0 vddl vddl det_en_pin sky130_fd_sc_hd__buf_1
xb2 s_nl 0 0 vddl vddl nl_on_pin sky130_fd_sc_hd__buf_1
xb3 s_arm 0 0 vddl vddl arm sky130_fd_sc_hd__buf_1
xb4 s_post 0 0 vddl vddl post_on sky130_fd_sc_hd__buf_1
xb6 ms_start 0 0 vddl vddl ms_start_q sky130_fd_sc_hd__buf_1
xb7 ms_end 0 0 vddl vddl ms_end_q sky130_fd_sc_hd__buf_1

* VVDD held below REF1 for the time limit, between the trip points for MS_START, and near VDD
* for M3
vvs vvs 0 pwl(0 0.3 43n 0.3 43.1n {vdd-0.45} 60n {vdd-0.45} 60.1n {vdd-0.05})
rvs vvs vvdd 1
cvs vvdd 0 20p

* det_en and nl_on into the core through ammeters, for the charge that the bias draws on each
vme det_en_pin det_en 0
vmn nl_on_pin nl_on 0

* VDDA through an ammeter, for the bias current with M2's gate on vbp_nl
vda vddl vdda 0
xcore vddl vdda 0 vvdd iref det_en nl_on arm post_on ms_start ms_end artrise_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save det_en nl_on arm post_on ms_start xcore.g1 xcore.vbp_nl xcore.g3 vda#branch vme#branch vmn#branch
tran 20p 300n
let i_vdda = vda#branch
let i_det = vme#branch
let i_nl = vmn#branch
wrdata drivers.dat v(det_en) v(nl_on) v(arm) v(post_on) v(ms_start) v(xcore.g1) v(xcore.vbp_nl) v(xcore.g3) i_vdda i_det i_nl
.endc
.end
