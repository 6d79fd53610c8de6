# Arrays of the kit's npn13G2 cell (Nx = 1) on one emitter grid, with a substrate ring

namespace eval ondril::npn {
    variable kit_cell npn13G2
    variable kit_gds libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
}

#   rows columns  array size, 1 to 16 each
#   assign        one letter per unit, row by row from the top row
#   devices       letter to {name NAME collector NET base NET emitter NET}
#   ratio         records {OUT REF N}: OUT has exactly N times the units of REF
#   substrate     net of the ring, tied to every bn terminal
#   ring_width    tap width of the psub ring, um
proc ondril::npn::defaults {} {
    return {
        rows 3 columns 3 assign AAAABAAAA
        devices {
            A {name Q8 collector C8 base B emitter E8}
            B {name Q1 collector C1 base B emitter E1}
        }
        ratio {} substrate SUB ring_width 0.34
    }
}

proc ondril::npn::check {params} {
    ondril::known_keys npn [ondril::npn::defaults] $params
    set params [dict merge [ondril::npn::defaults] $params]
    dict with params {}
    foreach key {rows columns} {
        set value [set $key]
        if {![string is integer -strict $value] || $value < 1 || $value > 16} {
            error "ondril::npn: $key must be an integer from 1 to 16, not $value"
        }
    }
    set units [expr {$rows * $columns}]
    if {[string length $assign] != $units} {
        error "ondril::npn: assign has [string length $assign] letters, but a $rows x $columns array has $units units"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $substrate]} {
        error "ondril::npn: substrate net '$substrate' is not a plain net name"
    }

    # unit letters
    set index 0
    foreach letter [split $assign ""] {
        if {![dict exists $devices $letter]} {
            set known [join [lsort [dict keys $devices]] {, }]
            error "ondril::npn: unit $index of assign is '$letter', which is no device letter (known: $known)"
        }
        incr index
    }

    # devices and their nets
    set names {}
    set collectors [dict create]
    set terminal_nets {}
    set emitter_nets {}
    dict for {letter device} $devices {
        if {![regexp {^[A-Z]$} $letter]} {
            error "ondril::npn: device letter '$letter' must be one capital letter"
        }
        foreach key {name collector base emitter} {
            if {![dict exists $device $key]} {
                error "ondril::npn: device $letter has no $key"
            }
            set value [dict get $device $key]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                error "ondril::npn: $key '$value' of device $letter is not a plain name"
            }
            if {$key ne "name" && $value eq $substrate} {
                error "ondril::npn: $key of device $letter is on the substrate net $substrate"
            }
        }
        set extra [dict keys [dict remove $device name collector base emitter]]
        if {[llength $extra]} {
            error "ondril::npn: device $letter has unknown keys: $extra"
        }
        set name [dict get $device name]
        if {$name in $names} {
            error "ondril::npn: device name $name is given to two letters"
        }
        lappend names $name
        # groups are told apart by their collector in the geometry check
        set collector [dict get $device collector]
        if {[dict exists $collectors $collector]} {
            error "ondril::npn: devices [dict get $collectors $collector] and $letter share the collector net $collector"
        }
        dict set collectors $collector $letter
        lappend terminal_nets $collector [dict get $device base]
        lappend emitter_nets [dict get $device emitter]
        if {[string first $letter $assign] < 0} {
            error "ondril::npn: device $letter ($name) has no unit in assign $assign"
        }
    }
    foreach net $emitter_nets {
        if {$net in $terminal_nets} {
            error "ondril::npn: emitter net $net is also a collector or base net"
        }
    }

    # three emitter tracks fit across the kit's emitter Metal2
    set grid [ondril::npn::grid $rows $columns $assign]
    foreach row $grid number [lsearch -all $grid *] {
        set nets [ondril::npn::row_nets $devices $row emitter]
        if {[llength $nets] > 3} {
            error "ondril::npn: row $number ($row) has [llength $nets] emitter nets, at most 3 fit"
        }
    }

    # unit counts and declared ratios
    set counts [dict create]
    dict for {letter device} $devices {
        dict set counts [dict get $device name] [llength [lsearch -all [split $assign ""] $letter]]
    }
    foreach record $ratio {
        if {[llength $record] != 3} {
            error "ondril::npn: ratio record '$record' is not {OUT REF N}"
        }
        lassign $record out ref factor
        foreach name [list $out $ref] {
            if {![dict exists $counts $name]} {
                error "ondril::npn: ratio names $name, which is no device"
            }
        }
        if {![string is integer -strict $factor] || $factor < 1} {
            error "ondril::npn: ratio $out $ref needs a whole factor, not $factor"
        }
        if {[dict get $counts $out] != $factor * [dict get $counts $ref]} {
            error "ondril::npn: ratio $out $ref $factor, but assign gives $out [dict get $counts $out] units and $ref [dict get $counts $ref]"
        }
    }

    dict set params ring_width [ondril::snap_um $ring_width 10]
    if {[dict get $params ring_width] < 0.32} {
        error "ondril::npn: ring width $ring_width um is under the 0.32 um minimum"
    }
    dict set params grid $grid
    dict set params counts $counts
    return $params
}

