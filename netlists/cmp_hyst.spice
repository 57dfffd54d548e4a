* Artrise detector: lvt-input OTA, hysteresis and output inverter, powered down by en
.subckt cmp_hyst VDDA VGND inp inn tail en out

* input pair
* 14/0.38 in two fingers: 5.3 um2 each for about 3.3 mV of the 5 mV offset sigma, W/L = 37
* for a low Vgs at the 0.55 V input common mode of MS_START; W is held down because the
* fringe capacitance of the inp drain dominates the output node and so the delay.
* L is 0.38 rather than 0.375 because the kit's generator centres the gate on the 5 nm grid.
xpn mir inn tail VGND sky130_fd_pr__nfet_01v8_lvt w=14 l=0.38 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpp oa inp tail VGND sky130_fd_pr__nfet_01v8_lvt w=14 l=0.38 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* mirror load
* lvt 3/0.5: Vsg stays near 0.9 V at ss and sf, so the pair keeps its drain headroom with
* inn at REF2. At 2 um the loads needed 0.37 V of Vdsat at fs, 85 C, which left xlo in
* triode just before the trip once the inverter switched closer to VDDA.
xld mir mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo oa mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* hysteresis
* While out is low a third copy of the load nearly doubles the pull-up on oa, so the rising trip
* needs the pair split about 1.9:1; the falling trip stays at inn. 3.3 um holds the smallest
* hysteresis over 20 seeds at ss at 30.3 mV (3.1 um read 29.7 mV once the bias grew) and the
* largest at the crossings at 49.4 mV (3.4 um read 50.05 mV at ss, 85 C, 1.98 V).
xhm hx mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
* minimum lvt switch, driven by out. Its source sits near the inverter's switching point, which
* was 0.67 V at sf, -40 C, 1.62 V with a pfet_01v8 inverter; a minimum pfet_01v8 switch barely
* conducted there and cut the copy's current, so the hysteresis followed the corner as well as kT/q.
* 1 um instead of 0.42 um added 0.16 ns to the MS_START delay at tt.
xhs oa out hx VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
* minimum pull-ups: with en low both OTA nodes sit at VDDA, out is held low by the inverter and
* no current flows (the tail is switched off in the bias); when en rises the pair can only pull
* oa down toward its final state, so out does not glitch
xpd1 mir en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 oa en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* lvt 2/0.42 pfet: switches 0.44 to 0.9 V below VDDA. oa cannot fall below the MS_END tail
* node, which sits about 1.05 V below VDDA at sf, -40 C, 1.98 V, where a 3/0.18 pfet_01v8
* switched at 0.9 V and MS_END barely tripped. L = 0.42 rather than 0.35 keeps the switching
* point low enough for xlo to stay saturated before the trip at fs, 85 C.
xip out oa VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.42 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42/1 nfet: weak, so the crowbar stays small while oa crosses the switching point
xin out oa VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
