# Interdigitated 1:N current mirror of sg13_hv_pmos or sg13_hv_nmos in one row

namespace eval ondril::mirror {}

#   type        p (sg13_hv_pmos) or n (sg13_hv_nmos)
#   w l         unit width and length, um
#   ratio       N of 1:N, 1 to 8
#   dummies     dummy units at each end of the row
#   ring        nwell (type p) or psub (type n)
#   ring_width  tap width of the ring, um
proc ondril::mirror::defaults {} {
    return {type n w 2.0 l 1.0 ratio 4 dummies 1 ring psub ring_width 0.34}
}

proc ondril::mirror::check {params} {
    set params [dict merge [ondril::mirror::defaults] $params]
    dict with params {}
    switch -- $type {
        p { set device sg13_hv_pmos ; set want_ring nwell ; set lmin 0.4 }
        n { set device sg13_hv_nmos ; set want_ring psub ; set lmin 0.45 }
        default { error "ondril::mirror: type must be p or n, not $type" }
    }
    if {![string is integer -strict $ratio] || $ratio < 1 || $ratio > 8} {
        error "ondril::mirror: ratio must be 1 to 8, not $ratio"
    }
    if {![string is integer -strict $dummies] || $dummies < 0 || $dummies > 4} {
        error "ondril::mirror: dummies per end must be 0 to 4, not $dummies"
    }
    if {$ring ne $want_ring} {
        error "ondril::mirror: a type $type mirror needs a $want_ring ring, not $ring"
    }
    if {$l < $lmin} {
        error "ondril::mirror: l $l um is under the $lmin um minimum of $device"
    }
    if {$w < 0.3} {
        error "ondril::mirror: unit width $w um is under 0.3 um"
    }

    # The kit's generator centres each gate, so it draws a width exactly only on 10 nm.
    set w_drawn [ondril::snap_um $w 10]
    set l_drawn [ondril::snap_um $l 10]
    if {$w_drawn != $w || $l_drawn != $l} {
        dict set params rounded "w $w l $l um requested, drawn as w $w_drawn l $l_drawn um"
    }

    # A row with one reference unit in the middle is symmetric only with an even
    # output count, so an odd ratio takes two reference units and twice the outputs.
    set ref_units [expr {$ratio % 2 ? 2 : 1}]
    dict set params w $w_drawn
    dict set params l $l_drawn
    dict set params ref_units $ref_units
    dict set params out_units [expr {$ref_units * $ratio}]
    dict set params device $device
    return $params
}

# Row of unit roles: R reference, O output, D dummy
proc ondril::mirror::pattern {ratio dummies} {
    set ref_units [expr {$ratio % 2 ? 2 : 1}]
    set side [lrepeat [expr {$ref_units * $ratio / 2}] O]
    return [concat [lrepeat $dummies D] $side [lrepeat $ref_units R] $side [lrepeat $dummies D]]
}

