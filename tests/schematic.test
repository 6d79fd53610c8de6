# Tests of schematic/symbols.tcl and schematic/netlist.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases schematic]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] schematic_test_[pid]]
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

# Runs one of our scripts and returns its exit status and what it printed
proc script {name args} {
    set failed [catch {
        exec [info nameofexecutable] [file join $::root schematic $name.tcl] {*}$args 2>@1
    } said options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$name.tcl did not run: $said"
        }
        set status [lindex $code end]
        regsub {\n?child process exited abnormally$} $said {} said
    }
    return [list $status $said]
}

proc netlist {args} {
    return [script netlist {*}$args]
}

proc instance_lines {path} {
    return [lsearch -all -inline -regexp [split [slurp $path] \n] {^X}]
}

proc cards {path} {
    return [lsearch -all -inline -regexp -not [split [slurp $path] \n] {^\s*(\*|$)}]
}

# A folder of its own holding copies of the case netlists
proc cell_copies {name} {
    set dir [file join $::scratch $name cells]
    file mkdir $dir
    foreach path [glob -directory [file join $::cases cells] *.spice] {
        file copy $path $dir
    }
    return $dir
}

# Symbols written from the case netlists into a folder of their own
proc case_symbols {name} {
    set cells [cell_copies $name]
    set out [file join $::scratch $name symbols]
    lassign [script symbols -cells $cells -out $out] status said
    if {$status} {
        error "symbols.tcl failed: $said"
    }
    return [list $cells $out]
}

# netlisting

test netlist-deck-instances {every primitive and the nested block is called with its ports in .subckt order} -body {
    set out [file join $scratch deck top.spice]
    lassign [netlist [file join $cases top.sch] $out] status said
    list $status [instance_lines $out]
} -result {0 {{X1 OUTA OUTB IREF INN TAIL VDD opamp_input_p} {X2 OUTA OUTB OUT opamp_miller_cap} {X3 VDD IREF TAIL case_bias} {X1 IREF IOUT VDD VDD opamp_tail}}}

test netlist-deck-form {a deck opens with its title line, keeps the control block and closes with .end} -body {
    set out [file join $scratch form top.spice]
    netlist [file join $cases top.sch] $out
    set lines [split [slurp $out] \n]
    list [string match {\*\* sch_path: *top.sch} [lindex $lines 0]] \
        [expr {".control" in $lines}] [expr {".endc" in $lines}] [lindex [cards $out] end]
} -result {1 1 1 .end}

test netlist-nested-block {the block below its own .sym is written as a .subckt with the ports in symbol order} -body {
    set out [file join $scratch nested top.spice]
    netlist [file join $cases top.sch] $out
    lsearch -all -inline [cards $out] {.subckt *}
} -result {{.subckt case_bias VDD IREF IOUT}}

test netlist-subckt {-subckt writes the block itself as a .subckt, ports in the order of its .sym} -body {
    set out [file join $scratch subckt case_bias.spice]
    lassign [netlist -subckt [file join $cases case_bias.sch] $out] status
    set cards [cards $out]
    list $status [lindex $cards 0] [lindex $cards end] [expr {".end" in $cards}]
} -result {0 {.subckt case_bias VDD IREF IOUT} .ends 0}

test netlist-subckt-no-ports {-subckt on a schematic with no ipin, opin or iopin fails} -body {
    netlist -subckt [file join $cases top.sch] [file join $scratch noports top.spice]
} -match glob -result "1 {netlist: *top.sch: .subckt top has no ports*}"

test netlist-generated-symbol {a symbol written by symbols.tcl netlists its pins in .subckt order} -body {
    lassign [case_symbols generated] cells symbols
    set out [file join $scratch generated generated.spice]
    lassign [netlist -library $symbols [file join $cases generated.sch] $out] status said
    list $status [instance_lines $out]
} -result {0 {{X1 BIAS OUT DEGEN_R DEGEN_O VSS opamp_case_mirror}}}

