# Single-device generator parameters, rows and netlists, without Magic

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ondril ring device} {
    source [file join $root layout $part.tcl]
}

# keys

test device-unknown-key {an invented key is refused by name} -body {
    ondril::device::check {type n colour blue}
} -returnCodes error -result {ondril::device: unknown key 'colour'}

test device-foreign-keys {a mirror's ratio and a pair's fingers are refused} -body {
    list [catch {ondril::device::check {ratio 2}} m1] $m1 [catch {ondril::device::check {fingers 2}} m2] $m2
} -result {1 {ondril::device: unknown key 'ratio'} 1 {ondril::device: unknown key 'fingers'}}

test device-derived-key {the device model that check derives is no caller key} -body {
    ondril::device::check {device sg13_hv_nmos}
} -returnCodes error -result {ondril::device: unknown key 'device'}

test device-not-a-dict {an odd-length parameter list is refused} -body {
    ondril::device::check {type n units}
} -returnCodes error -result {ondril::device: parameters must be key and value pairs, not 'type n units'}

# units and dummies

test device-units-zero {no units is refused} -body {
    ondril::device::check {units 0}
} -returnCodes error -result {ondril::device: units must be 1 to 16, not 0}

test device-units-seventeen {17 units are refused} -body {
    ondril::device::check {units 17}
} -returnCodes error -result {ondril::device: units must be 1 to 16, not 17}

test device-units-fraction {a unit count that is no whole number is refused} -body {
    ondril::device::check {units 2.5}
} -returnCodes error -result {ondril::device: units must be 1 to 16, not 2.5}

test device-units-range {1 and 16 units pass} -body {
    lmap units {1 16} {dict get [ondril::device::check [dict create units $units]] units}
} -result {1 16}

test device-bad-dummies {five dummies per end are refused} -body {
    ondril::device::check {dummies 5}
} -returnCodes error -match glob -result {*dummies per end must be 0 to 4*}

# type and ring

test device-type {types n and p take the HV devices and their own ring when none is given} -body {
    lmap type {n p} {
        set params [ondril::device::check [dict create type $type]]
        list [dict get $params device] [dict get $params ring]
    }
} -result {{sg13_hv_nmos psub} {sg13_hv_pmos nwell}}

test device-bad-type {an unknown type is refused} -body {
    ondril::device::check {type q}
} -returnCodes error -match glob -result {*type must be p or n, not q}

test device-bad-ring {a PMOS in a substrate ring is refused} -body {
    ondril::device::check {type p ring psub}
} -returnCodes error -result {ondril::device: a type p device needs a nwell ring, not psub}

# w and l grid

test device-rounding {w and l go to 10 nm and the rounding is recorded} -body {
    set params [ondril::device::check {w 2.345 l 1.004}]
    list [dict get $params w] [dict get $params l] [dict get $params rounded] \
        [dict exists [ondril::device::check {w 2.34}] rounded]
} -result {2.35 1.0 {w 2.345 l 1.004 um requested, drawn as w 2.35 l 1.0 um} 0}

test device-bad-length {l under the device minimum is refused} -body {
    ondril::device::check {type n l 0.4}
} -returnCodes error -match glob -result {*under the 0.45 um minimum of sg13_hv_nmos}

test device-bad-width {a unit under 0.3 um is refused} -body {
    ondril::device::check {w 0.25}
} -returnCodes error -match glob -result {*unit width 0.25 um is under 0.3 um}

# rows

test device-pattern {units sit together between the dummies, and the row is symmetric} -body {
    set bad {}
    foreach units {1 2 3 16} {
        set row [ondril::device::pattern $units 2]
        if {$row ne [lreverse $row]} { lappend bad "$units:asymmetric" }
        if {[llength [lsearch -all $row A]] != $units} { lappend bad "$units:count" }
    }
    list [ondril::device::pattern 3 1] [ondril::device::pattern 1 0] $bad
} -result {{D A A A D} A {}}

# netlists

test device-netlist-one {one unit is one X line on D G S B, and the dummies are on B} -body {
    ondril::device::netlist [ondril::device::check {type n w 2.0 l 1.0 units 1 dummies 1}]
} -result {{D G S B} {{XA1 D G S B sg13_hv_nmos w=2.0u l=1.0u ng=1} {XD1 B B B B sg13_hv_nmos w=2.0u l=1.0u ng=1} {XD2 B B B B sg13_hv_nmos w=2.0u l=1.0u ng=1}}}

test device-netlist-three {three units are three X lines in parallel} -body {
    lassign [ondril::device::netlist [ondril::device::check {type p w 2.0 l 1.0 units 3 dummies 1}]] ports lines
    list $ports {*}$lines
} -result {{D G S B} {XA1 D G S B sg13_hv_pmos w=2.0u l=1.0u ng=1} {XA2 D G S B sg13_hv_pmos w=2.0u l=1.0u ng=1} {XA3 D G S B sg13_hv_pmos w=2.0u l=1.0u ng=1} {XD1 B B B B sg13_hv_pmos w=2.0u l=1.0u ng=1} {XD2 B B B B sg13_hv_pmos w=2.0u l=1.0u ng=1}}

test device-netlist-no-m {no line carries an m= factor} -body {
    lassign [ondril::device::netlist [ondril::device::check {units 16 dummies 4}]] ports lines
    list [llength $lines] [lsearch -all -glob $lines {* m=*}]
} -result {24 {}}

test device-netlist-rounded {a rounded size is noted above the device lines} -body {
    lindex [ondril::device::netlist [ondril::device::check {w 2.345}]] 1 0
} -result {* w 2.345 l 1.0 um requested, drawn as w 2.35 l 1.0 um}

cleanupTests
