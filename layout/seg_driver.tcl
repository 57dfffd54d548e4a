# Artrise segment driver: start latch, M1 time limit, M1 and M3 gate drives
load seg_driver -force
units microns

proc rect {layer x0 y0 x1 y1} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  paint $layer
}

# layer extent inside a generated cell
proc measure {def layer {region {-50 -50 50 50}}} {
  load $def
  box values {*}[lmap v $region {set v ${v}um}]
  select area $layer
  set bb [select bbox]
  select clear
  load seg_driver
  return $bb
}

# The generator places by its bounding box, so each device is read back and put with the middle
# of its diffusion's channel-side edge on (x, y): the bottom edge of a pfet, the top edge of an nfet.
# Gate contacts face the routing channel between the rows.
proc device {name model x y params} {
  global dev
  box values 0 0 0 0
  set p [sky130::sky130_fd_pr__${model}_defaults]
  foreach {key value} $params {dict set p $key $value}
  magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
  set def [instance list celldef $name]
  select cell $name
  delete
  set type [string index $model 0]
  lassign [measure $def ${type}diff] dx0 dy0 dx1 dy1
  set cx [expr {($dx0 + $dx1) / 2.0}]
  set cy [expr {$type eq "p" ? $dy0 : $dy1}]
  box values [expr {$x - $cx}]um [expr {$y - $cy}]um [expr {$x - $cx}]um [expr {$y - $cy}]um
  getcell $def child 0 0
  identify $name
  select clear

  set ox [expr {$x - $cx}]
  set oy [expr {$y - $cy}]
  set dev($name,type) $type
  set dev($name,x) $x
  set dev($name,x0) [expr {$dx0 + $ox}]
  set dev($name,x1) [expr {$dx1 + $ox}]
  set dev($name,y0) [expr {$dy0 + $oy}]
  set dev($name,y1) [expr {$dy1 + $oy}]
  set nf [dict get $p nf]
  set pitch [expr {($dx1 - $dx0 - 0.29) / $nf}]
  set dev($name,strips) {}
  for {set k 0} {$k <= $nf} {incr k} {
    lappend dev($name,strips) [expr {$dev($name,x0) + 0.145 + $k * $pitch}]
  }
  # gate contact metal1, both rows
  foreach side {below above} region [list [list -50 -50 50 $dy0] [list -50 $dy1 50 50]] {
    lassign [measure $def polycont $region] px0 py0 px1 py1
    if {$px1 - $px0 < 0.1} {
      set dev($name,pad_$side) {}
    } else {
      set dev($name,pad_$side) [list [expr {$px0 + $ox - 0.06}] [expr {$py0 + $oy - 0.03}] \
        [expr {$px1 + $ox + 0.06}] [expr {$py1 + $oy + 0.03}]]
    }
  }
  if {$type eq "p"} {
    set dev($name,pad) $dev($name,pad_below)
    set dev($name,farpad) $dev($name,pad_above)
  } else {
    set dev($name,pad) $dev($name,pad_above)
    set dev($name,farpad) $dev($name,pad_below)
  }
}

proc strip_x {name k} {
  global dev
  return [lindex $dev($name,strips) $k]
}

# diffusion edges
proc near_edge {name} {
  global dev
  return [expr {$dev($name,type) eq "p" ? $dev($name,y0) : $dev($name,y1)}]
}

proc far_edge {name} {
  global dev
  return [expr {$dev($name,type) eq "p" ? $dev($name,y1) : $dev($name,y0)}]
}

