* Artrise header replica: copies of the header's segments, for reading their currents
* Device for device as netlists/header.spice, and kept in step with it. The bench drives every
* terminal from a copy of the header's own node voltages, so the replica draws nothing from the
* circuit and its currents read the same whether the header is a schematic or extracted.
.subckt header_replica VDDL VVDD g1 g2 g3
xm1 VVDD g1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16
xm2 VVDD g2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=60
+ ad=17.4 as=17.98 pd=137.4 ps=141.98
xm3a VVDD g3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=25
+ ad=75.4 as=75.4 pd=527.54 ps=527.54
xm3b VVDD g3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=25
+ ad=75.4 as=75.4 pd=527.54 ps=527.54
xm3c VVDD g3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=25
+ ad=75.4 as=75.4 pd=527.54 ps=527.54
xm3d VVDD g3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=25
+ ad=75.4 as=75.4 pd=527.54 ps=527.54
xm3e VVDD g3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=25
+ ad=75.4 as=75.4 pd=527.54 ps=527.54
.ends
