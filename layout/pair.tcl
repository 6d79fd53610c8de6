# Common-centroid pair of sg13_hv_pmos or sg13_hv_nmos in one row, ABBA order

namespace eval ondril::pair {}

#   type        p (sg13_hv_pmos) or n (sg13_hv_nmos)
#   w l         finger width and length, um
#   fingers     fingers per side, 1 to 8
#   dummies     dummy units at each end of the row
#   ring        nwell (type p) or psub (type n)
#   ring_width  tap width of the ring, um
#   tie         source: A and B share the source S and have their own gates
#               gate: A and B share the gate G and have their own sources (cascode)
proc ondril::pair::defaults {} {
    return {type p w 2.0 l 1.0 fingers 2 dummies 1 ring nwell ring_width 0.34 tie source}
}

proc ondril::pair::check {params} {
    ondril::known_keys pair [ondril::pair::defaults] $params
    set params [dict merge [ondril::pair::defaults] $params]
    dict with params {}
    switch -- $type {
        p { set device sg13_hv_pmos ; set want_ring nwell ; set lmin 0.4 }
        n { set device sg13_hv_nmos ; set want_ring psub ; set lmin 0.45 }
        default { error "ondril::pair: type must be p or n, not $type" }
    }
    if {$tie ni {source gate}} {
        error "ondril::pair: tie must be source or gate, not $tie"
    }
    if {![string is integer -strict $fingers] || $fingers < 1 || $fingers > 8} {
        error "ondril::pair: fingers per side must be 1 to 8, not $fingers"
    }
    if {![string is integer -strict $dummies] || $dummies < 0 || $dummies > 4} {
        error "ondril::pair: dummies per end must be 0 to 4, not $dummies"
    }
    if {$ring ne $want_ring} {
        error "ondril::pair: a type $type pair needs a $want_ring ring, not $ring"
    }
    if {$l < $lmin} {
        error "ondril::pair: l $l um is under the $lmin um minimum of $device"
    }
    set l [ondril::snap_um $l 10]

    # The kit's generator centres each gate, so it draws a unit width exactly only
    # on a 10 nm grid. Odd counts are split into halves, so w goes to a 20 nm grid.
    if {$fingers % 2} {
        set w [ondril::snap_um $w 20]
        set unit_w [expr {$w / 2.0}]
        set units [expr {2 * $fingers}]
    } else {
        set w [ondril::snap_um $w 10]
        set unit_w $w
        set units $fingers
    }
    if {$unit_w < 0.3} {
        error "ondril::pair: unit width $unit_w um is under 0.3 um"
    }
    if {$w != [dict get $params w] || $l != [dict get $params l]} {
        dict set params rounded "w [dict get $params w] l [dict get $params l] um requested, drawn as w $w l $l um"
    }
    dict set params w $w
    dict set params l $l
    dict set params unit_w $unit_w
    dict set params units $units
    dict set params device $device
    return $params
}

# Nets of each unit role, the Metal2 tracks below and above the row from the
# devices outward, and the port order
proc ondril::pair::nets {tie} {
    if {$tie eq "gate"} {
        return {
            source {A SA B SB D B} drain {A DA B DB D B} gate {A G B G D B}
            below {SA SB DA DB B} above {G B} ports {DA DB G SA SB B}
        }
    }
    return {
        source {A S B S D B} drain {A DA B DB D B} gate {A GA B GB D B}
        below {S DA DB B} above {GA GB B} ports {DA DB GA GB S B}
    }
}

# Row of unit roles, dummies at both ends
proc ondril::pair::pattern {units dummies} {
    set row [lrepeat $dummies D]
    for {set i 0} {$i < $units / 2} {incr i} {
        lappend row A B B A
    }
    lappend row {*}[lrepeat $dummies D]
    return $row
}

# Ports and device lines of a checked pair: the fingers as designed, halves merged by LVS
proc ondril::pair::netlist {params} {
    dict with params {}
    set nets [ondril::pair::nets $tie]
    set lines {}
    set model [format "%s w=%su l=%su ng=1 m=1" $device $w $l]
    for {set f 1} {$f <= $fingers} {incr f} {
        foreach role {A B} {
            set terminals [lmap kind {drain gate source} {dict get $nets $kind $role}]
            lappend lines "X$role$f [join $terminals] B $model"
        }
    }
    set dummy_model [format "%s w=%su l=%su ng=1 m=1" $device $unit_w $l]
    for {set d 1} {$d <= 2 * $dummies} {incr d} {
        lappend lines "XD$d B B B B $dummy_model"
    }
    if {[info exists rounded]} {
        set lines [linsert $lines 0 "* $rounded"]
    }
    return [list [join [dict get $nets ports]] $lines]
}

proc ondril::pair::draw {name params} {
    set params [ondril::pair::check $params]
    dict with params {}
    set unit [ondril::unit_device $device $unit_w $l]
    ondril::begin_cell $name
    lassign [dict get $unit body] bx1 by1 bx2 by2
    lassign [ondril::ring::row_space $unit_w $ring_width] space strips
    set pitch [expr {$bx2 - $bx1 + $space}]
    set row [ondril::pair::pattern $units $dummies]

    # bus tracks, Metal2, 0.3 um wide on a 0.6 um pitch
    set gap [ondril::iu 0.4]
    set half [ondril::iu 0.15]
    set track [ondril::iu 0.6]
    set nets [ondril::pair::nets $tie]
    set ports [dict get $nets ports]
    set ybus [dict create]
    foreach bus [dict get $nets below] t [lsearch -all [dict get $nets below] *] {
        dict set ybus bot.$bus [expr {$by1 - $gap - $half - $t * $track}]
    }
    foreach bus [dict get $nets above] t [lsearch -all [dict get $nets above] *] {
        dict set ybus top.$bus [expr {$by2 + $gap + $half + $t * $track}]
    }
    set drain [dict get $nets drain]
    set source [dict get $nets source]
    set gate [dict get $nets gate]

    # units and their Metal1 risers
    set taps [dict create]
    set count [dict create A 0 B 0 D 0]
    set side [ondril::iu 0.11]
    set strip [ondril::iu 0.05]
    lassign [dict get $unit left] lx1 ly1 lx2 ly2
    lassign [dict get $unit right] rx1 ry1 rx2 ry2
    lassign [dict get $unit gatecontact] gx1 gy1 gx2 gy2
    foreach role $row i [lsearch -all $row *] {
        set x [expr {$i * $pitch - $bx1}]
        dict incr count $role
        ondril::place $unit $role[dict get $count $role] $x 0

        foreach {cx1 cx2 cy1 net} [list $lx1 $lx2 $ly1 [dict get $source $role] \
                                       $rx1 $rx2 $ry1 [dict get $drain $role]] {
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
    ondril::write_spice $name {*}[ondril::pair::netlist $params]

    ondril::write_groups $name [list \
        "device $device" \
        "pattern [join $row {}]" \
        "group A drain DA" \
        "group B drain DB" \
        "dummy B" \
        [ondril::ring::record $ringparams $drawn]]
    return {A B}
}
