# Writes the cell lists of signoff/primitives.toml from the build list, run by tclsh

# TOML cannot compute a list, so every list of the configuration (library.cells,
# each bench's cell list and command line) is written from the build list that
# layout/cells.tcl draws. With -check the lists that differ are printed and the
# exit status is 1.

namespace eval ondril::lists {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $ondril::lists::root layout build_list.tcl]

proc ondril::lists::toml_list {names} {
    return "\[[join [lmap name $names {string cat \" $name \"}] {, }]\]"
}

proc ondril::lists::read_toml_list {text where} {
    if {![regexp {^\[(.*)\]$} $text -> inner]} {
        error "$where: expected a one-line list of strings, not $text"
    }
    set names {}
    foreach item [split $inner ,] {
        set item [string trim $item]
        if {![regexp {^"([^"\\]*)"$} $item -> name]} {
            error "$where: cannot read list item '$item'"
        }
        lappend names $name
    }
    return $names
}

# Words of a bench command: the script's options come in pairs, the cells follow
proc ondril::lists::command_cells {command where} {
    set words [split [regsub -all {\s+} [string trim $command] " "] " "]
    if {[lindex $words 0] ne "tclsh" || ![string match check/*.tcl [lindex $words 1]]} {
        error "$where: bench command does not run a check script: $command"
    }
    set at 2
    while {[string match -* [lindex $words $at]]} {
        incr at 2
    }
    if {$at > [llength $words]} {
        error "$where: option [lindex $words end] has no value"
    }
    return [list [lrange $words 0 $at-1] [lrange $words $at end]]
}

# Cell lists of the configuration text, as a list of {what line names}
# what is library.cells, or BENCH.cell and BENCH.command for each bench.
proc ondril::lists::found {text path} {
    set found {}
    set section ""
    set bench ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        if {[regexp {^\s*\[\[?([^\]]+)\]\]?\s*$} $line -> section]} {
            set bench ""
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} continue
        if {$section eq "library" && $key eq "cells"} {
            lappend found [list library.cells $number [read_toml_list $value $where]]
        } elseif {$section eq "bench" && $key eq "name"} {
            if {![regexp {^"(\w+)"$} $value -> bench]} {
                error "$where: cannot read bench name $value"
            }
        } elseif {$section eq "bench" && $key in {cell command}} {
            if {$bench eq ""} {
                error "$where: bench $key comes before the bench's name"
            }
            if {$key eq "cell"} {
                lappend found [list $bench.cell $number [read_toml_list $value $where]]
            } else {
                if {![regexp {^"([^"\\]*)"$} $value -> command]} {
                    error "$where: cannot read bench command $value"
                }
                lappend found [list $bench.command $number [lindex [command_cells $command $where] 1]]
            }
        }
    }
    set kinds [lmap entry $found {lindex $entry 0}]
    if {"library.cells" ni $kinds} {
        error "$path: no cells list under \[library\]"
    }
    foreach entry $found {
        set what [lindex $entry 0]
        if {[string match *.cell $what] && [string map {.cell .command} $what] ni $kinds} {
            error "$path: bench [lindex [split $what .] 0] has a cell list but no command"
        }
        if {[string match *.command $what] && [string map {.command .cell} $what] ni $kinds} {
            error "$path: bench [lindex [split $what .] 0] has a command but no cell list"
        }
    }
    return $found
}

# Every list that differs from names, as lines of text
proc ondril::lists::differences {text path names} {
    set lines {}
    foreach entry [found $text $path] {
        lassign $entry what number listed
        if {$listed eq $names} continue
        set missing [lmap name $names {expr {$name in $listed ? [continue] : $name}}]
        set extra [lmap name $listed {expr {$name in $names ? [continue] : $name}}]
        set line "$path:$number: $what"
        if {[llength $missing]} { append line " lacks [join $missing]," }
        if {[llength $extra]} { append line " has [join $extra] that the build list does not," }
        if {![llength $missing] && ![llength $extra]} { append line " is in another order," }
        lappend lines [string trimright $line ,]
    }
    return $lines
}

# The configuration text with every list set to names
proc ondril::lists::rewrite {text path names} {
    set lines [split $text \n]
    foreach entry [found $text $path] {
        lassign $entry what number
        set index [expr {$number - 1}]
        set line [lindex $lines $index]
        regexp {^(\s*\w+\s*=\s*)} $line -> lead
        if {[string match *.command $what]} {
            regexp {"([^"\\]*)"} $line -> command
            set head [lindex [command_cells $command "$path:$number"] 0]
            lset lines $index "$lead\"[join [concat $head $names]]\""
        } else {
            lset lines $index "$lead[toml_list $names]"
        }
    }
    return [join $lines \n]
}

proc ondril::lists::main {argv} {
    variable root
    set check [expr {$argv eq "-check"}]
    if {!$check && [llength $argv]} {
        error "usage: tclsh layout/signoff_lists.tcl \[-check\]"
    }
    set config [file join $root signoff primitives.toml]
    set sizes [ondril::build::read_sizes [file join $root sizing opamp_sizes.tcl]]
    set names [ondril::build::names [ondril::build::cells $sizes]]
    set in [open $config]
    set text [read $in]
    close $in
    if {$check} {
        set lines [differences $text signoff/primitives.toml $names]
        foreach line $lines { puts $line }
        return [expr {[llength $lines] > 0}]
    }
    set out [open $config w]
    puts -nonewline $out [rewrite $text signoff/primitives.toml $names]
    close $out
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ondril::lists::main $argv} status]} {
        puts stderr "signoff_lists: $status"
        exit 2
    }
    exit $status
}
