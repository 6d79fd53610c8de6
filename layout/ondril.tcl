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
