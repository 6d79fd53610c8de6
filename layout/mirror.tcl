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
    set row [ondril::mirror::pattern $ratio $dummies]
    lassign [ondril::unit_row $name $unit $w $row [ondril::mirror::nets $split] $ring $ring_width R] ringparams drawn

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
