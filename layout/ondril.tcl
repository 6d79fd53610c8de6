# Shared layout procedures for the Ondril generators (Magic Tcl, IHP SG13G2)

namespace eval ondril {
    # Magic's internal unit is 5 nm with the kit's magicrc (scalegrid 1 2)
    variable unit_nm 5
    variable outdir build/cells
    variable kit ihp-sg13g2
}

# unit conversion
proc ondril::iu {um} {
    return [expr {int(round($um * 1000.0 / $ondril::unit_nm))}]
}

proc ondril::um {internal} {
    return [format %.3f [expr {$internal * $ondril::unit_nm / 1000.0}]]
}

# Round a width in um to a multiple of step_nm, half away from zero
proc ondril::snap_um {um step_nm} {
    set nm [expr {int(round($um * 1000.0))}]
    set steps [expr {($nm + $step_nm / 2) / $step_nm}]
    return [expr {$steps * $step_nm / 1000.0}]
}

# Refuse any key that the generator's defaults do not have
# Run on the caller's dict before check merges and derives, so a misspelt or
# foreign key stops the build instead of silently taking the default.
proc ondril::known_keys {generator defaults params} {
    if {[catch {dict size $params}]} {
        error "ondril::$generator: parameters must be key and value pairs, not '$params'"
    }
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            error "ondril::$generator: unknown key '$key'"
        }
    }
}

# kit set-up
proc ondril::require_kit {} {
    if {[catch {tech name} name] || $name ne "ihp-sg13g2"} {
        error "ondril: the ihp-sg13g2 tech is not loaded (run magic with the kit's magicrc)"
    }
    if {[info commands ::sg13g2::sg13_hv_pmos_draw] eq ""} {
        error "ondril: the kit's device generators are not loaded"
    }
    units internal
    snap internal
    file mkdir $ondril::outdir
    addpath $ondril::outdir
}

proc ondril::begin_cell {name} {
    cellname delete $name
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc ondril::save_cell {name} {
    load $name
    select clear
    save [file join $ondril::outdir $name]
}

# drawing
proc ondril::paint {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "ondril::paint: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values $x1 $y1 $x2 $y2
    if {[catch {magic::paint $layer} e]} { error "paint $layer at $x1 $y1 $x2 $y2 in [cellname list self]: $e" }
}

proc ondril::erase {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    magic::erase $layer
}

# Rectangular loop of one layer between an outer and an inner box
proc ondril::loop {layer outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    ondril::paint $layer $ox1 $oy1 $ox2 $iy1
    ondril::paint $layer $ox1 $iy2 $ox2 $oy2
    ondril::paint $layer $ox1 $iy1 $ix1 $iy2
    ondril::paint $layer $ix2 $iy1 $ox2 $iy2
}

proc ondril::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# Via1 of one cut centred on a point, with 0.05 um of Metal1 and Metal2 in y
proc ondril::via1 {cx cy} {
    set cut [ondril::iu 0.1]
    set side [ondril::iu 0.11]
    set end [ondril::iu 0.15]
    foreach layer {metal1 metal2} {
        ondril::paint $layer [expr {$cx - $side}] [expr {$cy - $end}] [expr {$cx + $side}] [expr {$cy + $end}]
    }
    ondril::paint via1 [expr {$cx - $cut}] [expr {$cy - $cut}] [expr {$cx + $cut}] [expr {$cy + $cut}]
}

# Ends of a bus through the taps at xs, side beyond the outer taps and at least 0.6 um long
proc ondril::bus_span {xs side} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $side}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $side}]
    set short [expr {[ondril::iu 0.6] - ($x2 - $x1)}]
    if {$short > 0} {
        set x1 [expr {$x1 - $short / 2}]
        set x2 [expr {$x2 + $short - $short / 2}]
    }
    return [list $x1 $x2]
}

# Port label over a metal shape drawn in this cell
proc ondril::port {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    magic::port $name make $index
    magic::port $name class inout
}

