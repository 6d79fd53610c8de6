# Mirror generator parameters and patterns, without Magic

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ondril ring mirror} {
    source [file join $root layout $part.tcl]
}

proc role_positions {row role} {
    return [lsearch -all $row $role]
}

test mirror-pattern-even {1:4 puts its one reference unit between two outputs a side} -body {
    ondril::mirror::pattern 4 1
} -result {D O O R O O D}

test mirror-pattern-odd {1:3 takes two reference units and six outputs} -body {
    ondril::mirror::pattern 3 1
} -result {D O O O R R O O O D}

test mirror-pattern-one {1:1 is laid as two units a side, ORRO} -body {
    ondril::mirror::pattern 1 0
} -result {O R R O}

test mirror-pattern-every-ratio {every 1:N from 1 to 8 is symmetric, with the reference at the centre} -body {
    set bad {}
    foreach ratio {1 2 3 4 5 6 7 8} {
        set row [ondril::mirror::pattern $ratio 2]
        set centre [expr {([llength $row] - 1) / 2.0}]
        if {$row ne [lreverse $row]} {
            lappend bad "$ratio:asymmetric"
        }
        set references [role_positions $row R]
        set outputs [role_positions $row O]
        set middle [lrange $row [expr {int(floor($centre))}] [expr {int(ceil($centre))}]]
        if {[lsort -unique $middle] ne "R"} {
            lappend bad "$ratio:centre"
        }
        # consecutive, so nothing but the reference sits between its units
        if {[lindex $references end] - [lindex $references 0] + 1 != [llength $references]} {
            lappend bad "$ratio:split"
        }
        if {[llength $outputs] != $ratio * [llength $references]} {
            lappend bad "$ratio:count"
        }
        if {[lrange $row 0 1] ne {D D} || [lrange $row end-1 end] ne {D D}} {
            lappend bad "$ratio:dummies"
        }
    }
    set bad
} -result {}

test mirror-odd-two-references {an odd ratio gets two reference units and 2N outputs, an even one a single unit} -body {
    lmap ratio {1 2 3 4 5 6 7 8} {
        set params [ondril::mirror::check [dict create ratio $ratio]]
        list $ratio [dict get $params ref_units] [dict get $params out_units]
    }
} -result {{1 2 2} {2 1 2} {3 2 6} {4 1 4} {5 2 10} {6 1 6} {7 2 14} {8 1 8}}

test mirror-pattern-matches-check {the row holds the unit counts that check gives} -body {
    set bad {}
    foreach ratio {1 2 3 4 5 6 7 8} {
        set params [ondril::mirror::check [dict create ratio $ratio]]
        set row [ondril::mirror::pattern $ratio 1]
        if {[llength [role_positions $row R]] != [dict get $params ref_units]
                || [llength [role_positions $row O]] != [dict get $params out_units]} {
            lappend bad $ratio
        }
    }
    set bad
} -result {}

test mirror-device {types p and n take the HV devices} -body {
    list [dict get [ondril::mirror::check {type p ring nwell}] device] \
        [dict get [ondril::mirror::check {type n ring psub}] device]
} -result {sg13_hv_pmos sg13_hv_nmos}

test mirror-width-rounding {w and l go to 10 nm and the rounding is recorded} -body {
    set params [ondril::mirror::check {w 2.345 l 1.004}]
    list [dict get $params w] [dict get $params l] [dict get $params rounded] \
        [dict exists [ondril::mirror::check {w 2.34}] rounded]
} -result {2.35 1.0 {w 2.345 l 1.004 um requested, drawn as w 2.35 l 1.0 um} 0}

test mirror-bad-ratio-zero {1:0 is refused} -body {
    ondril::mirror::check {ratio 0}
} -returnCodes error -match glob -result {*ratio must be 1 to 8, not 0}

test mirror-bad-ratio-nine {1:9 is refused} -body {
    ondril::mirror::check {ratio 9}
} -returnCodes error -match glob -result {*ratio must be 1 to 8, not 9}

test mirror-bad-ratio-fraction {a ratio that is not a whole number is refused} -body {
    ondril::mirror::check {ratio 2.5}
} -returnCodes error -match glob -result {*ratio must be 1 to 8, not 2.5}

test mirror-bad-type {an unknown device type is refused} -body {
    ondril::mirror::check {type q}
} -returnCodes error -match glob -result {*type must be p or n, not q}

test mirror-bad-ring {an NMOS mirror in an n-well ring is refused} -body {
    ondril::mirror::check {type n ring nwell}
} -returnCodes error -match glob -result {*a type n mirror needs a psub ring*}

test mirror-bad-dummies {five dummies per end are refused} -body {
    ondril::mirror::check {dummies 5}
} -returnCodes error -match glob -result {*dummies per end must be 0 to 4*}

test mirror-bad-length {l under the device minimum is refused} -body {
    ondril::mirror::check {type p ring nwell l 0.35}
} -returnCodes error -match glob -result {*under the 0.4 um minimum of sg13_hv_pmos}

test mirror-bad-width {a unit under 0.3 um is refused} -body {
    ondril::mirror::check {w 0.25}
} -returnCodes error -match glob -result {*unit width 0.25 um is under 0.3 um}

cleanupTests
