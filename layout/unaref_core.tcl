# ------------------------------------------------------------------------------
# unaref_core.tcl  Magic layout of the unaref core
# ------------------------------------------------------------------------------
# Lengths are in um.

set here [file dirname [file normalize [info script]]]
source [file join $here unaref_core_devices.tcl]
if {[info exists env(LAYOUT_DIR)]} {set outdir $env(LAYOUT_DIR)} else {set outdir build/layout}
file mkdir $outdir

foreach entry $devices {
    lassign $entry name kind width length group pins extra
    set dev($name) [dict create kind $kind w $width l $length group $group pins $pins extra $extra]
}
proc net {name pin} {return [dict get $::dev($name) pins $pin]}
proc size {name key} {return [dict get $::dev($name) $key]}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc ongrid {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    paint $layer
}

# Contacts are painted above their rule minimum, because at exactly the minimum
# Magic can leave a via without a cut where its cut grid does not fit.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
}

# vertical metal2 and horizontal metal3
proc m2v {x y0 y1} {rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1}
proc m3h {y x0 x1} {rect metal3 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]}

# a metal1 terminal up or down to a metal3 track
proc drop {x y track} {
    via1 $x $y
    m2v $x $y $track
    via2 $x $track
}

proc tag {name layer x y} {
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $name c $layer
    set index [lsearch -exact $::ports $name]
    if {$index >= 0} {port make [expr {$index + 1}]}
}

# the unused gate contact of a switch, grown outwards to the metal1 minimum area
proc pad_gate {x edge side} {
    rect metal1 [expr {$x - 0.145}] $edge [expr {$x + 0.145}] [expr {$edge + $side * 0.4}]
}

# substrate tie ring on the centre lines of the box
proc subring {x0 y0 x1 y1} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    sky130::subconn_guard_draw
}

# place a kit device with its origin at (cx, cy)
proc place {name generator params cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$params
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set w [magic::i2u [expr {$x1 - $x0}]]
    set h [magic::i2u [expr {$y1 - $y0}]]
    move to [ongrid [expr {$cx - $w / 2.0}]]um [ongrid [expr {$cy - $h / 2.0}]]um
    select clear
}

load unaref_core
box values 0 0 0 0
set dummies 0

# ------------------------------------------------------------------------------
# Tap string R1 and its switches (y = 0 at the string centre)
# ------------------------------------------------------------------------------
set segments {}
foreach entry $devices {
    lassign $entry name kind width length group pins extra
    if {$group eq "r1" && [dict exists $extra code]} {lappend segments $name}
}
set count [llength $segments]
set tapw [size [lindex $segments 0] w]
set tap_pitch [expr {$tapw + 0.48}]
set longest 0.0
for {set k 0} {$k < $count} {incr k} {
    set seg [lindex $segments $k]
    set xs($k) [expr {$k * $tap_pitch}]
    set ls($k) [size $seg l]
    if {$ls($k) > $longest} {set longest $ls($k)}
    place $seg sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $tapw]] \
        [list w $tapw l $ls($k) guard 0] $xs($k) 0.0
}
set ring_y [expr {$longest / 2.0 + 2.28 + 0.6}]
set ring_x0 [expr {$xs(0) - $tapw / 2.0 - 0.8}]
set ring_x1 [expr {$xs([expr {$count - 1}]) + $tapw / 2.0 + 0.8}]
subring $ring_x0 [expr {-$ring_y}] $ring_x1 $ring_y

