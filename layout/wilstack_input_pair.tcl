# Wilstack input pair layout

# device sizes (um); a MOS is drawn as halves of nf fingers, w a finger
set input_w 6
set input_l 0.18
set input_nf 15
set dummy_nf 2
set floor_w 5
set floor_l 0.15
set floor_nf 24
set range_w 5
set range_l 0.15
set range_nf 16
set sink_w 5
set sink_l 0.5
set sink_nf 22
set bleed_w 5
set bleed_l 0.35
set bleed_nf 30
set switch_w 4
set switch_l 0.15
set switch_nf {8 4 2 1}
set load_w 2.85
set load_l 8.60
set trim_w 1.41
set trim_l 5.67
set rs_w 5.73
set rslow_l 18.6
set rshigh_l 4.87
set body_w 0.35
set body_l 104
set body_nx 10
set divider_w 0.35
set divider_top_l 45
set divider_bottom_l 40
set cap_floor 22
set cap_zero 18
set cap_load 4.45

# drawing choices (um)
set island_gap 2.5
set cap_slot 5.5
set track 0.5

set cell wilstack_input_pair
set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
set scratch $out/$cell.cells
file delete -force $scratch $out/$cell.gds
file mkdir $scratch
cd $scratch

# Painting

proc um {v} { format %.3fum [expr {round($v*200.0)/200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.5}} { rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vwire {layer x y1 y2 {w 0.5}} { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }

# Contacts are painted last, so that no later metal lands on one.
set contacts {}
proc contact {layer x y half} {
    global contacts
    lappend contacts [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# metal1 to metal2; the metal1 patch runs along a strip (v) or a bar (h)
proc via1 {x y {along v}} {
    if {$along eq "v"} { set ax 0.13; set ay 0.16 } else { set ax 0.16; set ay 0.13 }
    rect metal1 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    contact via1 $x $y 0.13
}

# metal2 to metal3
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    contact via2 $x $y 0.14
}

proc stack {x y {along v}} { via1 $x $y $along; via2 $x $y }

# metal3 riser between two metal2 points at one x
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vwire metal3 $x $y1 $y2
}

# Tap strip 0.17 wide along its longer side, with metal1
proc tap {kind x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        rect ${kind}sd [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
        rect locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        rect ${kind}sc $x1 $y1 $x2 $y2
        rect mcon [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2
        rect metal1 [expr {$x1 + 0.04}] [expr {$y1 - 0.03}] [expr {$x2 - 0.04}] [expr {$y2 + 0.03}]
    } else {
        rect ${kind}sd $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
        rect locali $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
        rect ${kind}sc $x1 $y1 $x2 $y2
        rect mcon $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
        rect metal1 [expr {$x1 - 0.03}] [expr {$y1 + 0.04}] [expr {$x2 + 0.03}] [expr {$y2 - 0.04}]
    }
}

set pins {}
proc pin {name layer x1 y1 x2 y2} {
    global pins
    lappend pins [list $name $layer $x1 $y1 $x2 $y2]
}

# Devices
# Each device is generated, placed with its centre at cx cy, and described
# by the numbers below, which follow the kit generator's own rules.

proc generate {name generator params cx cy} {
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    magic::gencell sky130::$generator $name {*}[dict merge [sky130::${generator}_defaults] $params]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2)/400.0}]
    set dy [expr {$cy - ($y1 + $y2)/400.0}]
    if {abs($dx) > 1e-4} { move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]] }
    if {abs($dy) > 1e-4} { move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]] }
    select clear
}

set dev [dict create]

