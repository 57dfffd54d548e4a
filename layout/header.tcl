# Artrise header: M3 array, M2 and M1, with VDDL and VVDD combs on metal2 to metal4

load header -force
units microns

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pfet {name x y w l nf} {
    box values ${x}um ${y}um ${x}um ${y}um
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 1
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$p

    # The generator places the cell by its corner, so centre it on (x, y)
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    move to ${x}um ${y}um
    select clear
}

# Generator geometry, read off the cells that sky130::mos_draw makes: column pitch at each length,
# metal1 column width, guard ring tap centre from the outermost column, and half the tap's width
set pitch(0.18) 0.48
set pitch(0.25) 0.54
set column_width 0.23
set ring_offset 0.57
set tap_half 0.085
set pad_half 0.145

proc columns {x nf l} {
    global pitch
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend list [expr {$x + ($i - $nf / 2.0) * $pitch($l)}]
    }
    return $list
}

# Gate pads alternate top and bottom at these lengths, so both rows are strapped in metal1 and
# joined by a strap beside the device. The pads' metal1 sits 0.205 to 0.435 um past the diffusion.
proc gate_bus {xleft xright x0 x1 y w} {
    set hw [expr {$w / 2.0}]
    rect metal1 $x0 [expr {$y + $hw + 0.205}] $x1 [expr {$y + $hw + 0.435}]
    rect metal1 $x0 [expr {$y - $hw - 0.435}] $x1 [expr {$y - $hw - 0.205}]
    rect metal1 $xleft [expr {$y - $hw - 0.435}] $xright [expr {$y + $hw + 0.435}]
}

# Column-to-stripe via1, and the guard ring's li tied up to a VDDL stripe. Magic reads a via back
# from its cuts, so metal1 runs 0.05 um past the drawn via to keep via.5a wherever the cuts land.
proc column_via {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
}

proc tap_via {x y0 y1} {
    rect metal1 [expr {$x - 0.16}] [expr {$y0 + 0.1}] [expr {$x + 0.16}] [expr {$y1 - 0.1}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.2}] [expr {$x + 0.13}] [expr {$y1 - 0.2}]
}

# Stripe of metal2 under metal3, joined by via2 along its length
proc stripe {x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.2}] [expr {$y0 + 0.1}] [expr {$x1 - 0.2}] [expr {$y1 - 0.1}]
}

# Cuts that Magic's cifoutput puts in a drawn contact (squares-grid border, size, space)
proc cuts {length border size space} {
    return [expr {int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-6))}]
}

# M3: five 500 um devices of 25 fingers, guard rings shared at the joints
set m3_w 20
set m3_nf 25
set m3_l 0.18
set m3_step [expr {$m3_nf * $pitch($m3_l) + 2 * $ring_offset}]
set m3_x {}
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$k * $m3_step}]
    lappend m3_x $x
    pfet m3_$k $x 0 $m3_w $m3_l $m3_nf
}
set m3_first [lindex [columns [lindex $m3_x 0] $m3_nf $m3_l] 0]
set m3_last [lindex [columns [lindex $m3_x end] $m3_nf $m3_l] end]
set ring_left [expr {$m3_first - $ring_offset}]
set ring_right [expr {$m3_last + $ring_offset}]

# M2 1 um below M3's well, left rings aligned; M1 1 um to its right
set row_b [expr {-$m3_w / 2.0 - 1.095 - 1.0 - 2.345}]
set m2_x [expr {$ring_left + $ring_offset + 30 * $pitch(0.25)}]
pfet m2 $m2_x $row_b 2 0.25 60
set m2_cols [columns $m2_x 60 0.25]
set m1_x [expr {[lindex $m2_cols end] + 2 * ($ring_offset + $tap_half) + 1.0 + $pitch(0.18)}]
pfet m1 $m1_x $row_b 2.5 0.18 2
set m1_cols [columns $m1_x 2 0.18]

