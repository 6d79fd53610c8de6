# The amplifier schematic against the reference connectivity, and its full netlist

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases schematic]
set reference [file join $cases opamp_reference.sp]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] opamp_schematic_test_[pid]]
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
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc words {text} {
    return [regexp -all -inline {\S+} $text]
}

# Blocks of the reference, each with its ports and its instances {cell nets ports}
proc read_reference {path} {
    set blocks [dict create]
    set block ""
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\*\s*-+\s*(\w+):\s*ports\s+(.+)$} $line -> name ports]} {
            if {[dict exists $blocks $name]} {
                error "$path:$number: block $name given twice"
            }
            set block $name
            dict set blocks $name ports [words $ports]
            dict set blocks $name instances {}
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue

        if {![regexp {^(X\w+)\s+(.+?)\s+(opamp_\w+)\s+\[([^\]]*)\]$} $line -> name nets cell ports]} {
            error "$path:$number: cannot read '$line'"
        }
        if {$block eq ""} {
            error "$path:$number: $name comes before the first block"
        }
        set nets [words $nets]
        set ports [words $ports]
        if {[llength $nets] != [llength $ports]} {
            error "$path:$number: $name has [llength $nets] nets for the [llength $ports] ports of $cell"
        }
        if {[dict exists $blocks $block instances $name]} {
            error "$path:$number: $name given twice in $block"
        }
        dict set blocks $block instances $name [list $cell $nets $ports]
    }
    if {![dict exists $blocks opamp]} {
        error "$path: no opamp block"
    }
    return $blocks
}

# Subcircuits of an xschem netlist, each with its ports and its instances {cell nets}
proc read_netlist {path} {
    set cards {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    set subckts [dict create]
    set current ""
    foreach card $cards {
        lassign $card number line
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "$path:$number: .subckt inside .subckt $current"
            }
            set current [lindex $words 1]
            if {[dict exists $subckts $current]} {
                error "$path:$number: .subckt $current given twice"
            }
            dict set subckts $current ports [lrange $words 2 end]
            dict set subckts $current instances {}
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "$path:$number: .ends without .subckt"
            }
            set current ""
        } elseif {[string match x* $first]} {
            set name [lindex $words 0]
            if {$current eq ""} {
                error "$path:$number: $name outside any .subckt"
            }
            if {[llength $words] < 3 || [string match *=* $line]} {
                error "$path:$number: cannot read '$line', expected nets and a cell name only"
            }
            if {[dict exists $subckts $current instances $name]} {
                error "$path:$number: $name given twice in $current"
            }
            dict set subckts $current instances $name [list [lindex $words end] [lrange $words 1 end-1]]
        } else {
            error "$path:$number: cannot read '$line'"
        }
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends"
    }
    return $subckts
}

# Flat views keyed block/instance. A net that is a port of its block takes the
# name of the top net it is wired to; any other net is named block/net.
# The reference has no top-level lines, so there every block port is on the top
# net of the same name.
proc reference_flat {blocks} {
    set flat [dict create]
    dict for {block data} $blocks {
        if {$block eq "opamp"} continue
        set ports [dict get $data ports]
        dict for {name instance} [dict get $data instances] {
            lassign $instance cell nets
            dict set flat $block/$name [list $cell [lmap net $nets {
                expr {$net in $ports ? $net : "$block/$net"}
            }]]
        }
    }
    return $flat
}

proc netlist_flat {subckts top} {
    set flat [dict create]
    dict for {name instance} [dict get $subckts $top instances] {
        lassign $instance cell nets
        if {![dict exists $subckts $cell]} {
            dict set flat $top/$name [list $cell $nets]
            continue
        }
        set ports [dict get $subckts $cell ports]
        if {[llength $ports] != [llength $nets]} {
            error "$top/$name: [llength $nets] nets for the [llength $ports] ports of $cell"
        }
        set map [dict create]
        foreach port $ports net $nets {
            dict set map $port $net
        }
        dict for {inner call} [dict get $subckts $cell instances] {
            lassign $call inner_cell inner_nets
            if {[dict exists $subckts $inner_cell]} {
                error "$cell/$inner: calls the block $inner_cell, only one level of blocks is expected"
            }
            dict set flat $cell/$inner [list $inner_cell [lmap net $inner_nets {
                expr {[dict exists $map $net] ? [dict get $map $net] : "$cell/$net"}
            }]]
        }
    }
    return $flat
}