proc mos {name kind w l nf cx cy {extra {}}} {
    global dev
    set half [expr {$nf > 1 && $l < 0.185 ? 0.0925 : $l/2.0}]
    set pitch [expr {2*ceil($half*200 - 1e-6)/200.0 + 0.29}]
    set gate_gap [expr {$kind eq "n" ? 0.275 : 0.32}]
    set generator [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    generate $name $generator [concat [list w $w l $l nf $nf] $extra] $cx $cy
    dict set dev $name [dict create cx $cx cy $cy w $w l $l nf $nf pitch $pitch \
        gy [expr {$w/2.0 + $gate_gap}] \
        hw [expr {($nf*$pitch + 1.14)/2.0}] \
        hh [expr {$w/2.0 + $gate_gap + 0.51}] \
        split [expr {$nf > 1 && $l < 0.26}]]
}

proc get {name key} { global dev; dict get $dev $name $key }

# x of source or drain strip k (0 to nf) and of finger j
proc strip_x {name k} { expr {[get $name cx] + ($k - [get $name nf]/2.0)*[get $name pitch]} }
proc finger_x {name j} { expr {[get $name cx] + ($j - ([get $name nf] - 1)/2.0)*[get $name pitch]} }

# Strap every other strip (parity 0 or 1) to a metal2 bar at height dy
# about the centre, reaching out to x1 and x2 where given.
proc strap {name parity dy {x1 {}} {x2 {}}} {
    set y [expr {[get $name cy] + $dy}]
    set xs {}
    for {set k $parity} {$k <= [get $name nf]} {incr k 2} {
        set x [strip_x $name $k]
        via1 $x $y
        lappend xs $x
    }
    set a [expr {[lindex $xs 0] - 0.16}]
    set b [expr {[lindex $xs end] + 0.16}]
    if {$x1 ne ""} { set a [expr {min($a, $x1)}] }
    if {$x2 ne ""} { set b [expr {max($b, $x2)}] }
    hwire metal2 $y $a $b 0.6
    return $y
}

# Gate bars over the pads above and below, from x1 to x2 (default: the
# first to the last finger)
proc gate_bars {name {x1 {}} {x2 {}}} {
    set ext [expr {max(0.145, [get $name l]/2.0 - 0.02)}]
    if {$x1 eq ""} { set x1 [expr {[finger_x $name 0] - $ext}] }
    if {$x2 eq ""} { set x2 [expr {[finger_x $name [expr {[get $name nf] - 1}]] + $ext}] }
    foreach side {1 -1} {
        hwire metal1 [expr {[get $name cy] + $side*[get $name gy]}] $x1 $x2 0.23
    }
}

# Join the two gate bars on metal3 at x, and carry the metal3 on to y
proc gate_link {name x {y {}}} {
    set top [expr {[get $name cy] + [get $name gy]}]
    set bottom [expr {[get $name cy] - [get $name gy]}]
    stack $x $top h
    stack $x $bottom h
    set y1 $bottom; set y2 $top
    if {$y ne ""} { set y1 [expr {min($y1, $y)}]; set y2 [expr {max($y2, $y)}] }
    vwire metal3 $x [expr {$y1 - 0.25}] [expr {$y2 + 0.25}]
}

# Resistor arrays: nx strips, pitch w + 0.48, contact pads centred l/2 + 1
# above and below the centre.
proc resistors {name w l nx cx cy {extra {}}} {
    global dev
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    generate $name $generator [concat [list l $l nx $nx] $extra] $cx $cy
    set pitch [expr {$w + 0.48}]
    dict set dev $name [dict create cx $cx cy $cy w $w l $l nx $nx pitch $pitch \
        hw [expr {($nx - 1)*$pitch/2.0 + $w/2.0 + 0.565}] \
        hh [expr {$l/2.0 + 2.645}] pad [expr {$l/2.0 + 1.0}]]
}

proc res_x {name k} { expr {[get $name cx] + ($k - ([get $name nx] - 1)/2.0)*[get $name pitch]} }
proc res_y {name side} { expr {[get $name cy] + $side*[get $name pad]} }

# Join two pads of one array on metal1 (neighbours) at height dy about the
# pad centre
proc pad_bridge {name k1 k2 side dy} {
    set y [expr {[res_y $name $side] + $dy}]
    hwire metal1 $y [res_x $name $k1] [res_x $name $k2] 0.5
}

# Join two pads on metal2 over the pads between
proc pad_link {name k1 k2 side dy} {
    set y [expr {[res_y $name $side] + $dy}]
    via1 [res_x $name $k1] $y
    via1 [res_x $name $k2] $y
    hwire metal2 $y [res_x $name $k1] [res_x $name $k2] 0.5
}

# Tie a dummy strip at the end of an array to the ring's metal1 beside it
proc pad_tie {name k} {
    set x [res_x $name $k]
    set edge [expr {$k == 0 ? [get $name cx] - [get $name hw] : [get $name cx] + [get $name hw]}]
    foreach side {1 -1} {
        hwire metal1 [res_y $name $side] $x $edge 0.5
    }
}

# MIM caps from the kit's generator, centred at cx cy. The bottom plate
# (metal3) is w + 1.86 by w + 0.4, the top plate's metal4 sits 0.73 left of
# centre and the bottom plate's metal4 tab runs down the right edge; flip h
# mirrors both.
proc mim {name w cx cy {flip {}}} {
    global cell
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]]
    load $cell
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $cap {*}$flip child 0 0 parent [um $cx] [um $cy]
    identify $name
}

drc off
snap internal
load $cell
box values 0 0 0 0

# Deep n-well block: input quad, source floors and range switch
# Rows are Q (the quad, centred on 0 0), F (floors) and R (range switch).
# Each input device is two halves A and B in the order A B B A, with a dummy
# at both ends. Every row keeps its drains on odd strips and its sources,
# with the p-well tap, on even strips.

set hw_in [expr {($input_nf*0.48 + 1.14)/2.0}]
set hw_dummy [expr {($dummy_nf*0.48 + 1.14)/2.0}]
set xa [expr {3*$hw_in + $island_gap}]
set xd [expr {4*$hw_in + $island_gap + $hw_dummy}]
mos xdl n $input_w $input_l $dummy_nf -$xd 0 {viagl 90}
mos xinp_a n $input_w $input_l $input_nf -$xa 0 {viagr 90}
mos xinn_a n $input_w $input_l $input_nf -$hw_in 0 {viagl 90}
mos xinn_b n $input_w $input_l $input_nf $hw_in 0 {viagr 90}
mos xinp_b n $input_w $input_l $input_nf $xa 0 {viagl 90}
mos xdr n $input_w $input_l $dummy_nf $xd 0 {viagr 90}
set hh_in [get xinp_a hh]

# quad channels: drains above, sources and gates below
set y_pdp [expr {$hh_in + 1.0}]
set y_pdn [expr {$y_pdp + 1.3}]
set y_sp [expr {-$hh_in - 1.0}]
set y_sn [expr {$y_sp - 0.8}]
set y_inp [expr {$y_sn - 0.8}]
set y_inn [expr {$y_inp - 0.8}]

# quad straps and risers
foreach name {xinp_a xinn_a xinn_b xinp_b} side {1 -1 1 -1} drain {y_pdp y_pdn y_pdn y_pdp} \
        source {y_sp y_sn y_sn y_sp} gate {y_inp y_inn y_inn y_inp} offset {1 1 -1 -1} {
    set cx [get $name cx]
    strap $name 1 1.5
    set ring [expr {$cx + $side*[get $name hw]}]
    set first [strip_x $name 0]
    set last [strip_x $name [expr {$input_nf - 1}]]
    strap $name 0 -1.5 [expr {min($ring, $first) - 0.16}] [expr {max($ring, $last) + 0.16}]
    via1 $ring -1.5
    riser [expr {$cx + $offset}] 1.5 [set $drain]
    riser $cx -1.5 [set $source]
    gate_bars $name
    set xg [finger_x $name [expr {$side > 0 ? $input_nf - 1 : 0}]]
    gate_link $name $xg [set $gate]
    via2 $xg [set $gate]
}

