# The helper loop's second simulation: its tolerances and its edit of the assembly
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches helper_check.tcl]

set gate {cross 2.7216e7 margin 61.36}

test agree {equal figures pass} -body {
    compare $gate $gate
} -result {}

test crossing-past {3.1 % apart fails either way} -body {
    list [compare $gate [dict replace $gate cross 2.8060e7]] [compare [dict replace $gate cross 2.8060e7] $gate]
} -result {{{crossing differs by 3.0 %}} {{crossing differs by 3.1 %}}}

test crossing-within {2.9 % apart passes} -body {
    compare [dict replace $gate cross 2.8005e7] $gate
} -result {}

test margin-past {2.01 degrees apart fails either way} -body {
    list [compare $gate [dict replace $gate margin 59.35]] [compare [dict replace $gate margin 59.35] $gate]
} -result {{{margin differs by 2.01 deg}} {{margin differs by 2.01 deg}}}

test margin-within {1.99 degrees apart passes} -body {
    compare $gate [dict replace $gate margin 63.35]
} -result {}

test margin-missing {a figure without a number fails} -body {
    compare $gate {cross 2.7e7 margin nan}
} -returnCodes error -result {helper_check: no number for margin}

test crossing-none {a crossing of zero fails} -body {
    compare {cross 0 margin 60} $gate
} -returnCodes error -result {helper_check: a crossing of 0 Hz}

# A folded_cascode_prims as the assembly writes it
set assembly [join {
    ".subckt folded_cascode_prims VDD VSS ML QB FL"
    "Xhelper BHD HG QB VSS opamp_helper_prims"
    "Xnpn_mirror FL FR QB EA EB VSS opamp_npn_mirror_prims"
    "Xhelper_cap HG QB opamp_helper_cap_prims"
    "vhinj ML HN dc 0 ac 0"
    "vhy HN HG 0"
    "ihinj VSS HN dc 0 ac 0"
    ".ends folded_cascode_prims"
    ""} \n]

test base-break {the helper's source and the capacitor move to QS, the mirror stays on QB} -body {
    set lines [split [base_break $::assembly] \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lrange $lines 7 10]
} -result {{Xhelper BHD HG QS VSS opamp_helper_prims} {Xnpn_mirror FL FR QB EA EB VSS opamp_npn_mirror_prims} {Xhelper_cap HG QS opamp_helper_cap_prims} {{vqinj QS QN dc 0 ac 0} {vqy QN QB 0} {iqinj VSS QN dc 0 ac 0} {.ends folded_cascode_prims}}}

test base-break-no-block {a netlist without folded_cascode_prims fails} -body {
    base_break [string map {folded_cascode_prims folded_cascode} $::assembly]
} -returnCodes error -result {helper_check: no .subckt folded_cascode_prims}

test base-break-wrong-source {a helper whose source is not on QB fails} -body {
    base_break [string map {"HG QB VSS" "HG QX VSS"} $::assembly]
} -returnCodes error -result {helper_check: the helper's source is on QX, not QB}

test base-break-no-capacitor {an assembly without the helper capacitor fails} -body {
    base_break [string map {"Xhelper_cap HG QB opamp_helper_cap_prims\n" ""} $::assembly]
} -returnCodes error -result {helper_check: expected Xhelper, Xhelper_cap and the probe vhinj in folded_cascode_prims}

cleanupTests
