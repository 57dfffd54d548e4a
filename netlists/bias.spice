* Artrise bias: reference mirror, detector tails, reference currents and the M2 gate bias
.subckt bias VDDA VGND iref det_en nl_on vbp_nl tail_start tail_end ref1 ref2

* nl_on complement
* 0.84/0.42 at L = 0.18: fast edges for the switches, 0.14 nA/um of leakage held off in sleep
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
* vp1 starts from VDDA and must fall past a pfet threshold before ref1 gets any current. At
* 5 uA the drawn line took 4 ns at ss to get there, which set bias_settle, so the line runs at
* 15 uA into a 3:1 diode.
* three unit fingers, 15 uA
xr1m r1 iref VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.435 as=0.58 pd=3.87 ps=5.16
* minimum switch
xr1s vp1 det_en r1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* three 1/0.5 fingers at 15 uA
xr1d vp1 vp1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=3 ad=0.435 as=0.58 pd=3.87 ps=5.16
* 1:3 copy, 5 uA into ref_start (references budget 10 uA)
xr1o ref1 vp1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum park device, holds vp1 at VDDA in sleep
xr1p vp1 det_en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference start pulse
* ref1 decays toward VGND and ref2 drifts toward VDDA in a long sleep; at 5 uA they would
* take 10 to 20 ns to return, so an unratioed pulse moves both most of the way and the diodes
* take the rest. The pulse must end close to its best length at each corner, because the
* short MS_START tail follows ref1's overshoot or shortfall into bias_settle, and that length
* is longest at ss and shortest at ff, as the raw pull-up's strength. ep is held at VDDA in sleep
* and discharged through a long nfet on det_en into a MIM, so the length follows nfet strength
* and the MIM, not the wiring, sets the capacitance: about 1.5, 2.2 and 1.1 ns at tt, ss and ff.
xe1 ep det_en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2 ep det_en VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4x4 MIM, about 35 fF, top plate on VDDA, so it holds no charge in sleep; with 10 fF of
* wiring on ep bias_settle stays under 2.1 ns
xec VDDA ep sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* logic-size NAND and inverter, dp = det_en & ep
xe5 dp_b det_en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe6 dp_b ep VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe7 dp_b det_en e3 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe8 e3 ep VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe9 dp dp_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe10 dp dp_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.8 pull-up, some tens of uA into ref1 during the pulse
xe11 ref1 dp_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.7 pull-down, about 70 uA out of ref2 during the pulse (tt); ref2 ends the pulse a
* little low and the diode lifts it back in a few ns
xe12 ref2 dp VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M2 gate diode
* M2's gate moves in two phases. Three charge-sharing steps carry it across the dead band, where
* M2 does not yet conduct, and the diode's sinks then switch on along a delay line, each step
* smoothed by the diode's pole, so that M2's current ramps up rather than steps.
* 10 um in five 2 um fingers, the 2/0.25 of one M2 finger (60 fingers), so 125 uA here gives
* 1.5 mA in M2; at 125 uA the pole of the diode and M2's 0.25 pF gate is near 0.3 ns
xdm vbp_nl vbp_nl VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd vbp_nl vbp_nl VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* diode sinks
* six groups of unit fingers, 125 uA in all, each behind its own switch on a tap of the ramp line;
* switches at about 0.8 um per uA, because vbp_nl sits only 0.33 V above VGND at ss
* eight unit fingers, 40 uA from nl_on itself: at ss the steps leave M2's gate some 0.25 V short
* of conduction, and 20 uA here left m2_settle at 4.13 ns
xs0m s0 iref VGND VGND sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xs0s vbp_nl nl_on s0 VGND sky130_fd_pr__nfet_01v8 w=6.4 l=0.18 ad=1.856 as=1.856 pd=13.38 ps=13.38
* four unit fingers each, 20 uA on taps 1 to 3
xs1m s1 iref VGND VGND sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xs1s vbp_nl t1 s1 VGND sky130_fd_pr__nfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=7.38 ps=7.38
xs2m s2 iref VGND VGND sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xs2s vbp_nl t2 s2 VGND sky130_fd_pr__nfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=7.38 ps=7.38
xs3m s3 iref VGND VGND sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xs3s vbp_nl t3 s3 VGND sky130_fd_pr__nfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=7.38 ps=7.38
* three unit fingers, 15 uA on tap 4, and two, the last 10 uA, on tap 5: the sum reaches 90%
* at tap 4, so the last tap adds no settling time
xs4m s4 iref VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.435 as=0.58 pd=3.87 ps=5.16
xs4s vbp_nl t4 s4 VGND sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.78 ps=5.78
xs5m s5 iref VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs5s vbp_nl t5 s5 VGND sky130_fd_pr__nfet_01v8 w=1.6 l=0.18 ad=0.464 as=0.464 pd=3.98 ps=3.98

