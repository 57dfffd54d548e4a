# MS_START reference diode, drawn from the kit's pfet generator
load ref_start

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

# diode, gate contact below
device xm1 sky130_fd_pr__pfet_01v8 2.0 3.0 {w 3 l 0.15 nf 1 guard 0 topc 0 botc 1}

# drain and gate to VGND, source up to the well tap
rect m1 2.105 0.25 2.335 1.68
rect m1 1.665 4.68 1.895 5.65

# n-well and its tap on ref1, substrate tap on VGND
rect nwell 0.6 1.0 3.4 6.4
tap nsd nsc 0.9 5.4 3.1 5.9
tap psd psc 0.3 0.0 3.7 0.5

box 0.9um 5.4um 3.1um 5.9um
label ref1 c m1
port make 1
box 0.3um 0.0um 3.7um 0.5um
label VGND c m1
port make 2

select top cell
writeall force
quit -noprompt