# Read the rectangles of a saved .mag, as a dict of layer to boxes in internal units
proc ondril::mag_rects {path} {
    # Magic leaves the magscale line out when every coordinate is on 10 nm
    set scale 2
    set rects [dict create]
    set layer ""
    set in [open $path]
    foreach line [split [read $in] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {2 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $in
    return $rects
}

proc ondril::bbox {boxes} {
    set x1 {} ; set y1 {} ; set x2 {} ; set y2 {}
    foreach b $boxes {
        lassign $b a b2 c d
        lappend x1 $a ; lappend y1 $b2 ; lappend x2 $c ; lappend y2 $d
    }
    return [list [tcl::mathfunc::min {*}$x1] [tcl::mathfunc::min {*}$y1] \
        [tcl::mathfunc::max {*}$x2] [tcl::mathfunc::max {*}$y2]]
}

# One unit device from the kit's generator, kept as a subcell definition
# Returns a dict with the definition's name and the shapes that routing needs, in
# the definition's own coordinates.
proc ondril::unit_device {device w l} {
    variable units
    if {[info exists units] && [dict exists $units "$device $w $l"]} {
        return [dict get $units "$device $w $l"]
    }
    set params [dict merge [::sg13g2::${device}_defaults] \
        [dict create w $w l $l nf 1 m 1 topc 1 botc 0 guard 0 \
             viasrc 0 viadrn 0 viagate 0 full_metal 1]]
    set check [::sg13g2::${device}_check $params]
    foreach key {w l} {
        if {[dict get $check $key] != [dict get $params $key]} {
            error "ondril: the kit changed $key of $device from [dict get $params $key] to [dict get $check $key]"
        }
    }
    lassign [ondril::kit_cell $device $params] def rects
    set info [dict create def $def device $device w $w l $l]
    set gates [dict get $rects [ondril::gate_layer $device]]
    lassign [ondril::bbox $gates] gx1 gy1 gx2 gy2
    if {[llength $gates] != 1 || $gx2 - $gx1 != [ondril::iu $l] || $gy2 - $gy1 != [ondril::iu $w]} {
        error "ondril: the kit drew $device w $w l $l as [ondril::um [expr {$gy2 - $gy1}]] by [ondril::um [expr {$gx2 - $gx1}]] um"
    }
    dict set info gate [lindex $gates 0]
    dict set info gatecontact [ondril::bbox [dict get $rects polycont]]
    set contacts [lsort -integer -index 0 [dict get $rects [ondril::sd_layer $device]]]
    if {[llength $contacts] != 2} {
        error "ondril: expected two source and drain contacts in $def, found [llength $contacts]"
    }
    # left contact is the kit's D, right is S; both are just diffusion ends
    dict set info left [lindex $contacts 0]
    dict set info right [lindex $contacts 1]
    set all {}
    dict for {layer boxes} $rects {
        if {$layer ni {checkpaint nwell pwell labels properties}} {
            lappend all {*}$boxes
        }
    }
    dict set info body [ondril::bbox $all]
    if {[dict exists $rects nwell]} {
        dict set info well [ondril::bbox [dict get $rects nwell]]
    }
    dict set units "$device $w $l" $info
    return $info
}

proc ondril::gate_layer {device} {
    return [dict get {sg13_hv_pmos hvpmos sg13_hv_nmos hvnmos} $device]
}

proc ondril::sd_layer {device} {
    return [dict get {sg13_hv_pmos hvpdiffc sg13_hv_nmos hvndiffc} $device]
}

# One device from the kit's generator, drawn in a scratch cell and kept only as a
# saved definition. Returns the definition's name and its rectangles.
proc ondril::kit_cell {device params} {
    ondril::begin_cell ondril_scratch
    magic::gencell sg13g2::$device probe {*}$params
    set def [instance list celldef probe]
    load $def
    save [file join $ondril::outdir $def]
    load ondril_scratch
    return [list $def [ondril::mag_rects [file join $ondril::outdir $def.mag]]]
}

# Place one instance of a definition with its own origin at x y
proc ondril::place {unit name x y} {
    set def [dict get $unit def]
    lassign [ondril::cellbox $def] dx1 dy1
    # getcell puts the definition's bounding box corner at the box corner
    box values [expr {$x + $dx1}] [expr {$y + $dy1}] [expr {$x + $dx1}] [expr {$y + $dy1}]
    set inst [getcell $def]
    select clear
    select cell $inst
    identify $name
    select clear
    return $name
}

proc ondril::cellbox {def} {
    set rects [ondril::mag_rects [file join $ondril::outdir $def.mag]]
    set all {}
    dict for {layer boxes} $rects {
        if {$layer ne "checkpaint"} { lappend all {*}$boxes }
    }
    return [ondril::bbox $all]
}

# One row of kit unit devices with their Metal1 risers, Metal2 buses, tie strips
# and a guard ring, saved as a cell. nets maps each role to its source, drain and
# gate net and lists the bus order below and above the row and the port order.
# Roles in diodes get their drain strapped to their gate. Returns the ring's
# parameters and the drawn ring.
proc ondril::unit_row {name unit w row nets ring ring_width diodes} {
    ondril::begin_cell $name
    lassign [dict get $unit body] bx1 by1 bx2 by2
    lassign [ondril::ring::row_space $w $ring_width] space strips
    set pitch [expr {$bx2 - $bx1 + $space}]

    # bus tracks, Metal2, 0.3 um wide on a 0.6 um pitch
    set gap [ondril::iu 0.4]
    set half [ondril::iu 0.15]
    set track [ondril::iu 0.6]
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
    set count [dict create]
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
        if {$role in $diodes} {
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
    return [list $ringparams $drawn]
}

# SPICE subcircuit of a cell
proc ondril::write_spice {name ports lines} {
    set out [open [file join $ondril::outdir $name.spice] w]
    puts $out "* $name, written by the Ondril layout generator"
    puts $out ".subckt $name $ports"
    foreach line $lines { puts $out $line }
    puts $out ".ends $name"
    close $out
}

# Matched groups, dummies and rings of a cell, for check/geometry.tcl
proc ondril::write_groups {name records} {
    set out [open [file join $ondril::outdir $name.groups] w]
    puts $out "# matched groups of $name, written by the Ondril layout generator"
    puts $out "cell $name"
    foreach record $records { puts $out $record }
    close $out
}
