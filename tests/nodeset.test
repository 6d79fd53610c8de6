# The benches' nodeset tables: wrdata parsing and the piecewise-linear expressions
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches nodeset.tcl]

# nodeset::fail exits; the tests need an error instead
proc nodeset::fail {message} { error "nodeset: $message" }

proc table_file {text} {
    set path [makeFile $text wrdata.txt]
    return [nodeset::table $path]
}

test table-columns {the sweep scale written twice is kept once} -body {
    set columns [table_file " v-sweep x1.pb v-sweep x1.nb\n 1.0 2.5 1.0 0.6\n 1.1 2.4 1.1 0.7"]
    list [dict get $columns v-sweep] [dict get $columns x1.pb] [dict get $columns x1.nb]
} -result {{1.0 1.1} {2.5 2.4} {0.6 0.7}}

test table-short-row {a row with a value missing fails} -body {
    table_file " v-sweep x1.pb\n 1.0 2.5\n 1.1"
} -returnCodes error -match glob -result {*has 1 values for 2 names*}

test table-garbled {a value that is not a number fails} -body {
    table_file " v-sweep x1.pb\n 1.0 abc"
} -returnCodes error -match glob -result {*x1.pb = abc is not a number*}

proc at {expression vcm} {
    return [expr [string map [list vcm $vcm] $expression]]
}

test pwl-points {the expression passes through every grid point} -body {
    set values [lmap cm $nodeset::grid {expr {$cm * $cm}}]
    set expression [nodeset::pwl $values]
    lmap cm $nodeset::grid { format %.4f [at $expression $cm] }
} -result [lmap cm $nodeset::grid { format %.4f [expr {$cm * $cm}] }]

test pwl-between {between two grid points it interpolates} -body {
    set values [lmap cm $nodeset::grid {expr {2.0 * $cm + 1}}]
    format %.4f [at [nodeset::pwl $values] 1.3]
} -result 3.6000

test too-few-nets {an output with few amplifier nets fails} -body {
    nodeset::nets [dict create v-sweep {1} x1.pb {2.5} out {1.65}]
} -returnCodes error -match glob -result {*only 1 amplifier nets*}

cleanupTests
