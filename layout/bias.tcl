# Artrise bias: mirror row, tails, references, start pulse and the M2 gate group
load bias -force
units microns

proc rect {layer x0 y0 x1 y1} {
  box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
  paint $layer
}

# layer extent inside a generated cell
proc measure {def layer {region {-50 -50 50 50}}} {
  load $def
  box values {*}[lmap v $region {set v ${v}um}]
  select area $layer
  set bb [select bbox]
  select clear
  load bias
  return $bb
}

proc via1 {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
  rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc tap {diff contact x0 y0 x1 y1} {
  set yc [expr {($y0 + $y1) / 2.0}]
  rect $diff $x0 $y0 $x1 $y1
  rect li $x0 $y0 $x1 $y1
  rect metal1 $x0 $y0 $x1 $y1
  rect $contact [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
  rect mcon [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
}

proc pin {name layer x0 y0 x1 y1 {index 0}} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  label $name c $layer
  if {$index > 0} {port make $index}
}

# Rows, in um: VGND rail at the bottom, nfets hanging from y_n, the channel's metal2 tracks,
# pfets standing on y_p, VDDA rail on top. Every gate contact faces the channel.
set y_n 6.0
set pitch 0.5
set y_t0 [expr {$y_n + 0.9}]
set n_tracks 22
set y_p [expr {$y_t0 + ($n_tracks - 1) * $pitch + 0.9}]
set rail_vgnd {0 0.6}
set rail_vdda [list [expr {$y_p + 3.1}] [expr {$y_p + 3.7}]]

# Tracks from the bottom. Nets left of the mirror row and nets right of it share a track where
# their spans do not meet; the mirror row's own nets take the lowest tracks, next to its drains.
# Where a pfet and an nfet share a column on different nets, the pfet's track lies above.
set tracks {
  iref 0  bm 1  e3 1  vm 2  dp 2  te 3  d1 3  ts 4  d2 4  r1 5  d3 5  r2 6  wn 6
  det_en 7  wq 7  nl_on 8  nl_b 9  tail_start 10  wo_b 10  tail_end 11  wo 11
  den_b 12  bn 12  e1 13  w1 13  e2 14  bst 14  ref2 15  bst_b 15  dp_b 16  bsk 16
  ref1 17  bsk_b 17  vp1 18  bx 18  VGND 19  k0 19  kd 4  pc 20  vbp_nl 21
}
proc track_y {net} {
  global tracks y_t0 pitch
  return [expr {$y_t0 + [dict get $tracks $net] * $pitch}]
}

# Generate a device at the origin and read back its diffusion and its channel-side gate contact.
proc generate {name type w l} {
  global dev
  box values 0 0 0 0
  set p [sky130::sky130_fd_pr__${type}fet_01v8_defaults]
  dict set p w $w
  dict set p l $l
  dict set p nf 1
  dict set p guard 0
  if {$type eq "p"} {
    dict set p topc 0
    dict set p botc 1
  } else {
    dict set p topc 1
    dict set p botc 0
  }
  magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name {*}$p
  set def [instance list celldef $name]
  select cell $name
  delete
  lassign [measure $def ${type}diff] dx0 dy0 dx1 dy1
  set region [expr {$type eq "p" ? [list -50 -50 50 $dy0] : [list -50 $dy1 50 50]}]
  lassign [measure $def polycont $region] px0 py0 px1 py1
  lassign [measure $def metal1] mx0 my0 mx1 my1
  set dev($name,def) $def
  set dev($name,type) $type
  set dev($name,diff) [list $dx0 $dy0 $dx1 $dy1]
  set dev($name,pad) [list [expr {$px0 - 0.06}] [expr {$py0 - 0.03}] [expr {$px1 + 0.06}] [expr {$py1 + 0.03}]]
  set dev($name,half) [expr {max(($dx1 - $dx0) / 2.0, $mx1 - ($dx0 + $dx1) / 2.0)}]
  set dev($name,pad_half) [expr {($px1 - $px0) / 2.0 + 0.06}]
}

# Put a generated device with the middle of its channel-side diffusion edge on (x, y).
proc place {name x y} {
  global dev
  lassign $dev($name,diff) dx0 dy0 dx1 dy1
  set cx [expr {($dx0 + $dx1) / 2.0}]
  set cy [expr {$dev($name,type) eq "p" ? $dy0 : $dy1}]
  set ox [expr {$x - $cx}]
  set oy [expr {$y - $cy}]
  box values ${ox}um ${oy}um ${ox}um ${oy}um
  getcell $dev($name,def) child 0 0
  identify $name
  select clear
  set dev($name,x) $x
  set dev($name,x0) [expr {$dx0 + $ox}]
  set dev($name,x1) [expr {$dx1 + $ox}]
  set dev($name,y0) [expr {$dy0 + $oy}]
  set dev($name,y1) [expr {$dy1 + $oy}]
  lassign $dev($name,pad) px0 py0 px1 py1
  set dev($name,pad) [list [expr {$px0 + $ox}] [expr {$py0 + $oy}] [expr {$px1 + $ox}] [expr {$py1 + $oy}]]
}

# Metal1 wires are kept in a list and checked against each other before they are painted, so
# that two nets never touch in a column that a pfet and an nfet share.
set wires {}
proc wire {net x0 y0 x1 y1} {
  global wires
  lappend wires [list $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

set vias {}
set stretch {}
proc to_track {net x y} {
  global vias
  set yt [track_y $net]
  wire $net [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yt
  lappend vias [list $net $x $yt]
}

# Terminals of one device: strips to the rail on the far side, or to their tracks past the gate
# contact on the channel side. A strip cannot pass its gate contact, so its end is widened
# outward and the wire runs beside the contact at offset off.
proc connect {name gate left right off} {
  global dev y_n y_p rail_vgnd rail_vdda
  set type $dev($name,type)
  set x $dev($name,x)
  set supply [expr {$type eq "p" ? "VDDA" : "VGND"}]
  if {$type eq "p"} {
    set near $dev($name,y0)
    set far $dev($name,y1)
    set inner [expr {$near + 0.26}]
    set rail_y [lindex $rail_vdda 0]
    set pad_y [lindex $dev($name,pad) 1]
  } else {
    set near $dev($name,y1)
    set far $dev($name,y0)
    set inner [expr {$near - 0.26}]
    set rail_y [lindex $rail_vgnd 1]
    set pad_y [lindex $dev($name,pad) 3]
  }
  foreach net [list $left $right] xs [list [expr {$dev($name,x0) + 0.145}] [expr {$dev($name,x1) - 0.145}]] side {-1 1} {
    if {$net eq $supply} {
      wire $net [expr {$xs - 0.115}] $far [expr {$xs + 0.115}] $rail_y
    } else {
      set xw [expr {$x + $side * $off}]
      wire $net [expr {min($xs - 0.115, $xw - 0.13)}] $near [expr {max($xs + 0.115, $xw + 0.13)}] $inner
      to_track $net $xw $inner
    }
  }
  if {$gate eq "tie"} {
    # dummy: gate contact joined to its own left strip, which is on the rail
    set xs [expr {$dev($name,x0) + 0.145}]
    lassign $dev($name,pad) px0 py0 px1 py1
    wire $supply [expr {$xs - 0.115}] [expr {min($inner, $py0)}] [expr {$px0 + 0.05}] [expr {max($inner, $py1)}]
  } else {
    to_track $gate $x $pad_y
  }
}

# Columns from the left edge: a pfet over an nfet, either of them "-". A device is
# {name w l gate left right}; nets named VDDA on a pfet or VGND on an nfet go to the rail.
set gap 0.3
set cursor 0.6
proc column {p n} {
  global dev cursor gap y_n y_p
  set names {}
  set off 0
  set half 0
  foreach spec [list $p $n] type {p n} {
    if {$spec eq "-"} continue
    lassign $spec name w l
    generate $name $type $w $l
    lappend names $name
    set off [expr {max($off, $dev($name,pad_half) + 0.28)}]
    set half [expr {max($half, $dev($name,half))}]
  }
  set half [expr {max($half, $off + 0.13)}]
  set x [expr {$cursor + $half}]
  foreach spec [list $p $n] type {p n} {
    if {$spec eq "-"} continue
    lassign $spec name w l gate left right
    place $name $x [expr {$type eq "p" ? $y_p : $y_n}]
    connect $name $gate $left $right $off
  }
  set cursor [expr {$x + $half + $gap}]
  return $x
}

# det_en complement
column {xi1 0.84 0.18 det_en VDDA den_b} {xi2 0.42 0.18 det_en VGND den_b}

# reference start pulse: slow stage, inverter, NAND, inverter, pull-up and pull-down
column {xe1 0.42 2 den_b VDDA e1} {xe2 0.42 4 den_b VGND e1}
column {xe3 0.84 0.18 e1 VDDA e2} {xe4 0.42 0.18 e1 VGND e2}
column {xe5 0.84 0.18 det_en dp_b VDDA} {xe7 0.84 0.18 det_en dp_b e3}
column {xe6 0.84 0.18 e2 dp_b VDDA} {xe8 0.84 0.18 e2 VGND e3}
column {xe9 0.84 0.18 dp_b VDDA dp} {xe10 0.42 0.18 dp_b VGND dp}
column {xe11 0.42 1 dp_b VDDA ref1} -
column - {xe12 0.42 0.7 dp VGND ref2}

# ref1 source and the reference switches
column {xr1p 0.42 0.18 det_en VDDA vp1} {xr1s 0.42 0.18 det_en r1 vp1}
column {xr1d 1 0.5 vp1 vp1 VDDA} {xr2s 0.42 0.18 det_en r2 ref2}
column {xr1o 1 0.5 vp1 VDDA ref1} {xse 2 0.18 det_en tail_end te}

# MS_START tail switch, 6 um in two fingers
column - {xss_1 3 0.18 det_en tail_start ts}
column - {xss_2 3 0.18 det_en ts tail_start}

# Mirror row: unit fingers of 1/0.5 on the iref line, interdigitated and mirrored about the
# MS_START tail (xts, 3/0.18), with a dummy at each end. bm is the boost sink (20 units), vm the
# vbp_nl sink (5), te the MS_END tail (4), iref the diode (2), r1 and r2 the reference sinks.
set half_row {bm te bm vm bm iref bm bm r1 bm vm bm te bm bm bm}
set row [concat dummy $half_row vm ts [lreverse [lmap u $half_row {expr {$u eq "r1" ? "r2" : $u}}]] dummy]
set count {}
set row_x0 $cursor
foreach unit $row {
  dict incr count $unit
  set name x[string map {iref di} $unit]_[dict get $count $unit]
  if {$unit eq "dummy"} {
    column - [list $name 1 0.5 tie VGND VGND]
  } elseif {$unit eq "ts"} {
    column - {xts 3 0.18 iref VGND ts}
  } else {
    column - [list $name 1 0.5 iref VGND $unit]
  }
}
set row_x1 $cursor

# ---------------------------------------------------------------------------------------------
# M2 gate group
# Everything for vbp_nl sits here: the nl_on complement, the kick cancellation, the park delay,
# the boost window with its resistor, the boost gate, the dead-band kick and park, the diode,
# the sinks and the boost, and the kick capacitor over the channel. Its columns fill the cell
# right of the mirror row. Only its sink fingers (bm and vm) live in the mirror row, and its nets
# share the channel's tracks with the left part of the cell, so a redrawn group must keep clear
# of the spans there. Track ends that no via reaches are listed in stretch.

# nl_on complement
column {xi3 0.84 0.18 nl_on VDDA nl_b} {xi4 0.42 0.18 nl_on VGND nl_b}

# kick cancellation, on the iref line beside the row
column - {xcn_1 3 0.18 iref nl_b nl_b}
column - {xcn_2 3 0.18 iref nl_b nl_b}
column - {xcb_1 4 0.18 iref bsk_b bsk_b}
column - {xcb_2 4 0.18 iref bsk_b bsk_b}
column - {xcb_3 4 0.18 iref bsk_b bsk_b}

# park delay
column {xw1 0.42 4 nl_b VDDA d1} {xw2 0.42 8 nl_b VGND d1}
column - {xwc 1 1 d1 VGND VGND}
column {xw3 0.84 0.18 d1 VDDA d2} {xw4 0.42 0.18 d1 VGND d2}
column {xw5 0.84 0.18 d2 VDDA d3} {xw6 0.42 0.18 d2 VGND d3}

# Boost window resistor, high_po 0.35 um wide in a snake between the rails. Its wq end is at
# the top; the segment length is set so that Magic extracts the schematic's 147 um.
set res_x [expr {$cursor + 0.6}]
box values 0 0 0 0
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 11.51
dict set p nx 13
dict set p snake 1
dict set p guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xq3 {*}$p
set def [instance list celldef xq3]
select cell xq3
delete
lassign [measure $def xhrpoly] rx0 ry0 rx1 ry1
set ox [expr {$res_x - $rx0}]
set oy [expr {[lindex $rail_vgnd 1] + 1.0 - $ry0}]
box values ${ox}um ${oy}um ${ox}um ${oy}um
getcell $def child 0 0
identify xq3
select clear
set res_ends {}
foreach region {{-50 -50 0 0} {-50 0 0 50} {0 -50 50 0} {0 0 50 50}} {
  set bb [measure $def xpc $region]
  if {[lindex $bb 2] - [lindex $bb 0] < 0.1} continue
  lassign $bb cx0 cy0 cx1 cy1
  if {$cx1 - $cx0 > 1} continue
  lappend res_ends [list [expr {$cx0 + $ox}] [expr {$cy0 + $oy}] [expr {$cx1 + $ox}] [expr {$cy1 + $oy}]]
}
set res_ends [lsort -real -index 1 $res_ends]
foreach end $res_ends {
  lassign $end cx0 cy0 cx1 cy1
  rect li $cx0 $cy0 $cx1 $cy1
  rect mcon [expr {$cx0 + 0.09}] [expr {$cy0 + 0.2}] [expr {$cx1 - 0.09}] [expr {$cy1 - 0.2}]
  rect metal1 $cx0 [expr {$cy0 + 0.1}] $cx1 [expr {$cy1 - 0.1}]
}
lassign [lindex $res_ends 0] cx0 cy0 cx1 cy1
wire VGND $cx0 [lindex $rail_vgnd 1] $cx1 [expr {$cy0 + 0.2}]
lassign [lindex $res_ends end] cx0 cy0 cx1 cy1
set xw [expr {($cx0 + $cx1) / 2.0}]
wire wq [expr {$xw - 0.13}] [expr {$cy0 + 0.2}] [expr {$xw + 0.13}] [expr {$cy1 - 0.2}]
to_track wq $xw [expr {$cy1 - 0.2}]
set cursor [expr {$res_x + ($rx1 - $rx0) + 0.9}]

# boost window and the boost gate (NAND, two buffers, sink switch and its complement)
column {xq1 0.42 0.18 nl_on VDDA wn} {xq2 1 0.18 nl_on wq wn}
column - {xqc_1 2.25 3.5 wn VGND VGND}
column - {xqc_2 2.25 3.5 wn VGND VGND}
column {xq4 0.84 0.18 wn VDDA wo_b} {xq5 0.42 0.18 wn VGND wo_b}
column {xq6 0.84 0.18 wo_b VDDA wo} {xq7 0.42 0.18 wo_b VGND wo}
column {xw7 0.84 0.18 nl_on bn VDDA} {xw9 0.84 0.18 nl_on bn w1}
column {xw8 0.84 0.18 wo bn VDDA} {xw10 0.84 0.18 wo VGND w1}
column {xw11 2 0.18 bn VDDA bst} {xw12 1 0.18 bn VGND bst}
column {xw13 2 0.18 bst VDDA bst_b} {xw14 1 0.18 bst VGND bst_b}
column {xw21 2 0.18 bst_b VDDA bsk} {xw22 0.42 1 bst_b VGND bsk}
column {xw23 0.84 0.18 bsk VDDA bsk_b} {xw24 0.42 0.18 bsk VGND bsk_b}

# dead-band kick and park
set x [column {xk0 0.42 8 VGND VDDA k0} -]
wire VGND [expr {$x - 0.13}] [lindex $rail_vgnd 1] [expr {$x + 0.13}] [track_y VGND]
column {xk1 0.42 0.18 nl_on k0 kd} {xk2 1 0.18 nl_on VGND kd}
column {xpc1 1 0.18 nl_on VDDA pc} -
column {xpc2 1 0.18 d3 pc vbp_nl} -

# diode, sink switch, boost diode over the boost sink switch, transmission gate; vbp_nl leaves
# at the right edge, which faces the header
column {xpk 0.42 1 nl_on VDDA vbp_nl} {xvs 4 0.18 nl_on vbp_nl vm}
column {xdm 2 0.25 vbp_nl vbp_nl VDDA} {xbs_1 4 0.18 bsk bx bm}
column {xbd_1 2 0.25 vbp_nl bx VDDA} {xbs_2 4 0.18 bsk bm bx}
column {xbd_2 2 0.25 vbp_nl VDDA bx} {xbs_3 4 0.18 bsk bx bm}
column {xbd_3 2 0.25 vbp_nl bx VDDA} {xbs_4 4 0.18 bsk bm bx}
column {xbd_4 2 0.25 vbp_nl VDDA bx} -
foreach k {1 2 3 4} {
  column [list xbp_$k 2.5 0.18 bst_b bx vbp_nl] [list xbn_$k 2.5 0.18 bst bx vbp_nl]
}
set edge [expr {$cursor + 0.6}]
lappend stretch vbp_nl $edge

# Dead-band kick capacitor over the channel at the right. Its bottom plate (vbp_nl) and top plate
# (kd, on metal4) come down to their tracks beside the plates through via2, and via3 for the top.
set mim_x [expr {floor($edge - 6.0)}]
set mim_y [expr {round($y_t0 + 5.0)}]
box values ${mim_x}um ${mim_y}um ${mim_x}um ${mim_y}um
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 7
dict set p l 7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xkc {*}$p
set def [instance list celldef xkc]
select cell xkc
delete
lassign [measure $def metal3] bx0 by0 bx1 by1
set ox [expr {$mim_x - ($bx0 + $bx1) / 2.0}]
set oy [expr {$mim_y - ($by0 + $by1) / 2.0}]
box values ${ox}um ${oy}um ${ox}um ${oy}um
getcell $def child 0 0
identify xkc
select clear
lassign [measure $def capm] cx0 cy0 cx1 cy1
lassign [measure $def metal3] m3x0 m3y0 m3x1 m3y1
set cx0 [expr {$cx0 + $ox}]
set cy0 [expr {$cy0 + $oy}]
set cx1 [expr {$cx1 + $ox}]
set cy1 [expr {$cy1 + $oy}]
set m3x0 [expr {$m3x0 + $ox}]
set m3y0 [expr {$m3y0 + $oy}]
set m3x1 [expr {$m3x1 + $ox}]
# bottom plate: via2 on its right, outside the top plate, down to vbp_nl
set xb [expr {($cx1 + $m3x1) / 2.0 - 0.25}]
set yv [track_y vbp_nl]
rect metal3 [expr {$xb - 0.2}] $yv [expr {$xb + 0.2}] [expr {$m3y0 + 0.5}]
via2 $xb $yv
# top plate: metal4 out to the left, via3 onto a metal3 stub, via2 down to kd
set xt [expr {$m3x0 - 1.8}]
set yk [track_y kd]
rect metal4 [expr {$cx0 + 0.2}] [expr {$cy0 + 0.2}] [expr {$cx1 - 0.2}] [expr {$cy1 - 0.2}]
rect metal4 [expr {$xt - 0.3}] [expr {$cy0 + 1.0}] [expr {$cx0 + 1.0}] [expr {$cy0 + 2.0}]
rect metal3 [expr {$xt - 0.3}] $yk [expr {$xt + 0.3}] [expr {$cy0 + 2.0}]
rect via3 [expr {$xt - 0.2}] [expr {$cy0 + 1.3}] [expr {$xt + 0.2}] [expr {$cy0 + 1.7}]
via2 $xt $yk
lappend stretch kd $xt

# end of the M2 gate group
# ---------------------------------------------------------------------------------------------
set width [expr {$cursor + 0.6}]

# check and paint the metal1 wires
set n [llength $wires]
for {set i 0} {$i < $n} {incr i} {
  lassign [lindex $wires $i] net_a ax0 ay0 ax1 ay1
  for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
    lassign [lindex $wires $j] net_b bx0 by0 bx1 by1
    if {$net_a eq $net_b} continue
    if {$ax1 + 0.14 > $bx0 && $bx1 + 0.14 > $ax0 && $ay1 + 0.14 > $by0 && $by1 + 0.14 > $ay0} {
      puts "bias: metal1 of $net_a and $net_b meet near x $ax0 y $ay0"
    }
  }
}
foreach w $wires {
  rect metal1 {*}[lrange $w 1 4]
}

# tracks over the span of their vias, each checked against the others on its height
set span {}
foreach v $vias {
  lassign $v net x y
  if {[dict exists $span $net]} {
    lassign [dict get $span $net] lo hi
    dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
  } else {
    dict set span $net [list $x $x]
  }
  via1 $x $y
}
foreach {net x} $stretch {
  lassign [dict get $span $net] lo hi
  dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
foreach net [dict keys $span] {
  lassign [dict get $span $net] lo hi
  foreach other [dict keys $span] {
    if {$other eq $net || [dict get $tracks $other] != [dict get $tracks $net]} continue
    lassign [dict get $span $other] olo ohi
    if {$hi + 0.6 > $olo && $ohi + 0.6 > $lo} {
      puts "bias: tracks of $net and $other overlap"
    }
  }
  set y [track_y $net]
  rect metal2 [expr {$lo - 0.2}] [expr {$y - 0.15}] [expr {$hi + 0.2}] [expr {$y + 0.15}]
  set track_span($net) [list $lo $hi]
}

# rails, substrate tap under VGND, n-well over the pfets with its tap under VDDA
tap psd psc 0.2 [lindex $rail_vgnd 0] [expr {$width - 0.2}] [lindex $rail_vgnd 1]
rect metal1 0 [lindex $rail_vgnd 0] $width [lindex $rail_vgnd 1]
rect nwell 0 [expr {$y_p - 0.75}] $width [expr {[lindex $rail_vdda 1] + 0.3}]
tap nsd nsc 0.3 [lindex $rail_vdda 0] [expr {$width - 0.3}] [lindex $rail_vdda 1]
rect metal1 0 [lindex $rail_vdda 0] $width [lindex $rail_vdda 1]

# ports on the rails and tracks, vbp_nl at the right edge; ts, te and vp1 for the benches
pin VDDA metal1 0 [lindex $rail_vdda 0] $width [lindex $rail_vdda 1] 1
pin VGND metal1 0 [lindex $rail_vgnd 0] $width [lindex $rail_vgnd 1] 2
set index 3
foreach net {iref det_en nl_on vbp_nl tail_start tail_end ref1 ref2} {
  lassign $track_span($net) lo hi
  set y [track_y $net]
  if {$net eq "vbp_nl"} {set lo [expr {$width - 0.8}]}
  pin $net metal2 $lo [expr {$y - 0.15}] [expr {$lo + 0.4}] [expr {$y + 0.15}] $index
  incr index
}
foreach net {ts te vp1} {
  lassign $track_span($net) lo hi
  set y [track_y $net]
  pin $net metal2 $lo [expr {$y - 0.15}] [expr {$lo + 0.4}] [expr {$y + 0.15}]
}

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "bias: cell %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
  [expr {($x1 - $x0) * ($y1 - $y0)}]]

writeall force
quit -noprompt
