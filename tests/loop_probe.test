# The loop bench's Middlebrook formula on a loop whose gain is known exactly
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tech ngspice.tcl]

set reference [file join [file dirname [file dirname [file normalize [info script]]]] tests cases benches loop.sp]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop_probe_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# The probe's lines of the loop bench, in their order: both injections and the
# formula. tests/benches.test holds this reference deck to benches/loop.sch.
proc probe_lines {} {
    set in [open $::reference]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(let (tv|ti|t) =|set voltage_plot|alter |ac )} $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 9} {
        error "loop_probe: [llength $lines] probe lines in loop.sp, 9 expected"
    }
    return $lines
}

# A 1000 V/V follower behind 10 kOhm into 1 nF, with 10 kOhm and 1 pF on its
# probed input, probed with the bench's own lines. flip turns the current
# ratio round, as a probe wired the wrong way would.
proc toy_error {name {flip 0}} {
    set probe [lmap line [probe_lines] {string map {"ac dec 20 1 1g" "ac dec 20 1 1meg"} $line}]
    if {$flip} {
        set probe [lmap line $probe {string map {"let ti = -i(vinj)" "let ti = i(vinj)"} $line}]
    }
    set deck [list "* toy loop with a known gain" \
        "e1 a 0 inp fb 1000" "r1 a out 10k" "c1 out 0 1n" "vinp inp 0 dc 0" \
        "vinj out n dc 0 ac 1" "iinj 0 n dc 0 ac 0" "vy n fb dc 0" "cfb fb 0 1p" "rfb fb 0 10k" \
        ".control" {*}$probe \
        "let load = 1/(1/10e3 + j(2*pi*frequency*1.001e-9))" "let exact = 1000*load/(10e3 + load)" \
        "let relative = mag(t - exact)/mag(exact)" "let worst = maximum(relative)" "print worst" ".endc" ".end"]
    set values [ngspice::values [ngspice::run $::scratch $name [join $deck \n]]]
    if {![dict exists $values worst]} {
        error "loop_probe: $name printed no worst"
    }
    return [dict get $values worst]
}

test probe-exact {the probe gives the toy's exact loop gain} -body {
    expr {[toy_error exact] < 1e-9}
} -result 1

test probe-wrong-sign {a current probe of the wrong sign is far off} -body {
    expr {[toy_error flipped 1] > 0.1}
} -result 1

file delete -force $scratch
cleanupTests
