# Single sg13_hv_nmos or sg13_hv_pmos transistor of equal parallel units in one row

namespace eval ondril::device {}

#   type        n (sg13_hv_nmos) or p (sg13_hv_pmos)
#   w l         unit width and length, um
#   units       parallel units, 1 to 16
#   dummies     dummy units at each end of the row
#   ring        psub (type n) or nwell (type p), taken from the type when left out
#   ring_width  tap width of the ring, um
proc ondril::device::defaults {} {
    return {type n w 2.0 l 1.0 units 1 dummies 1 ring psub ring_width 0.34}
}

proc ondril::device::check {params} {
    ondril::known_keys device [ondril::device::defaults] $params
    set given $params
    set params [dict merge [ondril::device::defaults] $params]
    dict with params {}
    switch -- $type {
        p { set device sg13_hv_pmos ; set want_ring nwell ; set lmin 0.4 }
        n { set device sg13_hv_nmos ; set want_ring psub ; set lmin 0.45 }
        default { error "ondril::device: type must be p or n, not $type" }
    }
    if {![dict exists $given ring]} {
        set ring $want_ring
        dict set params ring $ring
    }
    if {![string is integer -strict $units] || $units < 1 || $units > 16} {
        error "ondril::device: units must be 1 to 16, not $units"
    }
    if {![string is integer -strict $dummies] || $dummies < 0 || $dummies > 4} {
        error "ondril::device: dummies per end must be 0 to 4, not $dummies"
    }
    if {$ring ne $want_ring} {
        error "ondril::device: a type $type device needs a $want_ring ring, not $ring"
    }
    if {$l < $lmin} {
        error "ondril::device: l $l um is under the $lmin um minimum of $device"
    }
    if {$w < 0.3} {
        error "ondril::device: unit width $w um is under 0.3 um"
    }

    # The kit's generator centres each gate, so it draws a width exactly only on 10 nm.
    set w_drawn [ondril::snap_um $w 10]
    set l_drawn [ondril::snap_um $l 10]
    if {$w_drawn != $w || $l_drawn != $l} {
        dict set params rounded "w $w l $l um requested, drawn as w $w_drawn l $l_drawn um"
    }
    dict set params w $w_drawn
    dict set params l $l_drawn
    dict set params device $device
    return $params
}

# Nets of the unit roles (A the device, D a dummy), the Metal2 tracks below and
# above the row from the devices outward, and the port order
proc ondril::device::nets {} {
    return {
        source {A S D B} drain {A D D B} gate {A G D B}
        below {S D B} above {G B} ports {D G S B}
    }
}

# Ports and device lines of a checked device, every unit on its own line
proc ondril::device::netlist {params} {
    dict with params {}
    set model [format "%s w=%su l=%su ng=1" $device $w $l]
    set lines {}
    for {set u 1} {$u <= $units} {incr u} {
        lappend lines "XA$u D G S B $model"
    }
    for {set u 1} {$u <= 2 * $dummies} {incr u} {
        lappend lines "XD$u B B B B $model"
    }
    if {[info exists rounded]} {
        set lines [linsert $lines 0 "* $rounded"]
    }
    return [list [join [dict get [ondril::device::nets] ports]] $lines]
}

proc ondril::device::pattern {units dummies} {
    set ends [lrepeat $dummies D]
    return [concat $ends [lrepeat $units A] $ends]
}

proc ondril::device::draw {name params} {
    set params [ondril::device::check $params]
    dict with params {}
    set unit [ondril::unit_device $device $w $l]
    set row [ondril::device::pattern $units $dummies]
    lassign [ondril::unit_row $name $unit $w $row [ondril::device::nets] $ring $ring_width {}] ringparams drawn

    if {[info exists rounded]} {
        puts "ondril: $name $rounded"
    }
    ondril::write_spice $name {*}[ondril::device::netlist $params]

    # One group holds every unit, so the check measures the dummies and the ring,
    # and its centroid figure is zero whatever the row looks like.
    ondril::write_groups $name [list \
        "device $device" \
        "pattern [join $row {}]" \
        "group A drain D" \
        "dummy B" \
        [ondril::ring::record $ringparams $drawn]]
    return A
}
