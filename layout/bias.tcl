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
set n_tracks 20
set y_p [expr {$y_t0 + ($n_tracks - 1) * $pitch + 0.9}]
set rail_vgnd {0 0.6}
set rail_vdda [list [expr {$y_p + 3.1}] [expr {$y_p + 3.7}]]

# Tracks from the bottom. Nets of the left part, the mirror row and the M2 gate group share a
# track where their spans do not meet. Where a pfet and an nfet share a column on different
# nets, the pfet's track lies above.
set tracks {
  iref 0  nl_on 0  kr 0  e3 1  s0 1  t1 1  t2 1  t3 1  t4 1  t5 1  mr 1  dp 2  v1 2  jr 2
  te 3  da 3  ts 4  db 4  s4 5  r2 6  nl_b 6  det_en 7  s1 7  s2 8
  dv 9  d1 9  d3 9  u1 9  tail_start 10  s3 10  tail_end 11  v2 11  ep 12  v3 12
  dw 13  d2 13  vbp_nl 13  v4 14  ref2 15  s5 15  dp_b 16  v5 16
  ref1 17  da_b 17  db_b 17  pn 17  vp1 18  pc 18  q1 18  u2 18  u3 18  u4 18  u5 18
  r1 19  q2 19  q3 19  q4 19  q5 19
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

# MIM capacitor with its metal3 centred on (x, y). The bottom plate drops through via2 beside
# its capm, on the given side, onto the track of net. The top plate runs up on metal4 from the
# other side to the VDDA rail, where via3, via2 and via1 step down to the rail's metal1 side by
# side.
proc mim {name size x y net {side right}} {
  global stretch rail_vdda
  box values ${x}um ${y}um ${x}um ${y}um
  set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
  dict set p w $size
  dict set p l $size
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
  set def [instance list celldef $name]
  select cell $name
  delete
  lassign [measure $def metal3] bx0 by0 bx1 by1
  set ox [expr {$x - ($bx0 + $bx1) / 2.0}]
  set oy [expr {$y - ($by0 + $by1) / 2.0}]
  box values ${ox}um ${oy}um ${ox}um ${oy}um
  getcell $def child 0 0
  identify $name
  select clear
  lassign [measure $def capm] cx0 cy0 cx1 cy1
  lassign [measure $def metal3] m3x0 m3y0 m3x1 m3y1
  set cx0 [expr {$cx0 + $ox}]
  set cy1 [expr {$cy1 + $oy}]
  set cx1 [expr {$cx1 + $ox}]
  set m3y0 [expr {$m3y0 + $oy}]
  set m3x0 [expr {$m3x0 + $ox}]
  set m3x1 [expr {$m3x1 + $ox}]

  if {$side eq "right"} {
    set xb [expr {($cx1 + $m3x1) / 2.0 - 0.25}]
    set xt [expr {$cx0 + 0.7}]
  } else {
    set xb [expr {($m3x0 + $cx0) / 2.0 + 0.25}]
    set xt [expr {$cx1 - 0.7}]
  }
  set yb [track_y $net]
  rect metal3 [expr {$xb - 0.2}] $yb [expr {$xb + 0.2}] [expr {$m3y0 + 0.5}]
  via2 $xb $yb
  lappend stretch $net $xb

  set yr [expr {([lindex $rail_vdda 0] + [lindex $rail_vdda 1]) / 2.0}]
  rect metal4 [expr {$xt - 0.5}] [expr {$cy1 - 1.0}] [expr {$xt + 0.5}] [expr {$yr + 0.3}]
  rect via3 [expr {$xt - 0.2}] [expr {$yr - 0.2}] [expr {$xt + 0.2}] [expr {$yr + 0.2}]
  rect metal3 [expr {$xt - 0.3}] [expr {$yr - 0.3}] [expr {$xt + 1.0}] [expr {$yr + 0.3}]
  via2 [expr {$xt + 0.8}] $yr
  rect metal2 [expr {$xt + 0.6}] [expr {$yr - 0.15}] [expr {$xt + 1.6}] [expr {$yr + 0.15}]
  via1 [expr {$xt + 1.5}] $yr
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

# Reference start pulse at the left edge: switch pair, NAND, inverter, then the pull-up and
# pull-down. ep stays within the first two columns and the MIM above them.
set x_pulse [column {xe1 0.42 0.18 det_en VDDA ep} {xe2 0.42 1.4 det_en VGND ep}]
column {xe6 0.84 0.18 ep VDDA dp_b} {xe8 0.84 0.18 ep VGND e3}
column {xe5 0.84 0.18 det_en dp_b VDDA} {xe7 0.84 0.18 det_en dp_b e3}
column {xe9 0.84 0.18 dp_b VDDA dp} {xe10 0.42 0.18 dp_b VGND dp}

# Leave 0.1 um more than the usual gap here. Without it the implants of this column stand
# under 0.38 um from the inverter's, against the psdm and nsdm spacing.
set cursor [expr {$cursor + 0.1}]
column {xe11 0.42 0.8 dp_b VDDA ref1} {xe12 0.42 0.7 dp VGND ref2}

# ref1 source over the reference and tail switches, which stand next to the mirror row so that
# r1, r2, te and ts stay short; the diode in three 1/0.5 fingers
column {xr1o 1 0.5 vp1 ref1 VDDA} {xr2s 0.42 0.18 det_en ref2 r2}
column {xr1d_1 1 0.5 vp1 VDDA vp1} {xr1s 0.42 0.18 det_en r1 vp1}
column {xr1d_2 1 0.5 vp1 vp1 VDDA} {xse 2 0.18 det_en te tail_end}
column {xr1d_3 1 0.5 vp1 VDDA vp1} {xss_1 3 0.18 det_en tail_start ts}
column {xr1p 0.42 0.18 det_en VDDA vp1} {xss_2 3 0.18 det_en ts tail_start}

# Mirror row: unit fingers of 1/0.5 on the iref line, interdigitated and mirrored about the
# MS_START tail (xts, 3/0.18), with a dummy at each end. iref is the diode (2 units), te the
# MS_END tail (4), r1 and r2 the reference sinks (3 and 1), s0 to s5 the diode's sink groups
# (8, 4, 4, 4, 3, 2), v1 to v5 the ramp line's starve devices (3 each), dv and dw the step
# timing's (2 each). The odd unit of each three-unit group and the single r2 unit sit beside
# the tail. The te and r1 pairs sit nearer the middle than the sinks, because their switches
# are at the left end and every um of their tracks adds to bias_settle.
set half_row {s0 v1 s1 s0 s2 dv s3 s0 v2 s3 s4 iref s1 v3 te s2 dw s0 r1 v4 s5 te v5}
set middle_left {s4 v1 v2 r1}
set middle_right {r2 v3 v4 v5}
set row [concat dummy $half_row $middle_left ts $middle_right [lreverse $half_row] dummy]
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

# Start pulse MIM over the pfets of the first four columns, its bottom plate dropping onto ep
# beside the switch pair. The plate keeps 1.3 um below the rail, whose metal3 under the top
# plate's via stack is unrelated metal to it.
set mim_y [expr {[lindex $rail_vdda 0] - 1.3 - (4 + 1.86) / 2.0}]
mim xec 4 [expr {$x_pulse + 2.2}] $mim_y ep left

# ---------------------------------------------------------------------------------------------
# M2 gate group
# Everything for vbp_nl sits right of the mirror row, whose unit fingers are the group's sinks
# and starve devices. Its nets share the channel's tracks with the left part of the cell, so a
# redrawn group must keep clear of the spans there. Track ends that no via reaches are listed in
# stretch.

# step timing
column {xqa 0.84 0.18 nl_on VDDA da_b} {xqb 0.42 0.18 nl_on da_b dv}
column {xqd 0.84 0.18 da_b VDDA da} {xqe 0.42 0.18 da_b VGND da}
column {xqf 0.84 0.18 da VDDA db_b} {xqg 0.42 0.18 da db_b dw}
column {xqi 0.84 0.18 db_b VDDA db} {xqj 0.42 0.18 db_b VGND db}

# nl_on complements, nl_b for the park delay and the resets, pn for the first step
column {xi3 0.84 0.18 nl_on VDDA nl_b} {xi4 0.42 0.18 nl_on VGND nl_b}
column {xgi 0.84 0.18 nl_on VDDA pn} {xgj 0.84 0.18 nl_on VGND pn}

# park delay
column {xw1 0.42 4 nl_b VDDA d1} {xw2 0.42 8 nl_b VGND d1}
column - {xwc 1 1 d1 VGND VGND}
column {xw3 0.84 0.18 d1 VDDA d2} {xw4 0.42 0.18 d1 VGND d2}
column {xw5 0.84 0.18 d2 VDDA d3} {xw6 0.42 0.18 d2 VGND d3}

# park and clamp over the first sink switch, 6.4 um in two fingers
column {xpk 0.42 1 nl_on VDDA vbp_nl} {xs0s_1 3.2 0.18 nl_on s0 vbp_nl}
column {xpc1 1 0.18 nl_on VDDA pc} {xs0s_2 3.2 0.18 nl_on vbp_nl s0}
column {xpc2 1 0.18 d3 pc vbp_nl} -

# Ramp line. Each stage's slow pull-up stands over the sink switch of the tap before it, which
# shares its gate.
array set sink_w {1 3.2 2 3.2 3 3.2 4 2.4 5 1.6}
set input nl_on
for {set k 1} {$k <= 5} {incr k} {
  set j [expr {$k - 1}]
  set switch -
  if {$k > 1} {set switch [list xs${j}s $sink_w($j) 0.18 $input vbp_nl s$j]}
  column [list xl${k}a 0.42 4 $input VDDA q$k] $switch
  column [list xl${k}b 0.42 0.18 $input q$k u$k] [list xl${k}c 0.42 0.18 $input u$k v$k]
  column [list xl${k}e 0.84 0.18 u$k VDDA t$k] [list xl${k}f 0.42 0.18 u$k VGND t$k]
  set input t$k
}
column - [list xs5s $sink_w(5) 0.18 t5 vbp_nl s5]

# dead-band steps: the first's transmission gate, its pfet in two fingers, the second and third
# step's switches, the resets
column {xjs_1 2 0.18 pn vbp_nl jr} {xjn 2 0.18 nl_on vbp_nl jr}
column {xjs_2 2 0.18 pn jr vbp_nl} {xks 2 0.18 da kr vbp_nl}
column - {xms 2 0.18 db vbp_nl mr}
column - {xjz 0.42 4 nl_b jr VGND}
column - {xkz 0.42 4 nl_b kr VGND}
column - {xmz 0.42 4 nl_b mr VGND}

# diode, five fingers of 2/0.25; vbp_nl leaves at the right edge, which faces the header
column {xdm 2 0.25 vbp_nl vbp_nl VDDA} -
foreach k {1 2 3 4} {
  if {$k % 2} {
    column [list xbd_$k 2 0.25 vbp_nl VDDA vbp_nl] -
  } else {
    column [list xbd_$k 2 0.25 vbp_nl vbp_nl VDDA] -
  }
}
set width [expr {$cursor + 0.6}]
lappend stretch vbp_nl $width

# Reservoirs over the channel at the right edge, top plates on VDDA. A plate's metal3 is
# 1.86 um wider than its capm.
set mim_x [expr {$width - 1.0}]
foreach {name size net} {xmc 3.5 mr xkc 3.5 kr xjc 4.5 jr} {
  set mim_x [expr {$mim_x - ($size + 1.86) / 2.0}]
  mim $name $size $mim_x [expr {$y_t0 + ($n_tracks - 1) * $pitch / 2.0}] $net
  set mim_x [expr {$mim_x - ($size + 1.86) / 2.0 - 1.2}]
}

# end of the M2 gate group
# ---------------------------------------------------------------------------------------------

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
