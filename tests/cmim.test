# cap_cmim array parameters and unit placement, without Magic

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ondril cmim_array build_list} {
    source [file join $root layout $part.tcl]
}

proc grid_of {params} {
    set params [ondril::cmim::check $params]
    return [ondril::cmim::grid [dict get $params counts] [dict get $params roles] [dict get $params dummies]]
}

# Units of every role and their centroid offset from the array centre, in unit pitches
proc centroids {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set cr [expr {($rows - 1) / 2.0}]
    set cc [expr {($columns - 1) / 2.0}]
    set sums [dict create]
    foreach row $grid r [lsearch -all $grid *] {
        foreach role $row c [lsearch -all $row *] {
            if {$role eq "D"} continue
            if {![dict exists $sums $role]} { dict set sums $role {0 0 0} }
            lassign [dict get $sums $role] n sr sc
            dict set sums $role [list [incr n] [expr {$sr + $r}] [expr {$sc + $c}]]
        }
    }
    set out {}
    foreach role [lsort [dict keys $sums]] {
        lassign [dict get $sums $role] n sr sc
        lappend out $role $n [expr {double($sr) / $n - $cr}] [expr {double($sc) / $n - $cc}]
    }
    return $out
}

# Roles whose centroid is off centre, or whose unit count breaks the ratio asked
proc off_centre {params} {
    set checked [ondril::cmim::check $params]
    set bad {}
    set counts {}
    foreach {role n dr dc} [centroids [grid_of $params]] {
        lappend counts $n
        if {abs($dr) > 1e-12 || abs($dc) > 1e-12} {
            lappend bad "$role off by $dr $dc"
        }
    }
    set scale [dict get $checked scale]
    if {$counts ne [lmap n [dict get $checked units] {expr {$n * $scale}}]} {
        lappend bad "counts $counts for [dict get $checked units]"
    }
    return $bad
}

# The cmim sample cells of the build list
proc sample_cells {} {
    set samples {}
    foreach {name generator params} [ondril::build::samples] {
        if {$generator eq "cmim"} { lappend samples $name $params }
    }
    return $samples
}

# parameter checks

test bad-count-zero {a capacitor of no units is refused} -body {
    ondril::cmim::check {units {1 0}}
} -returnCodes error -result {ondril::cmim: every capacitor needs a whole number of units of at least 1, not '0' in '1 0'}

test bad-count-fraction {a fractional unit count is refused} -body {
    ondril::cmim::check {units {1 1.5}}
} -returnCodes error -match glob -result {*whole number of units*not '1.5'*}

test bad-count-empty {an empty unit list is refused} -body {
    ondril::cmim::check {units {}}
} -returnCodes error -match glob -result {*unit count of one or two capacitors*}

test bad-count-three {three capacitors are refused} -body {
    ondril::cmim::check {units {1 1 1}}
} -returnCodes error -match glob -result {*unit count of one or two capacitors, not '1 1 1'}

test bad-count-total {more active units than the generator draws are refused} -body {
    list [catch {ondril::cmim::check {units {40 30}}} m1] $m1 [catch {ondril::cmim::check {units {17 17}}} m2] $m2
} -result {1 {ondril::cmim: 70 active units (40 + 30) are more than the 64 this generator draws} 1 {ondril::cmim: 68 active units (34 + 34, counts doubled to centre both capacitors) are more than the 64 this generator draws}}

