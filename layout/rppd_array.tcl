# Matched rppd resistors, interleaved segments in one row with dummies and a substrate ring

namespace eval ondril::rppd {
    variable definitions {}
}

#   w l         segment width and length, um
#   segments    segments in series per resistor, even, 2 to 32
#   resistors   matched resistors, 1 to 4
#   dummies     dummy segments at each end of the row, tied to SUB
#   ring_width  tap width of the substrate ring, um
proc ondril::rppd::defaults {} {
    return {w 1.0 l 4.0 segments 4 resistors 2 dummies 1 ring_width 0.34}
}

proc ondril::rppd::check {params} {
    ondril::known_keys rppd [ondril::rppd::defaults] $params
    set params [dict merge [ondril::rppd::defaults] $params]
    dict with params {}
    if {![string is integer -strict $resistors] || $resistors < 1 || $resistors > 4} {
        error "ondril::rppd: resistors must be 1 to 4, not $resistors"
    }
    if {![string is integer -strict $segments] || $segments < 2 || $segments > 32 || $segments % 2} {
        error "ondril::rppd: segments per resistor must be even, 2 to 32, not $segments"
    }
    if {![string is integer -strict $dummies] || $dummies < 0 || $dummies > 4} {
        error "ondril::rppd: dummies per end must be 0 to 4, not $dummies"
    }
    foreach key {w l} {
        set value [set $key]
        if {![string is double -strict $value] || $value < 0.5} {
            error "ondril::rppd: $key $value um is under the 0.5 um minimum of rppd"
        }
    }

    # The kit centres each segment on its origin, so w and l stay on 10 nm to keep
    # both edges on the 5 nm grid.
    set w [ondril::snap_um $w 10]
    set l [ondril::snap_um $l 10]
    if {$w != [dict get $params w] || $l != [dict get $params l]} {
        dict set params rounded "w [dict get $params w] l [dict get $params l] um requested, drawn as w $w l $l um"
    }
    dict set params w $w
    dict set params l $l
    return $params
}

# Row of segment roles: resistor numbers, D for a dummy
# Each resistor takes one segment of every block, and the blocks alternate between
# 1..N and N..1. With an even count of blocks the row is a palindrome, so every
# resistor is centred, and the straps of the series chains nest without crossing.
proc ondril::rppd::pattern {resistors segments dummies} {
    set forward {}
    for {set r 1} {$r <= $resistors} {incr r} {
        lappend forward $r
    }
    set row [lrepeat $dummies D]
    for {set block 0} {$block < $segments} {incr block} {
        if {$block % 2} {
            lappend row {*}[lreverse $forward]
        } else {
            lappend row {*}$forward
        }
    }
    lappend row {*}[lrepeat $dummies D]
    return $row
}

# Series chain of every resistor, in row order from its A end to its B end
# Returns a dict of resistor to positions, and the straps as {side from to resistor}.
# The chain runs up the first segment, so the straps alternate top and bottom and
# both ends are at the bottom.
proc ondril::rppd::chains {row} {
    set chains [dict create]
    set straps {}
    foreach role [lsort -unique $row] {
        if {$role eq "D"} continue
        set positions [lsearch -all -exact $row $role]
        dict set chains $role $positions
        for {set j 0} {$j < [llength $positions] - 1} {incr j} {
            set side [expr {$j % 2 ? "bottom" : "top"}]
            lappend straps [list $side [lindex $positions $j] [lindex $positions $j+1] $role]
        }
    }
    return [dict create chains $chains straps $straps]
}

# Metal1 track of every strap on one side, 0 nearest the segments
# A strap goes one track above every strap that it spans. Straps that cross, or a
# strap over a resistor end on the same side, cannot be drawn in Metal1 and stop
# the generator.
proc ondril::rppd::tracks {straps ends} {
    foreach strap $straps {
        lassign $strap side a b
        foreach end $ends {
            if {$side eq "bottom" && $a < $end && $end < $b} {
                error "ondril::rppd: the bottom strap $a-$b passes over the resistor end at $end"
            }
        }
    }
    set order [lsort -command {apply {{p q} {
        expr {([lindex $p 2] - [lindex $p 1]) - ([lindex $q 2] - [lindex $q 1])}
    }}} $straps]
    set tracks [dict create]
    foreach strap $order {
        lassign $strap side a b
        set track 0
        dict for {other t} $tracks {
            lassign $other oside oa ob
            if {$oside ne $side || ($ob < $a || $oa > $b)} continue
            if {$oa < $a || $ob > $b} {
                error "ondril::rppd: $side straps $a-$b and $oa-$ob cross"
            }
            set track [expr {max($track, $t + 1)}]
        }
        dict set tracks $strap $track
    }
    return $tracks
}

