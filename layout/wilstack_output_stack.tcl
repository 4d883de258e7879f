# Wilstack output stack layout

# device sizes (um)
set upper_w 10
set upper_nf 36
set upper_l 0.15
set lower_w 10
set lower_nf 36
set lower_l 0.15
set tail_w 20
set tail_nf 68
set tail_l 0.5
set rd_strips 8
set rd_w 5.73
set rd_l 1.5
set cap_out 9
set cap_gate 22
set divider_w 1
set divider_top_l 22.6
set divider_bottom_l 40.1
set divider_output_l 41.3
set bleed_w 0.35
set bleed_l 53
set bleed_strip_max 7

# drawing choices (um)
set bus 1.5
set trunk 1.2
set trunk_gap 0.6

set cell wilstack_output_stack
set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
set scratch $out/$cell.cells
file delete -force $scratch $out/$cell.gds
file mkdir $scratch
cd $scratch

if {$lower_nf % 2} { error "lower_nf must be even: each lower device is drawn as two halves" }

# Painting

proc fmt {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# Vias are painted last, so that no later metal lands on a contact.
set via_list {}
proc via {layer x1 y1 x2 y2 {ix 0.1} {iy {}}} {
    global via_list
    if {$iy eq ""} { set iy $ix }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    lappend via_list [list $layer [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]]
}

proc paint_vias {} {
    global via_list
    foreach entry $via_list {
        lassign $entry layer x1 y1 x2 y2
        box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
        paint $layer
    }
}

# Stack vias from metal a to metal b (1 to 4) over one box, with the
# metals between, each via beside the one below it.
proc stack {a b x1 y1 x2 y2} {
    set names {{} via1 via2 via3}
    rect metal$a $x1 $y1 $x2 $y2
    for {set m $a} {$m < $b} {incr m} {
        rect metal[expr {$m + 1}] $x1 $y1 $x2 $y2
        via [lindex $names $m] $x1 $y1 $x2 $y2
    }
}

# box from an x pair and a y pair
proc xy {xs ys} {
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

set label_list {}
proc port {name layer x1 y1 x2 y2} {
    global label_list
    lappend label_list [list $name $layer $x1 $y1 $x2 $y2]
}

# Devices

# Read back the rectangles of a generated cell, in um about its origin.
proc cell_geometry {name} {
    global scratch
    cellname filepath $name $scratch
    writeall force $name
    set geometry [dict create]
    set layer ""
    set handle [open $scratch/$name.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend geometry $layer [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict set geometry bbox [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    close $handle
    return $geometry
}

# Generate a device, without placing it, and return its geometry.
proc generate {generator params} {
    set name [magic::gencell_makecell sky130::$generator {*}[dict merge [sky130::${generator}_defaults] $params]]
    return [list $name [cell_geometry $name]]
}

# Place a generated device with its origin at x y and return its geometry there.
proc place {device instance x y} {
    global cell
    lassign $device name geometry
    load $cell
    box [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell $name child 0 0 parent [fmt $x] [fmt $y]
    identify $instance
    set moved [dict create]
    dict for {layer rects} $geometry {
        if {$layer eq "bbox"} { set rects [list $rects] }
        foreach r $rects {
            lassign $r a b c d
            dict lappend moved $layer [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
        }
    }
    dict set moved bbox [lindex [dict get $moved bbox] 0]
    return $moved
}

# Wire a placed nfet as a comb. Drain straps run to a bus on side (-1 left,
# 1 right), source straps to a bus on the other side, and the gate bars join
# on the drain side. With tie "source" the guard ring's top and bottom metal
# join the source bus. Returns the buses and the gate spine as boxes.
proc comb {geometry order side tie} {
    global bus
    set strips [lsort -real -index 0 [dict get $geometry ndiffc]]
    lassign [dict get $geometry bbox] rl rb rr rt
    set sy1 [lindex [lindex $strips 0] 1]
    set sy2 [lindex [lindex $strips 0] 3]
    if {$side < 0} {
        set d_edge $rl; set s_edge $rr
        set d_far [expr {[lindex [lindex $strips end] 2] + 0.1}]
        set s_far [expr {[lindex [lindex $strips 0] 0] - 0.1}]
    } else {
        set d_edge $rr; set s_edge $rl
        set d_far [expr {[lindex [lindex $strips 0] 0] - 0.1}]
        set s_far [expr {[lindex [lindex $strips end] 2] + 0.1}]
    }
    set d_in [expr {$d_edge + $side*1.3}]
    set d_out [expr {$d_in + $side*$bus}]
    set s_in [expr {$s_edge - $side*0.5}]
    set s_out [expr {$s_in - $side*$bus}]
    set g_in [expr {$d_edge + $side*0.5}]
    set g_out [expr {$g_in + $side*0.4}]

    # straps
    set n [llength $order]
    set gap 0.4
    set height [expr {($sy2 - $sy1 - ($n - 1)*$gap)/$n}]
    set top $sy2
    set d_low $sy2; set d_high $sy1
    foreach net $order {
        set low [expr {$top - $height}]
        if {$net eq "d"} {
            rect metal2 $d_out $low $d_far $top
            set parity 0
            set d_low [expr {min($d_low, $low)}]
            set d_high [expr {max($d_high, $top)}]
        } else {
            rect metal2 $s_far $low $s_out $top
            set parity 1
        }
        set k 0
        foreach strip $strips {
            if {$k % 2 == $parity} {
                set xc [expr {([lindex $strip 0] + [lindex $strip 2])/2.0}]
                rect metal1 [expr {$xc - 0.13}] $low [expr {$xc + 0.13}] $top
                via via1 [expr {$xc - 0.13}] $low [expr {$xc + 0.13}] $top 0 0.03
            }
            incr k
        }
        set top [expr {$low - $gap}]
    }

    # gate bars, joined on the drain side
    set g_top {}
    set g_bottom {}
    set yc [expr {($rb + $rt)/2.0}]
    foreach half {1 -1} {
        set xs {}
        foreach pad [dict get $geometry polycont] {
            lassign $pad a b c d
            if {(($b + $d)/2.0 - $yc)*$half > 0} { lappend xs $a $c; set ym [expr {($b + $d)/2.0}] }
        }
        set far [expr {$side < 0 ? [tcl::mathfunc::max {*}$xs] + 0.06 : [tcl::mathfunc::min {*}$xs] - 0.06}]
        rect metal1 $g_out [expr {$ym - 0.115}] $far [expr {$ym + 0.115}]
        if {$half > 0} { set g_top [expr {$ym + 0.115}] } else { set g_bottom [expr {$ym - 0.115}] }
    }
    rect metal1 $g_in $g_bottom $g_out $g_top

    rect metal2 $d_in $d_low $d_out $d_high
    rect metal2 $s_in [expr {$rb - 0.2}] $s_out [expr {$rt + 0.2}]

    # guard ring to the source bus
    if {$tie eq "source"} {
        foreach y [list $rb $rt] {
            rect metal1 [expr {$d_edge - $side*0.2}] [expr {$y - 0.13}] $s_out [expr {$y + 0.13}]
            via via1 $s_in [expr {$y - 0.13}] [expr {$s_out + $side*0.06}] [expr {$y + 0.13}] 0
        }
    }
    return [dict create \
        drain [list [expr {min($d_in, $d_out)}] $d_low [expr {max($d_in, $d_out)}] $d_high] \
        source [list [expr {min($s_in, $s_out)}] [expr {$rb - 0.2}] [expr {max($s_in, $s_out)}] [expr {$rt + 0.2}]] \
        gate [list [expr {min($g_in, $g_out)}] $g_bottom [expr {max($g_in, $g_out)}] $g_top] \
        ring [list $rl $rb $rr $rt]]
}

# Tap strip along the longer side of a box, with metal1 when asked.
proc tap_strip {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "n"} { set diff nsubdiff; set cont nsubdiffcont } else { set diff psubdiff; set cont psubdiffcont }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set c [expr {($y1 + $y2)/2.0}]
        rect $cont [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
        rect locali [expr {$x1 + 0.04}] [expr {$c - 0.085}] [expr {$x2 - 0.04}] [expr {$c + 0.085}]
        if {$metal} {
            rect metal1 [expr {$x1 + 0.14}] [expr {$c - 0.115}] [expr {$x2 - 0.14}] [expr {$c + 0.115}]
            rect viali [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
        }
    } else {
        set c [expr {($x1 + $x2)/2.0}]
        rect $cont [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
        rect locali [expr {$c - 0.085}] [expr {$y1 + 0.04}] [expr {$c + 0.085}] [expr {$y2 - 0.04}]
        if {$metal} {
            rect metal1 [expr {$c - 0.115}] [expr {$y1 + 0.14}] [expr {$c + 0.115}] [expr {$y2 - 0.14}]
            rect viali [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
        }
    }
}

# Tap ring 0.41 wide inside a box, metal1 on the sides named (b t l r).
proc tap_ring {kind x1 y1 x2 y2 metal} {
    set w 0.41
    set h [expr {$w/2.0}]
    tap_strip $kind $x1 $y1 $x2 [expr {$y1 + $w}] [expr {"b" in $metal}]
    tap_strip $kind $x1 [expr {$y2 - $w}] $x2 $y2 [expr {"t" in $metal}]
    tap_strip $kind $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}] [expr {"l" in $metal}]
    tap_strip $kind [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}] [expr {"r" in $metal}]
    foreach x [list [expr {$x1 + $h}] [expr {$x2 - $h}]] {
        rect locali [expr {$x - 0.085}] [expr {$y1 + $h - 0.085}] [expr {$x + 0.085}] [expr {$y2 - $h + 0.085}]
    }
}

# Contacts of a placed resistor row, as {x1 y1 x2 y2} lists sorted by x.
proc ends {geometry half} {
    set found {}
    lassign [dict get $geometry bbox] rl rb rr rt
    foreach c [dict get $geometry xpolycontact] {
        lassign $c a b cc d
        if {($b + $d - $rb - $rt)*$half > 0} { lappend found $c }
    }
    return [lsort -real -index 0 $found]
}

# Join resistor strips in series with metal1, alternating top and bottom.
# Returns the two free contacts.
proc series {geometry} {
    set tops [ends $geometry 1]
    set bottoms [ends $geometry -1]
    set n [llength $tops]
    for {set k 0} {$k < $n - 1} {incr k} {
        set row [expr {$k % 2 ? $bottoms : $tops}]
        lassign [lindex $row $k] a b c d
        lassign [lindex $row [expr {$k + 1}]] a2 b2 c2 d2
        rect metal1 $a [expr {$b + 0.2}] $c2 [expr {$d - 0.2}]
    }
    set last [expr {$n % 2 ? [lindex $tops end] : [lindex $bottoms end]}]
    return [list [lindex $bottoms 0] $last]
}

# Generate the upper and lower devices, the sink and the resistors

drc off
units internal
snap internal
load $cell

set upper [generate sky130_fd_pr__nfet_01v8 [list w $upper_w l $upper_l nf $upper_nf viagt 100 viagb 100]]
set lower [generate sky130_fd_pr__nfet_01v8 [list w $lower_w l $lower_l nf [expr {$lower_nf/2}] viagb 100]]
set sink [generate sky130_fd_pr__nfet_01v8 [list w $tail_w l $tail_l nf [expr {$tail_nf/2}] viagt 100 viagb 100]]
set upper_ring [dict get [lindex $upper 1] bbox]
set lower_ring [dict get [lindex $lower 1] bbox]
set sink_ring [dict get [lindex $sink 1] bbox]

# Lower pair: A B B A, the right two mirrored, each half in a p-well of
# its own that its guard ring ties to the half's source bus
set lower_half_w [lindex $lower_ring 2]
set lower_half_h [lindex $lower_ring 3]
set pitch [expr {2*$lower_half_w + 2.3 + 2*$bus}]
set lower_x [list [expr {-1.5*$pitch}] [expr {-0.5*$pitch}] [expr {0.5*$pitch}] [expr {1.5*$pitch}]]
set lower_names {xlp_a xln_a xln_b xlp_b}
set lower_legs {p n n p}
set lower_sides {-1 -1 1 1}
set lower_wires {}
set lower_wells {}
foreach x $lower_x name $lower_names side $lower_sides {
    set geometry [place $lower $name $x 0]
    lappend lower_wires [comb $geometry {d s d s} $side source]
    lappend lower_wells [lindex [dict get $geometry pwell] 0]
}
set lower_left [expr {[lindex $lower_x 0] - $lower_half_w}]
set lower_right [expr {[lindex $lower_x 3] + $lower_half_w}]
set lower_bottom [expr {-$lower_half_h}]
set lower_top $lower_half_h

# Mid channel and upper devices, each in its own p-well
set mid_trunk_y [list [expr {$lower_top + 1.2}] [expr {$lower_top + 1.2 + $trunk + $trunk_gap}]]
set upper_half_w [lindex $upper_ring 2]
set upper_half_h [lindex $upper_ring 3]
set upper_y [expr {$lower_top + 2*$trunk + $trunk_gap + 3.0 + $upper_half_h}]
set upper_x [expr {$upper_half_w + 0.5 + $bus + 0.5}]
set upper_p [comb [place $upper xup [expr {-$upper_x}] $upper_y] {d s d s} -1 source]
set upper_n [comb [place $upper xun $upper_x $upper_y] {d s d s} 1 source]
set upper_top [expr {$upper_y + $upper_half_h}]
set upper_bottom [expr {$upper_y - $upper_half_h}]

# Mid channel: a trunk a leg, reached by the lower drains from below and the
# upper sources from above
set core_left [expr {min($lower_left - 3.5 - $bus, -$upper_x - $upper_half_w - 3.5 - $bus)}]
set core_right [expr {-$core_left}]
foreach leg {p n} y $mid_trunk_y {
    set xs {}
    foreach wires [list {*}$lower_wires $upper_p $upper_n] owner [concat $lower_legs {p n}] kind {drain drain drain drain source source} {
        if {$owner eq $leg} { lappend xs {*}[lindex [list [lindex [dict get $wires $kind] 0] [lindex [dict get $wires $kind] 2]]] }
    }
    set mid_$leg [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] [expr {$y + $trunk}]]
    rect metal3 {*}[set mid_$leg]
}
foreach wires $lower_wires leg $lower_legs {
    lassign [dict get $wires drain] a b c d
    set y [lindex [set mid_$leg] 1]
    rect metal2 $a $d $c [expr {$y + $trunk}]
    via via2 $a $y $c [expr {$y + $trunk}]
}
foreach wires [list $upper_p $upper_n] leg {p n} {
    lassign [dict get $wires source] a b c d
    set y [lindex [set mid_$leg] 1]
    rect metal2 $a $y $c $b
    via via2 $a $y $c [expr {$y + $trunk}]
}

# Lower channel: tail, sources and gates on metal3. The lower row reaches
# it from above on metal1 and metal2; whatever rises from below comes up on
# metal4, so that the two never meet on one layer.
set channel {}
set y [expr {$lower_bottom - 1.5}]
foreach net {tail src_p src_n lg_p lg_n} {
    dict set channel $net [list [expr {$y - $trunk}] $y]
    set y [expr {$y - $trunk - $trunk_gap}]
}
set channel_bottom [expr {$y + $trunk_gap}]
proc trunk_y {net} { global channel; return [dict get $channel $net] }

foreach wires $lower_wires leg $lower_legs {
    lassign [dict get $wires source] a b c d
    lassign [trunk_y src_$leg] t1 t2
    rect metal2 $a $t1 $c $b
    via via2 $a $t1 $c $t2
    lassign [dict get $wires gate] a b c d
    lassign [trunk_y lg_$leg] t1 t2
    rect metal1 $a $t1 $c $b
    rect metal1 [expr {$a - 0.2}] $t1 [expr {$c + 0.2}] $t2
    rect metal2 [expr {$a - 0.2}] $t1 [expr {$c + 0.2}] $t2
    via via1 [expr {$a - 0.2}] $t1 [expr {$c + 0.2}] [expr {$t1 + 0.55}] 0.1 0.1
    via via2 [expr {$a - 0.2}] [expr {$t2 - 0.55}] [expr {$c + 0.2}] $t2 0.1 0.1
}

# Degeneration: four rows in the order p n n p, each row's strips side by
# side, the source contacts of the two legs facing outwards and inwards
set rd_half [expr {($rd_strips + 1)/2}]
set rd_rest [expr {$rd_strips/2}]
set rd_rows {}
set y [expr {$channel_bottom - 2.0}]
set rd_devices [dict create]
foreach count [lsort -unique [list $rd_half $rd_rest]] {
    dict set rd_devices $count [generate sky130_fd_pr__res_high_po_5p73 [list w $rd_w l $rd_l nx $count]]
}
foreach leg {p n n p} count [list $rd_half $rd_half $rd_rest $rd_rest] index {1 2 3 4} {
    set device [dict get $rd_devices $count]
    set half_h [lindex [dict get [lindex $device 1] bbox] 3]
    set y [expr {$y - $half_h}]
    lappend rd_rows [place $device xrd$index 0 $y]
    set y [expr {$y - $half_h - 1.0}]
}
set rd_bottom [expr {$y + 1.0}]

# metal1 over each row of contacts, and slabs where two rows meet
proc contact_span {contacts} {
    set x1 [lindex [lindex $contacts 0] 0]
    set x2 [lindex [lindex $contacts end] 2]
    set y1 [lindex [lindex $contacts 0] 1]
    set y2 [lindex [lindex $contacts 0] 3]
    return [list $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]]
}
set rd_ring_right 0
foreach row $rd_rows {
    set rd_ring_right [expr {max($rd_ring_right, [lindex [dict get $row bbox] 2])}]
}
set src_p_top [contact_span [ends [lindex $rd_rows 0] 1]]
set src_p_bottom [contact_span [ends [lindex $rd_rows 3] -1]]
set slabs {}
foreach upper_row {0 1 2} net {tail src_n tail} {
    lassign [contact_span [ends [lindex $rd_rows $upper_row] -1]] a b c d
    lassign [contact_span [ends [lindex $rd_rows [expr {$upper_row + 1}]] 1]] a2 b2 c2 d2
    lappend slabs [list $net [expr {min($a, $a2)}] $b2 [expr {max($c, $c2)}] $d]
}
rect metal1 {*}$src_p_top
rect metal1 {*}$src_p_bottom
foreach slab $slabs { rect metal1 {*}[lrange $slab 1 end] }

# Tail sink: two mirrored halves, drains outside, sources in the middle
set sink_half_w [lindex $sink_ring 2]
set sink_half_h [lindex $sink_ring 3]
set sink_y [expr {$rd_bottom - 2.5 - $sink_half_h}]
set sink_x [expr {$sink_half_w + 0.5 + $bus - 0.25}]
set sink_left [comb [place $sink xtail_a [expr {-$sink_x}] $sink_y] {d s d s} -1 source]
set sink_right [comb [place $sink xtail_b $sink_x $sink_y] {d s d s} 1 source]
set sink_bottom [expr {$sink_y - $sink_half_h}]

# join the middle source buses
lassign [dict get $sink_left source] a b c d
lassign [dict get $sink_right source] a2 b2 c2 d2
rect metal2 $c $b $a2 $d

# vss trunk under the sink, and the sink gates joined below it
set vss_trunk [list [expr {$sink_bottom - 1.2 - $trunk}] [expr {$sink_bottom - 1.2}]]
lassign $vss_trunk v1 v2
lassign [dict get $sink_left drain] dl1 dl2 dl3 dl4
lassign [dict get $sink_right drain] dr1 dr2 dr3 dr4
rect metal3 $dl1 $v1 $dr3 $v2
foreach side [list $sink_left $sink_right] {
    lassign [dict get $side source] a b c d
    rect metal2 $a $v1 $c $b
    via via2 $a $v1 $c $v2
}
set ntail_y [expr {$v1 - 1.0}]
foreach side [list $sink_left $sink_right] {
    lassign [dict get $side gate] a b c d
    rect metal1 $a [expr {$ntail_y - 0.6}] $c $b
}
lassign [dict get $sink_left gate] a b c d
lassign [dict get $sink_right gate] a2 b2 c2 d2
rect metal1 $a [expr {$ntail_y - 0.6}] $c2 $ntail_y
set ntail_bar [list $a [expr {$ntail_y - 0.6}] $c2 $ntail_y]

# tail: the slabs run out to the sink drains, which rise on metal4 to the
# channel
foreach side [list $sink_left $sink_right] sign {-1 1} {
    lassign [dict get $side drain] a b c d
    set top [lindex [lindex $slabs 0] 4]
    rect metal2 $a $d $c $top
    foreach slab $slabs {
        lassign $slab net x1 y1 x2 y2
        if {$net ne "tail"} continue
        rect metal1 [expr {$sign < 0 ? $a : $x2}] $y1 [expr {$sign < 0 ? $x1 : $c}] $y2
        via via1 $a $y1 $c $y2
    }
    lassign [trunk_y tail] t1 t2
    set riser_y [expr {$top - 1.5}]
    stack 2 4 $a $riser_y $c $top
    rect metal4 $a $riser_y $c $t2
    via via3 $a $t1 $c $t2
}

# sources: risers on metal4 beside the degeneration rows
foreach sign {-1 1} {
    set x_in [expr {$sign*($rd_ring_right + 0.8)}]
    set x_out [expr {$sign*($rd_ring_right + 0.8 + $bus)}]
    foreach span [list $src_p_top $src_p_bottom] {
        lassign $span a b c d
        rect metal1 [expr {$sign < 0 ? $x_out : $c}] $b [expr {$sign < 0 ? $a : $x_out}] $d
        stack 1 4 $x_in $b $x_out $d
    }
    lassign [trunk_y src_p] t1 t2
    rect metal4 $x_in [lindex $src_p_bottom 1] $x_out $t2
    via via3 $x_in $t1 $x_out $t2
    set x_in [expr {$sign*($rd_ring_right + 1.4 + $bus)}]
    set x_out [expr {$sign*($rd_ring_right + 1.4 + 2*$bus)}]
    lassign [lindex $slabs 1] net a b c d
    rect metal1 [expr {$sign < 0 ? $x_out : $c}] $b [expr {$sign < 0 ? $a : $x_out}] $d
    stack 1 4 $x_in $b $x_out $d
    lassign [trunk_y src_n] t1 t2
    rect metal4 $x_in $b $x_out $t2
    via via3 $x_in $t1 $x_out $t2
}

# channel trunks across the core
set core_left [expr {min($core_left, [lindex [dict get $sink_left drain] 0] - 1.0)}]
set core_right [expr {-$core_left}]
foreach net {tail src_p src_n lg_p lg_n} {
    lassign [trunk_y $net] t1 t2
    rect metal3 $core_left $t1 $core_right $t2
}

# Wells: six p-wells in one deep n-well, ringed by n-taps
# Each lower half has a p-well of its own, so src_p and src_n carry equal
# junctions. That p-well is the generator's own, which reaches 0.265 um past
# the guard ring. It is kept that small because its junction loads the
# source node, and Magic refuses any n-well over it.
proc grow {box margin} {
    lassign $box a b c d
    return [list [expr {$a - $margin}] [expr {$b - $margin}] [expr {$c + $margin}] [expr {$d + $margin}]]
}
set holes {}
set hole_names {}
foreach well $lower_wells name $lower_names leg $lower_legs {
    lappend holes $well
    lappend hole_names [list src_$leg $name]
}
foreach wires [list $upper_p $upper_n] name {xup xun} net {mid_p mid_n} {
    lappend holes [grow [dict get $wires ring] 0.6]
    lappend hole_names [list $net $name]
}
set dn_left [expr {[tcl::mathfunc::min {*}[lmap hole $holes {lindex $hole 0}]] - 2.0}]
set dn_bottom [expr {[tcl::mathfunc::min {*}[lmap hole $holes {lindex $hole 1}]] - 2.0}]
set dn_right [expr {[tcl::mathfunc::max {*}[lmap hole $holes {lindex $hole 2}]] + 2.0}]
set dn_top [expr {[tcl::mathfunc::max {*}[lmap hole $holes {lindex $hole 3}]] + 2.0}]
rect dnwell $dn_left $dn_bottom $dn_right $dn_top
rect nwell [expr {$dn_left - 0.4}] [expr {$dn_bottom - 0.4}] [expr {$dn_right + 0.4}] [expr {$dn_top + 0.4}]
foreach hole $holes {
    box [fmt [lindex $hole 0]] [fmt [lindex $hole 1]] [fmt [lindex $hole 2]] [fmt [lindex $hole 3]]
    erase nwell
    paint pwell
}

# Print each well's junction, and each net's sum, for the diodes one level up.
set junction [dict create]
foreach hole $holes entry $hole_names {
    lassign $entry net name
    lassign $hole a b c d
    set area [expr {($c - $a)*($d - $b)}]
    set perimeter [expr {2*($c - $a + $d - $b)}]
    puts [format "well: %s p-well under %s %.2f x %.2f um, area %.1f, perimeter %.1f" $net $name [expr {$c - $a}] [expr {$d - $b}] $area $perimeter]
    if {![dict exists $junction $net]} { dict set junction $net {0 0} }
    lassign [dict get $junction $net] sum_area sum_perimeter
    dict set junction $net [list [expr {$sum_area + $area}] [expr {$sum_perimeter + $perimeter}]]
}
dict for {net sums} $junction {
    puts [format "well: %s p-wells together, area %.0f, perimeter %.0f" $net {*}$sums]
}
set w [expr {$dn_right - $dn_left + 0.8}]
set h [expr {$dn_top - $dn_bottom + 0.8}]
puts [format "well: deep n-well with its n-well ring %.1f x %.1f um, area %.0f, perimeter %.0f" $w $h [expr {$w*$h}] [expr {2*($w + $h)}]]

tap_ring n [expr {$dn_left + 0.8}] [expr {$dn_bottom + 0.8}] [expr {$dn_right - 0.8}] [expr {$dn_top - 0.8}] {t}
set vddo_bar [list [expr {$dn_left + 0.94}] [expr {$dn_top - 0.8 - 0.32}] [expr {$dn_right - 0.94}] [expr {$dn_top - 0.8 - 0.09}]]

# Upper drains rise to the output ports above the deep n-well
set out_top [expr {$dn_top + 2.5}]
foreach wires [list $upper_p $upper_n] {
    lassign [dict get $wires drain] a b c d
    rect metal2 $a $d $c $out_top
}

# Wings: output and gate caps and the upper-gate divider, a wing a leg

# Drop a resistor end to a metal3 trunk below on metal2.
proc drop_to {contact trunk_y} {
    lassign $contact a b c d
    set xc [expr {($a + $c)/2.0}]
    set h [expr {max(0.4, ($c - $a)/2.0)}]
    set xs [list [expr {$xc - $h}] [expr {$xc + $h}]]
    rect metal1 {*}[xy $xs [list [expr {$b + 0.1}] [expr {$d - 0.1}]]]
    rect metal2 {*}[xy $xs [list [lindex $trunk_y 0] [expr {$d - 0.1}]]]
    via via1 {*}[xy $xs [list [expr {$b + 0.1}] [expr {$d - 0.1}]]]
    via via2 {*}[xy $xs $trunk_y]
}

# Split a long resistor into an even number of strips of at most max um.
proc strips {length max} {
    set n [expr {int(ceil($length/double($max)))}]
    if {$n % 2} { incr n }
    set l [expr {round(double($length)/$n/0.005)*0.005}]
    return [list $n $l]
}

# Place a resistor device with the top of its top contacts at y and its
# ring's inner edge at x (sign -1 grows to the left).
proc place_res {device instance x y sign} {
    lassign [dict get [lindex $device 1] bbox] rl rb rr rt
    set top [tcl::mathfunc::max {*}[lmap c [dict get [lindex $device 1] xpolycontact] {lindex $c 3}]]
    set xc [expr {$x + $sign*(-$rl + 0.3)}]
    return [place $device $instance $xc [expr {$y - $top}]]
}

proc bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# the largest rectangle of a layer: a cap's top plate
proc largest {rects} {
    set best {}
    set area 0
    foreach r $rects {
        lassign $r a b c d
        if {($c - $a)*($d - $b) > $area} { set area [expr {($c - $a)*($d - $b)}]; set best $r }
    }
    return $best
}

set cap_out_device [generate sky130_fd_pr__cap_mim_m3_1 [list w $cap_out l $cap_out]]
set cap_gate_device [generate sky130_fd_pr__cap_mim_m3_1 [list w $cap_gate l $cap_gate]]
set divider_top_device [generate sky130_fd_pr__res_high_po_0p35 [list w $divider_w l $divider_top_l wmax 0]]
set divider_bottom_device [generate sky130_fd_pr__res_high_po_0p35 [list w $divider_w l $divider_bottom_l wmax 0]]
set divider_output_device [generate sky130_fd_pr__res_high_po_0p35 [list w $divider_w l $divider_output_l wmax 0]]

lassign $vss_trunk v1 v2
set wing_edges {}

foreach sign {-1 1} leg {p n} upper [list $upper_p $upper_n] {
    set x0 [expr {$sign*($core_right + 2.5)}]
    set column [list [expr {$x0 + $sign*1.5}] $x0]

    # caps: output cap at the top beside the drain, gate cap below it
    set geometry [lindex $cap_out_device 1]
    lassign [bbox_of [dict get $geometry metal3]] a b c d
    set x [expr {$sign < 0 ? $x0 - 3.2 - $c : $x0 + 3.2 - $a}]
    set cap_out_at [place $cap_out_device xco$leg $x [expr {$dn_top + 0.4 - $d}]]
    lassign [bbox_of [dict get $cap_out_at metal3]] co1 co2 co3 co4
    set geometry [lindex $cap_gate_device 1]
    lassign [bbox_of [dict get $geometry metal3]] a b c d
    set x [expr {$sign < 0 ? $x0 - 3.2 - $c : $x0 + 3.2 - $a}]
    set cap_gate_at [place $cap_gate_device xcg$leg $x [expr {$co2 - 3.0 - $d}]]
    lassign [bbox_of [dict get $cap_gate_at metal3]] cg1 cg2 cg3 cg4

    # output: up from the cap's top plate and across to the drain bus on
    # metal4, clear of the bottom plate's metal4 tab beside the plate
    lassign [largest [dict get $cap_out_at mimcapcontact]] p1 p2 p3 p4
    set drain [dict get $upper drain]
    set strap [list [expr {$co4 + 0.4}] [expr {$co4 + 1.4}]]
    set xm [expr {($p1 + $p3)/2.0}]
    rect metal4 {*}[xy [list [expr {$xm - 1.0}] [expr {$xm + 1.0}]] [list [expr {$p4 - 1.0}] [lindex $strap 1]]]
    set to [expr {$sign < 0 ? [lindex $drain 2] : [lindex $drain 0]}]
    rect metal4 {*}[xy [list [expr {$xm - $sign*1.0}] $to] $strap]
    stack 2 4 {*}[xy [list [lindex $drain 0] [lindex $drain 2]] $strap]
    port out$leg metal2 [lindex $drain 0] [expr {$out_top - 1.0}] [lindex $drain 2] $out_top

    # upper gate: out to the column, then to the output cap's bottom plate
    # on metal3 and down to the gate cap's top plate on metal4
    set gate [dict get $upper gate]
    set gy [expr {([lindex $gate 1] + [lindex $gate 3])/2.0}]
    set near [expr {$sign < 0 ? [lindex $gate 2] : [lindex $gate 0]}]
    rect metal1 {*}[xy [list $near [lindex $column 0]] [list [expr {$gy - 0.3}] [expr {$gy + 0.3}]]]
    stack 1 3 {*}[xy $column [list [expr {$gy - 0.6}] [expr {$gy + 0.6}]]]
    set plate [expr {$sign < 0 ? $co3 - 0.5 : $co1 + 0.5}]
    rect metal3 {*}[xy [list $plate [lindex $column 1]] [list [expr {$gy - 0.6}] [expr {$gy + 0.6}]]]
    set link [list [expr {$co2 - 1.5}] [expr {$co2 - 0.9}]]
    rect metal3 {*}[xy $column [list [lindex $link 0] [expr {$gy + 0.6}]]]
    stack 3 4 {*}[xy $column $link]
    lassign [largest [dict get $cap_gate_at mimcapcontact]] p1 p2 p3 p4
    set xm [expr {($p1 + $p3)/2.0}]
    rect metal4 {*}[xy [list $xm [lindex $column 1]] $link]
    rect metal4 {*}[xy [list [expr {$xm - 0.5}] [expr {$xm + 0.5}]] [list [expr {$p4 - 0.5}] [lindex $link 1]]]

    # resistors below the caps, from the core outwards
    set y_top [expr {$cg2 - 3.0}]
    set x [expr {$x0 + $sign*2.0}]
    set placed {}
    foreach device [list $divider_bottom_device $divider_top_device $divider_output_device] name [list xrb$leg xrt$leg xrco$leg] {
        set geometry [place_res $device $name $x $y_top $sign]
        lappend placed $geometry
        lassign [dict get $geometry bbox] a b c d
        set x [expr {$sign < 0 ? $a - 1.3 : $c + 1.3}]
    }
    lassign $placed divider_bottom divider_top divider_output
    set x_items [expr {$sign < 0 ? min($x, $cg1 - 1.0) : max($x, $cg3 + 1.0)}]
    set drop [list $x_items [expr {$x_items + $sign*$bus}]]
    set rail [list [expr {$x_items + $sign*($bus + 0.8)}] [expr {$x_items + $sign*(2*$bus + 0.8)}]]
    lappend wing_edges [lindex $rail 1]

    # gate divider tops join the column
    set top_b [lindex [ends $divider_bottom 1] 0]
    set top_t [lindex [ends $divider_top 1] 0]
    set ty [list [expr {[lindex $top_b 1] + 0.1}] [expr {[lindex $top_b 3] - 0.1}]]
    set far [expr {$sign < 0 ? [lindex $top_t 0] : [lindex $top_t 2]}]
    rect metal1 {*}[xy [list $far [lindex $column 0]] $ty]
    rect metal3 {*}[xy $column [list [lindex $ty 0] [lindex $link 0]]]
    stack 1 3 {*}[xy $column $ty]

    # divider bottom down to the vss trunk
    drop_to [lindex [ends $divider_bottom -1] 0] $vss_trunk

    # output resistor's top to the output: a metal2 run above the divider
    # tops, then a riser between the column and the core to the drain bus
    lassign [lindex [ends $divider_output 1] 0] a b c d
    set xc [expr {($a + $c)/2.0}]
    set xs [list [expr {$xc - 0.5}] [expr {$xc + 0.5}]]
    set run [list [expr {$d + 1.0}] [expr {$d + 2.0}]]
    set riser [list [expr {$x0 - $sign*0.7}] [expr {$x0 - $sign*1.7}]]
    set join [list [expr {$gy + 1.0}] [expr {$gy + 2.0}]]
    rect metal1 {*}[xy $xs [list [expr {$b + 0.1}] [expr {$d - 0.1}]]]
    via via1 {*}[xy $xs [list [expr {$b + 0.1}] [expr {$d - 0.1}]]]
    rect metal2 {*}[xy $xs [list [expr {$b + 0.1}] [lindex $run 1]]]
    rect metal2 {*}[xy [list [lindex $xs [expr {$sign > 0}]] [lindex $riser 1]] $run]
    rect metal2 {*}[xy $riser [list [lindex $run 0] [lindex $join 1]]]
    rect metal2 {*}[xy [list [lindex $riser 0] $to] $join]

    # output resistor's bottom to the gate column on metal3. The run passes
    # under the lowest of the three, so that it clears the divider's bottom
    # ends whichever of its two lengths is the longer.
    lassign [lindex [ends $divider_output -1] 0] a b c d
    set low [tcl::mathfunc::min {*}[lmap geometry $placed {lindex [dict get $geometry bbox] 1}]]
    set under [list [expr {$low - 1.5}] [expr {$low - 0.5}]]
    stack 1 3 {*}[xy $xs [list [expr {$b + 0.1}] [expr {$d - 0.1}]]]
    rect metal3 {*}[xy $xs [list [lindex $under 0] [expr {$d - 0.1}]]]
    rect metal3 {*}[xy [list [lindex $xs [expr {$sign > 0}]] [lindex $column 1]] $under]
    rect metal3 {*}[xy $column [list [lindex $under 0] [lindex $ty 0]]]

    # vddo: the ring's top bar out to a metal4 rail, which runs down to a
    # bus under the divider's top
    lassign $vddo_bar a b c d
    set bar_y [list $b $d]
    set inner [expr {$sign < 0 ? $a : $c}]
    rect metal1 {*}[xy [list $inner [lindex $rail 1]] $bar_y]
    set pad [list [expr {[lindex $bar_y 0] - 0.5}] [expr {[lindex $bar_y 1] + 0.5}]]
    stack 1 4 {*}[xy $rail $pad]
    lassign [lindex [ends $divider_top -1] 0] a b c d
    set bus_y [list [expr {$b - 2.0}] [expr {$b - 1.0}]]
    set xc [expr {($a + $c)/2.0}]
    set h [expr {max(0.4, ($c - $a)/2.0)}]
    set xs [list [expr {$xc - $h}] [expr {$xc + $h}]]
    stack 1 4 {*}[xy $xs [list [expr {$b + 0.1}] [expr {$d - 0.1}]]]
    rect metal4 {*}[xy $xs [list [lindex $bus_y 0] [expr {$d - 0.1}]]]
    set inmost [expr {$xc - $sign*$h}]
    rect metal4 {*}[xy $rail [list [lindex $bus_y 0] [lindex $pad 1]]]
    rect metal4 {*}[xy [list [lindex $rail 0] $inmost] $bus_y]

    # gate cap's bottom plate to vss on the outer edge
    set xo [expr {$sign < 0 ? $cg1 : $cg3}]
    set tab [list [expr {$cg2 + 0.5}] [expr {$cg2 + 1.5}]]
    rect metal3 {*}[xy [list $xo [lindex $drop 1]] $tab]
    stack 2 3 {*}[xy $drop $tab]
    rect metal2 {*}[xy $drop [list $v1 [lindex $tab 1]]]
    via via2 {*}[xy $drop [list $v1 $v2]]
}

# vss trunk from wing to wing
set wing_left [lindex $wing_edges 0]
set wing_right [lindex $wing_edges 1]
rect metal3 {*}[xy [list $wing_left $wing_right] $vss_trunk]

# Tail bleed under the trunk: the last strip's end sits under the right
# sink's drain bus, which comes down to it, and the first rises to vss
lassign [strips $bleed_l $bleed_strip_max] n l
set bleed_device [generate sky130_fd_pr__res_high_po_0p35 [list w $bleed_w l $l nx $n]]
set geometry [lindex $bleed_device 1]
set top [tcl::mathfunc::max {*}[lmap c [dict get $geometry xpolycontact] {lindex $c 3}]]
lassign [lindex [ends $geometry -1] end] a b c d
set x [expr {($dr1 + $dr3 - $a - $c)/2.0}]
set bleed [place $bleed_device xrbleed $x [expr {$ntail_y - 0.6 - 2.0 - $top}]]
lassign [series $bleed] first last
foreach contact [list $first $last] {
    lassign $contact a b c d
    set xc [expr {($a + $c)/2.0}]
    set xs [list [expr {$xc - 0.4}] [expr {$xc + 0.4}]]
    rect metal1 {*}[xy $xs [list [expr {$b + 0.1}] [expr {$d - 0.1}]]]
    via via1 {*}[xy $xs [list [expr {$b + 0.1}] [expr {$d - 0.1}]]]
}
lassign $first a b c d
set xc [expr {($a + $c)/2.0}]
set xs [list [expr {$xc - 0.4}] [expr {$xc + 0.4}]]
rect metal2 {*}[xy $xs [list [expr {$b + 0.1}] $v2]]
via via2 {*}[xy $xs [list $v1 $v2]]
lassign $last a b c d
rect metal2 $dr1 [expr {$b + 0.1}] $dr3 [expr {$dr2 + 0.5}]

# Ports
port vddo metal1 {*}$vddo_bar
port vss metal3 $dl1 $v1 [expr {$dl1 + 2}] $v2
port ntail metal1 {*}$ntail_bar
lassign [trunk_y src_p] t1 t2
port src_p metal3 [expr {$core_left + 0.5}] $t1 [expr {$core_left + 2.5}] $t2
lassign [trunk_y src_n] t1 t2
port src_n metal3 [expr {$core_right - 2.5}] $t1 [expr {$core_right - 0.5}] $t2
lassign [trunk_y lg_p] t1 t2
port lg_p metal3 [expr {$core_left + 0.5}] $t1 [expr {$core_left + 2.5}] $t2
lassign [trunk_y lg_n] t1 t2
port lg_n metal3 [expr {$core_right - 2.5}] $t1 [expr {$core_right - 0.5}] $t2
port mid_p metal3 {*}$mid_p
port mid_n metal3 {*}$mid_n

# Vias, port labels and the GDS
paint_vias
foreach entry $label_list {
    lassign $entry name layer x1 y1 x2 y2
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
}
select top cell
gds write $out/$cell.gds
puts "layout: wrote $out/$cell.gds"

# Check Magic's full rules here too; signoff's drc check is the one that counts
drc style drc(full)
drc check
drc catchup
puts "layout: [drc list count total] errors in Magic's full rules"
foreach {why boxes} [drc listall why] {
    set shown {}
    foreach b [lrange $boxes 0 3] { lappend shown [lmap v $b {expr {$v*0.005}}] }
    puts "layout: $why, [llength $boxes] times, at $shown"
}
quit -noprompt
