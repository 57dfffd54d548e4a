* Artrise segment driver: MS_START latch and ramped gate drives for M1 and M3
.subckt seg_driver VDDL VGND arm post_on ms_start g1 g3

* M1 time limit
* At ss the trip gap is crossed within the MS_START delay, so M1 could not be off by REF2
* if only MS_START ended it. late rises a fixed time after arm and ends M1 as MS_START does.
* precharge while disarmed
xt1 tn arm VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The discharge runs through a poly resistor. A long nfet's current fell so far with temperature
* that the limit came 10.8 ns after arm at ss, 85 C and 4.1 ns at ff, -40 C.
xt2 tn arm tx VGND sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 55 kohm of high_po; xhigh_po would be shorter, but ngspice drops its temperature
* coefficient, so its timing would not be what silicon gives
xt3 tx VGND VGND sky130_fd_pr__res_high_po w=0.35 l=54.5
* 3/3.5 of gate: late rises 6.6 ns after arm at tt, 9.8 ns at ss and 5.2 ns at ff
xtc VGND tn VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=3.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* trip near the nfet threshold, whose higher value at ss offsets part of the resistor's high corner
xt4 ta tn VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt5 ta tn VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* logic-size inverters squaring the slow edge
xt6 tb ta VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt7 tb ta VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt8 late tb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt9 late tb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start latch
* seen_b = !(arm & (ms_start | late | seen)): set by ms_start or late while armed, cleared by arm itself
xl1 seen_b ms_start lp1 VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl9 lp1 late lp2 VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 lp2 seen VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3 seen_b arm VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl4 seen_b ms_start ln1 VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl5 seen_b seen ln1 VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl10 seen_b late ln1 VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl6 ln1 arm VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl7 seen seen_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl8 seen seen_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* M1 enable: m1_on = arm & !seen
xa1 m1_off arm VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa2 m1_off seen_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa3 m1_off arm an1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa4 an1 seen_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa5 m1_on m1_off VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa6 m1_on m1_off VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* M1 gate drive
* long-channel limiters set the slew without the bias, so the ramp also runs with det_en low
* pull-down: nfet 0.42/2 at full gate drive, about 25 uA at every corner
xd1 g1 m1_on dn1 VGND sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 dn1 VDDL VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-up: an nfet follower lifts the gate to about VDDL minus one nfet threshold with a
* current that moves little over the corners, so the 3 ns turn-off ramp hardly moves with process;
* 0.42/2 keeps the fall over 3 ns at sf, -40 C and 1.62 V, where M1 peaks at only 300 uA
* and the gate has little way to go before M1 is off
xd3 g1 m1_off dp1 VGND sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 dp1 VDDL VDDL VGND sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* keeper: completes the swing to VDDL and holds it, 3 uA tt
xd9 g1 m1_on dk1 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd10 dk1 VGND VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ramp capacitor: a pfet whose channel forms only below VDDL minus one threshold,
* so the gate crosses the dead band quickly and the conducting band slowly (150 fF there)
xc1 VDDL g1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=5 l=3.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* M3 gate drive
* About 5 pF of gate at 2500 um. Before M3 conducts, every step of its gate couples charge through
* M3's overlap into VVDD, which only M2 holds then, so both limiters are slow: 2/1 takes the gate to
* 0.15 V in about 20 ns at ss, and the dip that the pull-down makes on a VVDD that is already up
* follows its current. 4/1 brings the gate within 20 mV of VDDL 95 ns after a sleep at tt and 137 ns
* at ss, -40 C, and the sequencer keeps M2 on for the first 148 ns, so the charge returns to VDDL and
* M3's reverse current stays small.
xi1 post_b post_on VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2 post_b post_on VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3 post_c post_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4 post_c post_b VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 g3 post_c dn3 VGND sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd6 dn3 VDDL VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7 g3 post_c dp3 VDDL sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd8 dp3 VGND VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