proc ondril::mirror::draw {name params} {
    set params [ondril::mirror::check $params]
    dict with params {}
    set unit [ondril::unit_device $device $w $l]
    ondril::begin_cell $name
    lassign [dict get $unit body] bx1 by1 bx2 by2
    set space [ondril::iu 0.4]
    set pitch [expr {$bx2 - $bx1 + $space}]
    set row [ondril::mirror::pattern $ratio $dummies]

    # bus tracks, Metal2, 0.3 um wide on a 0.6 um pitch
    set gap [ondril::iu 0.4]
    set half [ondril::iu 0.15]
    set track [ondril::iu 0.6]
    set ybus [dict create]
    foreach bus {S DO B} t {0 1 2} {
        dict set ybus bot.$bus [expr {$by1 - $gap - $half - $t * $track}]
    }
    foreach bus {DR B} t {0 1} {
        dict set ybus top.$bus [expr {$by2 + $gap + $half + $t * $track}]
    }
    set source [dict create R S O S D B]
    set drain [dict create R DR O DO D B]
    set gate [dict create R DR O DR D B]

    # units and their Metal1 risers
    set taps [dict create]
    set count [dict create R 0 O 0 D 0]
    set side [ondril::iu 0.11]
    set strip [ondril::iu 0.05]
    lassign [dict get $unit left] lx1 ly1 lx2 ly2
    lassign [dict get $unit right] rx1 ry1 rx2 ry2
    lassign [dict get $unit gatecontact] gx1 gy1 gx2 gy2
    foreach role $row i [lsearch -all $row *] {
        set x [expr {$i * $pitch - $bx1}]
        dict incr count $role
        ondril::place $unit $role[dict get $count $role] $x 0

        set down [list $lx1 $lx2 $ly1 [dict get $source $role]]
        if {$role eq "R"} {
            # The drain contact sits 0.08 um from the gate contact's Metal1, under the
            # M1 spacing, so the diode strap joins the two above the diffusion.
            ondril::paint metal1 [expr {$x + $gx2}] [expr {$ry2 - $strip}] [expr {$x + $rx2 + $strip}] $gy2
        } else {
            lappend down $rx1 $rx2 $ry1 [dict get $drain $role]
        }
        foreach {cx1 cx2 cy1 net} $down {
            set cx [expr {$x + ($cx1 + $cx2) / 2}]
            set yv [dict get $ybus bot.$net]
            ondril::paint metal1 [expr {$x + $cx1 - $strip}] [expr {$yv - $half}] [expr {$x + $cx2 + $strip}] [expr {$cy1 + $strip}]
            ondril::via1 $cx $yv
            dict lappend taps bot.$net $cx
        }
        set net [dict get $gate $role]
        set cx [expr {$x + ($gx1 + $gx2) / 2}]
        set yv [dict get $ybus top.$net]
        ondril::paint metal1 [expr {$cx - $side}] $gy1 [expr {$cx + $side}] [expr {$yv + $half}]
        ondril::via1 $cx $yv
        dict lappend taps top.$net $cx
    }

    # signal buses
    dict for {key xs} $taps {
        if {[string match *.B $key]} continue
        set yv [dict get $ybus $key]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $side}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $side}]
        ondril::paint metal2 $x1 [expr {$yv - $half}] $x2 [expr {$yv + $half}]
        set port [lindex [split $key .] 1]
        set index [expr {[lsearch {DR DO S} $port] + 1}]
        ondril::port $port metal2 $x1 [expr {$yv - $half}] $x2 [expr {$yv + $half}] $index
    }

    # ring around everything but the rail buses
    set n [llength $row]
    set xlast [expr {($n - 1) * $pitch + $bx2 - $bx1}]
    set ylow [expr {[dict get $ybus bot.B] - $half}]
    set yhigh [expr {[dict get $ybus top.B] + $half}]
    set clear [ondril::iu 0.5]
    set inner [list [expr {-$clear}] [expr {$ylow - $clear}] [expr {$xlast + $clear}] [expr {$yhigh + $clear}]]
    set ringparams [dict create kind $ring box $inner width $ring_width net B index 4]
    set drawn [ondril::ring::draw $ringparams]

    # rail buses reach the ring's Metal1 on both sides
    lassign [dict get $drawn outer] ox1 oy1 ox2 oy2
    set mid [expr {[dict get $drawn width] / 2}]
    foreach key {bot.B top.B} {
        set yv [dict get $ybus $key]
        set x1 [expr {$ox1 + $mid}]
        set x2 [expr {$ox2 - $mid}]
        ondril::paint metal2 [expr {$x1 - $side}] [expr {$yv - $half}] [expr {$x2 + $side}] [expr {$yv + $half}]
        ondril::via1 $x1 $yv
        ondril::via1 $x2 $yv
    }
    ondril::save_cell $name

    # netlist: every unit on its own line
    set model [format "%s w=%su l=%su ng=1" $device $w $l]
    set lines {}
    for {set u 1} {$u <= $ref_units} {incr u} {
        lappend lines "XR$u DR DR S B $model"
    }
    for {set u 1} {$u <= $out_units} {incr u} {
        lappend lines "XO$u DO DR S B $model"
    }
    for {set u 1} {$u <= 2 * $dummies} {incr u} {
        lappend lines "XD$u B B B B $model"
    }
    if {[info exists rounded]} {
        puts "ondril: $name $rounded"
        set lines [linsert $lines 0 "* $rounded"]
    }
    ondril::write_spice $name "DR DO S B" $lines

    ondril::write_groups $name [list \
        "device $device" \
        "pattern [join $row {}]" \
        "group REF drain DR" \
        "group OUT drain DO" \
        "dummy B" \
        "ratio OUT REF $ratio" \
        [ondril::ring::record $ringparams $drawn]]
    return {REF OUT}
}