# Every difference between the reference and a netlist of opamp.sch, one line each
proc compare {reference netlist} {
    set blocks [read_reference $reference]
    set subckts [read_netlist $netlist]
    if {![dict exists $subckts opamp]} {
        error "$netlist: no .subckt opamp"
    }
    set differences {}

    # port orders
    dict for {block data} $blocks {
        if {![dict exists $subckts $block]} {
            lappend differences "$block: no .subckt"
            continue
        }
        set wanted [dict get $data ports]
        set got [dict get $subckts $block ports]
        if {$got ne $wanted} {
            lappend differences "$block: ports $got, expected $wanted"
        }
    }

    # each block placed once on the top page
    set calls [lmap instance [dict values [dict get $subckts opamp instances]] {lindex $instance 0}]
    foreach block [dict keys $blocks] {
        if {$block eq "opamp"} continue
        set count [llength [lsearch -all -exact $calls $block]]
        if {$count != 1} {
            lappend differences "opamp: $block placed $count times, expected once"
        }
    }

    # instances
    set wanted [reference_flat $blocks]
    set got [netlist_flat $subckts opamp]
    foreach path [lsort [dict keys $wanted]] {
        if {![dict exists $got $path]} {
            lappend differences "$path: missing"
            continue
        }
        lassign [dict get $wanted $path] cell nets
        lassign [dict get $got $path] got_cell got_nets
        if {$got_cell ne $cell} {
            lappend differences "$path: calls $got_cell, expected $cell"
        } elseif {$got_nets ne $nets} {
            lappend differences "$path: nets $got_nets, expected $nets"
        }
    }
    foreach path [lsort [dict keys $got]] {
        if {![dict exists $wanted $path]} {
            lappend differences "$path: not in the reference"
        }
    }
    return $differences
}

