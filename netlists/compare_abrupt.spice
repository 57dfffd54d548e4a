* Abrupt reference header driver: one strong inverter on M3's gate
.subckt compare_abrupt VDDL VGND wake g3

* 40 um of nfet sinks about 20 mA, so the 5 pF of M3's gate falls in well under 1 ns
xn g3 wake VGND VGND sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xp g3 wake VDDL VDDL sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
.ends
