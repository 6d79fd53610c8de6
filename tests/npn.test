# npn13G2 array parameters and unit patterns, without Magic

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ondril ring npn_array} {
    source [file join $root layout $part.tcl]
}

set ptat {
    rows 3 columns 3 assign AAAABAAAA
    devices {A {name Q8 collector C8 base B emitter E8} B {name Q1 collector C1 base B emitter E1}}
    ratio {{Q8 Q1 8}} substrate SUB
}
set pair {
    rows 2 columns 2 assign ABBA
    devices {A {name A collector CA base B emitter E} B {name B collector CB base B emitter E}}
    substrate SUB
}

proc failure {params} {
    catch {ondril::npn::check $params} message
    return $message
}

# parameter checks

test npn-length-short {an assignment shorter than the array is refused} -body {
    failure [dict replace $ptat assign AAAABAAA]
} -result {ondril::npn: assign has 8 letters, but a 3 x 3 array has 9 units}

test npn-length-long {an assignment longer than the array is refused} -body {
    failure [dict replace $pair assign ABBAA]
} -result {ondril::npn: assign has 5 letters, but a 2 x 2 array has 4 units}

test npn-unknown-letter {a letter with no device is refused and named} -body {
    failure [dict replace $ptat assign AAAACAAAA]
} -result {ondril::npn: unit 4 of assign is 'C', which is no device letter (known: A, B)}

test npn-rows-zero {zero rows is out of range} -body {
    failure [dict replace $pair rows 0 assign {}]
} -result {ondril::npn: rows must be an integer from 1 to 16, not 0}

test npn-rows-seventeen {17 rows is out of range} -body {
    failure [dict replace $pair rows 17 columns 1 assign [string repeat A 17]]
} -result {ondril::npn: rows must be an integer from 1 to 16, not 17}

test npn-columns-seventeen {17 columns is out of range} -body {
    failure [dict replace $pair rows 1 columns 17 assign [string repeat A 17]]
} -result {ondril::npn: columns must be an integer from 1 to 16, not 17}

test npn-columns-text {a column count that is no integer is refused} -body {
    failure [dict replace $pair columns 2.5]
} -result {ondril::npn: columns must be an integer from 1 to 16, not 2.5}

test npn-largest {a 16 x 16 array of alternating ABBA and BAAB rows is taken, 128 units a side} -body {
    set rows {}
    for {set r 0} {$r < 16} {incr r} {
        lappend rows [string repeat [expr {$r % 2 ? "BAAB" : "ABBA"}] 4]
    }
    dict get [ondril::npn::check [dict replace $pair rows 16 columns 16 assign [join $rows ""]]] counts
} -result {A 128 B 128}

test npn-mirror-8x16-centred {the 8 x 16 ABBA and BAAB array centres both devices} -body {
    set rows {}
    for {set r 0} {$r < 8} {incr r} {
        lappend rows [string repeat [expr {$r % 2 ? "BAAB" : "ABBA"}] 4]
    }
    ondril::npn::centroids 8 16 [join $rows ""]
} -result {A {0.0 0.0} B {0.0 0.0}}

test npn-unused-device {a device with no unit is refused} -body {
    failure [dict replace $pair assign AAAA]
} -result {ondril::npn: device B (B) has no unit in assign AAAA}

test npn-shared-collector {two devices on one collector net cannot be told apart} -body {
    failure [dict replace $pair devices {A {name A collector C base B emitter E} B {name B collector C base B emitter E}}]
} -result {ondril::npn: devices A and B share the collector net C}

test npn-ratio-wrong {a declared ratio that the assignment does not give is refused} -body {
    failure [dict replace $ptat ratio {{Q8 Q1 4}}]
} -result {ondril::npn: ratio Q8 Q1 4, but assign gives Q8 8 units and Q1 1}

test npn-emitters-per-row {a row with four emitter nets is refused} -body {
    set devices {}
    foreach letter {A B C D} {
        dict set devices $letter [dict create name Q$letter collector C$letter base B emitter E$letter]
    }
    failure [dict create rows 1 columns 4 assign ABCD devices $devices]
} -result {ondril::npn: row 0 (ABCD) has 4 emitter nets, at most 3 fit}

test npn-samples-accepted {both sample parameter sets pass, with their unit counts} -body {
    list [dict get [ondril::npn::check $ptat] counts] [dict get [ondril::npn::check $pair] counts]
} -result {{Q8 8 Q1 1} {A 2 B 2}}

# patterns

test npn-grid-rows {the assignment is read row by row from the top} -body {
    ondril::npn::grid 3 3 AAAABAAAA
} -result {AAA ABA AAA}

test npn-ptat-centroids {Q8 and Q1 of the 1:8 pattern both sit at the array centre} -body {
    ondril::npn::centroids 3 3 AAAABAAAA
} -result {A {0.0 0.0} B {0.0 0.0}}

test npn-pair-centroids {A and B of the cross-coupled 2 x 2 both sit at the array centre} -body {
    ondril::npn::centroids 2 2 ABBA
} -result {A {0.0 0.0} B {0.0 0.0}}

test npn-side-by-side-off {a pattern that is not common-centroid is seen off centre} -body {
    ondril::npn::centroids 2 2 AABB
} -result {A {0.0 0.5} B {0.0 -0.5}}

cleanupTests