# Comb spines: VDDL on the left, VVDD on the right
set spine_width 4.0
set strap_x [expr {$ring_left - 1.03}]
set spine_l1 [expr {$strap_x - 0.9}]
set spine_l0 [expr {$spine_l1 - $spine_width}]
set spine_r0 [expr {$ring_right + 1.93}]
set spine_r1 [expr {$spine_r0 + $spine_width}]

# M3 stripes across all five devices; even ones VDDL, odd ones VVDD
set stripe_width 1.8
set stripe_pitch 2.5
set m3_stripes {}
for {set i 0} {$i < 8} {incr i} {
    set y0 [expr {-$m3_w / 2.0 + 0.35 + $i * $stripe_pitch}]
    lappend m3_stripes [list $y0 [expr {$y0 + $stripe_width}]]
}
set vddl_end [expr {$ring_right + 0.3}]
set vvdd_start [expr {$m3_first - 0.3}]
foreach s $m3_stripes i {0 1 2 3 4 5 6 7} {
    lassign $s y0 y1
    if {$i % 2 == 0} {
        stripe $spine_l0 $y0 $vddl_end $y1
    } else {
        stripe $vvdd_start $y0 $spine_r1 $y1
    }
}

# M3 column vias: even columns VVDD, odd ones VDDL
set m3_columns 0
foreach x $m3_x {
    set i 0
    foreach c [columns $x $m3_nf $m3_l] {
        foreach s $m3_stripes j {0 1 2 3 4 5 6 7} {
            if {($i + $j) % 2 == 1} {column_via $c {*}$s}
        }
        incr i
        incr m3_columns
    }
}
for {set k 0} {$k <= 5} {incr k} {
    set x [expr {$ring_left + $k * $m3_step}]
    foreach s $m3_stripes j {0 1 2 3 4 5 6 7} {
        if {$j % 2 == 0} {tap_via $x {*}$s}
    }
}

# M3 gate bus
gate_bus [expr {$strap_x - 0.4}] $strap_x [expr {$strap_x - 0.4}] \
    [expr {$m3_last - $pitch($m3_l) / 2 + $pad_half}] 0 $m3_w

# M2 and M1 stripes: VDDL above the row's centre, VVDD below
set b_vddl [list [expr {$row_b + 0.15}] [expr {$row_b + 0.95}]]
set b_vvdd [list [expr {$row_b - 0.95}] [expr {$row_b - 0.15}]]
set m1_ring_right [expr {[lindex $m1_cols end] + $ring_offset}]
stripe $spine_l0 [lindex $b_vddl 0] [expr {$m1_ring_right + 0.3}] [lindex $b_vddl 1]
stripe $vvdd_start [lindex $b_vvdd 0] $spine_r1 [lindex $b_vvdd 1]
foreach cols [list $m2_cols $m1_cols] {
    set i 0
    foreach c $cols {
        if {$i % 2 == 0} {column_via $c {*}$b_vvdd} else {column_via $c {*}$b_vddl}
        incr i
    }
}
foreach x [list [expr {[lindex $m2_cols 0] - $ring_offset}] [expr {[lindex $m2_cols end] + $ring_offset}] \
        [expr {[lindex $m1_cols 0] - $ring_offset}] $m1_ring_right] {
    tap_via $x {*}$b_vddl
}

# M2 and M1 gate buses, M2's strap on the left and M1's on the right
gate_bus [expr {$strap_x - 0.4}] $strap_x [expr {$strap_x - 0.4}] \
    [expr {[lindex $m2_cols end] - $pitch(0.25) / 2 + $pad_half}] $row_b 2
set m1_strap [expr {$m1_ring_right + 0.6}]
gate_bus $m1_strap [expr {$m1_strap + 0.4}] [expr {[lindex $m1_cols 0] + $pitch(0.18) / 2 - $pad_half}] \
    [expr {$m1_strap + 0.4}] $row_b 2.5

