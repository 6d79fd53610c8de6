# Interdigitated 1:N current mirror of sg13_hv_pmos or sg13_hv_nmos in one row

namespace eval ondril::mirror {}

#   type        p (sg13_hv_pmos) or n (sg13_hv_nmos)
#   w l         unit width and length, um
#   ratio       N of 1:N, 1 to 8
#   dummies     dummy units at each end of the row
#   ring        nwell (type p) or psub (type n)
#   ring_width  tap width of the ring, um
#   split       none: REF diode-connected, one gate and one source for all units
#               gate: OUT has its own gate GO (an output device and its replica)
#               source: REF and OUT have their own sources SR and SO (class AB)
proc ondril::mirror::defaults {} {
    return {type n w 2.0 l 1.0 ratio 4 dummies 1 ring psub ring_width 0.34 split none}
}

proc ondril::mirror::check {params} {
    ondril::known_keys mirror [ondril::mirror::defaults] $params
    set params [dict merge [ondril::mirror::defaults] $params]
    dict with params {}
    switch -- $type {
        p { set device sg13_hv_pmos ; set want_ring nwell ; set lmin 0.4 }
        n { set device sg13_hv_nmos ; set want_ring psub ; set lmin 0.45 }
        default { error "ondril::mirror: type must be p or n, not $type" }
    }
    if {$split ni {none gate source}} {
        error "ondril::mirror: split must be none, gate or source, not $split"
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

# Nets of each unit role, the Metal2 tracks below and above the row from the
# devices outward, and the port order
proc ondril::mirror::nets {split} {
    switch -- $split {
        gate {
            return {
                source {R S O S D B} drain {R DR O DO D B} gate {R DR O GO D B}
                below {S DO B} above {DR GO B} ports {DR DO GO S B}
            }
        }
        source {
            return {
                source {R SR O SO D B} drain {R DR O DO D B} gate {R DR O DR D B}
                below {SR SO DO B} above {DR B} ports {DR DO SR SO B}
            }
        }
    }
    return {
        source {R S O S D B} drain {R DR O DO D B} gate {R DR O DR D B}
        below {S DO B} above {DR B} ports {DR DO S B}
    }
}

# Ports and device lines of a checked mirror, every unit on its own line
proc ondril::mirror::netlist {params} {
    dict with params {}
    set nets [ondril::mirror::nets $split]
    set model [format "%s w=%su l=%su ng=1" $device $w $l]
    set lines {}
    foreach role {R O} count [list $ref_units $out_units] {
        set terminals [lmap kind {drain gate source} {dict get $nets $kind $role}]
        for {set u 1} {$u <= $count} {incr u} {
            lappend lines "X$role$u [join $terminals] B $model"
        }
    }
    for {set u 1} {$u <= 2 * $dummies} {incr u} {
        lappend lines "XD$u B B B B $model"
    }
    if {[info exists rounded]} {
        set lines [linsert $lines 0 "* $rounded"]
    }
    return [list [join [dict get $nets ports]] $lines]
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
    lassign [ondril::ring::row_space $w $ring_width] space strips
    set pitch [expr {$bx2 - $bx1 + $space}]
    set row [ondril::mirror::pattern $ratio $dummies]

    # bus tracks, Metal2, 0.3 um wide on a 0.6 um pitch
    set gap [ondril::iu 0.4]
    set half [ondril::iu 0.15]
    set track [ondril::iu 0.6]
    set nets [ondril::mirror::nets $split]
    set ports [dict get $nets ports]
    set ybus [dict create]
    foreach bus [dict get $nets below] t [lsearch -all [dict get $nets below] *] {
        dict set ybus bot.$bus [expr {$by1 - $gap - $half - $t * $track}]
    }
    foreach bus [dict get $nets above] t [lsearch -all [dict get $nets above] *] {
        dict set ybus top.$bus [expr {$by2 + $gap + $half + $t * $track}]
    }
    set source [dict get $nets source]
    set drain [dict get $nets drain]
    set gate [dict get $nets gate]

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

    # tie strips in the gaps between tall units
    if {$strips} {
        set rails [list [dict get $ybus bot.B] [dict get $ybus top.B]]
        for {set i 0} {$i < [llength $row] - 1} {incr i} {
            set x [expr {$i * $pitch + $bx2 - $bx1 + $space / 2}]
            ondril::ring::strip $ring $x $ring_width [list $by1 $by2] $rails
        }
    }

    # signal buses, at least 0.6 um long for the Metal2 minimum area (M2.d)
    dict for {key xs} $taps {
        if {[string match *.B $key]} continue
        set yv [dict get $ybus $key]
        lassign [ondril::bus_span $xs $side] x1 x2
        ondril::paint metal2 $x1 [expr {$yv - $half}] $x2 [expr {$yv + $half}]
        set port [lindex [split $key .] 1]
        set index [expr {[lsearch $ports $port] + 1}]
        ondril::port $port metal2 $x1 [expr {$yv - $half}] $x2 [expr {$yv + $half}] $index
    }

    # ring around everything but the rail buses
    set n [llength $row]
    set xlast [expr {($n - 1) * $pitch + $bx2 - $bx1}]
    set ylow [expr {[dict get $ybus bot.B] - $half}]
    set yhigh [expr {[dict get $ybus top.B] + $half}]
    set clear [ondril::iu 0.5]
    set inner [list [expr {-$clear}] [expr {$ylow - $clear}] [expr {$xlast + $clear}] [expr {$yhigh + $clear}]]
    set ringparams [dict create kind $ring box $inner width $ring_width net B index [llength $ports]]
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

    if {[info exists rounded]} {
        puts "ondril: $name $rounded"
    }
    ondril::write_spice $name {*}[ondril::mirror::netlist $params]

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
