# Second simulation of the loop bench at tt, 27 C and 1.65 V: the open-loop gain
# with DC feedback through a large inductor, against the Middlebrook probe of
# benches/loop.sch. Gain within 1 dB, crossing within 5 %, phase within 3 degrees.
#
#   tclsh benches/loop_check.tcl [-netlist build/schematic/opamp_full.spice] [-work build/loop_check]

proc fail {message} {
    puts stderr "loop_check: $message"
    exit 1
}

source [file join [file dirname [file dirname [file normalize [info script]]]] tech ngspice.tcl]

proc measure {work name lines} {
    if {[catch {ngspice::values [ngspice::run $work $name [join $lines \n]]} values]} {
        fail $values
    }
    foreach key {g10 cross phase_cross} {
        if {![dict exists $values $key]} {
            fail "$name printed no $key (see $work/$name/run.log)"
        }
    }
    return $values
}

# Figures from one deck: gain at 10 Hz, 0 dB crossing and the phase there
proc measures {} {
    return [list "let mag = db(t)" "let phase = 180/pi*cph(t)" "meas ac g10 find mag at=10" \
        "meas ac cross when mag=0" "meas ac phase_cross find phase at=cross"]
}

# Differences past the tolerances: 1 dB of gain, 5 % of crossing, 3 degrees
proc compare {middlebrook inductor} {
    foreach figures [list $middlebrook $inductor] {
        foreach key {g10 cross phase_cross} {
            if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]] || [regexp -nocase {nan|inf} [dict get $figures $key]]} {
                error "loop_check: no number for $key"
            }
        }
    }
    if {[dict get $inductor cross] <= 0} {
        error "loop_check: the open-loop run has no crossing"
    }
    set gain [expr {abs([dict get $middlebrook g10] - [dict get $inductor g10])}]
    set crossing [expr {abs([dict get $middlebrook cross] / [dict get $inductor cross] - 1)}]
    set phase [expr {abs([dict get $middlebrook phase_cross] - [dict get $inductor phase_cross])}]
    set problems {}
    if {$gain > 1.0} { lappend problems [format "gain differs by %.2f dB" $gain] }
    if {$crossing > 0.05} { lappend problems [format "crossing differs by %.1f %%" [expr {100 * $crossing}]] }
    if {$phase > 3.0} { lappend problems [format "phase differs by %.2f deg" $phase] }
    return $problems
}

# The benches' nodesets moved to the second amplifier X2 of the open-loop run
proc second_copy {root work} {
    set in [open [file join $root build benches nodeset.inc]]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split $text \n] {
        if {[string match {.param h_x1_*} $line] || [string match {.nodeset v(x1.*} $line]} {
            lappend lines [string map {x1. x2. h_x1_ h_x2_} $line]
        }
    }
    if {[llength $lines] < 20} {
        fail "only [llength $lines] nodeset lines in build/benches/nodeset.inc"
    }
    file mkdir $work
    set path [file normalize [file join $work nodeset_x2.inc]]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

proc run {netlist work} {
    if {![file exists $netlist]} {
        fail "no netlist $netlist"
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set header [list {*}[ngspice::typical] ".include [file normalize $netlist]" ".include [file join $root build benches nodeset.inc]" \
        ".option rshunt=1e12 itl1=1000" ".temp 27" ".nodeset v(out)=1.65" \
        "vdd VDD 0 3.3" "vtrim TRIM5 0 1.08" "rl OUT mid 20k" "cl OUT 0 50p" "vmid mid 0 1.65"]

    # Middlebrook probe, as in the loop bench: voltage injection, then current
    # injection at the same operating point
    set probe [list "* loop gain by Middlebrook injection" {*}$header \
        "vinp INP 0 1.65" "X1 VDD 0 INP FB OUT 0 0 0 0 0 TRIM5 opamp" "vinj OUT N dc 0 ac 1" "iinj 0 N dc 0 ac 0" "vy N FB 0" \
        ".control" "ac dec 20 1 100meg" "let tv = -v(out)/v(fb)" "set voltage_plot = \$curplot" \
        "alter vinj acmag=0" "alter iinj acmag=1" "ac dec 20 1 100meg" \
        "let ti = -i(vinj)/i(vy)" "let tv = \{\$voltage_plot\}.tv" "let t = (tv*ti - 1)/(tv + ti + 2)" {*}[measures] \
        "print g10 cross phase_cross" ".endc" ".end"]
    set middlebrook [measure $work probe $probe]

    # open loop: 1 GH from OUT to INN closes the loop at DC only, and 1 F drives
    # INN. A second amplifier, held at the same operating point by a DC-only
    # servo on its INP, puts its INN on OUT as the follower's own INN would.
    # Since the folding-node clamps, Newton's method only converges here when
    # the nets around the two inductors start at 1.65 V too (review K6).
    set open [list "* open-loop gain with DC feedback through an inductor" {*}$header \
        "vinp INP 0 1.65" "X1 VDD 0 INP INN OUT 0 0 0 0 0 TRIM5 opamp" "lfeedback OUT INN 1g" "cdrive INN DRIVE 1" \
        "vdrive DRIVE 0 dc 0 ac 1" \
        ".include [second_copy $root $work]" ".nodeset v(out2)=1.65" \
        ".nodeset v(inn)=1.65 v(inp2)=1.65 v(servo)=1.65" \
        "X2 VDD 0 INP2 OUT OUT2 0 0 0 0 0 TRIM5 opamp" "rl2 OUT2 mid 20k" "cl2 OUT2 0 50p" \
        "lservo OUT2 SERVO 1g" "cservo SERVO 0 1" "eservo INP2 0 vol='3.3 - v(SERVO)'" \
        ".control" "ac dec 20 1 100meg" "let t = -v(out)/v(inn)" {*}[measures] \
        "print g10 cross phase_cross" ".endc" ".end"]
    set inductor [measure $work open $open]

    puts [format "loop_check: gain %.2f and %.2f dB, crossing %.4g and %.4g Hz, phase %.2f and %.2f deg" \
        [dict get $middlebrook g10] [dict get $inductor g10] [dict get $middlebrook cross] [dict get $inductor cross] \
        [dict get $middlebrook phase_cross] [dict get $inductor phase_cross]]
    set problems [compare $middlebrook $inductor]
    if {[llength $problems]} {
        fail [join $problems ", "]
    }
    puts "loop_check: the probe and the open-loop run agree"
}

if {[info exists argv0] && [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
set netlist build/schematic/opamp_full.spice
set work build/loop_check
foreach {key value} $argv {
    switch -- $key {
        -netlist { set netlist $value }
        -work { set work $value }
        default { fail "unknown option $key" }
    }
}
run $netlist $work