* ramp line
* Each tap follows the one before by one starved edge in either direction, so the sinks step up
* after nl_on rises and step down again, in the same order, after it falls. On the way up the inner
* node falls through a unit finger on the mirror line, so the step is C V / I with I fixed by iref
* and V the drop to a mid-supply threshold; it grows with VDDA, so the ramp runs longer at ff than
* at ss. On the way down a long pfet starves the inner node's rise.
* stage 1: three unit fingers starve the fall, 15 uA; 0.42/4 starves the rise
xl1a q1 nl_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1b u1 nl_on q1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1c u1 nl_on v1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1d v1 iref VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.435 as=0.58 pd=3.87 ps=5.16
xl1e t1 u1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1f t1 u1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stages 2 to 5 as stage 1
xl2a q2 t1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2b u2 t1 q2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2c u2 t1 v2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2d v2 iref VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.435 as=0.58 pd=3.87 ps=5.16
xl2e t2 u2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2f t2 u2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3a q3 t2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3b u3 t2 q3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3c u3 t2 v3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3d v3 iref VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.435 as=0.58 pd=3.87 ps=5.16
xl3e t3 u3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl3f t3 u3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl4a q4 t3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl4b u4 t3 q4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl4c u4 t3 v4 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl4d v4 iref VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.435 as=0.58 pd=3.87 ps=5.16
xl4e t4 u4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl4f t4 u4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl5a q5 t4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl5b u5 t4 q5 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl5c u5 t4 v5 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl5d v5 iref VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.435 as=0.58 pd=3.87 ps=5.16
xl5e t5 u5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl5f t5 u5 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dead-band steps
* M2's gate crosses the dead band in three charge-sharing steps, each into a small reservoir on
* VDDA that sleep leaves empty, so the dead band's charge circulates between VDDA and M2's
* source and never reaches the package. The steps' share of the swing is fixed while the band
* is not (0.65 V of 1.98 V at ff, 1.07 V of 1.62 V at ss), so they are sized to stay inside the
* band at ff and the sinks cross the rest at ss.
* pn: nl_on's complement for the steps alone, so that its edge is not slowed by the park delay
xgi pn nl_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgj pn nl_on VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* first step: 40 fF of MIM against the gate's 100 fF in the dead band, through a transmission
* gate so that it shares fully at every corner
xjs vbp_nl pn jr VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjn vbp_nl nl_on jr VGND sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjc VDDA jr sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* 0.42/4 resets: the reservoirs empty over some tens of ns after nl_on falls
xjz jr nl_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* step timing
* da and db follow nl_on by about 0.3 and 0.6 ns, each through a starved fall on the mirror line,
* so that each step lands before the next is taken and the package sees three smaller edges
xqa da_b nl_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqb da_b nl_on dv VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqc dv iref VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqd da da_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqe da da_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqf db_b da VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqg db_b da dw VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqh dw iref VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqi db db_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqj db db_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second and third steps: 25 fF each behind a 2 um nfet; the gate is still high enough there
* for the nfet alone to pass the share
xks vbp_nl da kr VGND sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkc VDDA kr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xkz kr nl_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms vbp_nl db mr VGND sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc VDDA mr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xmz mr nl_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* park
* 0.42/1 pull-up, independent of bias and det_en: it takes over once the ramp line has stepped
* the sinks down, and M2's current falls over 4 ns (ff) to 7 ns (ss)
xpk vbp_nl nl_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 um clamp pair, on once nl_on and the delayed d3 are both low: holds the gate hard at VDDA
xpc1 pc nl_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2 vbp_nl d3 pc VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