# dummies: every terminal on the p-well tap
foreach name {xdl xdr} side {-1 1} {
    set cx [get $name cx]
    set ring [expr {$cx + $side*[get $name hw]}]
    set inner [expr {$cx - $side*([get $name hw] + 1.0)}]
    strap $name 0 -1.5 [expr {min($ring, $inner) - 0.16}] [expr {max($ring, $inner) + 0.16}]
    strap $name 1 -1.5
    via1 $ring -1.5
    if {$side < 0} {
        gate_bars $name $ring [expr {[finger_x $name 1] + 0.145}]
    } else {
        gate_bars $name [expr {[finger_x $name 0] - 0.145}] $ring
    }
}

# Row F: source floors, each in a p-well of its side
set hh_floor [expr {$floor_w/2.0 + 0.785}]
set hw_floor [expr {($floor_nf*0.48 + 1.14)/2.0}]
set y_floor_row [expr {$y_inn - $track/2 - 0.9 - $hh_floor}]
set x_floor [expr {$hw_floor + $island_gap/2.0}]
set x_gap [expr {2*$hw_in + $island_gap/2.0}]
mos xfloorp n $floor_w $floor_l $floor_nf -$x_floor $y_floor_row {viagl 90 viagr 90}
mos xfloorn n $floor_w $floor_l $floor_nf $x_floor $y_floor_row {viagl 90 viagr 90}
set y_floor [expr {$y_floor_row - $hh_floor - 1.0}]
foreach name {xfloorp xfloorn} side {-1 1} drain {y_pdp y_pdn} source {y_sp y_sn} {
    set cx [get $name cx]
    set hw [get $name hw]
    set yd [strap $name 1 1.5]
    set ys [strap $name 0 -1.5 [expr {$cx - $hw - 0.16}] [expr {$cx + $hw + 0.16}]]
    via1 [expr {$cx - $hw}] $ys
    via1 [expr {$cx + $hw}] $ys
    riser [expr {$side*$x_gap}] $yd [set $drain]
    riser [expr {$cx - $side*2.0}] $ys [set $source]
    gate_bars $name
    set xg [finger_x $name [expr {$side < 0 ? 0 : $floor_nf - 1}]]
    gate_link $name $xg $y_floor
    via2 $xg $y_floor
}

# Row R: range switch, two halves in one p-well, which is tied to sp only
# through the body resistor, so its source takes no via to the ring
set hh_range [expr {$range_w/2.0 + 0.785}]
set hw_range [expr {($range_nf*0.48 + 1.14)/2.0}]
set y_range [expr {$y_floor - 1.0 - $hh_range}]
mos xrange_a n $range_w $range_l $range_nf -$hw_range $y_range {viagl 90}
mos xrange_b n $range_w $range_l $range_nf $hw_range $y_range {viagr 90}
foreach name {xrange_a xrange_b} { strap $name 1 1.5; strap $name 0 -1.5 }
set y_rsw [expr {$y_range + 1.5}]
set y_rsp [expr {$y_range - 1.5}]
hwire metal2 $y_rsw [expr {-$hw_range + 0.5}] [expr {$hw_range - 0.5}] 0.6
hwire metal2 $y_rsp [expr {-2*$hw_range - 0.16}] [expr {2*$hw_range + 0.16}] 0.6
gate_bars xrange_a [expr {[finger_x xrange_a 0] - 0.145}] [expr {[finger_x xrange_b [expr {$range_nf - 1}]] + 0.145}]
set x_rangeg [finger_x xrange_b [expr {$range_nf - 1}]]
gate_link xrange_b $x_rangeg
pin rangeg metal3 [expr {$x_rangeg - 0.25}] [expr {$y_range - 1.0}] [expr {$x_rangeg + 0.25}] [expr {$y_range + 1.0}]

# sp and sn trunks down the middle, past the floors and the range switch
set x_sp -0.45
set x_sn 0.45

# Wells: one deep n-well, an isolated p-well for each group of devices
set islands {}
foreach group {{xdl xinp_a} {xinn_a xinn_b} {xinp_b xdr} {xfloorp} {xfloorn} {xrange_a xrange_b}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name $group {
        set x1 [expr {min($x1, [get $name cx] - [get $name hw])}]
        set x2 [expr {max($x2, [get $name cx] + [get $name hw])}]
        set y1 [expr {min($y1, [get $name cy] - [get $name hh])}]
        set y2 [expr {max($y2, [get $name cy] + [get $name hh])}]
    }
    lappend islands [list [expr {$x1 - 0.435}] [expr {$y1 - 0.435}] [expr {$x2 + 0.435}] [expr {$y2 + 0.435}]]
}
set dn_x [expr {$xd + $hw_dummy + 0.435 + 1.5}]
set dn_top [expr {$hh_in + 0.435 + 1.5}]
set dn_bottom [expr {$y_range - $hh_range - 0.435 - 1.5}]
rect dnwell -$dn_x $dn_bottom $dn_x $dn_top
rect nwell [expr {-$dn_x - 0.4}] [expr {$dn_bottom - 0.4}] [expr {$dn_x + 0.4}] [expr {$dn_top + 0.4}]
foreach island $islands {
    box values {*}[lmap v $island {um $v}]
    erase nwell
}
set y_tap_top [expr {$dn_top - 0.4}]
set y_tap_bottom [expr {$dn_bottom + 0.4}]
foreach y [list $y_tap_top $y_tap_bottom] {
    tap n [expr {-$dn_x + 0.5}] [expr {$y - 0.085}] [expr {$dn_x - 0.5}] [expr {$y + 0.085}]
}

# Print each well's junction, and each net's sum for the diodes one level up.
set junction [dict create sp {0 0} sn {0 0} bsw {0 0}]
foreach island $islands name {sp sn sp sp sn bsw} {
    lassign $island a b c d
    set area [expr {($c - $a)*($d - $b)}]
    set perimeter [expr {2*($c - $a + $d - $b)}]
    puts [format "well: %s p-well %.1f x %.1f um, area %.1f, perimeter %.1f" $name [expr {$c - $a}] [expr {$d - $b}] $area $perimeter]
    lassign [dict get $junction $name] sum_area sum_perimeter
    dict set junction $name [list [expr {$sum_area + $area}] [expr {$sum_perimeter + $perimeter}]]
}
dict for {name sums} $junction {
    puts [format "well: %s p-wells together, area %.0f, perimeter %.0f" $name {*}$sums]
}
set w [expr {2*$dn_x + 0.8}]
set h [expr {$dn_top - $dn_bottom + 0.8}]
puts [format "well: deep n-well with its n-well ring %.1f x %.1f um, area %.1f, perimeter %.1f" $w $h [expr {$w*$h}] [expr {2*($w + $h)}]]

# Resistor row above the deep n-well: R_L, the output caps and the trim branches
# R_L is two strips a side in parallel, in the order p n n p between
# dummies. The trim branches are unit strips in series, 1, 2, 4 and 8 of
# them for bits 3 to 0, p and n interleaved between dummies. The two arrays
# are aligned at the top and leave a gap for the pd trunks, which sit at
# -x_trunk (pd_p) and x_trunk (pd_n) with the output caps between them,
# 1.34 um from the other net's capm (capm.11).
set y_res [expr {$y_pdn + $track/2 + 1.3}]
set hw_load [expr {2.5*($load_w + 0.48) + $load_w/2.0 + 0.565}]
set hw_trim [expr {15.5*($trim_w + 0.48) + $trim_w/2.0 + 0.565}]
set cap_load_hw [expr {$cap_load/2.0 + 0.93}]
set cap_load_hh [expr {$cap_load/2.0 + 0.2}]
set x_trunk [expr {$cap_slot/2.0 + 0.73 + 1.34 + 0.3}]
set row_gap [expr {$x_trunk + 0.6}]
set row_left [expr {-$row_gap - 2*$hw_load}]
set row_top [expr {$y_res + $load_l + 5.29}]
resistors xrl $load_w $load_l 6 [expr {-$row_gap - $hw_load}] [expr {$y_res + $load_l/2.0 + 2.645}] {viagl 90 viagr 90}
resistors xrt $trim_w $trim_l 32 [expr {$row_gap + $hw_trim}] [expr {$row_top - $trim_l/2.0 - 2.645}] {viagl 90 viagr 90}

# R_L: tops to vdd, bottoms to pd_p (strips 1 and 4) and pd_n (2 and 3)
# pd_p drops from strip 4's pad in line with the floor's drain riser, which
# it would otherwise pass closer than metal3's spacing.
hwire metal1 [expr {[res_y xrl 1] + 0.5}] [res_x xrl 1] [res_x xrl 4] 0.6
pad_link xrl 1 4 -1 -0.5
pad_bridge xrl 2 3 -1 0.5
pad_tie xrl 0
pad_tie xrl 5
set y_rl_pd [expr {[res_y xrl -1] - 0.5}]
hwire metal2 $y_rl_pd [res_x xrl 4] [expr {-$x_gap}] 0.5
riser [expr {-$x_gap}] $y_rl_pd $y_pdp
stack [res_x xrl 3] [expr {[res_y xrl -1] + 0.5}] h
riser [res_x xrl 3] [expr {[res_y xrl -1] + 0.5}] $y_pdn

