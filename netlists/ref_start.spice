* Artrise MS_START reference: one PMOS threshold above VGND
.subckt ref_start ref1 VGND

* 3/0.15 at 5 uA: minimum length so REF1 tracks the domain's pfets (0.74 V tt, 0.93 V ss,
* 0.56 V ff); 0.45 um2 gives about 9 mV of sigma, inside the 170 mV trip gap at ss
xm1 VGND VGND ref1 ref1 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