# Pin names of a symbol in the order of its pin boxes
proc symbol_pins {path} {
    return [lmap {line name} [regexp -all -inline -line {^B 5 .*\{name=(\w+) } [slurp $path]] {set name}]
}

# Netlists opamp.sch once for all tests and returns {status message path}
proc netlist_opamp {} {
    set out [file join $::scratch opamp.spice]
    set failed [catch {
        exec [info nameofexecutable] [file join $::root schematic netlist.tcl] \
            -subckt [file join $::root schematic opamp.sch] $out 2>@1
    } said]
    return [list $failed $said $out]
}

proc opamp_netlist {} {
    lassign $::netlisted failed said path
    if {$failed} {
        error "schematic/opamp.sch could not be netlisted: $said"
    }
    return $path
}

# Netlist with one edit, written beside the original
proc edited_netlist {name from to} {
    set text [slurp [opamp_netlist]]
    set edited [string map [list $from $to] $text]
    if {$edited eq $text} {
        error "edit for $name does not apply: '$from' is not in the netlist"
    }
    set path [file join $::scratch $name.spice]
    spit $path $edited
    return $path
}

set netlisted [netlist_opamp]

# the schematic

test opamp-matches-reference {every instance of opamp.sch calls the reference cell on the reference nets, none missing or extra} -body {
    compare $reference [opamp_netlist]
} -result {}

test opamp-ports {the amplifier .subckt has its supply, input, output and trim ports in order} -body {
    lsearch -inline -regexp [split [slurp [opamp_netlist]] \n] {^\.subckt opamp }
} -result {.subckt opamp VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5}

test opamp-trim-open {the trim ports reach no instance yet} -body {
    set nets {}
    dict for {path instance} [netlist_flat [read_netlist [opamp_netlist]] opamp] {
        lappend nets {*}[lindex $instance 1]
    }
    lmap port {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5} {expr {$port in $nets}}
} -result {0 0 0 0 0 0}

test opamp-symbol-pins {the symbol of every reference cell has its pins in the port order the reference gives} -body {
    set differences {}
    dict for {block data} [read_reference $reference] {
        dict for {name instance} [dict get $data instances] {
            lassign $instance cell nets ports
            set path [file join $root schematic primitives $cell.sym]
            if {![file exists $path]} {
                lappend differences "$cell: no symbol, run make symbols"
                continue
            }
            set pins [symbol_pins $path]
            if {$pins ne $ports} {
                lappend differences "$cell: pins $pins, reference $ports"
            }
        }
    }
    lsort -unique $differences
} -result {}

# the comparison itself

test compare-swapped-net {a reference with two nets exchanged on one instance is rejected on that instance} -body {
    compare [file join $cases opamp_reference_swapped.sp] [opamp_netlist]
} -result {{input_stage/Xinput_p: nets FL FR INN INP input_stage/CS VDD, expected FL FR INP INN input_stage/CS VDD}}

test compare-missing-instance {a netlist without one instance is rejected on it} -body {
    compare $reference [edited_netlist missing "Xhelper BHD ML QB VSS opamp_helper\n" ""]
} -result {{folded_cascode/Xhelper: missing}}

test compare-extra-instance {a netlist with an instance the reference lacks is rejected on it} -body {
    compare $reference [edited_netlist extra "Xhelper BHD ML QB VSS opamp_helper\n" \
        "Xhelper BHD ML QB VSS opamp_helper\nXspare ML ML VSS VSS opamp_helper\n"]
} -result {{folded_cascode/Xspare: not in the reference}}

test compare-wrong-cell {an instance calling another cell on the same nets is rejected} -body {
    compare $reference [edited_netlist cell "SW NS VSS VSS opamp_tail_n" "SW NS VSS VSS opamp_tail"]
} -result {{input_stage/Xtail_n: calls opamp_tail, expected opamp_tail_n}}

test compare-top-wiring {a block port wired to another top net is seen on the instances inside} -body {
    compare $reference [edited_netlist top "RP RN OUT output_stage" "RN RP OUT output_stage"]
} -result [list \
    {output_stage/Xclass_ab_n: nets RP BP output_stage/R3 BN VSS, expected RN BP output_stage/R3 BN VSS} \
    {output_stage/Xclass_ab_p: nets RN BN output_stage/R1 BP VDD, expected RP BN output_stage/R1 BP VDD}]

test compare-port-order {a block whose .subckt ports are in another order is rejected} -body {
    compare $reference [edited_netlist order ".subckt output_stage VDD VSS BP BN RP RN OUT" \
        ".subckt output_stage VSS VDD BP BN RP RN OUT"]
} -match glob -result {{output_stage: ports VSS VDD BP BN RP RN OUT, expected VDD VSS BP BN RP RN OUT} *}

test compare-unread-reference {a reference line that is neither a comment nor an instance stops the comparison} -body {
    set path [file join $scratch unread.sp]
    spit $path "[slurp $reference].include prims.inc\n"
    compare $path [opamp_netlist]
} -returnCodes error -match glob -result {*unread.sp:*: cannot read '.include prims.inc'}

test compare-unread-netlist {a netlist card that is no instance, .subckt or .ends stops the comparison} -body {
    compare $reference [edited_netlist card "Xtail_n SW NS VSS VSS opamp_tail_n\n" \
        "Xtail_n SW NS VSS VSS opamp_tail_n\nC1 SW VSS 1p\n"]
} -returnCodes error -match glob -result {*card.spice:*: cannot read 'C1 SW VSS 1p'}

test compare-no-netlist {a netlist that was not written stops the comparison} -body {
    compare $reference [file join $scratch no_such.spice]
} -returnCodes error -match glob -result {couldn't open *no_such.spice*}

# the full netlist written by make

# A tree with opamp.spice and a stand-in netlist for every reference cell, plus one
# cell that nothing calls
proc full_tree {name} {
    set tree [file join $::scratch $name]
    file mkdir [file join $tree build schematic] [file join $tree build cells]
    file copy [opamp_netlist] [file join $tree build schematic opamp.spice]
    set cells [dict create opamp_cm_tracker {DA DB GA GB S B}]
    dict for {block data} [read_reference $::reference] {
        dict for {instance call} [dict get $data instances] {
            lassign $call cell nets ports
            dict set cells $cell $ports
        }
    }
    dict for {cell ports} $cells {
        spit [file join $tree build cells $cell.spice] ".subckt $cell $ports\n.ends $cell\n"
    }
    return $tree
}

proc make_full {tree} {
    set failed [catch {
        exec make -s -f [file join $::root Makefile] -C $tree build/schematic/opamp_full.spice 2>@1
    } said]
    return [list $failed $said]
}

test full-netlist {opamp_full.spice is opamp.spice followed by each called primitive once, and nothing else} -body {
    set tree [full_tree full]
    lassign [make_full $tree] failed said
    if {$failed} {
        error "make failed: $said"
    }
    set text [slurp [file join $tree build schematic opamp_full.spice]]
    set names [lmap line [lsearch -all -inline -regexp [split $text \n] {^\.subckt }] {lindex $line 1}]

    set wanted [dict keys [read_reference $reference]]
    dict for {block data} [read_reference $reference] {
        dict for {instance call} [dict get $data instances] {
            lappend wanted [lindex $call 0]
        }
    }
    set opamp [slurp [opamp_netlist]]
    list [expr {[string first $opamp $text] > 0}] [expr {[lsort $names] eq [lsort -unique $wanted]}] \
        [expr {"opamp_cm_tracker" in $names}]
} -result {1 1 0}

test full-netlist-missing-cell {a called primitive without its netlist fails make and leaves no opamp_full.spice} -body {
    set tree [full_tree incomplete]
    file delete [file join $tree build cells opamp_helper.spice]
    lassign [make_full $tree] failed said
    list $failed [string match {*opamp_helper is neither a .subckt here nor a netlist*} $said] \
        [file exists [file join $tree build schematic opamp_full.spice]]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