# segment k runs upwards when k is even, so even taps are on top
proc pad_span {length side} {
    if {$side > 0} {return [list [expr {$length / 2.0 - 0.025}] [expr {$length / 2.0 + 2.02}]]}
    return [list [expr {-$length / 2.0 - 2.02}] [expr {-$length / 2.0 + 0.025}]]
}
set half [expr {$tapw / 2.0 - 0.02}]
for {set k 0} {$k <= $count} {incr k} {
    set side [expr {$k % 2 == 0 ? 1 : -1}]
    if {$k == 0} {
        lassign [pad_span $ls(0) 1] y0 y1
        set tx($k) $xs(0)
    } elseif {$k == $count} {
        lassign [pad_span $ls([expr {$k - 1}]) -1] y0 y1
        set tx($k) $xs([expr {$k - 1}])
    } else {
        lassign [pad_span $ls([expr {$k - 1}]) $side] a0 a1
        lassign [pad_span $ls($k) $side] b0 b1
        set y0 [expr {max($a0, $b0)}]
        set y1 [expr {min($a1, $b1)}]
        set tx($k) [expr {($xs([expr {$k - 1}]) + $xs($k)) / 2.0}]
        rect metal1 [expr {$xs([expr {$k - 1}]) + $half - 0.2}] [expr {$y0 + 0.1}] \
            [expr {$xs($k) - $half + 0.2}] [expr {$y1 - 0.1}]
    }
    set ty($k) [expr {($y0 + $y1) / 2.0}]
    set tside($k) $side
}

# switches: drain to the tap, source to p, gate out to its select
set sw_y [expr {$ring_y + 1.0 + 2.0}]
set p_track 12.0
set sel_end 14.0
set b_track 16.0
set t31_track -16.0
for {set k 0} {$k <= $count} {incr k} {
    set name MS$k
    set side $tside($k)
    set ww [size $name w]
    set cx [expr {$tx($k) - 1.45}]
    set cy [expr {$side * $sw_y}]
    place $name sky130_fd_pr__nfet_01v8_lvt [list w $ww l [size $name l] nf 1 guard 1] $cx $cy
    set sx [expr {[size $name l] / 2.0 + 0.145}]
    rect metal1 [expr {$cx - 1.45}] [expr {$cy - 0.2}] [expr {$cx - $sx + 0.1}] [expr {$cy + 0.2}]
    rect metal1 [expr {$cx + $sx - 0.1}] [expr {$cy - 0.2}] [expr {$cx + 1.45}] [expr {$cy + 0.2}]
    set gy [expr {$cy + $side * ($ww / 2.0 + 1.6)}]
    rect metal1 [expr {$cx - 0.13}] [expr {$cy + $side * ($ww / 2.0 + 0.21)}] [expr {$cx + 0.13}] $gy
    pad_gate $cx [expr {$cy - $side * ($ww / 2.0 + 0.16)}] [expr {-$side}]
    set tie_x [expr {$cx + 0.6}]
    set ring_side [expr {$cy - $side * ($ww / 2.0 + 0.785)}]
    mcon $tie_x $ring_side
    mcon $tie_x [expr {$side * $ring_y}]
    rect metal1 [expr {$tie_x - 0.2}] $ring_side [expr {$tie_x + 0.2}] [expr {$side * $ring_y}]
    via1 $tx($k) $cy
    via1 $tx($k) $ty($k)
    m2v $tx($k) $cy $ty($k)
    drop [expr {$cx - 1.45}] $cy [expr {$side * $p_track}]
    via1 $cx $gy
    m2v $cx $gy [expr {$side * $sel_end}]
    tag [net $name G] metal2 $cx [expr {$side * ($sel_end - 0.2)}]
}
set right_x [expr {$tx($count) + 5.0}]
m3h $p_track [expr {$tx(0) - 5.0}] $right_x
m3h [expr {-$p_track}] [expr {$tx(1) - 5.0}] $right_x
via2 $right_x $p_track
via2 $right_x [expr {-$p_track}]
m2v $right_x [expr {-$p_track}] $p_track
tag p metal3 [expr {$right_x - 1.0}] $p_track

# b reaches the first tap from above, t31 leaves downwards to R1B
m2v $tx(0) $sw_y $b_track
via2 $tx(0) $b_track
m2v $tx($count) [expr {-$sw_y}] $t31_track
via2 $tx($count) $t31_track

