# The benches' worst-value picks, run in ngspice with unequal values in both orders
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech ngspice.tcl]

set cases [file join $root tests cases benches]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] worst_pick_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# What each bench must keep, written from the specification's rows and not
# read from the decks: bench, measured value, kept value, and whether the
# least or the greatest is kept
set wanted {
    loop g10 gain least
    loop cross ugf least
    loop margin pm least
    supply own worst greatest
    cmrange cross low least
    cmrange cross high greatest
    cmrange low cmrr least
    stable schematic_mv pp_schematic_mv greatest
    stable prims_mv pp_prims_mv greatest
    stable schematic_mv pp_mv greatest
    stable prims_mv pp_mv greatest
}

# The trimmed lines of a reference deck (tests/benches.test holds each to its schematic)
proc deck_lines {bench {folder ""}} {
    if {$folder eq ""} {
        set folder $::cases
    }
    set in [open [file join $folder $bench.sp]]
    set lines [lmap line [split [read $in] \n] {string trim $line}]
    close $in
    return $lines
}

# The picks of a reference deck: a list of {measured operator kept start},
# where start is the value the kept vector is set to before the points
proc picks {bench {folder ""}} {
    set lines [deck_lines $bench $folder]
    set starts [dict create]
    set found {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^let (\w+) = ([0-9.eE+-]+)$} $line -> name value]} {
            dict set starts $name $value
        }
        if {[regexp {^if (\w+) ([<>]) ([A-Za-z_]\w*)$} $line -> measured operator kept]} {
            if {[lindex $lines $i+1] ne "let $kept = $measured" || [lindex $lines $i+2] ne "end"} {
                error "worst_pick: $bench.sp: the pick at '$line' is not followed by 'let $kept = $measured' and 'end'"
            }
            if {![dict exists $starts $kept]} {
                error "worst_pick: $bench.sp: $kept is picked before it is set"
            }
            lappend found [list $measured $operator $kept [dict get $starts $kept]]
        }
    }
    return $found
}

# The kept value after the points in the given order, from the deck's own pick lines
proc pick_run {name measured operator kept start values} {
    set deck [list "* worst pick" "v1 a 0 1" "r1 a 0 1k" ".control" "op" "let $kept = $start" \
        "foreach value $values" "let $measured = \$value" "if $measured $operator $kept" "let $kept = $measured" "end" "end" \
        "print $kept" ".endc" ".end"]
    set values [ngspice::values [ngspice::run $::scratch $name [join $deck \n]]]
    if {![dict exists $values $kept]} {
        error "worst_pick: $name printed no $kept"
    }
    return [dict get $values $kept]
}

foreach {bench measured kept way} $wanted {
    test pick-$bench-$measured-$kept "$bench keeps the $way $measured in $kept, in either order" -body {
        set pick [lsearch -inline -index 2 [lsearch -all -inline -index 0 [picks $bench] $measured] $kept]
        if {$pick eq ""} {
            error "worst_pick: $bench.sp has no pick of $measured into $kept"
        }
        lassign $pick measured operator kept start
        set up [pick_run $bench-$kept-up $measured $operator $kept $start {95 105 99}]
        set down [pick_run $bench-$kept-down $measured $operator $kept $start {99 105 95}]
        list [format %g $up] [format %g $down]
    } -result [expr {$way eq "least" ? {95 95} : {105 105}}]
}

test pick-count {the decks pick nothing besides the table above} -body {
    list [llength [picks loop]] [llength [picks supply]] [llength [picks cmrange]] [llength [picks stable]]
} -result {3 1 3 4}

test pick-wrong-way {a pick turned round keeps its start where the least is wanted} -body {
    format %g [pick_run wrong g10 > gain 1000 {95 105 99}]
} -result 1000

# The line of a reference deck that echoes a measured value
proc echo_line {bench measured} {
    set found [lsearch -all -inline -regexp [deck_lines $bench] "^echo .*\\\$&$measured\\M"]
    if {[llength $found] != 1} {
        error "worst_pick: $bench.sp has [llength $found] echo lines of $measured"
    }
    return [lindex $found 0]
}

