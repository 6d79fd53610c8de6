# The loop bench's second simulation: the tolerances and its inputs
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches loop_check.tcl]

set probe {g10 108.32 cross 2.691e6 phase_cross -117.39}

test agree {equal figures pass} -body {
    compare $probe $probe
} -result {}

test gain-past {1.01 dB apart fails either way} -body {
    list [compare $probe [dict replace $probe g10 107.31]] [compare [dict replace $probe g10 107.31] $probe]
} -result {{{gain differs by 1.01 dB}} {{gain differs by 1.01 dB}}}

test gain-within {0.99 dB apart passes} -body {
    compare $probe [dict replace $probe g10 109.31]
} -result {}

test crossing-past {5.1 % apart fails} -body {
    compare [dict replace $probe cross 2.82810e6] $probe
} -result {{crossing differs by 5.1 %}}

test crossing-within {4.9 % apart passes} -body {
    compare [dict replace $probe cross 2.82286e6] $probe
} -result {}

test phase-past {3.1 degrees apart fails either way} -body {
    list [compare $probe [dict replace $probe phase_cross -120.49]] [compare [dict replace $probe phase_cross -120.49] $probe]
} -result {{{phase differs by 3.10 deg}} {{phase differs by 3.10 deg}}}

test missing-figure {a run without its crossing fails} -body {
    compare [dict remove $probe cross] $probe
} -returnCodes error -match glob -result {*no number for cross*}

test garbled-figure {a figure that is not a number fails} -body {
    compare $probe [dict replace $probe g10 nan]
} -returnCodes error -match glob -result {*no number for g10*}

test missing-netlist {no netlist fails} -body {
    exec [info nameofexecutable] [file join [file dirname [file dirname [file normalize [info script]]]] benches loop_check.tcl] \
        -netlist /nonexistent/opamp_full.spice -work [makeDirectory loop_check_work]
} -returnCodes error -match glob -result {*no netlist*}

cleanupTests