# ------------------------------------------------------------------------------
# R2a and R2b interleaved, R3 beside them, one dummy at each end
# ------------------------------------------------------------------------------
proc chain {prefix} {
    set found {}
    foreach entry $::devices {
        set name [lindex $entry 0]
        if {[regexp "^${prefix}_(\[0-9\]+)\$" $name -> index]} {lappend found [list $index $name]}
    }
    return [lmap item [lsort -integer -index 0 $found] {lindex $item 1}]
}
set r2a [chain R2A]
set r2b [chain R2B]
set r3 [chain R3]
set rw [size [lindex $r2a 0] w]
set res_pitch [expr {$rw + 0.48}]
set r2l [size [lindex $r2a 0] l]
set r3l [size [lindex $r3 0] l]
set r2n [expr {2 * [llength $r2a] + 2}]
set r3n [expr {[llength $r3] + 2}]
set rgen sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $rw]]
set array_ring 0.77

set array_base [expr {$b_track + 4.0}]
set r2h [expr {$r2l / 2.0 + 2.855}]
set r3h [expr {$r3l / 2.0 + 2.855}]
set r2w [expr {($r2n - 1) / 2.0 * $res_pitch + $rw / 2.0 + $array_ring}]
set r3w [expr {($r3n - 1) / 2.0 * $res_pitch + $rw / 2.0 + $array_ring}]
set r2x [expr {$ring_x0 + $r2w}]
set r2y [expr {$array_base + $r2h}]
set r3x [expr {$r2x + $r2w + 2.0 + $r3w}]
set r3y [expr {$array_base + $r3h}]
set params [list w $rw guard 1 viagb 100 viagt 100]
place R2ARRAY $rgen [concat $params [list l $r2l nx $r2n]] $r2x $r2y
place R3ARRAY $rgen [concat $params [list l $r3l nx $r3n]] $r3x $r3y

# pads: outer and inner contact rows on each end of position j
proc res_x {center n j} {return [expr {$center + ($j - ($n - 1) / 2.0) * $::res_pitch}]}
proc res_y {center length side where} {
    set edge [expr {$length / 2.0 - 0.025}]
    set offset [expr {$where eq "outer" ? 1.6 : 0.45}]
    return [expr {$center + $side * ($edge + $offset)}]
}
proc ring_y {center length side} {return [expr {$center + $side * ($length / 2.0 + 2.645)}]}

# a resistor end strapped to the array's own ring (vss)
proc to_ring {x center length side} {
    set pad [expr {$center + $side * ($length / 2.0 + 1.5)}]
    rect metal1 [expr {$x - 0.5}] $pad [expr {$x + 0.5}] [ring_y $center $length $side]
}

