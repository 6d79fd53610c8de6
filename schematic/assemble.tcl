# Writes the amplifier assembled from the primitives' extracted netlists, run by tclsh
#
# The blocks come from the schematic's netlist, and every primitive's body is
# replaced by what `signoff extract` wrote for that cell. Every subcircuit name
# takes a suffix, so the copy can sit in a deck beside the schematic that signoff
# supplies. Magic's netlists carry the kit's default selft=1 on npn13G2, so each
# npn13G2 line gets selft=0 as in the schematic (plan change D7). With -cells ""
# every primitive keeps the body it has in the netlist, which gives a probe copy
# of the schematic itself.
#
# With -probe, a double-injection probe breaks the base-current helper's loop
# at its gate: the helper's gate and its capacitor move to HG, with vhinj from
# ML to HN, vhy from HN to HG and ihinj into HN, all at zero until a bench
# alters their AC magnitudes.
#
#   tclsh schematic/assemble.tcl -netlist build/schematic/opamp_full.spice \
#       -cells build/extracted -suffix _prims -probe -out build/schematic/opamp_prims.spice

namespace eval ondril::assemble {
    variable blocks {opamp bias input_stage folded_cascode output_stage}
}

# .subckt blocks of a netlist, in order: a list of {name ports lines}, where
# lines are the cards between .subckt and .ends
proc ondril::assemble::subckts {path} {
    if {[catch {open $path} in]} {
        error "$path: cannot read the netlist"
    }
    set text [read $in]
    close $in
    regsub -all {\n\+} $text { } text

    set found {}
    set open ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            if {$open ne ""} {
                error "$path: .subckt [lindex $words 1] starts inside [lindex $open 0]"
            }
            if {[llength $words] < 3} {
                error "$path: .subckt line without ports: $line"
            }
            set open [list [lindex $words 1] [lrange $words 2 end] {}]
            continue
        }
        if {$card eq ".ends"} {
            if {$open eq ""} {
                error "$path: .ends outside a .subckt"
            }
            lappend found $open
            set open ""
            continue
        }
        if {$open ne "" && [llength $words] && [string index $card 0] ne "*"} {
            lset open 2 [concat [lindex $open 2] [list [join $words]]]
        }
    }
    if {$open ne ""} {
        error "$path: .subckt [lindex $open 0] has no .ends"
    }
    return $found
}

# The extracted body of one primitive, its ports checked against the schematic's
proc ondril::assemble::extracted {dir cell ports} {
    set path [file join $dir $cell.spice]
    if {![file exists $path]} {
        error "$path: no extracted netlist of $cell (signoff extract signoff/primitives.toml $cell)"
    }
    set subckts [ondril::assemble::subckts $path]
    if {[llength $subckts] != 1} {
        error "$path: [llength $subckts] .subckt blocks, expected one"
    }
    lassign [lindex $subckts 0] name extracted_ports lines
    if {$name ne $cell} {
        error "$path: .subckt $name does not name the cell $cell"
    }
    if {$extracted_ports ne $ports} {
        error "$path: ports {$extracted_ports} differ from the schematic's {$ports}"
    }
    if {![llength $lines]} {
        error "$path: $cell has no devices"
    }
    set body {}
    foreach line $lines {
        if {[regexp -nocase {\mnpn13g2\M} $line]} {
            if {[regexp -nocase {\mselft\s*=} $line]} {
                regsub -nocase {\mselft\s*=\s*\S+} $line {selft=0} line
            } else {
                append line " selft=0"
            }
        }
        lappend body $line
    }
    return $body
}

