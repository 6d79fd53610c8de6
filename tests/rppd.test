# rppd array parameters, segment order and strap nesting, without Magic

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ondril ring rppd_array} {
    source [file join $root layout $part.tcl]
}

# mean position of one resistor's segments, in segment pitches
proc segment_centre {row role} {
    set positions [lsearch -all -exact $row $role]
    return [expr {([tcl::mathop::+ {*}$positions] + 0.0) / [llength $positions]}]
}

proc even_counts {} {
    set counts {}
    for {set segments 2} {$segments <= 32} {incr segments 2} {
        lappend counts $segments
    }
    return $counts
}

# parameter checks
test check-odd-segments {an odd segment count is refused} -body {
    ondril::rppd::check {segments 3}
} -returnCodes error -result {ondril::rppd: segments per resistor must be even, 2 to 32, not 3}

test check-too-many-segments {34 segments, the next even count past the limit, are refused} -body {
    ondril::rppd::check {segments 34}
} -returnCodes error -result {ondril::rppd: segments per resistor must be even, 2 to 32, not 34}

test check-odd-under-limit {31 segments are refused as odd} -body {
    ondril::rppd::check {segments 31}
} -returnCodes error -result {ondril::rppd: segments per resistor must be even, 2 to 32, not 31}

test check-too-few-segments {one segment is no series chain} -body {
    ondril::rppd::check {segments 1}
} -returnCodes error -result {ondril::rppd: segments per resistor must be even, 2 to 32, not 1}

test check-segment-limits {2 and 32 segments are both taken} -body {
    lmap segments {2 32} {dict get [ondril::rppd::check [dict create segments $segments]] segments}
} -result {2 32}

test check-zero-resistors {an array needs at least one resistor} -body {
    ondril::rppd::check {resistors 0}
} -returnCodes error -result {ondril::rppd: resistors must be 1 to 4, not 0}

test check-too-many-resistors {more than four resistors are refused} -body {
    ondril::rppd::check {resistors 5}
} -returnCodes error -result {ondril::rppd: resistors must be 1 to 4, not 5}

test check-narrow {a segment under the kit's 0.5 um minimum is refused} -body {
    ondril::rppd::check {w 0.4}
} -returnCodes error -result {ondril::rppd: w 0.4 um is under the 0.5 um minimum of rppd}

test check-rounding {w and l go to 10 nm and the rounding is recorded} -body {
    set params [ondril::rppd::check {w 0.755 l 1.234}]
    list [dict get $params w] [dict get $params l] [dict get $params rounded]
} -result {0.76 1.23 {w 0.755 l 1.234 um requested, drawn as w 0.76 l 1.23 um}}

# segment order
test pattern-pair {two resistors of four segments with one dummy at each end} -body {
    ondril::rppd::pattern 2 4 1
} -result {D 1 2 2 1 1 2 2 1 D}

test pattern-four {four resistors of four segments} -body {
    join [ondril::rppd::pattern 4 4 0] {}
} -result {1234432112344321}

test pattern-centred-every-count {every resistor is centred for 1 to 4 resistors of 2 to 32 segments} -body {
    set bad {}
    foreach resistors {1 2 3 4} {
        foreach segments [even_counts] {
            set row [ondril::rppd::pattern $resistors $segments 2]
            set centre [expr {([llength $row] - 1) / 2.0}]
            for {set r 1} {$r <= $resistors} {incr r} {
                if {[llength [lsearch -all -exact $row $r]] != $segments} {
                    lappend bad "$resistors:$segments:R$r:count"
                }
                if {abs([segment_centre $row $r] - $centre) > 1e-12} {
                    lappend bad "$resistors:$segments:R$r"
                }
            }
            if {[lrange $row 0 1] ne {D D} || [lrange $row end-1 end] ne {D D}} {
                lappend bad "$resistors:$segments:dummies"
            }
        }
    }
    set bad
} -result {}

# straps
test chains-pair {the pair's chains, straps alternating from the top} -body {
    set wired [ondril::rppd::chains [ondril::rppd::pattern 2 4 0]]
    list [dict get $wired chains] [dict get $wired straps]
} -result {{1 {0 3 4 7} 2 {1 2 5 6}} {{top 0 3 1} {bottom 3 4 1} {top 4 7 1} {top 1 2 2} {bottom 2 5 2} {top 5 6 2}}}

test tracks-every-count {straps nest in Metal1 and clear both ends for every count} -body {
    set bad {}
    foreach resistors {1 2 3 4} {
        foreach segments [even_counts] {
            set row [ondril::rppd::pattern $resistors $segments 1]
            set wired [ondril::rppd::chains $row]
            set ends {}
            dict for {role positions} [dict get $wired chains] {
                lappend ends [lindex $positions 0] [lindex $positions end]
            }
            if {[catch {ondril::rppd::tracks [dict get $wired straps] $ends} tracks]} {
                lappend bad "$resistors:$segments: $tracks"
                continue
            }
            # one track for each resistor at most, on either side
            set deepest [tcl::mathfunc::max {*}[dict values $tracks]]
            if {$deepest >= $resistors} {
                lappend bad "$resistors:$segments:depth $deepest"
            }
        }
    }
    set bad
} -result {}

test pattern-flat-resistor {one resistor of 28 segments is a palindromic row, its 27 straps alternating from the top} -body {
    set row [ondril::rppd::pattern 1 28 1]
    set straps [dict get [ondril::rppd::chains $row] straps]
    set wrong {}
    foreach strap $straps j [lsearch -all $straps *] {
        if {[lindex $strap 0] ne [expr {$j % 2 ? "bottom" : "top"}]} { lappend wrong $j }
    }
    list [llength $row] [expr {$row eq [lreverse $row]}] [llength $straps] $wrong
} -result {30 1 27 {}}

test tracks-crossing {an ABAB order has crossing top straps} -body {
    set wired [ondril::rppd::chains {1 2 1 2}]
    ondril::rppd::tracks [dict get $wired straps] {0 1 2 3}
} -returnCodes error -result {ondril::rppd: top straps 1-3 and 0-2 cross}

test tracks-over-end {a bottom strap may not pass over a resistor end} -body {
    ondril::rppd::tracks {{bottom 0 3 1}} {1}
} -returnCodes error -result {ondril::rppd: the bottom strap 0-3 passes over the resistor end at 1}

cleanupTests
