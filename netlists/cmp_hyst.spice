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
* lvt 2/0.5: Vsg stays near 0.9 V at ss and sf, so the pair keeps its drain headroom with
* inn at REF2; with the pair this gives about 4.3 mV of offset sigma at tt
xld mir mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo oa mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis
* While out is low a third copy of the load doubles the pull-up on oa, so the rising trip needs
* the pair split 2:1, about 35 to 45 mV above inn; the falling trip stays at inn.
xhm hx mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum switch, driven by out
xhs oa out hx VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
* minimum pull-ups: with en low both OTA nodes sit at VDDA, out is held low by the inverter and
* no current flows (the tail is switched off in the bias); when en rises the pair can only pull
* oa down toward its final state, so out does not glitch
xpd1 mir en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 oa en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* 3/0.18 pfet: drives the buffer, the start latch and 100 um of wire fast enough that the
* MS_START delay at ss is 1.85 ns rather than 2.2 ns with 1 um
xip out oa VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.42/1 nfet: weak, so the switching point sits near VDDA - 0.85 V and the crowbar peaks
* at 6.5 uA (tt, 18 uA ff)
xin out oa VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