# The helper's gate and every other pin of a helper instance (Xhelper_*) on the
# same net moved to HG, and the probe put between that net and HG
proc ondril::assemble::probe {lines ports_of} {
    set helpers [lsearch -all -regexp $lines {(?i)^xhelper\s}]
    if {[llength $helpers] != 1} {
        error "folded_cascode: [llength $helpers] instances Xhelper, expected one"
    }
    set words [lindex $lines [lindex $helpers 0]]
    set cell [lindex $words end]
    if {![dict exists $ports_of $cell]} {
        error "folded_cascode: Xhelper calls $cell, which is not in the netlist"
    }
    set gate [lsearch -exact [dict get $ports_of $cell] G]
    if {$gate < 0} {
        error "folded_cascode: $cell has no port G"
    }
    if {[llength $words] - 2 != [llength [dict get $ports_of $cell]]} {
        error "folded_cascode: Xhelper has [expr {[llength $words] - 2}] nets for the [llength [dict get $ports_of $cell]] ports of $cell"
    }
    set driven [lindex $words $gate+1]
    if {$driven in {HG HN}} {
        error "folded_cascode: the helper's gate is already on $driven"
    }

    set probed {}
    foreach line $lines {
        set words [split $line " "]
        if {[regexp -nocase {^xhelper(_\w+)?$} [lindex $words 0]]} {
            for {set i 1} {$i < [llength $words] - 1} {incr i} {
                if {[lindex $words $i] eq $driven} {
                    lset words $i HG
                }
            }
        }
        lappend probed [join $words " "]
    }
    lappend probed "vhinj $driven HN dc 0 ac 0" "vhy HN HG 0" "ihinj VSS HN dc 0 ac 0"
    return $probed
}

proc ondril::assemble::write {netlist cells suffix probe out} {
    variable blocks
    set subckts [ondril::assemble::subckts $netlist]
    set names [lmap subckt $subckts {lindex $subckt 0}]
    foreach block $blocks {
        if {$block ni $names} {
            error "$netlist: no .subckt $block"
        }
    }
    set ports_of [dict create]
    foreach subckt $subckts {
        lassign $subckt name ports
        if {[dict exists $ports_of $name]} {
            error "$netlist: .subckt $name is defined twice"
        }
        dict set ports_of $name $ports
    }

    if {$cells eq ""} {
        set text [list "* generated by schematic/assemble.tcl from [file tail $netlist] with its own primitives, do not edit"]
    } else {
        set text [list "* generated by schematic/assemble.tcl from [file tail $netlist] and the extracted netlists in $cells, do not edit"]
    }
    set primitives 0
    foreach subckt $subckts {
        lassign $subckt name ports lines
        if {$name in $blocks} {
            if {$probe && $name eq "folded_cascode"} {
                set lines [ondril::assemble::probe $lines $ports_of]
            }
        } elseif {[string match opamp_* $name]} {
            if {$cells ne ""} {
                set lines [ondril::assemble::extracted $cells $name $ports]
            }
            incr primitives
        } else {
            error "$netlist: .subckt $name is neither a block nor a primitive cell opamp_*"
        }

        # calls of the netlist's own subcircuits take the suffix
        set renamed {}
        foreach line $lines {
            set words [split $line " "]
            if {[string match -nocase x* [lindex $words 0]] && [dict exists $ports_of [lindex $words end]]} {
                lset words end [lindex $words end]$suffix
            }
            lappend renamed [join $words " "]
        }
        lappend text "" ".subckt $name$suffix [join $ports]" {*}$renamed ".ends $name$suffix"
    }
    if {!$primitives} {
        error "$netlist: no primitive cell opamp_* to replace"
    }

    file mkdir [file dirname $out]
    set file [open $out.tmp w]
    puts $file [join $text \n]
    close $file
    file rename -force $out.tmp $out
    return $primitives
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist build/schematic/opamp_full.spice
    set cells build/extracted
    set suffix _prims
    set probe 0
    set out ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set key [lindex $argv $i]
        switch -- $key {
            -netlist - -cells - -suffix - -out {
                if {$i + 1 >= [llength $argv]} {
                    puts stderr "assemble: $key needs a value"
                    exit 1
                }
                set [string range $key 1 end] [lindex $argv [incr i]]
            }
            -probe { set probe 1 }
            default {
                puts stderr "assemble: unknown option $key"
                exit 1
            }
        }
    }
    if {$out eq ""} {
        puts stderr "assemble: -out is needed"
        exit 1
    }
    if {![regexp {^_[a-z0-9_]+$} $suffix]} {
        puts stderr "assemble: suffix '$suffix' must start with _ and hold only lower-case letters, digits and _"
        exit 1
    }
    if {[catch {ondril::assemble::write $netlist $cells $suffix $probe $out} result]} {
        puts stderr "assemble: $result"
        exit 1
    }
    if {$cells eq ""} {
        puts "assemble: $result primitives kept in $out"
    } else {
        puts "assemble: $result primitives replaced by their extracted netlists in $out"
    }
}
