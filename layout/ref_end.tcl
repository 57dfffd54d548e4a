# MS_END reference diode in its own p-well, isolated by a deep n-well
load ref_end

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

# diode, four fingers of 10 um; drains at x = -2.29 and 2.29, sources at -4.58, 0 and 4.58
device xm1 sky130_fd_pr__nfet_01v8_lvt 0 0 {w 10 l 2 nf 4 guard 0 topc 1 botc 0}

# gates and drains to VDDA
rect m1 -4.415 5.005 4.415 5.235
foreach x {-2.29 2.29} {
  rect m1 [expr {$x - 0.115}] 4.845 [expr {$x + 0.115}] 5.235
}
rect m1 -0.5 5.005 0.5 7.0

# sources down to the p-well tap, which is the body
foreach x {-4.58 0 4.58} {
  rect m1 [expr {$x - 0.115}] -5.95 [expr {$x + 0.115}] -5.155
}
tap psd psc -4.8 -6.2 4.8 -5.7

# deep n-well with its n-well ring on VDDA
rect dnwell -6.7 -8.1 6.7 7.3
rect nwell -7.2 6.2 7.2 7.8
rect nwell -7.2 -8.6 7.2 -7.0
rect nwell -7.2 -7.0 -5.6 6.2
rect nwell 5.6 -7.0 7.2 6.2
tap nsd nsc -6.6 6.75 6.6 7.25

# substrate tap on VGND
tap psd psc -7.0 -9.7 7.0 -9.2

box -6.6um 6.75um 6.6um 7.25um
label VDDA c m1
port make 1
box -7.0um -9.7um 7.0um -9.2um
label VGND c m1
port make 2
box -4.8um -6.2um 4.8um -5.7um
label ref2 c m1
port make 3

select top cell
writeall force
quit -noprompt
