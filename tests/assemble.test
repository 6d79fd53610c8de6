# schematic/assemble.tcl on a small amplifier netlist and its extracted cells
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root schematic assemble.tcl]
set cases [file join $root tests cases assemble]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] assemble_test_[pid]]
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

# Runs the script and returns the assembled netlist. A failed run is an error
# carrying the script's message.
proc assemble {args} {
    set out [file join $::scratch assembled.spice]
    file delete $out
    set options [dict create -netlist [file join $::cases opamp_full.spice] -cells [file join $::cases extracted] -out $out]
    foreach {key value} $args {
        dict set options $key $value
    }
    set words {}
    dict for {key value} $options {
        if {$value eq "-"} continue
        lappend words $key
        if {$value ne ""} { lappend words $value }
    }
    if {[catch {exec [info nameofexecutable] $::script {*}$words 2>@1} said]} {
        regsub {\n?child process exited abnormally$} $said {} said
        error $said
    }
    return [slurp $out]
}

# The cards of one .subckt of a netlist text
proc body {text name} {
    set lines [split $text \n]
    set first [lsearch -glob $lines ".subckt $name *"]
    set last [lsearch -exact $lines ".ends $name"]
    if {$first < 0 || $last < $first} {
        error "no .subckt $name"
    }
    return [lrange $lines $first+1 $last-1]
}

# A copy of the case inputs in the scratch folder, one file edited by a string map
proc edited {file map} {
    set copy [file join $::scratch edited]
    file delete -force $copy
    file copy [file join $::cases] $copy
    set path [file join $copy $file]
    spit $path [string map $map [slurp $path]]
    return $copy
}

# assembled netlist

test assemble-names {every .subckt and every call of one takes the suffix} -body {
    set text [assemble -probe ""]
    set names [lmap line [lsearch -all -inline -glob [split $text \n] ".subckt *"] {lindex $line 1}]
    # device lines end with their parameters, calls with the subcircuit
    set calls {}
    foreach line [lsearch -all -inline -glob [split $text \n] X*] {
        if {[string first = [lindex $line end]] < 0} { lappend calls [lindex $line end] }
    }
    list $names [lsort -unique $calls]
} -result {{opamp_prims bias_prims input_stage_prims folded_cascode_prims output_stage_prims opamp_helper_prims opamp_helper_cap_prims opamp_npn_mirror_prims} {bias_prims folded_cascode_prims input_stage_prims opamp_helper_cap_prims opamp_helper_prims opamp_npn_mirror_prims output_stage_prims}}

test assemble-bodies {a primitive's body is its extracted netlist, not the schematic's} -body {
    body [assemble] opamp_helper_cap_prims
} -result {{X0 TA BOT cap_cmim l=10u w=10u} {X1 BOT BOT cap_cmim l=10u w=10u} {Cw0 BOT TA 1.82124e-14}}

test assemble-selft {every npn13g2 line gets selft=0, also the one extracted with selft=1} -body {
    body [assemble] opamp_npn_mirror_prims
} -result {{X0 CA B EA SUB npn13g2 nx=1 selft=0} {X1 CA B EA SUB npn13g2 nx=1 selft=0} {Cw0 CA B 1.5e-15}}

test assemble-probe {the probe moves the helper's gate and its capacitor's pin from ML to HG} -body {
    body [assemble -probe ""] folded_cascode_prims
} -result {{Xhelper VDD HG QB VSS opamp_helper_prims} {Xhelper_cap HG QB opamp_helper_cap_prims} {Xnpn_mirror FL ML QB VSS opamp_npn_mirror_prims} {Rload ML VDD 100k} {vhinj ML HN dc 0 ac 0} {vhy HN HG 0} {ihinj VSS HN dc 0 ac 0}}

test assemble-no-probe {without -probe the helper stays on ML} -body {
    body [assemble] folded_cascode_prims
} -result {{Xhelper VDD ML QB VSS opamp_helper_prims} {Xhelper_cap ML QB opamp_helper_cap_prims} {Xnpn_mirror FL ML QB VSS opamp_npn_mirror_prims} {Rload ML VDD 100k}}

# refusals

test assemble-missing-cell {a primitive without an extracted netlist fails} -body {
    set cells [edited opamp_full.spice {}]
    file delete [file join $cells extracted opamp_helper_cap.spice]
    assemble -cells [file join $cells extracted]
} -returnCodes error -match glob -result {*opamp_helper_cap.spice: no extracted netlist of opamp_helper_cap*}

test assemble-ports {extracted ports in another order than the schematic's fail} -body {
    set cells [edited extracted/opamp_helper.spice {{.subckt opamp_helper D G S B} {.subckt opamp_helper G D S B}}]
    assemble -cells [file join $cells extracted]
} -returnCodes error -match glob -result {*ports {G D S B} differ from the schematic's {D G S B}*}

test assemble-no-ends {a .subckt without .ends fails} -body {
    set cells [edited opamp_full.spice {".ends opamp_npn_mirror" ""}]
    assemble -netlist [file join $cells opamp_full.spice]
} -returnCodes error -match glob -result {*.subckt opamp_npn_mirror has no .ends*}

test assemble-no-helper {a folded cascode without Xhelper cannot be probed} -body {
    set cells [edited opamp_full.spice {"Xhelper VDD ML QB VSS opamp_helper\n" ""}]
    assemble -netlist [file join $cells opamp_full.spice] -probe ""
} -returnCodes error -match glob -result {*0 instances Xhelper, expected one*}

test assemble-two-helpers {a folded cascode with two Xhelper cannot be probed} -body {
    set cells [edited opamp_full.spice {"Xhelper VDD ML QB VSS opamp_helper\n" "Xhelper VDD ML QB VSS opamp_helper\nXhelper VDD ML QB VSS opamp_helper\n"}]
    assemble -netlist [file join $cells opamp_full.spice] -probe ""
} -returnCodes error -match glob -result {*2 instances Xhelper, expected one*}

test assemble-unknown-option {an unknown option fails} -body {
    assemble -bogus 1
} -returnCodes error -result {assemble: unknown option -bogus}

test assemble-no-out {a run without -out fails} -body {
    assemble -out -
} -returnCodes error -result {assemble: -out is needed}

file delete -force $scratch
cleanupTests
