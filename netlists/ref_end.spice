* Artrise MS_END reference: one lvt nfet threshold below VDDA
.subckt ref_end VDDA VGND ref2

* 40/2 at 5 uA in four fingers, weak inversion: REF2 sits 0.38 to 0.51 V below VDDA (1.36 V tt,
* 1.11 V ss, 1.60 V ff). The body is tied to the source in its own p-well (deep n-well), because
* with the body at VGND the lvt threshold rises by 0.15 to 0.2 V at this source voltage and the
* trip gap at ss falls below 100 mV.
xm1 VDDA VDDA ref2 ref2 sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends
