# benches/helper_probe.tcl on a toy amplifier whose helper loop is known
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root schematic assemble.tcl]

set cases [file join $root tests cases helper_probe]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] helper_probe_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc spit {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# A run folder and a project root for the toy: the bench's points in the
# given order, its holds, and the toy as the primitives' netlist.
# edit is applied to the cells as a string map.
proc toy_run {name points {edit {}}} {
    set run [file join $::scratch $name run]
    set project [file join $::scratch $name root]
    file mkdir $run [file join $project build schematic] [file join $project build benches]
    spit [file join $run cells.spice] [string map $edit [slurp [file join $::cases cells.spice]]]
    spit [file join $run run.sp] [string map [list "foreach cm 0.3 1.65 3.0" "foreach cm $points"] \
        [slurp [file join $::cases run.sp]]]
    foreach path [glob -directory $::cases hold_*] {
        file copy $path $run
    }
    file copy [file join $::cases nodeset_prims.inc] [file join $project build benches]
    ondril::assemble::write [file join $run cells.spice] "" _prims 1 [file join $project build schematic opamp_prims.spice]
    return [list $run $project]
}

proc probe {run project {view -schematic}} {
    set script [file join $::root benches helper_probe.tcl]
    if {[catch {exec [info nameofexecutable] $script -dir $run -root $project {*}$view 2>@1} out]} {
        regsub {\n?child process exited abnormally$} $out {} out
        error $out
    }
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# The toy's helper loop is (1.5 + cm)/(1 + s/p)^3 with p at 1 MHz, so it
# crosses at sqrt((1.5 + cm)^(2/3) - 1) MHz with 180 - 3 atan of that as margin
proc margin {cm} {
    set x [expr {sqrt(pow(1.5 + $cm, 2.0 / 3) - 1)}]
    return [list $x [expr {180 - 3 * atan($x) * 180 / acos(-1)}]]
}

proc near {have want tolerance} {
    expr {abs($have - $want) < $tolerance}
}

# worst margin at 3.0 V, first crossing lowest at 0.3 V: each first in one order and last in the other
foreach {name points} {up {0.3 1.65 3.0} down {3.0 1.65 0.3}} {
    test pick-$name "the least margin and first crossing over the points in $name order" -body {
        set figures [probe {*}[toy_run pick-$name $points]]
        lassign [margin 3.0] - least
        lassign [margin 0.3] first -
        list [near [dict get $figures helper_pm_deg] $least 0.5] [near [dict get $figures helper_ugf_mhz] $first 0.01] \
            [near [dict get $figures helper_pm_schematic_deg] $least 0.5]
    } -result {1 1 1}
}

test primitives-only {without -schematic only the primitives are probed} -body {
    lsort [dict keys [probe {*}[toy_run primitives-only {0.3}] {}]]
} -result {helper_pm_deg helper_ugf_mhz}

test hold-missing {a point without its hold file fails} -body {
    lassign [toy_run missing {0.3 1.65}] run project
    file delete [file join $run hold_1.65]
    probe $run $project
} -returnCodes error -match glob -result "*no file *hold_1.65*"

test hold-garbled {a hold with fewer values than names fails} -body {
    lassign [toy_run garbled {0.3 1.65}] run project
    file copy -force [file join $run hold_garbled] [file join $run hold_1.65]
    probe $run $project
} -returnCodes error -match glob -result "*hold_1.65: 3 names for 2 values*"

# the current 1 + v^2 into 1 Ohm has no DC solution
test op-fails {a point whose operating point fails fails} -body {
    lassign [toy_run no-op {0.3} [list "rb VDD VSS 1meg" "rb VDD VSS 1meg\nbnone 0 NX i = 1 + v(NX)*v(NX)\nrnone NX 0 1"]] run project
    probe $run $project
} -returnCodes error -match glob -result "*0.3 V: the operating point did not converge*"

test no-crossing {a helper loop that never falls through 0 dB fails} -body {
    lassign [toy_run no-crossing {0.3} [list "-(1.5 + v(CM))" "-0.1*v(CM)"]] run project
    probe $run $project
} -returnCodes error -match glob -result "*never falls through 0 dB*"

# crossings in log frequency, the second wrapped from -320 degrees
test crossings-wrapped {two downward crossings, each interpolated and wrapped into (-180, 180]} -body {
    source [file join $root benches helper_probe.tcl]
    lmap crossing [helper_probe::crossings {1 10 100 1000} {10 -10 5 -5} {-100 -120 -400 -600}] {
        format "%.4g %.4g" {*}$crossing
    }
} -result {{3.162 70} {316.2 40}}

file delete -force $scratch
cleanupTests
