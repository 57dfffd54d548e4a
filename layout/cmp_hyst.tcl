# Detector OTA with hysteresis and output inverter, drawn from the kit's generators
load cmp_hyst

proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# The generator places by the lower-left corner of its bounding box, so the device is
# placed once, then put back with its own origin (the gate centre) on the given point.
proc device {name model x y params} {
  box 0 0 0 0
  set p [sky130::${model}_defaults]
  foreach {key value} $params { dict set p $key $value }
  magic::gencell sky130::$model $name {*}$p
  set cell [instance list celldef $name]
  select cell $name
  delete
  box ${x}um ${y}um ${x}um ${y}um
  getcell $cell child 0 0
  identify $name
  select clear
}

proc tap {diff contact x1 y1 x2 y2} {
  set yc [expr {($y1 + $y2) / 2.0}]
  rect $diff $x1 $y1 $x2 $y2
  rect li $x1 $y1 $x2 $y2
  rect m1 $x1 $y1 $x2 $y2
  rect $contact [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
  rect mcon [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
}

proc via1 {x y} {
  rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
  rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# horizontal metal2 track and vertical metal3 riser, 0.3 um wide
proc track {x1 x2 y} {
  rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
  rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
  via2 $x $y1
  via2 $x $y2
}

proc strip {x y1 y2} {
  rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# gate contact of a pfet, carried down to a via at y
proc gate_down {x y} {
  rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] 12.975
  via1 $x $y
}

proc label_on {name layer x1 y1 x2 y2 {port 0}} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
  if {$port > 0} { port make $port }
}

# Rows and tracks, in um. Each device has its source on the left and its drain on the right.
# The pair's gate contacts sit above it, every pfet's below it. The oa tracks are kept short
# and 0.5 um clear of their neighbours, because oa's capacitance sets the detector delay.
set rail_vgnd 0.25
set w_load 3
set w_copy 3.3
set w_inv 2
set l_inv 0.42
set load_top [expr {13.18 + $w_load}]
# the rail clears the taller of the load and the hysteresis copy by the diffusion spacing
set rail_vdda [expr {13.18 + max($w_load, $w_copy) + 0.8}]
set y_tail 2.5
set y_mir 4.8
set y_oa 7.0
set y_inn 9.3
set y_inp 10.1
set y_out_gate 11.6
set y_en 12.25
set y_pmir 13.4
set y_poa 14.2
set y_phx 15.0
set y_pout 15.8

# input pair, common centroid in one diffusion (inn, inp, inp, inn), strips
# mir | inn | tail | inp | oa | inp | tail | inn | mir, so oa has one drain strip as in the schematic.
# lvt 7/0.38 a finger: the generator centres its gate on the 5 nm grid, so 0.375 cannot be drawn.
set pair_x 6.595
device xpair sky130_fd_pr__nfet_01v8_lvt $pair_x 5.0 {w 7 l 0.38 nf 4 guard 0 topc 1 botc 0}
# diffusion 1.345 to 8.345, strips 0.67 apart, gate contacts centred at 8.62
foreach i {0 1 2 3 4} net {mir tail oa tail mir} {
  set x [expr {$pair_x + ($i - 2) * 0.67}]
  via1 $x [set y_$net]
}
foreach i {0 1 2 3} {
  set x [expr {$pair_x + ($i - 1.5) * 0.67}]
  set y_gate [expr {($i == 0 || $i == 3) ? $y_inn : $y_inp}]
  rect m1 [expr {$x - 0.17}] 8.505 [expr {$x + 0.17}] [expr {$y_gate + 0.16}]
  via1 $x $y_gate
}
track [expr {$pair_x - 0.87}] [expr {$pair_x + 0.87}] $y_tail
track [expr {$pair_x - 1.54}] [expr {$pair_x + 1.54}] $y_mir
track [expr {$pair_x - 0.2}] 11.5 $y_oa
track [expr {$pair_x - 1.205}] [expr {$pair_x + 1.205}] $y_inn
track [expr {$pair_x - 0.535}] [expr {$pair_x + 0.535}] $y_inp

# pair dummies, gate, source and drain on VGND
foreach name {xdn1 xdn2} x [list [expr {$pair_x - 2.6}] [expr {$pair_x + 2.6}]] {
  device $name sky130_fd_pr__nfet_01v8_lvt $x 5.0 {w 7 l 0.38 nf 1 guard 0 topc 1 botc 0}
  rect m1 [expr {$x - 0.45}] 8.345 [expr {$x + 0.45}] 8.735
  strip [expr {$x - 0.335}] $rail_vgnd 1.345
  strip [expr {$x + 0.335}] $rail_vgnd 1.345
}

# inverter pull-down, 0.42/1, gate on oa
device xin sky130_fd_pr__nfet_01v8 11.3 6.2 {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0}
rect m1 11.13 6.415 11.47 7.16
via1 11.3 $y_oa
strip 10.655 $rail_vgnd 5.835
via1 11.945 6.045

# loads in one row with dummies (dummy, xld, xlo, xhm, dummy); xlo's drain sits over oa's strip
set pmos_x {3.0 4.6 6.2 7.8 9.4}
set pmos_names {xdp1 xld xlo xhm xdp2}
foreach x $pmos_x name $pmos_names w [list $w_load $w_load $w_load $w_copy $w_load] {
  device $name sky130_fd_pr__pfet_01v8_lvt $x [expr {13.0 + $w / 2.0}] [list w $w l 0.5 nf 1 guard 0 topc 0 botc 1]
}
# diffusion from 13.18 up, gate contacts centred at 12.86
foreach i {0 4} {
  set x [lindex $pmos_x $i]
  rect m1 [expr {$x - 0.51}] 12.745 [expr {$x + 0.51}] 13.18
  strip [expr {$x - 0.395}] $load_top $rail_vdda
  strip [expr {$x + 0.395}] $load_top $rail_vdda
}
foreach i {1 2} {
  strip [expr {[lindex $pmos_x $i] - 0.395}] $load_top $rail_vdda
}
strip [expr {[lindex $pmos_x 3] - 0.395}] [expr {13.18 + $w_copy}] $rail_vdda
rect m1 [expr {[lindex $pmos_x 1] - 0.23}] 12.745 [expr {[lindex $pmos_x 3] + 0.23}] 12.975
set x [expr {[lindex $pmos_x 1] + 0.395}]
rect m1 [expr {$x - 0.115}] 12.745 [expr {$x + 0.115}] 13.18
via1 $x $y_pmir
via1 [expr {[lindex $pmos_x 2] + 0.395}] $y_poa
via1 [expr {[lindex $pmos_x 3] + 0.395}] $y_phx

# power-down pull-ups, hysteresis switch and inverter pull-up
device xpd1 sky130_fd_pr__pfet_01v8 1.0 13.21 {w 0.42 l 0.18 nf 1 guard 0 topc 0 botc 1}
device xhs sky130_fd_pr__pfet_01v8_lvt 11.4 13.21 {w 0.42 l 0.35 nf 1 guard 0 topc 0 botc 1}
device xpd2 sky130_fd_pr__pfet_01v8 12.7 13.21 {w 0.42 l 0.18 nf 1 guard 0 topc 0 botc 1}
device xip sky130_fd_pr__pfet_01v8_lvt 14.3 [expr {13.0 + $w_inv / 2.0}] [list w $w_inv l $l_inv nf 1 guard 0 topc 0 botc 1]
# diffusions start at 13.18, gate contacts centred at 12.86
strip 0.765 13.6 $rail_vdda
via1 1.235 $y_pmir
gate_down 1.0 $y_en
strip 11.08 13.6 [expr {$y_phx + 0.16}]
via1 11.08 $y_phx
strip 11.72 13.6 [expr {$y_poa + 0.16}]
via1 11.72 $y_poa
gate_down 11.4 $y_out_gate
strip 12.465 13.6 $rail_vdda
strip 12.935 13.6 [expr {$y_poa + 0.16}]
via1 12.935 $y_poa
gate_down 12.7 $y_en
strip [expr {14.155 - $l_inv / 2.0}] [expr {13.18 + $w_inv}] $rail_vdda
strip [expr {14.445 + $l_inv / 2.0}] 13.6 [expr {$y_pout + 0.16}]
via1 [expr {14.445 + $l_inv / 2.0}] $y_pout
gate_down 14.3 $y_en

track 1.035 5.455 $y_pmir
track [expr {$pair_x - 0.2}] 14.1 $y_poa
track 7.995 11.365 $y_phx
track 11.745 14.855 $y_pout
track 0.8 12.9 $y_en
track 13.7 14.5 $y_en
track 11.2 12.13 $y_out_gate

# risers between the rows
riser [expr {$pair_x - 1.34}] $y_mir $y_pmir
riser $pair_x $y_oa $y_poa
riser 11.945 6.045 $y_pout
via2 11.945 $y_out_gate
riser 13.9 $y_en $y_poa

# wells and taps: n-well to VDDA, substrate to VGND
rect nwell 0.0 11.6 15.2 [expr {$rail_vdda + 0.75}]
tap nsd nsc 0.3 [expr {$rail_vdda - 0.25}] 14.9 [expr {$rail_vdda + 0.25}]
tap psd psc 0.2 0.0 12.6 0.5

# ports and inner nets
label_on VDDA m1 0.3 [expr {$rail_vdda - 0.25}] 14.9 [expr {$rail_vdda + 0.25}] 1
label_on VGND m1 0.2 0.0 12.6 0.5 2
label_on inp m2 6.1 10.0 7.1 10.2 3
label_on inn m2 5.4 9.2 7.8 9.4 4
label_on tail m2 5.8 2.4 7.4 2.6 5
label_on en m2 2.0 12.15 4.0 12.35 6
label_on out m2 12.5 15.7 14.2 15.9 7
label_on mir m2 1.5 13.3 4.5 13.5
label_on oa m2 7.0 14.1 10.0 14.3
label_on hx m2 8.5 14.9 10.5 15.1

select top cell
writeall force
quit -noprompt
