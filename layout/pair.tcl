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
    set row [ondril::pair::pattern $units $dummies]
    lassign [ondril::unit_row $name $unit $unit_w $row [ondril::pair::nets $tie] $ring $ring_width {}] ringparams drawn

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