# Output caps in the gap, xclp over xcln, xcln mirrored. Each bottom plate
# joins the trunk of its own net on metal3 and each top plate reaches the
# other trunk on metal4, so each pd net has one top and one bottom plate.
set y_caps [get xrl cy]
set y_clp [expr {$y_caps + $cap_load_hh + 0.7}]
set y_cln [expr {$y_caps - $cap_load_hh - 0.7}]
mim xclp $cap_load 0 $y_clp
mim xcln $cap_load 0 $y_cln h
foreach y [list $y_clp $y_cln] side {-1 1} {
    set x [expr {$side*$x_trunk}]
    rect metal4 [expr {$x + $side*0.3}] [expr {$y - 0.5}] [expr {$side*($cap_load_hw - 1.0)}] [expr {$y + 0.5}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    contact via3 $x $y 0.16
    rect metal3 [expr {-$side*($x_trunk + 0.25)}] [expr {$y - 1.0}] [expr {-$side*($cap_load_hw - 0.5)}] [expr {$y + 1.0}]
}

# Trim strips: 0 and 31 dummies, then bits 3 to 0, each branch p n n p
# n n p ... and joined bottom, top, bottom, ... from its pd end on the left
# to its tp end. Bit 3 is one strip a side, pd at the bottom and tp at the top.
set trim_ends {}
set k 1
foreach bit {3 2 1 0} {
    set count [expr {1 << (3 - $bit)}]
    set chains [dict create p {} n {}]
    for {set j 0} {$j < 2*$count} {incr j} {
        dict lappend chains [expr {$j % 4 == 0 || $j % 4 == 3 ? "p" : "n"}] [expr {$k + $j}]
    }
    dict for {side strips} $chains {
        set last [expr {$count - 1}]
        for {set i 0} {$i < $last} {incr i} {
            set a [lindex $strips $i]
            set b [lindex $strips [expr {$i + 1}]]
            set pad [expr {$i % 2 ? 1 : -1}]
            if {$b == $a + 1} {
                pad_bridge xrt $a $b $pad 0.5
            } else {
                pad_link xrt $a $b $pad [expr {$pad*0.5}]
            }
        }
        lappend trim_ends [lindex $strips $last] tp$bit$side
        if {$count > 1} { lappend trim_ends [lindex $strips 0] pd_$side }
    }
    incr k [expr {2*$count}]
}
pad_tie xrt 0
pad_tie xrt 31

# bit 3 bottoms down to the quad's drain tracks, pd_p jogged 0.6 um left
# on metal2 to clear the n floor's drain riser
set y_pad [expr {[res_y xrt -1] - 0.5}]
foreach k {1 2} y [list $y_pdp $y_pdn] jog {0.6 0} {
    set x [expr {[res_x xrt $k] - $jog}]
    via1 [res_x xrt $k] $y_pad
    hwire metal2 $y_pad $x [res_x xrt $k] 0.5
    riser $x $y_pad $y
}

# Channel above the resistors: pd tracks, then a track for each trim node
set y_up [expr {$row_top + 1.0}]
set up_tracks {pd_p pd_n tp0n tp0p tp1n tp1p tp2n tp2p tp3n tp3p}
set up_y [dict create pd_p $y_up pd_n [expr {$y_up + 1.3}]]
set y [dict get $up_y pd_n]
foreach net [lrange $up_tracks 2 end] {
    set y [expr {$y + ($net eq "tp0n" ? 1.0 : 0.8)}]
    dict set up_y $net $y
}
set top_start [expr {$y + $track/2 + 1.0}]
foreach {k net} $trim_ends {
    set y [expr {[res_y xrt 1] - 0.5}]
    stack [res_x xrt $k] $y
    riser [res_x xrt $k] $y [dict get $up_y $net]
}

# pd trunks from the quad's drain tracks up to the channel
riser [expr {-$x_trunk}] $y_pdp [dict get $up_y pd_p]
riser $x_trunk $y_pdn [dict get $up_y pd_n]

# Bleeders: four halves, p n over n p, centred over the gap, with the trim
# switches to their right
set hh_bleed [expr {$bleed_w/2.0 + 0.83}]
set hw_bleed [expr {($bleed_nf*0.64 + 1.14)/2.0}]
set x_left [expr {-$hw_bleed}]
set x_right $hw_bleed
set y_low [expr {$top_start + $hh_bleed}]
set y_high [expr {$y_low + 2*$hh_bleed}]
mos xbleedp_a p $bleed_w $bleed_l $bleed_nf $x_left $y_high {viagl 90}
mos xbleedn_a p $bleed_w $bleed_l $bleed_nf $x_right $y_high {viagr 90}
mos xbleedn_b p $bleed_w $bleed_l $bleed_nf $x_left $y_low {viagl 90}
mos xbleedp_b p $bleed_w $bleed_l $bleed_nf $x_right $y_low {viagr 90}
foreach row {{xbleedp_a xbleedn_a} {xbleedn_b xbleedp_b}} {
    lassign $row left right
    foreach name $row { strap $name 1 1.5; strap $name 0 -1.5 }
    set y [expr {[get $left cy] - 1.5}]
    hwire metal2 $y [expr {$x_left - $hw_bleed - 0.16}] [expr {$x_right + $hw_bleed + 0.16}] 0.6
    via1 [expr {$x_left - $hw_bleed}] $y
    via1 [expr {$x_right + $hw_bleed}] $y
    gate_bars $left [expr {[finger_x $left 0] - 0.155}] [expr {[finger_x $right [expr {$bleed_nf - 1}]] + 0.155}]
}
set x_cmfb [finger_x xbleedn_b 0]
gate_link xbleedn_b $x_cmfb [expr {$y_high + [get xbleedp_a gy]}]
gate_link xbleedp_a $x_cmfb
pin cmfb_gate metal3 [expr {$x_cmfb - 0.25}] [expr {$y_low + 1.0}] [expr {$x_cmfb + 0.25}] [expr {$y_high - 1.0}]

# Drop the pd nets near the middle, mirrored about it: the upper halves in
# line with the trunks, the lower ones where the pd_n track then reaches as
# far left as the pd_p track reaches right, so that both are equally long.
set x_drop [expr {[res_x xrt 16] - [res_x xrt 15] - $x_trunk}]
set bleed_drop [dict create xbleedp_a [expr {-$x_trunk}] xbleedn_a $x_trunk xbleedn_b $x_drop xbleedp_b [expr {-$x_drop}]]
foreach name {xbleedp_a xbleedn_a xbleedn_b xbleedp_b} net {pd_p pd_n pd_n pd_p} {
    riser [dict get $bleed_drop $name] [expr {[get $name cy] + 1.5}] [dict get $up_y $net]
}

# trim switches, each pair sharing its gate bars
set switch_x [expr {$x_right + $hw_bleed + 0.6}]
set switch_drain [dict create]
foreach bit {3 2 1 0} nf $switch_nf trimg {trimg3 trimg2 trimg1 trimg0} {
    set hw [expr {($nf*($nf > 1 ? 0.48 : 0.44) + 1.14)/2.0}]
    set y [expr {$top_start + $switch_w/2.0 + 0.83}]
    mos xtsw${bit}p p $switch_w $switch_l $nf [expr {$switch_x + $hw}] $y {viagl 90}
    mos xtsw${bit}n p $switch_w $switch_l $nf [expr {$switch_x + 3*$hw}] $y {viagr 90}
    # A one-finger switch on the left of its pair drains on strip 0, to keep
    # its riser clear of the gate metal3 between the two.
    foreach name [list xtsw${bit}p xtsw${bit}n] side {-1 1} net [list tp${bit}p tp${bit}n] {
        set cx [get $name cx]
        set drain [expr {$nf == 1 && $side < 0 ? 0 : 1}]
        set xd [strip_x $name $drain]
        set yd [strap $name $drain 1.0 [expr {min($xd, $cx) - 0.3}] [expr {max($xd, $cx) + 0.3}]]
        set ring [expr {$cx + $side*$hw}]
        set ys [strap $name [expr {1 - $drain}] -1.0 [expr {min($ring, $cx - $hw + 0.5) - 0.16}] [expr {max($ring, $cx + $hw - 0.5) + 0.16}]]
        via1 $ring $ys
        riser $xd $yd [dict get $up_y $net]
        dict set switch_drain $name $xd
    }
    set p xtsw${bit}p
    set n xtsw${bit}n
    gate_bars $p [expr {[finger_x $p 0] - 0.145}] [expr {[finger_x $n [expr {$nf - 1}]] + 0.145}]
    set xg [expr {$switch_x + 2*$hw}]
    set y_label [expr {$y + [get $p hh] + 1.0}]
    gate_link $p $xg $y_label
    pin $trimg metal3 [expr {$xg - 0.25}] [expr {$y_label - 0.5}] [expr {$xg + 0.25}] $y_label
    set switch_x [expr {$switch_x + 4*$hw}]
}

# one n-well over the switches and the gap to the bleeders
set y_switch [get xtsw3p cy]
set hh_switch [get xtsw3p hh]

# vdd: the switches' rings to the bleeders' ring on metal1, since the
# well alone would be their only path
hwire metal1 $y_switch [expr {$x_right + $hw_bleed - 0.1}] [expr {$x_right + $hw_bleed + 0.7}] 0.5
rect nwell [expr {$x_right + $hw_bleed - 0.5}] [expr {$y_switch - $hh_switch - 0.35}] [expr {$switch_x + 0.35}] [expr {$y_switch + $hh_switch + 0.35}]

# upper channel tracks
set x_ends [dict create pd_p [expr {-$x_trunk}] pd_n $x_trunk]
foreach {k net} $trim_ends { dict lappend x_ends $net [res_x xrt $k] }
foreach name {xbleedp_a xbleedn_a xbleedn_b xbleedp_b} net {pd_p pd_n pd_n pd_p} {
    dict lappend x_ends $net [dict get $bleed_drop $name]
}
foreach bit {3 2 1 0} {
    foreach side {p n} { dict lappend x_ends tp$bit$side [dict get $switch_drain xtsw$bit$side] }
}
foreach net $up_tracks {
    set xs [dict get $x_ends $net]
    hwire metal2 [dict get $up_y $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
}

# Quad channels
foreach name {xinp_a xinp_b} offset {1 -1} { dict lappend x_ends qpd_p [expr {[get $name cx] + $offset}] }
foreach name {xinn_a xinn_b} offset {1 -1} { dict lappend x_ends qpd_n [expr {[get $name cx] + $offset}] }
dict lappend x_ends qpd_p [expr {-$x_gap}] [expr {[res_x xrt 1] - 0.6}] [expr {-$x_trunk}]
dict lappend x_ends qpd_n $x_gap [res_x xrl 3] [res_x xrt 2] $x_trunk
foreach net {qpd_p qpd_n} y [list $y_pdp $y_pdn] {
    set xs [dict get $x_ends $net]
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
}
set x_quad [expr {$xa + 3.6}]
hwire metal2 $y_inp [expr {-$x_quad}] $x_quad
hwire metal2 $y_inn [expr {-$x_quad}] $x_quad
pin inp metal2 [expr {-$x_quad}] [expr {$y_inp - 0.25}] [expr {-$x_quad + 1.0}] [expr {$y_inp + 0.25}]
pin inn metal2 [expr {-$x_quad}] [expr {$y_inn - 0.25}] [expr {-$x_quad + 1.0}] [expr {$y_inn + 0.25}]
pin pd_p metal2 -1.0 [expr {$y_pdp - 0.25}] 1.0 [expr {$y_pdp + 0.25}]
pin pd_n metal2 -1.0 [expr {$y_pdn - 0.25}] 1.0 [expr {$y_pdn + 0.25}]
hwire metal2 $y_floor [expr {-$x_floor - 6.0}] [expr {$x_floor + 6.0}]

# Resistors right of the deep n-well: R_S low range over the high-range
# branch, each beside a dummy
set x_rs [expr {$dn_x + 0.4 + 1.5 + $rs_w + 0.48/2 + 0.565}]
set y_rs_top [expr {$y_sp - $rslow_l/2.0 - 1.0}]
resistors xrs_low $rs_w $rslow_l 2 $x_rs $y_rs_top {viagl 90}
set y_rs_bottom [expr {[get xrs_low cy] - [get xrs_low hh] - 1.0 - $rshigh_l/2.0 - 2.645}]
resistors xrs_high $rs_w $rshigh_l 2 $x_rs $y_rs_bottom {viagr 90}
pad_tie xrs_low 0
pad_tie xrs_high 1
set x_rslow [res_x xrs_low 1]
set x_rshigh [res_x xrs_high 0]
set x_sn_right [expr {[get xrs_low cx] + [get xrs_low hw] + 0.8}]

# sp and sn tracks out to R_S and the right-hand sn trunk
hwire metal2 $y_sp [expr {-$x_quad}] [expr {$x_rslow + 0.3}]
via1 $x_rslow $y_sp
hwire metal2 $y_sn [expr {-$x_quad}] [expr {$x_sn_right + 0.25}]
pin sp metal2 [expr {-$x_quad}] [expr {$y_sp - 0.25}] [expr {-$x_quad + 1.0}] [expr {$y_sp + 0.25}]
pin sn metal2 [expr {-$x_quad}] [expr {$y_sn - 0.25}] [expr {-$x_quad + 1.0}] [expr {$y_sn + 0.25}]
set y_rslow_bottom [res_y xrs_low -1]
set y_rshigh_bottom [res_y xrs_high -1]
riser $x_sn_right $y_sn $y_rshigh_bottom
foreach x [list $x_rslow $x_rshigh] y [list $y_rslow_bottom $y_rshigh_bottom] {
    via1 $x $y
    hwire metal2 $y $x $x_sn_right
    via2 $x_sn_right $y
}

# rsw: the range switch drains out to the high-range branch
hwire metal2 $y_rsw [expr {$hw_range}] [expr {$x_rshigh + 0.25}] 0.6
set y_rshigh_top [res_y xrs_high 1]
riser $x_rshigh $y_rsw $y_rshigh_top
via1 $x_rshigh $y_rshigh_top

# Range switch body resistor right of R_S, both ends at the top: sp from
# the sp track, bsw down a riser and back to the switch's ring
set body_strip [expr {double($body_l)/$body_nx}]
set body_hw [expr {($body_nx - 1)*($body_w + 0.48)/2.0 + $body_w/2.0 + 0.565}]
set x_body [expr {$x_sn_right + 1.5 + $body_hw}]
resistors xrbsw $body_w $body_strip $body_nx $x_body [expr {$y_sp - $body_strip/2.0 - 1.0}]
for {set k 0} {$k < $body_nx - 1} {incr k} {
    pad_bridge xrbsw $k [expr {$k + 1}] [expr {$k % 2 ? 1 : -1}] 0
}
set x_body_sp [res_x xrbsw 0]
set x_body_bsw [res_x xrbsw [expr {$body_nx - 1}]]
hwire metal2 $y_sp $x_rslow [expr {$x_body_sp + 0.3}]
via1 $x_body_sp $y_sp
set x_bsw_riser [expr {$x_body + $body_hw + 1.0}]
via1 $x_body_bsw $y_sp
hwire metal2 $y_sp [expr {$x_body_bsw - 0.3}] $x_bsw_riser
riser $x_bsw_riser $y_sp $y_range
hwire metal2 $y_range [expr {2*$hw_range}] $x_bsw_riser
via1 [expr {2*$hw_range}] $y_range
pin bsw metal2 [expr {2*$hw_range + 0.5}] [expr {$y_range - 0.25}] [expr {2*$hw_range + 1.5}] [expr {$y_range + 0.25}]

# High-range zero cap under the body resistor, its bottom plate over the sn
# trunk and its top plate reaching rsw's riser on metal4. The plate overlaps
# the trunk by only 0.15 um, to keep the capm clear of the trunk's via2s
# (capm.8), and its top stays 1.34 um under the bsw riser (capm.11).
set cap_zero_hw [expr {$cap_zero/2.0 + 0.93}]
set cap_zero_hh [expr {$cap_zero/2.0 + 0.2}]
set x_cz [expr {$x_sn_right + 0.1 + $cap_zero_hw}]
set y_cz [expr {$y_range - 1.6 - $cap_zero_hh}]
mim xcz $cap_zero $x_cz $y_cz
set y_cz_link [expr {$y_rshigh_top + 0.8}]
rect metal4 [expr {$x_rshigh - 0.3}] [expr {$y_cz_link - 0.5}] [expr {$x_cz - $cap_zero_hw + 1.5}] [expr {$y_cz_link + 0.5}]
rect metal3 [expr {$x_rshigh - 0.25}] [expr {$y_cz_link - 0.25}] [expr {$x_rshigh + 0.25}] [expr {$y_cz_link + 0.25}]
contact via3 $x_rshigh $y_cz_link 0.16

# Sinks below the deep n-well, p n over n p, in the substrate
set hh_sink [expr {$sink_w/2.0 + 0.785}]
set hw_sink [expr {($sink_nf*0.79 + 1.14)/2.0}]
set y_sink_high [expr {$dn_bottom - 0.4 - 2.0 - $hh_sink}]
set y_sink_low [expr {$y_sink_high - 2*$hh_sink}]
mos xsinkp_a n $sink_w $sink_l $sink_nf -$hw_sink $y_sink_high {viagl 90}
mos xsinkn_a n $sink_w $sink_l $sink_nf $hw_sink $y_sink_high {viagr 90}
mos xsinkn_b n $sink_w $sink_l $sink_nf -$hw_sink $y_sink_low {viagl 90}
mos xsinkp_b n $sink_w $sink_l $sink_nf $hw_sink $y_sink_low {viagr 90}
strap xsinkp_a 1 1.5 {} [expr {$x_sp + 0.25}]
strap xsinkn_a 1 1.5 [expr {$x_sn - 0.25}] {}
strap xsinkn_b 1 1.0 {} [expr {$x_sn + 0.25}]
strap xsinkp_b 1 2.0 [expr {$x_sp - 0.25}] {}
foreach row {{xsinkp_a xsinkn_a} {xsinkn_b xsinkp_b}} {
    lassign $row left right
    foreach name $row { strap $name 0 -1.5 }
    set y [expr {[get $left cy] - 1.5}]
    hwire metal2 $y [expr {-2*$hw_sink - 0.16}] [expr {2*$hw_sink + 0.16}] 0.6
    via1 [expr {-2*$hw_sink}] $y
    via1 [expr {2*$hw_sink}] $y
    gate_bars $left [expr {[finger_x $left 0] - 0.23}] [expr {[finger_x $right [expr {$sink_nf - 1}]] + 0.23}]
}
set x_nbias [finger_x xsinkn_a [expr {$sink_nf - 1}]]
gate_link xsinkn_a $x_nbias [expr {$y_sink_low - [get xsinkp_b gy]}]
gate_link xsinkp_b $x_nbias
pin nbias metal3 [expr {$x_nbias - 0.25}] [expr {$y_sink_low + 1.0}] [expr {$x_nbias + 0.25}] [expr {$y_sink_high - 1.0}]
set y_vss [expr {$y_sink_low - 1.5}]
pin vss metal2 -1.0 [expr {$y_vss - 0.3}] 1.0 [expr {$y_vss + 0.3}]

# sp and sn trunks down the middle to the sinks
riser $x_sp $y_sp [expr {$y_sink_low + 2.0}]
via2 $x_sp $y_rsp
via2 $x_sp [expr {$y_sink_high + 1.5}]
riser $x_sn $y_sn [expr {$y_sink_low + 1.0}]
via2 $x_sn [expr {$y_sink_high + 1.5}]

# Floor divider left of the deep n-well, both floor ends at the top
set x_vdd [expr {$row_left - 0.95}]
set x_div [expr {$x_vdd - 1.8}]
set y_div_top [expr {$y_pdp - 1.0}]
resistors xrdiv_top $divider_w $divider_top_l 1 $x_div [expr {$y_div_top - $divider_top_l/2.0 - 2.645}]
resistors xrdiv_bottom $divider_w $divider_bottom_l 1 [expr {$x_div - 2.0}] [expr {$y_div_top - $divider_bottom_l/2.0 - 2.645}]
set y_div [res_y xrdiv_top 1]
via1 $x_div $y_div
via1 [expr {$x_div - 2.0}] $y_div
hwire metal2 $y_div [expr {$x_div - 2.0}] $x_div
riser [expr {$x_div - 1.0}] $y_div $y_floor
hwire metal2 $y_floor [expr {$x_div - 1.0}] [expr {-$x_floor}]

# divider bottoms: vdd trunk and the sinks' vss bar
set y_div_vdd [res_y xrdiv_top -1]
via1 $x_div $y_div_vdd
hwire metal2 $y_div_vdd $x_div $x_vdd
set y_div_vss [res_y xrdiv_bottom -1]
via1 [expr {$x_div - 2.0}] $y_div_vss
vwire metal2 [expr {$x_div - 2.0}] $y_div_vss $y_vss
hwire metal2 $y_vss [expr {$x_div - 2.25}] [expr {-2*$hw_sink}] 0.6

# Floor cap left of the divider, top plate to the floor riser on metal4
# The generator's bottom-plate tab runs down the cap's right edge on metal4,
# so the top plate leaves over the cap's top edge instead.
set cap_plate [expr {$cap_floor/2.0 + 0.93}]
set cap_x [expr {$x_div - 2.0 - 0.74 - 1.5 - $cap_plate}]
set cap_y [expr {$y_div - 4.0 - $cap_plate}]
mim xcfloor $cap_floor $cap_x $cap_y
set y_cap_top [expr {$cap_y + $cap_floor/2.0 + 0.2}]
set y_cap_bottom [expr {$cap_y - $cap_floor/2.0 - 0.2}]
set y_cap_link [expr {$y_cap_top + 1.5}]
rect metal4 [expr {$cap_x - 1.0}] [expr {$y_cap_top - 2.0}] [expr {$cap_x + 1.0}] [expr {$y_cap_link + 0.3}]
rect metal4 [expr {$cap_x - 1.0}] [expr {$y_cap_link - 0.3}] [expr {$x_div - 0.7}] [expr {$y_cap_link + 0.3}]
rect metal3 [expr {$x_div - 1.25}] [expr {$y_cap_link - 0.3}] [expr {$x_div - 0.75}] [expr {$y_cap_link + 0.3}]
contact via3 [expr {$x_div - 1.0}] $y_cap_link 0.16

# bottom plate down to the vss bar on a metal3 tab
set x_cap_vss [expr {$cap_x + $cap_plate - 2.0}]
vwire metal3 $x_cap_vss [expr {$y_vss - 0.3}] [expr {$y_cap_bottom + 0.5}] 1.0
foreach dx {-0.25 0.25} { via2 [expr {$x_cap_vss + $dx}] $y_vss }
hwire metal2 $y_vss [expr {$x_cap_vss - 0.5}] [expr {$x_div - 2.0}] 0.6

# vdd trunk: bleeders, R_L, the deep n-well's taps and the divider
set y_bleed_vdd [expr {$y_low - 1.5}]
hwire metal2 $y_bleed_vdd [expr {$x_vdd - 0.25}] [expr {$x_left - $hw_bleed}] 0.6
set y_rl_vdd [expr {[res_y xrl 1] + 0.5}]
via1 [res_x xrl 1] $y_rl_vdd h
hwire metal2 $y_rl_vdd $x_vdd [res_x xrl 1]
foreach y [list $y_tap_top $y_tap_bottom] {
    hwire metal1 $y $x_vdd [expr {-$dn_x + 1.0}] 0.23
    via1 $x_vdd $y h
}
foreach y [list $y_bleed_vdd $y_rl_vdd $y_tap_top $y_tap_bottom $y_div_vdd] { via2 $x_vdd $y }
vwire metal3 $x_vdd $y_div_vdd $y_bleed_vdd
pin vdd metal3 [expr {$x_vdd - 0.25}] [expr {$y_rl_vdd - 2.0}] [expr {$x_vdd + 0.25}] [expr {$y_rl_vdd - 1.0}]

# Contacts, port labels and the GDS
foreach entry $contacts {
    lassign $entry layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
foreach entry $pins {
    lassign $entry name layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}
select top cell
set bbox [box values]
puts [format "layout: %s %.1f x %.1f um" $cell [expr {([lindex $bbox 2] - [lindex $bbox 0])/200.0}] [expr {([lindex $bbox 3] - [lindex $bbox 1])/200.0}]]
gds write $out/$cell.gds
puts "layout: wrote $out/$cell.gds"

# Check Magic's full rules here too; signoff's drc check is the one that counts
drc style drc(full)
drc check
drc catchup
puts "layout: [drc list count total] errors in Magic's full rules"
foreach {why boxes} [drc listall why] {
    set shown [lmap b [lrange $boxes 0 2] {lmap v $b {format %.2f [expr {$v/200.0}]}}]
    puts "layout: $why, [llength $boxes] times, at $shown"
}
quit -noprompt