# Spines in metal3 and metal4
set spine_y0 [expr {[lindex $b_vvdd 0] - 0.5}]
set spine_y1 [expr {[lindex [lindex $m3_stripes end] 1] + 0.5}]
foreach {x0 x1} [list $spine_l0 $spine_l1 $spine_r0 $spine_r1] {
    rect metal3 $x0 $spine_y0 $x1 $spine_y1
    rect metal4 $x0 $spine_y0 $x1 $spine_y1
    rect via3 [expr {$x0 + 0.2}] [expr {$spine_y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$spine_y1 - 0.2}]
}

# One n-well over the array, so the rows' wells do not leave a gap under the 1.27 um spacing
rect nwell [expr {$ring_left - 0.265}] [expr {$row_b - 2.345}] [expr {$ring_right + 0.265}] \
    [expr {$m3_w / 2.0 + 1.095}]

# Ports, VDDL and VVDD level with the middle of the M3 stripes
proc pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}
pin VDDL metal4 [expr {$spine_l0 + 0.1}] 0 1
pin VVDD metal4 [expr {$spine_r1 - 0.1}] 0 2
pin g1 metal1 [expr {$m1_strap + 0.2}] $row_b 3
pin g2 metal1 [expr {$strap_x - 0.2}] $row_b 4
pin g3 metal1 [expr {$strap_x - 0.2}] 0 5

# Bus resistance of M3's VDDL and VVDD paths, from the geometry above
# Sheet (ohm/sq) and per-cut (ohm) values of the kit's Magic tech file (libs.tech/magic/sky130A.tech,
# extract style ngspice), its typical variant and the hrhc variant of the high-resistance corner.
set sheet(typical) {m1 0.125 m2 0.125 m3 0.047 m4 0.047}
set sheet(high) {m1 0.145 m2 0.145 m3 0.056 m4 0.056}
set via(typical) {mcon 9.3 via1 4.5 via2 3.41 via3 3.41 pdc 585}
set via(high) {mcon 23.0 via1 15.0 via2 8.0 via3 8.0 pdc 840}

proc parallel {a b} {return [expr {$a * $b / ($a + $b)}]}

# Sections of one column between its own net's via1 boxes, as {length fed_from_both_ends}
proc column_sections {half_width boxes} {
    set sections {}
    set edge [expr {-$half_width}]
    set both 0
    foreach b [lsort -real -index 0 $boxes] {
        lappend sections [list [expr {[lindex $b 0] - $edge}] $both]
        set edge [lindex $b 1]
        set both 1
    }
    lappend sections [list [expr {$half_width - $edge}] 0]
    return $sections
}

# Every tap in an array draws the same current, and the devices' resistance is far above the
# bus's, so a bus fed at one end and tapped along a length with resistance R adds R/3 to the
# array's resistance (R/12 fed at its middle or drained at both ends).
# Through-going parts carry the whole current and count in full. The path runs down to the
# diffusion contacts, which count too: the drop row wants the pessimistic figure, even though the
# pfet model's rdsw may already hold part of the contact resistance.
set m3_stripe_span [expr {$m3_last - $m3_first}]
set spine_span [expr {[lindex [lindex $m3_stripes end] 1] - [lindex [lindex $m3_stripes 0] 0]}]
set via1_per_crossing [expr {[cuts 0.26 0.055 0.15 0.17] * [cuts [expr {$stripe_width - 0.2}] 0.055 0.15 0.17]}]
set via2_rows [cuts [expr {$stripe_width - 0.2}] 0.04 0.2 0.2]
set via2_stripe(VDDL) [expr {$via2_rows * [cuts [expr {$vddl_end - $spine_l0 - 0.4}] 0.04 0.2 0.2]}]
set via2_stripe(VVDD) [expr {$via2_rows * [cuts [expr {$spine_r1 - $vvdd_start - 0.4}] 0.04 0.2 0.2]}]
set via3_per_spine [expr {[cuts [expr {$spine_width - 0.4}] 0.06 0.2 0.2] * \
    [cuts [expr {$spine_y1 - $spine_y0 - 0.4}] 0.06 0.2 0.2]}]