# chain of segments at the given positions; links on metal2 or metal3
proc draw_chain {positions center_x center_y n length layer} {
    set last [expr {[llength $positions] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set side [expr {$i % 2 == 0 ? -1 : 1}]
        set x0 [res_x $center_x $n [lindex $positions $i]]
        set x1 [res_x $center_x $n [lindex $positions [expr {$i + 1}]]]
        if {$layer eq "metal2"} {
            set y [res_y $center_y $length $side outer]
            via1 $x0 $y
            via1 $x1 $y
            rect metal2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        } elseif {$layer eq "metal3"} {
            set y [res_y $center_y $length $side inner]
            foreach x [list $x0 $x1] {via1 $x $y; via2 $x $y}
            m3h $y $x0 $x1
        } else {
            set y [res_y $center_y $length $side inner]
            rect metal1 $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
        }
    }
    set side [expr {$last % 2 == 0 ? -1 : 1}]
    to_ring [res_x $center_x $n [lindex $positions $last]] $center_y $length $side
}
set positions_a {}
set positions_b {}
for {set i 0} {$i < [llength $r2a]} {incr i} {
    lappend positions_a [expr {1 + 2 * $i}]
    lappend positions_b [expr {2 + 2 * $i}]
}
set positions_3 {}
for {set i 0} {$i < [llength $r3]} {incr i} {lappend positions_3 [expr {1 + $i}]}
draw_chain $positions_a $r2x $r2y $r2n $r2l metal2
draw_chain $positions_b $r2x $r2y $r2n $r2l metal3
draw_chain $positions_3 $r3x $r3y $r3n $r3l metal1

# dummies: both ends on the ring
foreach {center_x center_y n length} [list $r2x $r2y $r2n $r2l $r3x $r3y $r3n $r3l] {
    foreach j [list 0 [expr {$n - 1}]] {
        foreach side {-1 1} {to_ring [res_x $center_x $n $j] $center_y $length $side}
    }
}

# string ring up to the R2 ring
set r2_ring_low [ring_y $r2y $r2l -1]
mcon $ring_x0 $ring_y
rect metal1 [expr {$ring_x0 - 0.8}] [expr {$ring_y - 0.2}] [expr {$ring_x0 + 0.2}] [expr {$ring_y + 0.2}]
rect metal1 [expr {$ring_x0 - 0.8}] [expr {$ring_y - 0.2}] [expr {$ring_x0 - 0.4}] [expr {$r2_ring_low + 0.115}]
rect metal1 [expr {$ring_x0 - 0.8}] [expr {$r2_ring_low - 0.115}] [expr {$ring_x0 + 1.0}] [expr {$r2_ring_low + 0.115}]

# join the two rings
foreach side {-1 1} {
    set y2 [ring_y $r2y $r2l $side]
    set y3 [ring_y $r3y $r3l $side]
    rect metal1 [expr {$r2x + $r2w - 1.0}] [expr {$y2 - 0.115}] [expr {$r3x - $r3w + 1.0}] [expr {$y2 + 0.115}]
    rect metal1 [expr {$r3x - $r3w + 0.8}] [expr {min($y2, $y3) - 0.115}] [expr {$r3x - $r3w + 1.0}] [expr {max($y2, $y3) + 0.115}]
}

# ------------------------------------------------------------------------------
# PNP array, 3 x 3 with Q1 in the centre, and R1B
# ------------------------------------------------------------------------------
set pnp_pitch 6.44
set pnp_size [expr {2 * $pnp_pitch + 6.7}]
set r1b_l [size R1B l]
set r1b_w [size R1B w]
set r1b_gen sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $r1b_w]]
set r1b_y [expr {$t31_track + $r1b_l / 2.0 + 0.9975}]
set e2_top [expr {$r1b_y + $r1b_l / 2.0 + 0.9975}]
set pnp_x [expr {$r3x + $r3w + 2.0}]
set pnp_y [expr {$e2_top - 1.0 - $pnp_size}]
set e2_bottom [expr {$pnp_y - 1.0}]
set r1b_x [expr {max($pnp_x + $pnp_size + 4.0, $right_x + 4.0)}]
place R1B $r1b_gen [list w $r1b_w l $r1b_l guard 0] $r1b_x $r1b_y
subring [expr {$r1b_x - $r1b_w / 2.0 - 0.8}] [expr {$r1b_y - $r1b_l / 2.0 - 2.88}] \
    [expr {$r1b_x + $r1b_w / 2.0 + 0.8}] [expr {$r1b_y + $r1b_l / 2.0 + 2.88}]

set q2 {}
foreach entry $devices {
    lassign $entry name kind
    if {$kind eq "pnp" && [net $name E] ne [net Q1 E]} {lappend q2 $name}
}
set cells [list [lindex $q2 0] [lindex $q2 1] [lindex $q2 2] [lindex $q2 3] Q1 [lindex $q2 4] \
    [lindex $q2 5] [lindex $q2 6] [lindex $q2 7]]
set q1_track 0
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set name [lindex $cells [expr {3 * $row + $column}]]
        set ox [expr {$pnp_x + $column * $pnp_pitch}]
        set oy [expr {$pnp_y + $row * $pnp_pitch}]
        place $name sky130_fd_pr__pnp_05v5_W3p40L3p40 {} [expr {$ox + 3.35}] [expr {$oy + 3.35}]

        # base strapped to the collector ring
        mcon [expr {$ox + 2.3}] [expr {$oy + 0.38}]
        mcon [expr {$ox + 2.3}] [expr {$oy + 1.125}]
        rect metal1 [expr {$ox + 2.05}] [expr {$oy + 0.2}] [expr {$ox + 2.55}] [expr {$oy + 1.3}]

        # emitters: bottom row down, others up, Q1 on to node a
        set ex [expr {$ox + 3.35}]
        set ey [expr {$oy + 3.35}]
        if {$row == 0} {
            drop $ex $ey $e2_bottom
        } elseif {$name eq "Q1"} {
            set q1_x [expr {$ex + 1.0}]
            via1 $q1_x $ey
        } else {
            drop [expr {$ex + ($row == 2 ? -1.0 : 1.0)}] $ey $e2_top
        }
    }
}
# collector rings tied to the R3 ring on the left and the R1B ring on the right
set r3_ring_high [ring_y $r3y $r3l 1]
mcon [expr {$pnp_x + 0.38}] $r3_ring_high
rect metal1 [expr {$r3x + $r3w - 1.0}] [expr {$r3_ring_high - 0.115}] [expr {$pnp_x + 0.58}] [expr {$r3_ring_high + 0.115}]
set tie_y [expr {$pnp_y + $pnp_pitch + 3.35}]
set r1b_ring_x [expr {$r1b_x - $r1b_w / 2.0 - 0.8}]
mcon [expr {$pnp_x + $pnp_size - 0.38}] $tie_y
mcon $r1b_ring_x $tie_y
rect metal1 [expr {$pnp_x + $pnp_size - 0.58}] [expr {$tie_y - 0.2}] [expr {$r1b_ring_x + 0.2}] [expr {$tie_y + 0.2}]

set e2_join [expr {$pnp_x + $pnp_size + 1.0}]
m3h $e2_bottom [expr {$pnp_x + 2.0}] $e2_join
m3h $e2_top [expr {$pnp_x + 2.0}] $r1b_x
via2 $e2_join $e2_bottom
via2 $e2_join $e2_top
m2v $e2_join $e2_bottom $e2_top
via1 $r1b_x $e2_top
via2 $r1b_x $e2_top
set r1b_bottom [expr {$r1b_y - $r1b_l / 2.0 - 0.9975}]
m3h $t31_track $tx($count) $r1b_x
via2 $r1b_x $t31_track
via1 $r1b_x $r1b_bottom

# ------------------------------------------------------------------------------
# Channel above the arrays: a, b, vref, vss
# ------------------------------------------------------------------------------
set middle_top [expr {max($r2y + $r2h, $r3y + $r3h, $e2_top + 1.0)}]
set track(vss)  [expr {$middle_top + 1.5}]
set track(a)    [expr {$track(vss) + 1.2}]
set track(b)    [expr {$track(a) + 1.2}]
set track(vref) [expr {$track(b) + 1.2}]
set channel_top [expr {$track(vref) + 1.5}]

set a_top [net [lindex $r2a 0] P]
set b_top [net [lindex $r2b 0] P]
set o_top [net [lindex $r3 0] P]
set x_a [res_x $r2x $r2n [lindex $positions_a 0]]
set x_b [res_x $r2x $r2n [lindex $positions_b 0]]
set x_o [res_x $r3x $r3n [lindex $positions_3 0]]
drop $x_a [res_y $r2y $r2l 1 outer] $track($a_top)
drop $x_b [res_y $r2y $r2l 1 outer] $track($b_top)
drop $x_o [res_y $r3y $r3l 1 outer] $track($o_top)
m2v $q1_x [expr {$pnp_y + $pnp_pitch + 3.35}] $track([net Q1 E])
via2 $q1_x $track([net Q1 E])

# vss from both rings
foreach {center_x center_y n length} [list $r2x $r2y $r2n $r2l $r3x $r3y $r3n $r3l] {
    foreach j [list 0 [expr {$n - 1}]] {
        drop [expr {[res_x $center_x $n $j] + 0.6}] [ring_y $center_y $length 1] $track(vss)
    }
}

# ------------------------------------------------------------------------------
# Mirror: rows of four units, each unit a series stack and its cascode
# ------------------------------------------------------------------------------
proc leg_devices {leg stack} {
    set found {}
    foreach entry $::devices {
        lassign $entry name kind width length group pins extra
        if {[dict exists $extra leg] && [dict get $extra leg] eq $leg && [dict get $extra stack] == $stack} {
            if {$group eq "mirror"} {lappend found [list [dict get $extra level] $name]}
            if {$group eq "cascode"} {set cascode $name}
        }
    }
    return [concat [lmap item [lsort -integer -index 0 $found] {lindex $item 1}] [list $cascode]]
}
set template [leg_devices A 0]
set series [expr {[llength $template] - 1}]
set last [expr {$series - 1}]
set stacks 0
foreach entry $devices {
    lassign $entry name kind width length group pins extra
    if {$group eq "cascode" && [dict get $extra leg] eq "A"} {incr stacks}
}
if {$series < 2 || $stacks < 2 || $stacks % 2} {error "mirror: no row plan for $stacks stacks of $series"}

set ml [size [lindex $template 0] l]
set mw [size [lindex $template 0] w]
set cl [size [lindex $template end] l]
set cw [size [lindex $template end] w]
set mhx [expr {$ml / 2.0 + 0.98}]
set chx [expr {$cl / 2.0 + 0.98}]
set mhy [expr {max($mw, $cw) / 2.0 + 1.095}]
set gap 1.0
set unit_w [expr {2 * $series * $mhx + 2 * $chx + $series * $gap}]
set unit_pitch [expr {$unit_w + 2.0}]
set mirror_x0 $ring_x0
set mirror_x1 [expr {$mirror_x0 + 4 * $unit_pitch - 2.0}]

# blocks of two rows around their own bus channel, one block for each pair of stacks
set mirror_nets {vdd pg pc ma mb mo a b vref}
set blocks [expr {$stacks / 2}]
set block_base [expr {$channel_top + 2.0}]
set rows {}
for {set block 0} {$block < $blocks} {incr block} {
    set lower_y [expr {$block_base + $mhy}]
    set bus_y0 [expr {$lower_y + $mhy + 1.0}]
    set i 0
    foreach name $mirror_nets {set bus($block,$name) [expr {$bus_y0 + $i * 1.2}]; incr i}
    set upper_y [expr {$bus($block,vref) + 1.0 + $mhy}]
    if {$block == 0} {set mirror_y0 [expr {$lower_y - $mhy}]}

    # common centroid in the block, with a dummy unit at each end
    set first [expr {2 * $block}]
    set second [expr {$first + 1}]
    lappend rows [list $upper_y -1 $block [list D [list A $first] [list B $first] [list O $first]]]
    lappend rows [list $lower_y 1 $block [list [list O $second] [list B $second] [list A $second] D]]
    set block_base [expr {$upper_y + $mhy + 2.0}]
}
set mirror_y1 [expr {$upper_y + $mhy}]

foreach row $rows {
    lassign $row row_y side block units
    set via_side [expr {$side > 0 ? "viagt" : "viagb"}]
    set ux $mirror_x0
    foreach unit $units {
        set level_x(0) [expr {$ux + $mhx}]
        for {set k 1} {$k < $series} {incr k} {
            set level_x($k) [expr {$level_x([expr {$k - 1}]) + 2 * $mhx + $gap}]
        }
        set level_x($series) [expr {$level_x($last) + $mhx + $gap + $chx}]
        if {$unit eq "D"} {
            set names [lrepeat [expr {$series + 1}] ""]
        } else {
            lassign $unit leg stack
            set names [leg_devices $leg $stack]
            set cascode [lindex $names end]
        }

        # series levels from vdd down, then the cascode, joined in metal1
        for {set k 0} {$k <= $series} {incr k} {
            if {$k < $series} {set l $ml; set w $mw} else {set l $cl; set w $cw}
            set name [lindex $names $k]
            if {$name eq ""} {set name DUMMY[incr dummies]}
            place $name sky130_fd_pr__pfet_01v8_lvt [list w $w l $l nf 1 guard 1 $via_side 100] $level_x($k) $row_y
            set sd($k) [expr {$l / 2.0 + 0.145}]
            set body($k) [expr {$l / 2.0 + 0.26}]
            set gate_y($k) [expr {$row_y + $side * ($w / 2.0 + 0.32)}]
            set ring($k) [expr {$row_y + $side * ($w / 2.0 + 0.83)}]
            if {$k > 0} {
                set previous [expr {$k - 1}]
                rect metal1 [expr {$level_x($previous) + $sd($previous) - 0.1}] [expr {$row_y - 0.2}] \
                    [expr {$level_x($k) - $sd($k) + 0.1}] [expr {$row_y + 0.2}]
            }
        }

        # terminals to the bus channel, at other places in each row so drops never meet
        set source_x [expr {$level_x(0) - $sd(0)}]
        via1 $source_x $ring(0)
        drop $source_x $row_y $bus($block,vdd)
        if {$unit eq "D"} {
            for {set k 0} {$k <= $series} {incr k} {
                rect metal1 [expr {$level_x($k) - $body($k)}] $row_y [expr {$level_x($k) + $body($k)}] $ring($k)
            }
        } else {
            for {set k 0} {$k < $series} {incr k} {
                set gate [net [lindex $names $k] G]
                if {$k == 0} {
                    drop [expr {$level_x(0) + $side * 3.0}] $gate_y(0) $bus($block,$gate)
                } elseif {$side < 0} {
                    drop [expr {$level_x($k) - 3.0}] $gate_y($k) $bus($block,$gate)
                    drop [expr {$level_x($k) + 3.0}] $ring($k) $bus($block,vdd)
                } else {
                    drop [expr {$level_x($k) + 5.0}] $gate_y($k) $bus($block,$gate)
                    drop [expr {$level_x($k) - 5.0}] $ring($k) $bus($block,vdd)
                }
            }
            set leg_net [net $cascode S]
            set node [net $cascode D]
            drop $level_x($series) $gate_y($series) $bus($block,[net $cascode G])
            if {$side < 0} {
                drop [expr {$level_x($last) + $mhx + $gap / 2.0}] $row_y $bus($block,$leg_net)
                drop [expr {$level_x($series) + $sd($series)}] $row_y $bus($block,$node)
            } else {
                drop [expr {$level_x($last) + $sd($last)}] $row_y $bus($block,$leg_net)
                rect metal1 [expr {$level_x($series) + $sd($series) - 0.1}] [expr {$row_y - 0.2}] \
                    [expr {$level_x($series) + 2.7}] [expr {$row_y + 0.2}]
                drop [expr {$level_x($series) + 2.5}] $row_y $bus($block,$node)
            }
        }
        set ux [expr {$ux + $unit_pitch}]
    }
}
rect nwell [expr {$mirror_x0 - 0.5}] [expr {$mirror_y0 - 0.5}] [expr {$mirror_x1 + 0.5}] [expr {$mirror_y1 + 0.5}]

# bus channels of the blocks joined right of the rows
set bus_end [expr {$mirror_x1 + 1.0}]
if {$blocks > 1} {
    set i 0
    foreach name $mirror_nets {
        set x [expr {$mirror_x1 + 1.5 + $i * 1.0}]
        for {set block 1} {$block < $blocks} {incr block} {
            set below $bus([expr {$block - 1}],$name)
            via2 $x $below
            m2v $x $below $bus($block,$name)
            via2 $x $bus($block,$name)
        }
        incr i
    }
    set bus_end [expr {$x + 1.0}]
}