# Rows of the assignment, top row first
proc ondril::npn::grid {rows columns assign} {
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [string range $assign [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# Nets of one terminal in a row, in order of first use
proc ondril::npn::row_nets {devices row terminal} {
    set nets {}
    foreach letter [split $row ""] {
        set net [dict get $devices $letter $terminal]
        if {$net ni $nets} { lappend nets $net }
    }
    return $nets
}

# Centroid of each letter's units, in unit pitches from the array centre (x right, y up)
proc ondril::npn::centroids {rows columns assign} {
    set sums [dict create]
    set grid [ondril::npn::grid $rows $columns $assign]
    foreach row $grid i [lsearch -all $grid *] {
        foreach letter [split $row ""] j [lsearch -all [split $row ""] *] {
            set x [expr {$j - ($columns - 1) / 2.0}]
            set y [expr {($rows - 1) / 2.0 - $i}]
            if {![dict exists $sums $letter]} { dict set sums $letter {0.0 0.0 0} }
            lassign [dict get $sums $letter] sx sy n
            dict set sums $letter [list [expr {$sx + $x}] [expr {$sy + $y}] [incr n]]
        }
    }
    set centres [dict create]
    foreach letter [lsort [dict keys $sums]] {
        lassign [dict get $sums $letter] sx sy n
        dict set centres $letter [list [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    return $centres
}

# The kit's npn13G2, read once from its GDS and kept as a saved definition
# Returns a dict with the body and the terminal shapes in the cell's own coordinates.
proc ondril::npn::unit {} {
    variable kit_cell
    variable kit_gds
    variable unit
    if {[info exists unit]} {
        return $unit
    }
    # Read with readonly, so that the kit's own GDS is copied on output. Magic's
    # npn generator writes GDS that the kit's deck refuses.
    gds readonly true
    gds read [file join $::env(PDK_ROOT) $ondril::kit $kit_gds]
    if {$kit_cell ni [cellname list allcells]} {
        error "ondril::npn: the kit's GDS holds no $kit_cell"
    }
    # The parent is saved first, because a child saved before it goes into its use
    # line with a path from the working folder, which breaks the copy from the GDS.
    # Magic lists no children once the parent is saved, so they are listed before.
    set children [cellname list children $kit_cell]
    load $kit_cell
    save [file join $ondril::outdir $kit_cell]
    foreach child $children {
        load $child
        save [file join $ondril::outdir $child]
    }

    set rects [ondril::mag_rects [file join $ondril::outdir $kit_cell.mag]]
    foreach layer {gemitterc ndiffc pbasec metal1 metal2} {
        if {![dict exists $rects $layer]} {
            error "ondril::npn: the kit's $kit_cell has no $layer"
        }
    }
    if {[llength [dict get $rects gemitterc]] != 1} {
        error "ondril::npn: expected one emitter window in $kit_cell, found [llength [dict get $rects gemitterc]]"
    }
    set info [dict create def $kit_cell]
    dict set info body [ondril::cellbox $kit_cell]
    dict set info window [lindex [dict get $rects gemitterc] 0]
    dict set info emitter [ondril::bbox [dict get $rects metal2]]
    foreach {terminal contact} {collector ndiffc base pbasec} {
        lassign [ondril::bbox [dict get $rects $contact]] - cy1 - cy2
        set pieces [dict get $rects $contact]
        foreach box [dict get $rects metal1] {
            lassign $box - y1 - y2
            if {$y1 < $cy2 && $y2 > $cy1} { lappend pieces $box }
        }
        dict set info $terminal [ondril::bbox $pieces]
    }
    lassign [dict get $info collector] - cy1
    lassign [dict get $info base] - - - by2
    lassign [dict get $info emitter] - ey1 - ey2
    if {!($by2 < $ey1 && $ey2 < $cy1)} {
        error "ondril::npn: $kit_cell does not have its base below and its collector above the emitter"
    }
    set unit $info
    return $unit
}

proc ondril::npn::draw {name params} {
    set params [ondril::npn::check $params]
    dict with params {}
    set unit [ondril::npn::unit]
    lassign [dict get $unit body] bx1 by1 bx2 by2
    lassign [dict get $unit collector] - - - ctop
    lassign [dict get $unit base] - bbottom
    lassign [dict get $unit emitter] - ey1 - ey2
    lassign [dict get $unit window] wx1 - wx2
    set wx [expr {($wx1 + $wx2) / 2}]
    set ecentre [expr {($ey1 + $ey2) / 2}]

    # Metal1 and Metal2 tracks 0.3 um wide on a 0.6 um pitch, Metal3 emitter tracks
    # 0.22 um wide on 0.46 um
    set half [ondril::iu 0.15]
    set track [ondril::iu 0.6]
    set gap [ondril::iu 0.45]
    set side [ondril::iu 0.11]
    set via2 [ondril::iu 0.1]
    set via2_end [ondril::iu 0.15]
    set ehalf [ondril::iu 0.11]
    set etrack [ondril::iu 0.46]
    set bus_gap [ondril::iu 0.4]
    set bus_end [ondril::iu 0.3]

    # rows from the bottom, with their collector and base nets
    set levels [lreverse $grid]
    set channels {}
    for {set level 0} {$level <= $rows} {incr level} {
        set below [expr {$level > 0 ? [llength [ondril::npn::row_nets $devices [lindex $levels $level-1] collector]] : 0}]
        set above [expr {$level < $rows ? [llength [ondril::npn::row_nets $devices [lindex $levels $level] base]] : 0}]
        lappend channels [expr {$below + $above}]
    }
    set pitch_x [expr {$bx2 - $bx1}]
    set pitch_y [expr {$by2 - $by1}]
    set need [expr {$ctop - $bbottom + 2 * $gap + ([tcl::mathfunc::max {*}$channels] - 1) * $track}]
    if {$need > $pitch_y} { set pitch_y $need }

    # buses: collector and base nets to the right on Metal1, emitters to the left on Metal2
    set right {}
    foreach terminal {collector base} {
        dict for {letter device} $devices {
            set net [dict get $device $terminal]
            if {$net ni $right} { lappend right $net }
        }
    }
    set left {}
    dict for {letter device} $devices {
        set net [dict get $device emitter]
        if {$net ni $left} { lappend left $net }
    }
    set xbus [dict create]
    set xright [expr {($columns - 1) * $pitch_x + $bx2 + $bus_gap + $half}]
    foreach net $right k [lsearch -all $right *] {
        dict set xbus $net [expr {$xright + $k * $track}]
    }
    set xleft [expr {$bx1 - $bus_gap - $half}]
    foreach net $left k [lsearch -all $left *] {
        dict set xbus $net [expr {$xleft - $k * $track}]
    }

    ondril::begin_cell $name
    set taps [dict create]
    set count [dict create]
    foreach row $levels level [lsearch -all $levels *] {
        set y [expr {$level * $pitch_y}]
        set collectors [ondril::npn::row_nets $devices $row collector]
        set bases [ondril::npn::row_nets $devices $row base]
        set emitters [ondril::npn::row_nets $devices $row emitter]
        set offsets [lmap k [lsearch -all $emitters *] {
            expr {int(round(($k - ([llength $emitters] - 1) / 2.0) * $etrack))}
        }]
        foreach letter [split $row ""] column [lsearch -all [split $row ""] *] {
            set x [expr {$column * $pitch_x}]
            set device [dict get $devices $letter]
            set unit_name [dict get $device name]
            dict incr count $unit_name
            ondril::place $unit ${unit_name}_[dict get $count $unit_name] $x $y

            # collector up and base down to their channel tracks
            set cx [expr {$x + $wx}]
            set k [lsearch $collectors [dict get $device collector]]
            set yc [expr {$y + $ctop + $gap + $k * $track}]
            ondril::paint metal1 [expr {$cx - $side}] [expr {$y + $ctop - $half}] [expr {$cx + $side}] [expr {$yc + $half}]
            ondril::via1 $cx $yc
            dict lappend taps [list [dict get $device collector] $yc] $cx
            set k [lsearch $bases [dict get $device base]]
            set yb [expr {$y + $bbottom - $gap - $k * $track}]
            ondril::paint metal1 [expr {$cx - $side}] [expr {$yb - $half}] [expr {$cx + $side}] [expr {$y + $bbottom + $half}]
            ondril::via1 $cx $yb
            dict lappend taps [list [dict get $device base] $yb] $cx

            # emitter up to its Metal3 track through a Via2 on the kit's Metal2
            set net [dict get $device emitter]
            set ye [expr {$y + $ecentre + [lindex $offsets [lsearch $emitters $net]]}]
            if {$ye - $via2_end < $y + $ey1 || $ye + $via2_end > $y + $ey2} {
                error "ondril::npn: emitter track at [ondril::um $ye] um leaves the kit's emitter Metal2"
            }
            ondril::paint via2 [expr {$cx - $via2}] [expr {$ye - $via2}] [expr {$cx + $via2}] [expr {$ye + $via2}]
            dict lappend taps [list $net $ye] $cx
        }
    }

    # channel tracks on Metal2 and emitter tracks on Metal3, each out to its bus
    set extent [dict create]
    dict for {key xs} $taps {
        lassign $key net yt
        set xb [dict get $xbus $net]
        if {$net in $right} {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $side}]
            set x2 [expr {$xb + $side}]
            ondril::paint metal2 $x1 [expr {$yt - $half}] $x2 [expr {$yt + $half}]
            ondril::via1 $xb $yt
        } else {
            set x1 [expr {$xb - $via2_end}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $via2_end}]
            ondril::paint metal3 $x1 [expr {$yt - $ehalf}] $x2 [expr {$yt + $ehalf}]
            ondril::paint via2 [expr {$xb - $via2}] [expr {$yt - $via2}] [expr {$xb + $via2}] [expr {$yt + $via2}]
        }
        dict lappend extent $net $yt
    }

    # buses, labelled on their own metal in this cell
    set ports {}
    set boxes [list [list $bx1 $by1 [expr {($columns - 1) * $pitch_x + $bx2}] [expr {($rows - 1) * $pitch_y + $by2}]]]
    foreach net [concat $right $left] {
        set xb [dict get $xbus $net]
        set ys [dict get $extent $net]
        set box [list [expr {$xb - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $bus_end}] \
                     [expr {$xb + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $bus_end}]]
        set layer [expr {$net in $right ? "metal1" : "metal2"}]
        ondril::paint $layer {*}$box
        lappend ports $net
        ondril::port $net $layer {*}$box [llength $ports]
        lappend boxes $box
    }
    dict for {key xs} $taps {
        lassign $key net yt
        lappend boxes [list 0 [expr {$yt - $half}] 0 [expr {$yt + $half}]]
    }

    # substrate ring around the array and its buses
    set clear [ondril::iu 0.6]
    set inner [ondril::grow [ondril::bbox $boxes] $clear]
    lappend ports $substrate
    set ringparams [ondril::ring::check [dict create kind psub box $inner width $ring_width \
        net $substrate index [llength $ports]]]
    set drawn [ondril::ring::draw $ringparams]
    ondril::save_cell $name

    # netlist, one line per unit. Self-heating is switched off: at under 1 uW a
    # unit heats by a few mK, and with it on the amplifier's operating point
    # fails to converge at -40 C and 125 C.
    set lines {}
    dict for {letter device} $devices {
        set nets [lmap key {collector base emitter} {dict get $device $key}]
        set unit_name [dict get $device name]
        for {set k 1} {$k <= [dict get $counts $unit_name]} {incr k} {
            lappend lines "X${unit_name}_$k [join $nets] $substrate npn13G2 Nx=1 selft=0"
        }
    }
    ondril::write_spice $name $ports $lines

    set records [list "device npn13G2" "pattern [join $grid /]"]
    dict for {letter device} $devices {
        lappend records "group [dict get $device name] collector [dict get $device collector]"
    }
    foreach record $ratio {
        lappend records "ratio $record"
    }
    lappend records [ondril::ring::record $ringparams $drawn]
    ondril::write_groups $name $records
    return [lmap {letter device} $devices {dict get $device name}]
}
