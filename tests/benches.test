# The testbenches in benches/ against the plain decks they were drawn from

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases benches]
set benches {loop supply swing noise psrr cmrange step stable}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] benches_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Helpers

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

# Netlists one schematic into the scratch folder. A schematic that cannot be
# netlisted is an error, so the test that asked for it fails.
proc netlist {schematic} {
    set out [file join $::scratch [file rootname [file tail $schematic]].spice]
    set script [file join $::root schematic netlist.tcl]
    if {[catch {exec [info nameofexecutable] $script $schematic $out 2>@1} said]} {
        regsub {\n?child process exited abnormally$} $said {} said
        error "[file tail $schematic] was not netlisted: $said"
    }
    return $out
}

# An element line as {name nets value}. X calls end with the cell, and every
# other element we use has two nets.
proc element {line where} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -- [string tolower [string index $name 0]] {
        x {
            set last [expr {[llength $words] - 1}]
            while {$last > 1 && [string first = [lindex $words $last]] >= 0} { incr last -1 }
            if {$last < 2} { error "$where: cannot read '$line'" }
            return [list $name [lrange $words 1 $last-1] [join [lrange $words $last end]]]
        }
        v - i - r - c - l - b {
            if {[llength $words] < 4} { error "$where: cannot read '$line'" }
            return [list $name [lrange $words 1 2] [join [lrange $words 3 end]]]
        }
        default { error "$where: cannot read '$line'" }
    }
}

# xschem's own comment lines around the top level and the expanded blocks
set header_patterns {
    {^\*\* sch_path: }
    {^\*\* sym_path: }
    {^\*\*\.subckt \S+$}
    {^\*\*\.ends$}
    {^\*\*\*\* (begin|end) user architecture code$}
    {^\* expanding\s+symbol: }
}

# A deck read into elements, dot lines, the control block, the blocks it
# defines and the lines that fit nowhere. The plain deck (-reference) opens
# with its title and may hold our comments. An xschem deck may only hold
# xschem's header lines, and its resistors and capacitors carry xschem's m=1.
proc read_deck {path {kind -netlist}} {
    set deck [dict create elements {} dots {} control {} blocks {} extra {} end 0]
    set state top
    set number 0
    set lines [split [slurp $path] \n]
    if {$kind eq "-reference"} {
        set lines [lrange $lines 1 end]
        incr number
    }

    # xschem folds a long element line onto + lines, which keep their place as blanks
    set joined {}
    set card -1
    foreach line $lines {
        if {[string index [string trimleft $line] 0] eq "+" && $card >= 0} {
            lset joined $card "[lindex $joined $card] [string range [string trimleft $line] 1 end]"
            lappend joined ""
        } else {
            if {[string trim $line] ne ""} { set card [llength $joined] }
            lappend joined $line
        }
    }
    set lines $joined
    foreach line $lines {
        incr number
        set where "[file tail $path]:$number"
        set card [string trim $line]
        set words [regexp -all -inline {\S+} $card]
        switch -- $state {
            control {
                dict lappend deck control $line
                if {[string tolower $card] eq ".endc"} { set state top }
                continue
            }
            block {
                if {[string tolower [lindex $words 0]] eq ".ends"} { set state top }
                continue
            }
        }

        if {$card eq ""} continue
        if {[dict get $deck end]} {
            dict lappend deck extra $card
            continue
        }
        if {[string index $card 0] eq "*"} {
            if {$kind eq "-netlist"} {
                set known 0
                foreach pattern $::header_patterns {
                    if {[regexp $pattern $card]} { set known 1 }
                }
                if {!$known} { dict lappend deck extra $card }
            }
            continue
        }
        if {[string index $card 0] eq "+"} {
            error "$where: continuation lines are not read: '$card'"
        }

        set keyword [string tolower [lindex $words 0]]
        switch -- $keyword {
            .control {
                set state control
                dict lappend deck control $line
            }
            .subckt {
                set state block
                dict lappend deck blocks [lindex $words 1]
            }
            .end {
                dict set deck end 1
            }
            default {
                if {[string index $card 0] eq "."} {
                    dict lappend deck dots $card
                    continue
                }
                lassign [element $card $where] name nets value
                if {$kind eq "-netlist" && [string match -nocase {[rc]*} $name]} {
                    regsub {\s+m=1$} $value {} value
                }
                if {[dict exists $deck elements $name]} {
                    error "$where: $name given twice"
                }
                dict set deck elements $name [list $nets $value]
            }
        }
    }
    if {$state ne "top"} {
        error "[file tail $path]: the file ends inside a $state"
    }
    if {![dict get $deck end]} {
        error "[file tail $path]: no .end"
    }
    if {![llength [dict get $deck control]]} {
        error "[file tail $path]: no .control block"
    }
    return $deck
}

# Differences of an xschem deck from its reference, one line each, none when they agree
proc compare {netlisted reference} {
    set want [read_deck $reference -reference]
    set have [read_deck $netlisted]
    set differences {}

    # elements
    set wanted [dict get $want elements]
    set found [dict get $have elements]
    foreach name [dict keys $wanted] {
        if {![dict exists $found $name]} {
            lappend differences "$name: missing"
            continue
        }
        lassign [dict get $wanted $name] nets value
        lassign [dict get $found $name] have_nets have_value
        if {$have_nets ne $nets} {
            lappend differences "$name: nets $have_nets, reference $nets"
        }
        if {$have_value ne $value} {
            lappend differences "$name: value '$have_value', reference '$value'"
        }
    }
    foreach name [dict keys $found] {
        if {![dict exists $wanted $name]} {
            lappend differences "$name: added"
        }
    }

    # dot lines and control block
    foreach line [dict get $want dots] {
        if {$line ni [dict get $have dots]} { lappend differences "missing: $line" }
    }
    foreach line [dict get $have dots] {
        if {$line ni [dict get $want dots]} { lappend differences "added: $line" }
    }
    set control [dict get $want control]
    set have_control [dict get $have control]
    if {$have_control ne $control} {
        set index 0
        while {[lindex $have_control $index] eq [lindex $control $index]} { incr index }
        lappend differences "control block differs at its line [expr {$index + 1}]:\
            '[lindex $have_control $index]', reference '[lindex $control $index]'"
    }

    # Blocks are xschem's expansion of the amplifier below opamp.sym, which
    # the sign-off replaces with its own cells, so only their names are checked.
    foreach block [dict get $have blocks] {
        if {![file exists [file join $::root schematic $block.sch]]} {
            lappend differences "added: .subckt $block"
        }
    }
    foreach line [dict get $have extra] {
        lappend differences "added: $line"
    }
    return $differences
}

# benches

test benches-pairs {every bench has its reference deck and every reference its bench} -body {
    set drawn [lmap path [glob -nocomplain -directory [file join $root benches] *.sch] {
        file rootname [file tail $path]
    }]
    set decks [lmap path [glob -nocomplain -directory $cases *.sp] {
        file rootname [file tail $path]
    }]
    list [lsort $drawn] [lsort $decks]
} -result [list [lsort $benches] [lsort $benches]]

foreach bench $benches {
    test bench-$bench "benches/$bench.sch netlists to the elements, nets, values and control block of $bench.sp" -body {
        compare [netlist [file join $root benches $bench.sch]] [file join $cases $bench.sp]
    } -result {}
}

# the comparison itself

test compare-wrong-net {a bench with cl on mid instead of ground is caught} -body {
    compare [netlist [file join $cases psrr_wrong_net.sch]] [file join $cases psrr.sp]
} -result {{cl: nets OUT mid, reference OUT 0}}

test compare-not-netlisted {a bench that cannot be netlisted fails the comparison} -body {
    compare [netlist [file join $cases no_such_bench.sch]] [file join $cases psrr.sp]
} -returnCodes error -match glob -result {no_such_bench.sch was not netlisted: *no such schematic*}

test compare-control-edited {a changed line of the control block is named} -body {
    set edited [file join $scratch edited.sp]
    spit $edited [string map {{at=1k} {at=2k}} [slurp [file join $cases psrr.sp]]]
    compare [netlist [file join $root benches psrr.sch]] $edited
} -result {{control block differs at its line 13: 'meas ac psrr_1k_db find rejection at=1k', reference 'meas ac psrr_1k_db find rejection at=2k'}}

test read-deck-unknown-element {an element line that cannot be read is an error, not skipped} -body {
    set deck [file join $scratch unknown.sp]
    spit $deck "* title\nq1 C B E npn\n.control\nop\n.endc\n.end\n"
    read_deck $deck -reference
} -returnCodes error -result {unknown.sp:2: cannot read 'q1 C B E npn'}

file delete -force $scratch
cleanupTests