test netlist-missing-symbol {a symbol that is not on the library path fails with the IS MISSING line} -body {
    netlist [file join $cases missing.sch] [file join $scratch missing missing.spice]
} -match glob -result "1 {netlist: *missing.sch: 1 symbol(s) not found on the library path\n*X2 -  opamp_no_such_cell  IS MISSING*}"

test netlist-missing-schematic {a schematic that does not exist fails and is named} -body {
    netlist [file join $cases no_such.sch] [file join $scratch absent no_such.spice]
} -match glob -result "1 {netlist: *no_such.sch: no such schematic}"

test netlist-missing-block-schematic {a subcircuit symbol without its schematic fails, though xschem exits 0} -body {
    set dir [file join $scratch orphan]
    file mkdir $dir
    file copy [file join $cases top.sch] [file join $cases case_bias.sym] $dir
    netlist [file join $dir top.sch] [file join $dir top.spice]
} -match glob -result "1 {netlist: *orphan/top.sch: xschem could not open *orphan/case_bias.sch}"

test netlist-failed-output-removed {a failed run leaves no netlist behind, neither its own nor an earlier one} -body {
    set out [file join $scratch stale missing.spice]
    file mkdir [file dirname $out]
    spit $out ".end\n"
    list [lindex [netlist [file join $cases missing.sch] $out] 0] [file exists $out]
} -result {1 0}

# symbols

test symbols-text {a symbol is a primitive subcircuit call whose pins follow the .subckt line} -body {
    lassign [case_symbols text] cells symbols
    set lines [split [slurp [file join $symbols opamp_case_pair.sym]] \n]
    list [lindex $lines 1] [lrange $lines 4 7] [regexp -all -inline {name=\w+ dir=inout} [join $lines \n]]
} -result [list \
    {* generated by schematic/symbols.tcl from the .subckt line of opamp_case_pair.spice, do not edit} \
    [list "K {type=primitive" {format="@name @pinlist @symname"} {template="name=X1"} "\}"] \
    {{name=DA dir=inout} {name=DB dir=inout} {name=GA dir=inout} {name=GB dir=inout} {name=S dir=inout} {name=B dir=inout}}]

test symbols-check-clean {-check passes on symbols just written} -body {
    lassign [case_symbols clean] cells symbols
    script symbols -check -cells $cells -out $symbols
} -result {0 {}}

test symbols-check-tampered {-check fails on a symbol edited by hand} -body {
    lassign [case_symbols tampered] cells symbols
    set path [file join $symbols opamp_case_mirror.sym]
    spit $path [string map {{name=SR dir=inout} {name=SO dir=inout}} [slurp $path]]
    script symbols -check -cells $cells -out $symbols
} -match glob -result "1 {*opamp_case_mirror.sym: differs from its netlist in *}"

test symbols-check-no-subckt {-check fails on a netlist with no .subckt line} -body {
    lassign [case_symbols garbled] cells symbols
    file copy [file join $cases no_subckt.spice] [file join $cells opamp_case_broken.spice]
    script symbols -check -cells $cells -out $symbols
} -match glob -result "2 {symbols: *opamp_case_broken.spice: no .subckt line}"

test symbols-check-missing {-check fails when a netlist has no symbol, or a symbol no netlist} -body {
    lassign [case_symbols missing] cells symbols
    file delete [file join $symbols opamp_case_pair.sym]
    file delete [file join $cells opamp_case_mirror.spice]
    lindex [script symbols -check -cells $cells -out $symbols] 0
} -result 1

test symbols-no-netlists {a folder without opamp_ netlists fails instead of checking nothing} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    script symbols -check -cells $empty -out $empty
} -match glob -result "2 {symbols: no opamp_*.spice in *empty, run make cells first}"

test symbols-write-removes-stale {writing removes the symbol of a cell that has no netlist any more} -body {
    lassign [case_symbols stale] cells symbols
    file delete [file join $cells opamp_case_pair.spice]
    script symbols -cells $cells -out $symbols
    lmap path [glob -directory $symbols *.sym] {file tail $path}
} -result opamp_case_mirror.sym

file delete -force $scratch
cleanupTests
