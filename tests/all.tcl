# Runs every tests/*.test file and closes with one "N passed, N failed" line.
# A failure named in tests/misses is a known miss: it is counted and printed, but
# does not fail the run.

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name.test}]
}

set misses {}
if {[file exists [file join $here misses]]} {
    set in [open [file join $here misses]]
    foreach line [split [read $in] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $in
}

set passed 0
set failed 0
set skipped 0
set unexpected {}
set missed {}
foreach path $files {
    catch {exec [info nameofexecutable] $path 2>@1} out
    puts $out
    set counted 0
    foreach line [split $out \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total p s f]} {
            incr passed $p
            incr skipped $s
            incr failed $f
            set counted 1
        }
        if {[regexp {^==== (\S+) FAILED} $line -> name]} {
            if {$name in $misses} {
                lappend missed $name
            } else {
                lappend unexpected $name
            }
        }
    }
    # a file that stopped before tcltest could count is one unexpected failure
    if {!$counted} {
        lappend unexpected [file tail $path]
        incr failed
    }
}
foreach name $missed { puts "known miss (tests/misses): $name" }
foreach name $unexpected { puts "unexpected failure: $name" }
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {[llength $unexpected] > 0}]
