# Generator parameter handling and ABBA patterns, without Magic

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ondril ring pair} {
    source [file join $root layout $part.tcl]
}

# centre of the units of one role, in unit pitches
proc role_centre {row role} {
    set sum 0.0
    set count 0
    foreach unit $row index [lsearch -all $row *] {
        if {$unit eq $role} {
            set sum [expr {$sum + $index}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

test pattern-abba-4 {four fingers a side with one dummy at each end} -body {
    ondril::pair::pattern 4 1
} -result {D A B B A A B B A D}

test pattern-centred-every-count {A and B share the row centre for 1 to 8 fingers a side} -body {
    set bad {}
    foreach fingers {1 2 3 4 5 6 7 8} {
        set params [ondril::pair::check [dict create fingers $fingers]]
        set row [ondril::pair::pattern [dict get $params units] 2]
        set centre [expr {([llength $row] - 1) / 2.0}]
        foreach role {A B} {
            if {abs([role_centre $row $role] - $centre) > 1e-12} {
                lappend bad "$fingers:$role"
            }
        }
        set count [llength [lsearch -all $row A]]
        if {$count != [dict get $params units]} { lappend bad "$fingers:count" }
    }
    set bad
} -result {}

test odd-count-splits {an odd count is laid as twice as many half-width units} -body {
    set params [ondril::pair::check {fingers 3 w 2.0}]
    list [dict get $params units] [dict get $params unit_w]
} -result {6 1.0}

test odd-width-rounding {2.345 um with an odd count rounds to 20 nm, halves on 10 nm} -body {
    set params [ondril::pair::check {fingers 3 w 2.345}]
    list [dict get $params w] [dict get $params unit_w]
} -result {2.34 1.17}

test rounding-recorded {a rounded request is recorded for the netlist and the log} -body {
    list [dict get [ondril::pair::check {fingers 3 w 2.345}] rounded] [dict exists [ondril::pair::check {fingers 3 w 2.34}] rounded]
} -result {{w 2.345 l 1.0 um requested, drawn as w 2.34 l 1.0 um} 0}

test even-width-rounding {2.345 um with an even count rounds to 10 nm} -body {
    dict get [ondril::pair::check {fingers 4 w 2.345}] w
} -result 2.35

test snap-half-up {snapping rounds a half step up} -body {
    list [ondril::snap_um 0.015 10] [ondril::snap_um 0.014 10]
} -result {0.02 0.01}

test bad-fingers-zero {no fingers is refused} -body {
    ondril::pair::check {fingers 0}
} -returnCodes error -match glob -result {*fingers per side must be 1 to 8*}

test bad-fingers-nine {nine fingers is refused} -body {
    ondril::pair::check {fingers 9}
} -returnCodes error -match glob -result {*fingers per side must be 1 to 8*}

test bad-type {an unknown device type is refused} -body {
    ondril::pair::check {type q}
} -returnCodes error -match glob -result {*type must be p or n*}

test bad-ring {a PMOS pair in a substrate ring is refused} -body {
    ondril::pair::check {type p ring psub}
} -returnCodes error -match glob -result {*needs a nwell ring*}

test bad-length {l under the device minimum is refused} -body {
    ondril::pair::check {type n l 0.4 ring psub}
} -returnCodes error -match glob -result {*under the 0.45 um minimum*}

test bad-unit-width {a half unit under 0.3 um is refused} -body {
    ondril::pair::check {fingers 1 w 0.5}
} -returnCodes error -match glob -result {*unit width 0.25 um is under 0.3 um*}

test ring-width-just-under {a 0.31 um ring band is refused for TGO.f} -body {
    ondril::ring::check {width 0.31}
} -returnCodes error -match glob -result {*under the 0.32 um minimum*}

test ring-width-at-limit {a 0.32 um ring band is taken} -body {
    dict get [ondril::ring::check {width 0.32}] width
} -result 0.32

test ring-kind {an unknown ring kind is refused} -body {
    ondril::ring::check {kind deep}
} -returnCodes error -match glob -result {*kind must be psub or nwell*}

test mag-units-no-magscale {a .mag without magscale is read in 10 nm units} -body {
    set path [makeFile "magic\ntech ihp-sg13g2\ntimestamp 1\n<< metal1 >>\nrect 0 0 20 30\n<< end >>" plain.mag]
    ondril::mag_rects $path
} -result {metal1 {{0 0 40 60}}}

test mag-units-magscale {a .mag with magscale 1 2 is read in 5 nm units} -body {
    set path [makeFile "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 1\n<< metal1 >>\nrect 0 0 20 30\n<< end >>" half.mag]
    ondril::mag_rects $path
} -result {metal1 {{0 0 20 30}}}

cleanupTests
