* Single-ramp reference header driver: one weak inverter on M3's gate
.subckt compare_ramp VDDL VGND wake g3 width=0.948

* pull-down: a long nfet in saturation discharges M3's gate at a nearly constant current;
* width is what scripts/compare.py searches for, one finger of L = 2 um
xn g3 wake VGND VGND sky130_fd_pr__nfet_01v8 w={width} l=2
+ ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
* pull-up: holds M3 off in sleep
xp g3 wake VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
