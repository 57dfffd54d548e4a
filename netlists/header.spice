* Artrise header: pre-boost, noise-limit and post-boost segments
.subckt header VDDL VVDD g1 g2 g3

* pre-boost M1: 5 um adds about 0.7 mA at tt with the gate at VGND (0.4 mA ss, 1 mA ff),
* small enough that it is off again before VVDD reaches REF2 at tt and ff;
* L = 0.18 keeps its sleep leakage in the 0.14 nA/um class
xm1 VVDD g1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16

* noise-limit M2: 60 times the 2 um bias diode at the same L, 1.5 mA;
* L = 0.25 keeps the gate near 0.25 pF, so a gentle boost settles it within 4 ns;
* its sleep leakage does not show in the 0.3 uA at ff, 85 C
xm2 VVDD g2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=60
+ ad=17.4 as=17.98 pd=137.4 ps=141.98

* post-boost M3: 2500 um for about 2 ohm at ss, -40 C, so the drop with the drawn buses keeps
* 15% margin at 10 mA;
* L = 0.18 for 0.3 uA of leakage at ff, 85 C
* the kit's models stop at 1 mm of width, so M3 is five 500 um devices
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
