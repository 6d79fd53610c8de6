# Second simulation of the helper loop's margin at tt, 27 C and 1.65 V, on the
# amplifier assembled from the extracted primitives: the double-injection probe
# at the helper's gate, as the loop bench's post script runs it, against the same
# loop broken at the mirror's base node QB. A loop's return ratio does not depend
# on where it is broken, so both must agree: crossing within 3 %, margin within
# 2 degrees.
#
#   tclsh benches/helper_check.tcl [-netlist build/schematic/opamp_prims.spice]
#       [-nodesets build/benches/nodeset_prims.inc] [-work build/helper_check]

proc fail {message} {
    puts stderr "helper_check: $message"
    exit 1
}

source [file join [file dirname [file dirname [file normalize [info script]]]] tech ngspice.tcl]

# The assembly with a second probe between the helper's source and QB: the
# helper's source and the capacitor's bottom plate move to QS
proc base_break {text} {
    set start [string first ".subckt folded_cascode_prims " $text]
    set end [string first ".ends folded_cascode_prims" $text $start]
    if {$start < 0 || $end < 0} {
        error "helper_check: no .subckt folded_cascode_prims"
    }
    set block [string range $text $start $end-1]
    set lines [split $block \n]
    set moved 0
    set probe 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set words [split [lindex $lines $i] " "]
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^xhelper$} {
                if {[lindex $words 3] ne "QB"} {
                    error "helper_check: the helper's source is on [lindex $words 3], not QB"
                }
                lset words 3 QS
                incr moved
            }
            {^xhelper_cap$} {
                if {[lindex $words 2] ne "QB"} {
                    error "helper_check: the helper capacitor's bottom plate is on [lindex $words 2], not QB"
                }
                lset words 2 QS
                incr moved
            }
            {^vhinj$} { incr probe }
        }
        lset lines $i [join $words " "]
    }
    if {$moved != 2 || $probe != 1} {
        error "helper_check: expected Xhelper, Xhelper_cap and the probe vhinj in folded_cascode_prims"
    }
    set lines [lrange $lines 0 end-1]
    lappend lines "vqinj QS QN dc 0 ac 0" "vqy QN QB 0" "iqinj VSS QN dc 0 ac 0" ""
    return [string replace $text $start $end-1 [join $lines \n]]
}

# Control lines of one double injection: crossing and margin of the return ratio
proc injection {name voltage sense current driver input} {
    set prefix x2.xfolded_cascode
    return [list "alter v.$prefix.$voltage acmag=1" "ac dec 100 100k 1g" \
        "let tv = -v($prefix.$driver)/v($input)" "set voltage_plot = \$curplot" \
        "alter v.$prefix.$voltage acmag=0" "alter i.$prefix.$current acmag=1" "ac dec 100 100k 1g" \
        "let ti = -i(v.$prefix.$voltage)/i(v.$prefix.$sense)" \
        "let tv = {\$voltage_plot}.tv" "let t = (tv*ti - 1)/(tv + ti + 2)" \
        "alter i.$prefix.$current acmag=0" \
        "let mag = db(t)" "let phase = 180/pi*cph(t)" \
        "meas ac ${name}_cross when mag=0 fall=1" "meas ac ${name}_phase find phase at=${name}_cross" \
        "let ${name}_margin = ${name}_phase + 180 - 360*floor((${name}_phase + 360)/360)" \
        "print ${name}_cross ${name}_margin"]
}

# Past the tolerances: 3 % of crossing, 2 degrees of margin
proc compare {gate base} {
    foreach figures [list $gate $base] {
        foreach key {cross margin} {
            if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]] || [regexp -nocase {nan|inf} [dict get $figures $key]]} {
                error "helper_check: no number for $key"
            }
        }
        if {[dict get $figures cross] <= 0} {
            error "helper_check: a crossing of [dict get $figures cross] Hz"
        }
    }
    set crossing [expr {abs([dict get $gate cross] / [dict get $base cross] - 1)}]
    set margin [expr {abs([dict get $gate margin] - [dict get $base margin])}]
    set problems {}
    if {$crossing > 0.03} { lappend problems [format "crossing differs by %.1f %%" [expr {100 * $crossing}]] }
    if {$margin > 2.0} { lappend problems [format "margin differs by %.2f deg" $margin] }
    return $problems
}

proc run {netlist nodesets work} {
    foreach path [list $netlist $nodesets] {
        if {![file isfile $path]} {
            fail "no file $path (make schematic)"
        }
    }
    set in [open $netlist]
    set text [read $in]
    close $in
    if {[catch {base_break $text} text]} {
        fail $text
    }
    file mkdir $work
    set copy [file join [file normalize $work] opamp_prims_base.spice]
    set out [open $copy w]
    puts -nonewline $out $text
    close $out

    set lines [list "* helper loop broken at the helper's gate and at the mirror's base node" \
        {*}[ngspice::typical] ".temp 27" ".include $copy" ".include [file normalize $nodesets]" ".option rshunt=1e12" \
        "X2 VDD 0 INP OUT OUT 0 0 0 0 0 TRIM5 opamp_prims" "cl OUT 0 50p" "rl OUT mid 20k" \
        "vdd VDD 0 3.3" "vinp INP 0 1.65" "vtrim TRIM5 0 1.08" "vmid mid 0 1.65" \
        ".control" "optran 1 1 1 0 0 0" "op" \
        {*}[injection gate vhinj vhy ihinj ml x2.xfolded_cascode.hg] \
        {*}[injection base vqinj vqy iqinj qs x2.qb] ".endc" ".end"]
    if {[catch {ngspice::values [ngspice::run $work base_break [join $lines \n]]} values]} {
        fail $values
    }
    set figures {}
    foreach name {gate base} {
        set one {}
        foreach key {cross margin} {
            if {![dict exists $values ${name}_$key]} {
                fail "the run printed no ${name}_$key (see $work/base_break/run.log)"
            }
            dict set one $key [dict get $values ${name}_$key]
        }
        lappend figures $one
    }
    lassign $figures gate base
    puts [format "helper_check: at the gate %.4g MHz, %.2f deg; at the base node %.4g MHz, %.2f deg" \
        [expr {[dict get $gate cross] / 1e6}] [dict get $gate margin] [expr {[dict get $base cross] / 1e6}] [dict get $base margin]]
    if {[catch {compare $gate $base} problems]} {
        fail $problems
    }
    if {[llength $problems]} {
        fail [join $problems "; "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist build/schematic/opamp_prims.spice
    set nodesets build/benches/nodeset_prims.inc
    set work build/helper_check
    foreach {key value} $argv {
        switch -- $key {
            -netlist { set netlist $value }
            -nodesets { set nodesets $value }
            -work { set work $value }
            default { fail "unknown option $key" }
        }
    }
    run $netlist $nodesets $work
}
