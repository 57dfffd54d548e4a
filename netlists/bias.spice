* Artrise bias: reference mirror, detector tails, reference currents and the M2 gate bias
.subckt bias VDDA VGND iref det_en nl_on vbp_nl tail_start tail_end ref1 ref2

* local complements
* 0.84/0.42 at L = 0.18: fast edges for the switches, 0.14 nA/um of leakage held off in sleep
xi1 den_b det_en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2 den_b det_en VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3 nl_b nl_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi4 nl_b nl_on VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference mirror
* iref flows here in every state, from its own supply; two 1 um fingers at L = 0.5 put the
* line in moderate inversion (5 uA per finger), so the mirrors are narrow and their drain
* kicks into this node stay small
xdi iref iref VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* detector tails
* The drain-side switches keep each mirror gate on the line in sleep, so only the drain moves
* when det_en rises.
* 3/0.18, one finger, 11 to 19 uA (tails budget 40 uA). A copy's Vdsat is the line's gate
* voltage less its own threshold, and at 0.18 um the threshold is about 55 mV above the 0.5 um
* unit's, so Vdsat falls to about 100 mV at 85 C. At fs, 85 C REF1 is only about 0.55 V and
* the tail still sits some 20 to 30 mV in triode there. A 2 um copy gains another 17 mV at fs,
* but the smaller tail current takes MS_START's hysteresis to 49.4 mV at ss, 85 C, 1.98 V.
xts ts iref VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 6 um switch drops about 2 mV, which the ms_start tail cannot spare at low REF1
xss tail_start det_en ts VGND sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* four unit fingers, 20 uA; REF2 leaves the ms_end tail ample headroom
xte te iref VGND VGND sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* 2 um switch, about 10 mV at 20 uA
xse tail_end det_en te VGND sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ref2 sink
* one unit finger, 5 uA out of the lvt diode (references budget 10 uA)
xr2m r2 iref VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum switch, 5 uA
xr2s ref2 det_en r2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ref1 source
* one unit finger, 5 uA into a pfet diode
xr1m r1 iref VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum switch, 5 uA
xr1s vp1 det_en r1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/0.5 pair at 5 uA: small gate, so vp1 settles in under 1 ns from VDDA
xr1d vp1 vp1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1 copy, 5 uA into ref_start (references budget 10 uA)
xr1o ref1 vp1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum park device, holds vp1 at VDDA in sleep
xr1p vp1 det_en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference start pulse
* ref1 decays toward VGND and ref2 drifts toward VDDA in a long sleep; at 5 uA they would
* take 10 to 20 ns to return, so an unratioed pulse of about 2 ns moves both most of the
* way and the diodes take the rest
* 0.42/2 and 0.42/4: slow stage that sets the pulse length
xe1 e1 den_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2 e1 den_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* logic-size inverter and NAND, dp = det_en & !e1
xe3 e2 e1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe4 e2 e1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe5 dp_b det_en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe6 dp_b e2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe7 dp_b det_en e3 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe8 e3 e2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe9 dp dp_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe10 dp dp_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/1 pull-up, some tens of uA into ref1 during the pulse
xe11 ref1 dp_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.7 pull-down, about 70 uA out of ref2 during the pulse (tt); ref2 ends the pulse a
* little low and the diode lifts it back in a few ns
xe12 ref2 dp VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M2 gate diode
* 2/0.25 matches one 2 um finger of M2 (60 fingers), so 25 uA here gives 1.5 mA in M2
xdm vbp_nl vbp_nl VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* five unit fingers, 25 uA (vbp_nl budget)
xvm vm iref VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=5 ad=0.58 as=1.16 pd=5.16 ps=10.32
* 4 um switch: vbp_nl sits only 0.34 V above VGND at ss, so the stack must drop little
xvs vbp_nl nl_on vm VGND sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park delay
* d1 is nl_on delayed by about 5 ns (ff) to 13 ns (ss), for the clamp below
xw1 d1 nl_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 8 pull-down makes the falling delay as long as the rising one
xw2 d1 nl_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/1 gate capacitance on d1 sets the delay
xwc VGND d1 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* logic-size inverters squaring the slow edge
xw3 d2 d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw4 d2 d1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5 d3 d2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw6 d3 d2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost window
* Closing the window steps M2's current up by 10 to 14% for about 0.1 ns. The window closes
* 16 ns (ff) to 32 ns (ss) after nl_on, once VVDD's rise has taken M2 further than that below
* its early plateau, so the step sets neither M2's peak nor its settling figure. Closing at
* nl_on's fall instead rang VGND at ready with the boost's 100 uA and raised VVDD's dip at ff.
* precharged while nl_on is low, then discharged into 4.5/3.5 of gate through about 150 kohm of
* poly; a long nfet here lost so much current with temperature that the window closed 10.8 ns
* after nl_on at ff, -40 C, with M2 still on its plateau
xq1 wn nl_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2 wn nl_on wq VGND sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* high_po rather than xhigh_po, whose temperature coefficient ngspice drops
xq3 wq VGND VGND sky130_fd_pr__res_high_po w=0.35 l=147
xqc VGND wn VGND VGND sky130_fd_pr__nfet_01v8 w=4.5 l=3.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
* logic-size inverters squaring the slow edge
xq4 wo_b wn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq5 wo_b wn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq6 wo wo_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq7 wo wo_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bst = nl_on & wo (NAND, then 2/1 inverters that drive the 10 um transmission gate)
xw7 bn nl_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw8 bn wo VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw9 bn nl_on w1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw10 w1 wo VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw11 bst bn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw12 bst bn VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw13 bst_b bst VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw14 bst_b bst VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the sink switch follows bst_b; its 0.42/1 pull-down ends the sink about 0.5 ns after the gate opens
xw21 bsk bst_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw22 bsk bst_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw23 bsk_b bsk VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw24 bsk_b bsk VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M2 gate boost
* Four copies of the diode and of its sink pull M2's 0.25 pF gate down in about 3.5 ns and
* settle at the diode's own voltage. The sink pulls from bx, not from vbp_nl, and ends after
* the gate opens, so it then only discharges bx.
* four 2 um fingers of the diode (boost 100 uA)
xbd bx vbp_nl VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* 10 um transmission gate, so the boost diode stays diode-connected at 125 uA
xbn bx bst vbp_nl VGND sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbp bx bst_b vbp_nl VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
* twenty unit fingers, 100 uA during the window only
xbm bm iref VGND VGND sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
* four times the main switch, so the stack drops the same at four times the current
xbs bx bsk bm VGND sky130_fd_pr__nfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror kick cancellation
* The sink drains rise when nl_on and bsk switch on, and their fringe capacitance lifts the
* mirror line by 10 mV or more. Shorted-channel nfets driven by the complements pull it back
* by about as much, with the same fringe physics across the corners.
* 6 um against the 25 uA sink and the tails
xcn nl_b iref nl_b VGND sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 12 um against the 100 uA boost sink; 5 um left M2 settling 4% high
xcb bsk_b iref bsk_b VGND sky130_fd_pr__nfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58

* dead-band kick
* M2 conducts only in the last 0.3 to 0.4 V of its gate swing; a 100 fF step from kd skips
* much of the dead band above it but stays inside the band at every corner (0.6 V wide at ff)
* 0.42/8 source: kd rises over about 15 ns when nl_on falls, so the kick does not step M2 off
xk0 k0 VGND VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch in series with the slow source
xk1 kd nl_on k0 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 um pull-down: the kick edge is sharp when nl_on rises
xk2 kd nl_on VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkc kd vbp_nl sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* park
* 0.42/1 pull-up, independent of bias and det_en: M2's current falls over 4 ns (ff) to 7 ns (ss)
xpk vbp_nl nl_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 um clamp pair, on once nl_on and the delayed d3 are both low: holds the gate hard at VDDA
xpc1 pc nl_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2 vbp_nl d3 pc VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