# One segment from the kit's generator, kept as a subcell definition
proc ondril::rppd::segment {w l} {
    variable definitions
    if {[dict exists $definitions "$w $l"]} {
        return [dict get $definitions "$w $l"]
    }
    # bar 0 for CntB.h1, no vias so Metal2 stays free, no labels in the subcell
    set params [dict merge [::sg13g2::rppd_defaults] \
        [dict create w $w l $l nx 1 m 1 bar 0 guard 0 vias 0 doports 0]]
    set check [::sg13g2::rppd_check $params]
    foreach key {w l} {
        if {[dict get $check $key] != [dict get $params $key]} {
            error "ondril: the kit changed $key of rppd from [dict get $params $key] to [dict get $check $key]"
        }
    }
    lassign [ondril::kit_cell rppd $params] def rects

    set bodies [dict get $rects ppolyres]
    lassign [ondril::bbox $bodies] bx1 by1 bx2 by2
    if {[llength $bodies] != 1 || $bx2 - $bx1 != [ondril::iu $w] || $by2 - $by1 != [ondril::iu $l]} {
        error "ondril: the kit drew rppd w $w l $l as [ondril::um [expr {$bx2 - $bx1}]] by [ondril::um [expr {$by2 - $by1}]] um"
    }
    set info [dict create def $def w $w l $l body [lindex $bodies 0]]
    dict set info poly [ondril::bbox [concat $bodies [dict get $rects poly] [dict get $rects polycont]]]
    set top {}
    set bottom {}
    foreach box [dict get $rects metal1] {
        if {[lindex $box 1] > 0} { lappend top $box } else { lappend bottom $box }
    }
    if {![llength $top] || ![llength $bottom]} {
        error "ondril: expected Metal1 on both heads of $def"
    }
    dict set info top [ondril::bbox $top]
    dict set info bottom [ondril::bbox $bottom]
    dict set definitions "$w $l" $info
    return $info
}

# Add a mask-hint rectangle to a saved .mag file
# The kit's cifoutput rule for EXTBlock (111/0) looks for poly on the active plane,
# where Magic has none, so no EXTBlock comes out of gds write. A MASKHINTS_EXTBLOCK
# property of the cell is written as 111/0 instead. Magic 8.3 saves that property
# empty when the property command set it, so we add it to the file after the save.
# Reading it back, Magic warns that the values are not divisible by four, and still
# writes the rectangle as given.
proc ondril::rppd::add_mask_hint {path layer box} {
    set in [open $path]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
    set scale 2
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {2 * $num / $den}]
        }
    }
    set values [lmap v $box {
        if {$v % $scale} { error "ondril: mask hint $box is off the grid of $path" }
        expr {$v / $scale}
    }]
    set record "string MASKHINTS_$layer [join $values]"
    set end [lsearch -exact $lines "<< end >>"]
    if {$end < 0} {
        error "ondril: $path has no << end >> line"
    }
    if {[lsearch -exact $lines "<< properties >>"] >= 0} {
        set lines [linsert $lines $end $record]
    } else {
        set lines [linsert $lines $end "<< properties >>" $record]
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}

# Box grown out to the next grid lines (Tcl's integer division rounds down)
proc ondril::rppd::outward {box grid} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 / $grid * $grid}] [expr {$y1 / $grid * $grid}] \
        [expr {-(-$x2 / $grid * $grid)}] [expr {-(-$y2 / $grid * $grid)}]]
}