# ------------------------------------------------------------------------------
# Left side: verticals from the mirror channel, MSA
# ------------------------------------------------------------------------------
set left [expr {$mirror_x0 - 8.0}]
set lane(vdd)  [expr {$left - 0.0}]
set lane(a)    [expr {$left - 1.2}]
set lane(b)    [expr {$left - 2.4}]
set lane(vref) [expr {$left - 3.6}]
for {set block 0} {$block < $blocks} {incr block} {
    set bus_start [expr {$block == 0 ? $lane(vref) - 1.0 : $mirror_x0 - 1.0}]
    foreach name $mirror_nets {m3h $bus($block,$name) $bus_start $bus_end}
}
foreach name {a b vref} {
    m3h $track($name) $lane($name) [expr {$pnp_x + $pnp_size}]
    via2 $lane($name) $track($name)
}
m3h $b_track $lane(b) $tx(0)
via2 $lane(b) $b_track

set msa_x [expr {$left + 3.5}]
set msa_y [expr {$array_base + 8.0}]
place MSA sky130_fd_pr__nfet_01v8_lvt [list w [size MSA w] l [size MSA l] nf 1 guard 1] $msa_x $msa_y
set sx [expr {[size MSA l] / 2.0 + 0.145}]
rect metal1 [expr {$msa_x - 1.45}] [expr {$msa_y - 0.2}] [expr {$msa_x - $sx + 0.1}] [expr {$msa_y + 0.2}]
rect metal1 [expr {$msa_x + $sx - 0.1}] [expr {$msa_y - 0.2}] [expr {$msa_x + 1.45}] [expr {$msa_y + 0.2}]
set msa_gate [expr {$msa_y + [size MSA w] / 2.0 + 1.6}]
rect metal1 [expr {$msa_x - 0.13}] [expr {$msa_y + [size MSA w] / 2.0 + 0.21}] [expr {$msa_x + 0.13}] $msa_gate
pad_gate $msa_x [expr {$msa_y - [size MSA w] / 2.0 - 0.16}] -1
set tie_y [expr {$msa_y - 1.3}]
mcon [expr {$msa_x + 0.79}] $tie_y
mcon [expr {$ring_x0 + 0.21}] $tie_y
rect metal1 [expr {$msa_x + 0.59}] [expr {$tie_y - 0.2}] [expr {$ring_x0 + 0.41}] [expr {$tie_y + 0.2}]
via1 [expr {$msa_x - 1.45}] $msa_y
via2 [expr {$msa_x - 1.45}] $msa_y
m3h $msa_y $lane(a) [expr {$msa_x - 1.45}]
via2 $lane(a) $msa_y
via1 $msa_x $msa_gate
via2 $msa_x $msa_gate
m3h $msa_gate $lane(vdd) $msa_x
via2 $lane(vdd) $msa_gate
via1 [expr {$msa_x + 1.45}] $msa_y
tag [net MSA S] metal2 [expr {$msa_x + 1.45}] $msa_y

foreach name {vdd a b vref} {
    set low [expr {$name eq "vdd" ? $msa_gate : ($name eq "a" ? $msa_y : ($name eq "b" ? $b_track : $track(vref)))}]
    m2v $lane($name) $low $bus(0,$name)
    via2 $lane($name) $bus(0,$name)
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set label_x [expr {$lane(vref) - 0.5}]
foreach name {vdd pg pc vref} {tag $name metal3 $label_x $bus(0,$name)}
tag vss metal3 [expr {$r2x}] $track(vss)
m3h $track(vss) [expr {$r2x - $r2w}] [expr {$r3x + $r3w}]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
select clear
gds write $outdir/unaref_core.gds
puts "unaref_core: [llength $devices] devices, [expr {$::dummies}] dummy transistors"
quit -noprompt