# An ngspice if reads a missing vector as false and keeps the old value
# without an error, so a point whose figure is missing must be caught by the
# bench's echo of it, whose error voids the run
foreach {bench measured kept way} $wanted {
    test pick-missing-$bench-$measured-$kept "$bench fails at a point whose $measured is missing" -body {
        set echo [echo_line $bench $measured]
        set others {}
        foreach name [regexp -all -inline {\$&(\w+)} $echo] {
            if {![string match {$&*} $name] && $name ne $measured} {
                lappend others "let $name = 1"
            }
        }
        set deck [list "* worst pick" "v1 a 0 1" "r1 a 0 1k" ".control" "op" "set cm = 1" "set point = 1" "set stop = 1" "let $kept = 1000" \
            {*}$others $echo "if $measured < $kept" "let $kept = $measured" "end" "print $kept" ".endc" ".end"]
        ngspice::run $::scratch missing-$bench-$kept [join $deck \n]
    } -returnCodes error -match glob -result "*&$measured: no such variable*"
}

# The step bench's start-up check, from its reference deck: a follower that
# settled on a core more than 2 % off the fast run's current voids the run,
# and a follower that did not settle is left to the start-up row
proc startup_check {} {
    set lines [deck_lines step]
    set first [lsearch -exact $lines "if startup_err_mv < 10"]
    if {$first < 0} {
        error "worst_pick: step.sp has no start-up check"
    }
    set depth 0
    for {set last $first} {$last < [llength $lines]} {incr last} {
        set line [lindex $lines $last]
        if {[string match "if *" $line]} { incr depth }
        if {$line eq "end"} { incr depth -1 }
        if {$depth == 0} break
    }
    return [lrange $lines $first $last]
}

proc startup_run {name error percent} {
    set deck [list "* start-up check" "v1 a 0 1" "r1 a 0 1k" ".control" "op" "let startup_err_mv = $error" \
        "let startup_core_pct = $percent" {*}[startup_check] "echo startup check done" ".endc" ".end"]
    ngspice::run $::scratch $name [join $deck \n]
}

foreach {name error percent} {core-high 0.01 102.1 core-low 0.01 97.9} {
    test startup-$name "the step bench voids a settled follower whose core is $percent % of the fast run's" -body {
        startup_run startup-$name $error $percent
    } -returnCodes error -match glob -result "*startup_core_is_off*"
}

foreach {name error percent} {core-just-high 0.01 101.9 core-just-low 0.01 98.1 dead 10.1 0} {
    test startup-$name "the step bench keeps a run with the follower at $error mV and the core at $percent %" -body {
        regexp {startup check done} [startup_run startup-$name $error $percent]
    } -result 1
}

# The stable bench's guard against a transient that stopped short, after
# which meas reads zero from the windows past its end without an error
proc end_check {} {
    set lines [deck_lines stable]
    set first [lsearch -exact $lines "if end_time < 150u"]
    if {$first < 0 || [lindex $lines $first+3] ne "end"} {
        error "worst_pick: stable.sp has no end-time check"
    }
    return [lrange $lines $first $first+3]
}

proc end_run {name end_time} {
    set deck [list "* end-time check" "v1 a 0 1" "r1 a 0 1k" ".control" "op" "let end_time = $end_time" \
        {*}[end_check] "echo end check done" ".endc" ".end"]
    ngspice::run $::scratch $name [join $deck \n]
}

test stable-short {the stable bench voids a transient that ended at 149.99 us} -body {
    end_run stable-short 149.99u
} -returnCodes error -match glob -result "*transient_ended_early*"

test stable-full {the stable bench keeps a transient that reached 150 us} -body {
    regexp {end check done} [end_run stable-full 150u]
} -result 1

test pick-garbled {a deck whose pick is not followed by its let fails to read} -body {
    set path [file join $::scratch garbled.sp]
    set out [open $path w]
    puts $out "let gain = 1000\nif g10 < gain\nlet pm = g10\nend"
    close $out
    picks garbled $::scratch
} -returnCodes error -match glob -result {*not followed by*}

file delete -force $scratch
cleanupTests