set mcon_per_column [cuts [expr {$m3_w - 0.12}] 0 0.17 0.19]
set licon_per_column [cuts [expr {$m3_w - 0.12}] 0 0.17 0.17]
set columns_per_net [expr {$m3_columns / 2}]

set report {}
foreach net {VDDL VVDD} first {0 1} {
    set boxes {}
    foreach s $m3_stripes j {0 1 2 3 4 5 6 7} {
        if {$j % 2 == $first} {lappend boxes [list [expr {[lindex $s 0] + 0.1}] [expr {[lindex $s 1] - 0.1}]]}
    }
    set stripes [llength $boxes]
    if {$net eq "VDDL"} {set feed [expr {$m3_first - $spine_l1}]} else {set feed [expr {$spine_r0 - $m3_last}]}
    foreach corner {typical high} {
        array set rs $sheet($corner)
        array set rv $via($corner)
        set r34 [parallel $rs(m3) $rs(m4)]
        set r23 [parallel $rs(m2) $rs(m3)]

        set spine [expr {$r34 * $spine_span / $spine_width / 12 + $rv(via3) / $via3_per_spine}]
        set stripe [expr {$r23 * ($feed + $m3_stripe_span / 3.0) / $stripe_width / $stripes \
            + $rv(via2) / ($via2_stripe($net) * $stripes)}]
        set vias1 [expr {$rv(via1) / ($via1_per_crossing * $stripes * $columns_per_net)}]
        set column 0
        foreach section [column_sections [expr {$m3_w / 2.0}] $boxes] {
            lassign $section length both
            set fraction [expr {$length / $m3_w}]
            set share [expr {$both ? 12.0 : 3.0}]
            set column [expr {$column + $fraction * $fraction * $rs(m1) * $length / $column_width / $share}]
        }
        set column [expr {($column + $rv(mcon) / $mcon_per_column) / $columns_per_net}]
        set contacts [expr {double($rv(pdc)) / ($licon_per_column * $columns_per_net)}]
        set total [expr {$spine + $stripe + $vias1 + $column + $contacts}]
        lappend report [format "bus %s %-7s spine %.4f stripes %.4f via1 %.4f columns %.4f contacts %.4f total %.3f ohm" \
            $net $corner $spine $stripe $vias1 $column $contacts $total]
    }
}

# Figures for review
set m3_width [expr {$ring_right - $ring_left + 2 * $tap_half}]
set m3_height [expr {$m3_w + 1.83}]
lappend report [format "M3 array %.2f x %.2f um, %.0f um2 to the outer edge of its guard rings" \
    $m3_width $m3_height [expr {$m3_width * $m3_height}]]
lappend report [format "M3 columns %d (%d a net), via1 %d a column (%d crossings of %d cuts)" \
    $m3_columns $columns_per_net [expr {$via1_per_crossing * 4}] 4 $via1_per_crossing]
lappend report [format "M2 and M1 columns %d, via1 %d a column" [expr {[llength $m2_cols] + [llength $m1_cols]}] \
    [expr {[cuts 0.26 0.055 0.15 0.17] * [cuts [expr {[lindex $b_vddl 1] - [lindex $b_vddl 0] - 0.2}] 0.055 0.15 0.17]}]]
foreach net {VDDL VVDD} {
    lappend report [format "%s via1 %d, via2 %d, via3 %d; at 10 mA %.1f, %.1f and %.1f uA a cut" $net \
        [expr {$via1_per_crossing * 4 * $columns_per_net}] [expr {$via2_stripe($net) * 4}] $via3_per_spine \
        [expr {1e4 / ($via1_per_crossing * 4 * $columns_per_net)}] [expr {1e4 / ($via2_stripe($net) * 4)}] \
        [expr {1e4 / $via3_per_spine}]]
}
select top cell
lassign [box values] x0 y0 x1 y1
lappend report [format "cell %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
foreach line $report {puts "header: $line"}

writeall force