# vertical metal1, via1 width
proc wire {x y0 y1} {
  rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

proc via1 {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# gate contact, channel side
proc gate {name} {
  global dev
  lassign $dev($name,pad) x0 y0 x1 y1
  set y [expr {$dev($name,type) eq "p" ? $y1 : $y0}]
  return [list $dev($name,x) $y]
}

# Source or drain strip to the channel. The strip cannot pass its gate contact, so its end is
# widened outward and the wire runs down beside the contact, 0.15 um clear of it.
proc jog {name k} {
  global dev
  set xs [strip_x $name $k]
  lassign $dev($name,pad) px0 py0 px1 py1
  set half [expr {($px1 - $px0) / 2.0}]
  set side [expr {$xs < $dev($name,x) ? -1 : 1}]
  set xw [expr {$dev($name,x) + $side * ($half + 0.28)}]
  set edge [near_edge $name]
  set inner [expr {$dev($name,type) eq "p" ? $edge + 0.26 : $edge - 0.26}]
  rect metal1 [expr {min($xs - 0.115, $xw - 0.13)}] [expr {min($edge, $inner)}] \
    [expr {max($xs + 0.115, $xw + 0.13)}] [expr {max($edge, $inner)}]
  return [list $xw $inner]
}

# terminal to a track
proc to_track {terminal y} {
  lassign $terminal x y0
  wire $x $y0 $y
  via1 $x $y
  return $x
}

# pfet terminal to its nfet partner
proc across {top bottom} {
  lassign $top x y0
  lassign $bottom xb y1
  wire $x $y0 $y1
  return $x
}

# strip to a rail
proc rail {name k y} {
  set xs [strip_x $name $k]
  set edge [far_edge $name]
  rect metal1 [expr {$xs - 0.115}] [expr {min($edge, $y)}] [expr {$xs + 0.115}] [expr {max($edge, $y)}]
}

# neighbours joined on the far side
proc bridge {strips} {
  global dev
  set names [lmap {name k} $strips {set name}]
  set type $dev([lindex $names 0],type)
  if {$type eq "p"} {
    set y0 [expr {[tcl::mathfunc::max {*}[lmap n $names {set dev($n,y1)}]] + 0.15}]
    set y1 [expr {$y0 + 0.26}]
  } else {
    set y1 [expr {[tcl::mathfunc::min {*}[lmap n $names {set dev($n,y0)}]] - 0.15}]
    set y0 [expr {$y1 - 0.26}]
  }
  set xs {}
  foreach {name k} $strips {
    set x [strip_x $name $k]
    lappend xs $x
    set edge [far_edge $name]
    rect metal1 [expr {$x - 0.115}] [expr {min($edge, $y0)}] [expr {$x + 0.115}] [expr {max($edge, $y1)}]
  }
  rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] $y0 [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] $y1
}

# channel track
proc track {x0 x1 y} {
  rect metal2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
}

# strip to a metal2 stripe
proc column_via {x y0 y1} {
  rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
  rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
}

proc tap {diff contact x0 y0 x1 y1} {
  set yc [expr {($y0 + $y1) / 2.0}]
  rect $diff $x0 $y0 $x1 $y1
  rect li $x0 $y0 $x1 $y1
  rect metal1 $x0 $y0 $x1 $y1
  rect $contact [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
  rect mcon [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
}

proc pin {name layer x0 y0 x1 y1 index} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  label $name c $layer
  port make $index
}

# Rows, in um: VGND rail at the bottom, nfets hanging from y_n, the channel's tracks,
# pfets standing on y_p, VDDL rail on top. VGND and VDDL take the outer tracks, because the
# pfet gates that want VGND and the nfet gates that want VDDL sit over one another.
set y_n 4.0
set y_p 8.0
set t_vddl 4.75
set t_4 5.25
set t_3 5.75
set t_2 6.25
set t_1 6.75
set t_vgnd 7.25
set rail_vgnd {0 0.6}
set rail_vddl {13.6 14.2}

# slots, a pfet over an nfet
set x_res 2.7
set x_well 6.3
set x(1) 6.95
set x(2) 9.85
for {set i 3} {$i <= 14} {incr i} {
  set x($i) [expr {12.75 + ($i - 3) * 1.3}]
}
set x(15) 29.15
set x(16) 31.25
set x(17) 33.35
set x_cap 32.8
set x_vddl 35.15
set x_vgnd 35.85
set x(18) 36.85
set x(19) 38.15
set x(20) 41.1
set x(21) 44.7
set x_bus {46.7 48.2}
set width 48.5

set short {l 0.18 nf 1 guard 0}
set n_opts {topc 1 botc 0}
set p_opts {topc 0 botc 1}
proc pmos {name slot w params} {
  global x y_p p_opts
  device $name pfet_01v8 $x($slot) $y_p [concat [list w $w] $params $p_opts]
}
proc nmos {name slot w params} {
  global x y_n n_opts
  device $name nfet_01v8 $x($slot) $y_n [concat [list w $w] $params $n_opts]
}

# M1 time limit: precharge and discharge, the ramp capacitor, three inverters
pmos xt1 1 0.42 $short
nmos xt2 1 1 $short
nmos xtc 2 3 {l 3.5 nf 1 guard 0}
pmos xt4 3 0.42 $short
nmos xt5 3 1 $short
pmos xt6 4 0.84 $short
nmos xt7 4 0.42 $short
pmos xt8 5 0.84 $short
nmos xt9 5 0.42 $short

# start latch, nfets ordered for ln1
pmos xl1 6 1 $short
nmos xl4 6 0.5 $short
pmos xl9 7 1 $short
nmos xl10 7 0.5 $short
pmos xl2 8 1 $short
nmos xl5 8 0.5 $short
pmos xl3 9 0.5 $short
nmos xl6 9 1 $short
pmos xl7 10 0.84 $short
nmos xl8 10 0.42 $short

# M1 enable
pmos xa1 11 0.84 $short
nmos xa3 11 0.84 $short
pmos xa2 12 0.84 $short
nmos xa4 12 0.84 $short
pmos xa5 13 0.84 $short
nmos xa6 13 0.42 $short

# M1 gate drive
pmos xd9 14 0.42 $short
nmos xd1 14 1 $short
pmos xd10 15 0.42 {l 2 nf 1 guard 0}
nmos xd2 15 0.42 {l 2 nf 1 guard 0}
nmos xd3 16 1 $short
nmos xd4 17 0.42 {l 2 nf 1 guard 0}
device xc1 pfet_01v8 $x_cap $y_p [concat {w 5 l 3.5 nf 1 guard 0} $p_opts]

# M3 gate drive at the right edge, which faces M3's gate bus. xd7 and xd5 are drawn as four
# fingers each so that they fit the rows.
pmos xi1 18 0.84 $short
nmos xi2 18 0.42 $short
pmos xi3 19 2 $short
nmos xi4 19 1 $short
pmos xd8 20 4 {l 1 nf 1 guard 0}
nmos xd6 20 2 {l 1 nf 1 guard 0}
pmos xd7 21 5 {l 0.18 nf 4 guard 0}
nmos xd5 21 2.5 {l 0.18 nf 4 guard 0}

# rails, substrate and n-well taps
tap psd psc 0.2 [lindex $rail_vgnd 0] [expr {$width - 0.2}] [lindex $rail_vgnd 1]
rect metal1 0 [lindex $rail_vgnd 0] $width [lindex $rail_vgnd 1]
set well_right [expr {$dev(xd7,x1) + 0.5}]
rect nwell $x_well [expr {$y_p - 0.5}] $well_right [expr {[lindex $rail_vddl 1] + 0.2}]
tap nsd nsc [expr {$x_well + 0.2}] [lindex $rail_vddl 0] [expr {$well_right - 0.2}] [lindex $rail_vddl 1]
rect metal1 0 [lindex $rail_vddl 0] $width [lindex $rail_vddl 1]
set top [lindex $rail_vddl 0]
set bottom [lindex $rail_vgnd 1]

# inverters
foreach {slot p n} {3 xt4 xt5  4 xt6 xt7  5 xt8 xt9  10 xl7 xl8  13 xa5 xa6  18 xi1 xi2  19 xi3 xi4} {
  rail $p 0 $top
  rail $n 0 $bottom
  set gate($slot) [across [gate $p] [gate $n]]
  set out($slot) [across [jog $p 1] [jog $n 1]]
}

# time limit
rail xt1 0 $top
set arm_1 [across [gate xt1] [gate xt2]]
set tn_1 [across [jog xt1 1] [jog xt2 1]]
rail xtc 0 $bottom
rail xtc 1 $bottom
to_track [gate xtc] $t_vgnd

# latch
set ms_start_6 [across [gate xl1] [gate xl4]]
set seen_b_6 [across [jog xl1 0] [jog xl4 0]]
bridge {xl1 1 xl9 0}
bridge {xl9 1 xl2 0}
rail xl2 1 $top
set late_7 [across [gate xl9] [gate xl10]]
to_track [jog xl10 1] $t_3
set seen_8 [across [gate xl2] [gate xl5]]
to_track [jog xl5 0] $t_3
bridge {xl4 1 xl10 0 xl5 1 xl6 0}
set arm_9 [across [gate xl3] [gate xl6]]
to_track [jog xl3 0] $t_3
rail xl3 1 $top
rail xl6 1 $bottom

# M1 enable
set arm_11 [across [gate xa1] [gate xa3]]
set m1_off_11 [across [jog xa1 0] [jog xa3 0]]
rail xa1 1 $top
bridge {xa3 1 xa4 0}
set seen_b_12 [across [gate xa2] [gate xa4]]
to_track [jog xa2 0] $t_2
rail xa2 1 $top
rail xa4 1 $bottom

# M1 gate drive
set m1_on_14 [across [gate xd9] [gate xd1]]
set g1_14 [across [jog xd9 0] [jog xd1 0]]
bridge {xd9 1 xd10 0}
bridge {xd1 1 xd2 0}
rail xd10 1 $top
rail xd2 1 $bottom
to_track [gate xd10] $t_vgnd
to_track [gate xd2] $t_vddl
to_track [jog xd3 0] $t_1
set m1_off_16 [to_track [gate xd3] $t_2]
bridge {xd3 1 xd4 0}
to_track [gate xd4] $t_vddl
to_track [jog xd4 1] $t_vddl
rail xc1 0 $top
rail xc1 1 $top
set g1_cap [to_track [gate xc1] $t_1]

# supply tracks
wire $x_vddl $top $t_vddl
via1 $x_vddl $t_vddl
wire $x_vgnd $bottom $t_vgnd
via1 $x_vgnd $t_vgnd

# vias of the wires across
foreach {xv y} [list $tn_1 $t_vgnd $gate(3) $t_vgnd $out(4) $t_vgnd $gate(5) $t_vgnd \
    $seen_8 $t_vgnd $out(10) $t_vgnd $out(13) $t_vgnd $m1_on_14 $t_vgnd \
    $arm_1 $t_1 $arm_9 $t_1 $arm_11 $t_1 $g1_14 $t_1 $out(18) $t_1 $gate(19) $t_1 \
    $out(3) $t_2 $gate(4) $t_2 $out(5) $t_2 $late_7 $t_2 $m1_off_11 $t_2 $gate(13) $t_2 $out(19) $t_2 \
    $seen_b_6 $t_3 $gate(10) $t_3 $seen_b_12 $t_3 $gate(18) $t_3 \
    $ms_start_6 $t_4] {
  via1 $xv $y
}

# M3 limiters and switches
set p_dp3 [list [expr {$y_p + 0.4}] [expr {$y_p + 1.6}]]
set p_g3 [list [expr {$y_p + 2.4}] [expr {$y_p + 4.6}]]
set n_dn3 [list [expr {$y_n - 2.4}] [expr {$y_n - 1.5}]]
set n_g3 [list [expr {$y_n - 1.2}] [expr {$y_n - 0.1}]]
rail xd8 0 $top
rail xd6 1 $bottom
foreach {name k} {xd8 1 xd7 1 xd7 3} {column_via [strip_x $name $k] {*}$p_dp3}
foreach {name k} {xd6 0 xd5 1 xd5 3} {column_via [strip_x $name $k] {*}$n_dn3}
foreach k {0 2 4} {
  column_via [strip_x xd7 $k] {*}$p_g3
  column_via [strip_x xd5 $k] {*}$n_g3
}
rect metal2 [expr {[strip_x xd8 1] - 0.16}] [lindex $p_dp3 0] [expr {[strip_x xd7 3] + 0.16}] [lindex $p_dp3 1]
rect metal2 [expr {[strip_x xd6 0] - 0.16}] [lindex $n_dn3 0] [expr {[strip_x xd5 3] + 0.16}] [lindex $n_dn3 1]
rect metal2 [expr {[strip_x xd7 0] - 0.16}] [lindex $p_g3 0] [lindex $x_bus 1] [lindex $p_g3 1]
rect metal2 [expr {[strip_x xd5 0] - 0.16}] [lindex $n_g3 0] [lindex $x_bus 1] [lindex $n_g3 1]

# limiter gates
lassign $dev(xd8,pad) x0 y0 x1 y1
rect metal1 $x0 $y0 $x1 $y1
to_track [gate xd8] $t_vgnd
to_track [gate xd6] $t_vddl

# xd7 and xd5 contact their gates on both sides at this length; both rows are strapped and
# joined by one wire on the right, which also crosses the channel to post_c
set strap [expr {$dev(xd7,x1) + 0.435}]
foreach name {xd7 xd5} {
  foreach pad [list $dev($name,pad) $dev($name,farpad)] {
    lassign $pad x0 y0 x1 y1
    rect metal1 $x0 $y0 [expr {$strap + 0.13}] $y1
  }
}
wire $strap [lindex $dev(xd5,farpad) 1] [lindex $dev(xd7,farpad) 3]
via1 $strap $t_2

# g3 bus
lassign $x_bus bx0 bx1
set by0 [lindex $n_g3 0]
set by1 [lindex $p_g3 1]
rect metal2 $bx0 $by0 $bx1 $by1
rect metal3 $bx0 $by0 $bx1 $by1
rect via2 [expr {$bx0 + 0.1}] [expr {$by0 + 0.1}] [expr {$bx1 - 0.1}] [expr {$by1 - 0.1}]

# tracks
track $tn_1 $gate(3) $t_vgnd
track $out(4) $gate(5) $t_vgnd
track $seen_8 $out(10) $t_vgnd
track $out(13) $m1_on_14 $t_vgnd
track $x(15) $x(20) $t_vgnd
track $arm_1 $arm_11 $t_1
track $g1_14 $g1_cap $t_1
track $out(18) $gate(19) $t_1
track $out(3) $gate(4) $t_2
track $out(5) $late_7 $t_2
track $m1_off_11 $m1_off_16 $t_2
track $out(19) $strap $t_2
track $seen_b_6 $seen_b_12 $t_3
track [expr {$gate(18) - 0.6}] $gate(18) $t_3
track [expr {$ms_start_6 - 0.6}] $ms_start_6 $t_4
track $x(15) $x(20) $t_vddl

# Discharge resistor, six segments of high_po 0.35 um wide; both ends at the bottom.
# The segment length is set so that Magic extracts the schematic's 54.5 um.
box values ${x_res}um 0 ${x_res}um 0
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 9.67
dict set p nx 6
dict set p snake 1
dict set p guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xt3 {*}$p
set def [instance list celldef xt3]
select cell xt3
delete
lassign [measure $def xhrpoly] rx0 ry0 rx1 ry1
set res_bottom 1.3
set ox [expr {$x_res - ($rx0 + $rx1) / 2.0}]
set oy [expr {$res_bottom - $ry0}]
box values ${ox}um ${oy}um ${ox}um ${oy}um
getcell $def child 0 0
identify xt3
select clear
foreach side {left right} region {{-50 -50 0 50} {0 -50 50 50}} {
  lassign [measure $def xpc $region] cx0 cy0 cx1 cy1
  set cx0 [expr {$cx0 + $ox}]
  set cx1 [expr {$cx1 + $ox}]
  set cy0 [expr {$cy0 + $oy}]
  set cy1 [expr {$cy1 + $oy}]
  rect li $cx0 $cy0 $cx1 $cy1
  rect mcon [expr {$cx0 + 0.09}] [expr {$cy0 + 0.2}] [expr {$cx1 - 0.09}] [expr {$cy1 - 0.2}]
  rect metal1 $cx0 [expr {$cy0 + 0.1}] $cx1 [expr {$cy1 - 0.1}]
  set res_$side [list $cx0 $cy0 $cx1 $cy1]
}
lassign $res_left cx0 cy0 cx1 cy1
rect metal1 $cx0 $bottom $cx1 [expr {$cy0 + 0.2}]
lassign $res_right cx0 cy0 cx1 cy1
set tx_y [expr {$dev(xt2,y0) - 0.41}]
rect metal1 $cx0 $tx_y [strip_x xt2 0] [expr {$tx_y + 0.26}]
rail xt2 0 $tx_y

# ports
pin VDDL metal1 0 [lindex $rail_vddl 0] $width [lindex $rail_vddl 1] 1
pin VGND metal1 0 [lindex $rail_vgnd 0] $width [lindex $rail_vgnd 1] 2
pin arm metal2 [expr {$arm_1 - 0.2}] [expr {$t_1 - 0.15}] [expr {$arm_1 + 0.2}] [expr {$t_1 + 0.15}] 3
pin post_on metal2 [expr {$gate(18) - 0.8}] [expr {$t_3 - 0.15}] [expr {$gate(18) - 0.4}] [expr {$t_3 + 0.15}] 4
pin ms_start metal2 [expr {$ms_start_6 - 0.8}] [expr {$t_4 - 0.15}] [expr {$ms_start_6 - 0.4}] [expr {$t_4 + 0.15}] 5
pin g1 metal2 [expr {$g1_cap - 0.2}] [expr {$t_1 - 0.15}] [expr {$g1_cap + 0.2}] [expr {$t_1 + 0.15}] 6
pin g3 metal3 $bx0 $by0 $bx1 $by1 7

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "seg_driver: cell %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
  [expr {($x1 - $x0) * ($y1 - $y0)}]]

writeall force
quit -noprompt