test bad-size-small {a unit under the kit's minimum is refused} -body {
    ondril::cmim::check {size 1.9}
} -returnCodes error -result {ondril::cmim: unit size 1.9 um is under the 2.0 um minimum of the kit's cap_cmim}

test bad-size-large {a unit over the kit's maximum is refused} -body {
    ondril::cmim::check {size 31}
} -returnCodes error -match glob -result {*over the 30.0 um maximum*}

test bad-size-text {a unit size that is no number is refused} -body {
    ondril::cmim::check {size big}
} -returnCodes error -match glob -result {*unit size must be a number*}

test bad-dummies {a dummy ring of two units is refused} -body {
    ondril::cmim::check {dummies 2}
} -returnCodes error -match glob -result {*dummies must be 0 or 1*}

test size-at-limit {the kit's minimum itself is taken} -body {
    dict get [ondril::cmim::check {size 2.0}] size
} -result 2.0

test size-rounding {a size off the 10 nm grid is rounded and recorded} -body {
    set params [ondril::cmim::check {size 5.004}]
    list [dict get $params size] [dict get $params rounded]
} -result {5.0 {unit size 5.004 um requested, drawn as 5.0 um}}

test doubled-when-two-odd {two odd counts are doubled, one odd count is kept} -body {
    lmap units {{1 1} {1 2} {1 3} {2 3} {3}} {dict get [ondril::cmim::check [dict create units $units]] counts}
} -result {{2 2} {1 2} {2 6} {2 3} 3}

# placement

test sample-cells-listed {the build list holds the pair and 1:3 samples} -body {
    dict keys [sample_cells]
} -result {cmim_pair cmim_1to3}

test sample-patterns {the samples' patterns as the .groups file writes them} -body {
    lmap {name params} [sample_cells] {ondril::cmim::pattern [grid_of $params]}
} -result {DDDD/DBAD/DABD/DDDD DDDDDD/DBBABD/DBABBD/DDDDDD}

test sample-centroids {every capacitor of every sample is centred} -body {
    set bad {}
    foreach {name params} [sample_cells] {
        foreach miss [off_centre $params] { lappend bad "$name: $miss" }
    }
    set bad
} -result {}

test ratio-centroids {1:1 to 1:4 centre both capacitors, with and without dummies} -body {
    set bad {}
    foreach units {{1 1} {1 2} {1 3} {1 4}} {
        foreach dummies {0 1} {
            foreach miss [off_centre [dict create units $units dummies $dummies]] {
                lappend bad "[join $units :] dummies $dummies: $miss"
            }
        }
    }
    set bad
} -result {}

test ratio-counts {1:1 to 1:4 give the unit counts drawn} -body {
    lmap units {{1 1} {1 2} {1 3} {1 4}} {
        lmap {role n dr dc} [centroids [grid_of [dict create units $units]]] {string cat $role $n}
    }
} -result {{A2 B2} {A1 B2} {A2 B6} {A1 B4}}

test wider-centroids {other assignments up to 64 units are centred too} -body {
    set bad {}
    foreach units {{2 3} {3 5} {1 8} {4 4} {5 7} {1 15} {7} {16} {32 32}} {
        foreach miss [off_centre [dict create units $units]] {
            lappend bad "[join $units :]: $miss"
        }
    }
    set bad
} -result {}

test dummy-ring {dummies fill the outer ring and nothing else} -body {
    set bad {}
    foreach units {{1 1} {1 2} {1 3} {1 4}} {
        set grid [grid_of [dict create units $units dummies 1]]
        set last [expr {[llength $grid] - 1}]
        foreach row $grid r [lsearch -all $grid *] {
            set end [expr {[llength $row] - 1}]
            foreach role $row c [lsearch -all $row *] {
                set outer [expr {$r == 0 || $r == $last || $c == 0 || $c == $end}]
                if {$outer != ($role eq "D")} { lappend bad "[join $units :] $r $c $role" }
            }
        }
    }
    set bad
} -result {}

test no-dummies {without the ring no unit is a dummy} -body {
    ondril::cmim::pattern [grid_of {units {1 2} dummies 0}]
} -result BAB

test ratio-record {every two-capacitor array declares its reduced ratio, one capacitor none} -body {
    list [ondril::cmim::ratio_record {2 6} {A B}] [ondril::cmim::ratio_record {6 2} {A B}] \
         [ondril::cmim::ratio_record {2 3} {A B}] [ondril::cmim::ratio_record {4} {A}]
} -result {{{ratio CB CA 3/1}} {{ratio CB CA 1/3}} {{ratio CB CA 3/2}} {}}

cleanupTests