proc ondril::rppd::draw {name params} {
    set params [ondril::rppd::check $params]
    dict with params {}
    set unit [ondril::rppd::segment $w $l]
    set row [ondril::rppd::pattern $resistors $segments $dummies]
    set wired [ondril::rppd::chains $row]
    set chains [dict get $wired chains]
    set straps [dict get $wired straps]
    set ends {}
    dict for {role positions} $chains {
        lappend ends [lindex $positions 0] [lindex $positions end]
    }
    set tracks [ondril::rppd::tracks $straps $ends]

    ondril::begin_cell $name
    lassign [dict get $unit poly] px1 py1 px2 py2
    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    lassign [dict get $unit bottom] ux1 uy1 ux2 uy2
    set pitch [expr {$px2 - $px1 + [ondril::iu 0.48]}]

    # segments, centred on their own origin
    set xs {}
    set count [dict create]
    foreach role $row i [lsearch -all $row *] {
        set x [expr {$i * $pitch}]
        lappend xs $x
        dict incr count $role
        if {$role eq "D"} {
            set instance D[dict get $count D]
        } else {
            set instance R${role}_[dict get $count $role]
        }
        ondril::place $unit $instance $x 0
    }

    # Metal1 tracks, 0.3 um wide on a 0.6 um pitch, outward from each head
    set half [ondril::iu 0.15]
    set side [ondril::iu 0.11]
    set gap [ondril::iu 0.3]
    set track [ondril::iu 0.6]
    set depth [dict create top 0 bottom 0]
    dict for {strap t} $tracks {
        lassign $strap where a b
        if {$t + 1 > [dict get $depth $where]} {
            dict set depth $where [expr {$t + 1}]
        }
        set xa [lindex $xs $a]
        set xb [lindex $xs $b]
        if {$where eq "top"} {
            set y1 [expr {$ty2 + $gap + $t * $track}]
            set y2 [expr {$y1 + 2 * $half}]
            set head $ty1
        } else {
            set y2 [expr {$uy1 - $gap - $t * $track}]
            set y1 [expr {$y2 - 2 * $half}]
            set head $uy2
        }
        ondril::paint metal1 [expr {$xa - $side}] $y1 [expr {$xb + $side}] $y2
        foreach x [list $xa $xb] {
            ondril::paint metal1 [expr {$x - $side}] [expr {min($y1, $head)}] [expr {$x + $side}] [expr {max($y2, $head)}]
        }
    }
    set ytop [expr {$ty2 + $gap + [dict get $depth top] * $track}]
    set ybottom [expr {$uy1 - $gap - [dict get $depth bottom] * $track}]

    # resistor ends down to their port pads, below every bottom strap
    set pad [ondril::iu 0.4]
    set ports {}
    set index 1
    dict for {role positions} $chains {
        foreach position [list [lindex $positions 0] [lindex $positions end]] end {A B} {
            set x [lindex $xs $position]
            set y1 [expr {$ybottom - $pad}]
            ondril::paint metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $uy2
            ondril::port R$role$end metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y1 + $pad}] $index
            lappend ports R$role$end
            incr index
        }
    }

    # EXTBlock 0.18 um around the poly of the whole row, out to the 10 nm grid
    set margin [ondril::iu 0.18]
    set extblock [ondril::rppd::outward [list [expr {[lindex $xs 0] + $px1 - $margin}] [expr {$py1 - $margin}] \
        [expr {[lindex $xs end] + $px2 + $margin}] [expr {$py2 + $margin}]] [ondril::iu 0.01]]

    # Ring clear of the EXTBlock by more than EXTB.c, around the tracks and pads
    set clear [ondril::iu 0.8]
    set inner [list [expr {[lindex $xs 0] + $px1 - $clear}] \
                    [expr {min($py1 - $clear, $ybottom - $pad - $gap - $half)}] \
                    [expr {[lindex $xs end] + $px2 + $clear}] \
                    [expr {max($py2 + $clear, $ytop + $gap + $half)}]]
    set ringparams [dict create kind psub box $inner width $ring_width net SUB index $index]
    set drawn [ondril::ring::draw $ringparams]
    lappend ports SUB

    # dummy heads tied to the ring's Metal1 at both ends of the row
    if {$dummies > 0} {
        lassign [dict get $drawn outer] ox1 oy1 ox2 oy2
        set band [dict get $drawn width]
        set left [lindex $xs [expr {$dummies - 1}]]
        set right [lindex $xs end-[expr {$dummies - 1}]]
        foreach {y1 y2} [list $ty1 $ty2 $uy1 $uy2] {
            ondril::paint metal1 [expr {$ox1 + $band / 2}] $y1 [expr {$left + $tx2}] $y2
            ondril::paint metal1 [expr {$right + $tx1}] $y1 [expr {$ox2 - $band / 2}] $y2
        }
    }
    ondril::save_cell $name
    ondril::rppd::add_mask_hint [file join $ondril::outdir $name.mag] EXTBLOCK $extblock

    # netlist: every resistor as its segments in series, dummies shorted to SUB
    set model [format "rppd w=%su l=%su" $w $l]
    set lines {}
    dict for {role positions} $chains {
        set nets [list R${role}A]
        for {set j 1} {$j < [llength $positions]} {incr j} {
            lappend nets R${role}_$j
        }
        lappend nets R${role}B
        for {set j 0} {$j < [llength $positions]} {incr j} {
            lappend lines "XR${role}_[expr {$j + 1}] [lindex $nets $j] [lindex $nets $j+1] SUB $model"
        }
    }
    for {set d 1} {$d <= 2 * $dummies} {incr d} {
        lappend lines "XD$d SUB SUB SUB $model"
    }
    if {[info exists rounded]} {
        puts "ondril: $name $rounded"
        set lines [linsert $lines 0 "* $rounded"]
    }
    ondril::write_spice $name [join $ports] $lines

    set records [list "device rppd" "pattern [join $row {}]"]
    dict for {role positions} $chains {
        lappend records "group R$role resistor R${role}A R${role}B"
    }
    lappend records "dummy SUB" [ondril::ring::record $ringparams $drawn]
    ondril::write_groups $name $records
    return [lmap role [dict keys $chains] {string cat R $role}]
}
