# Tests of check/vce.tcl on small decks and rawfiles
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech ngspice.tcl]

set script [file join $root check vce.tcl]
set cases [file join $root tests cases vce]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vce_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Helpers

proc vce_run {args} {
    exec [info nameofexecutable] $::script {*}$args
}

proc run_case {name} {
    vce_run -dir [file join $::cases $name]
}

# figure, then device, file and place of the worst line
proc summary {output} {
    if {![regexp -line {^vce_max_v = (\S+)$} $output -> figure]} {
        error "no figure in: $output"
    }
    if {![regexp -line {^vce: worst (\S+) \(.*\) in ([^,]+), ([^,]+), (.*): \S+ V$} $output -> device file plot place]} {
        error "no worst line in: $output"
    }
    return [list $figure $device $file $plot $place]
}

# exit status and standard error of a run that should fail
proc refusal {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    set in [open $errors]
    set text [string trim [read $in]]
    close $in
    return "exit $status: $text"
}

proc spit {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Figures

test over {a device 0.1 mV past the limit is not rounded onto it} -body {
    lrange [summary [run_case over]] 0 1
} -result {1.5001 x1.xq1}

test under {a device 0.1 mV under the limit} -body {
    lrange [summary [run_case under]] 0 1
} -result {1.4999 x1.xq1}

test order-first {the greater maximum in the first device} -body {
    lrange [summary [run_case order_first]] 0 1
} -result {1.32 x1.xq1}

test order-second {the greater maximum in the second device} -body {
    lrange [summary [run_case order_second]] 0 1
} -result {1.32 x1.xq2}

test files-first {the worse file read first} -body {
    lrange [summary [run_case files_first]] 0 2
} -result {1.41 x1.xq1 vce_a.raw}

test files-second {the worse file read second} -body {
    lrange [summary [run_case files_second]] 0 2
} -result {1.41 x1.xq1 vce_b.raw}

test files-own-lines {every file gets its own worst line} -body {
    llength [regexp -all -inline -line {^vce: file worst .*$} [run_case files_first]]
} -result 2

test inner-point {a transient peak between its first and last points} -body {
    summary [run_case inner]
} -result {1.45 x1.xq1 vce_step.raw {Transient Analysis} {time 2.0000e-09 s}}

# x1.cl, x1.cg and x1.xcore.ve hold decoy values that win if the names are built wrong
test hierarchy-port {an emitter on a port two levels down and a collector on a local net} -body {
    lrange [summary [run_case hierarchy_port]] 0 1
} -result {1.44 x1.xcore.xql}

test hierarchy-ground {an emitter on ground two levels down} -body {
    lrange [summary [run_case hierarchy_ground]] 0 1
} -result {1.38 x1.xcore.xqg}

test operating-point {a plot of one point} -body {
    summary [run_case op]
} -result {1.23 x1.xq1 vce_op.raw {Operating Point} {v(in) 1.6500e+00 V}}

test dc-sweep {a DC sweep} -body {
    summary [run_case dc]
} -result {1.31 x1.xq1 vce_sweep.raw {DC transfer characteristic} {v(v-sweep) 1.6500e+00 V}}

test one-figure {the figure is the only line that reads as one} -body {
    regexp -all -line { = [-+0-9.]} [run_case files_first]
} -result 1

test option-wins {-dir is read instead of SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $cases no_raw]
} -body {
    lindex [summary [run_case under]] 0
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result 1.4999

test environment {SIGNOFF_DIR alone names the run folder} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $cases over]
} -body {
    lindex [summary [vce_run]] 0
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result 1.5001

# Failures

test no-raw {a run folder without vce_*.raw fails} -body {
    refusal -dir [file join $cases no_raw]
} -match glob -result {exit 1: vce: no vce_*.raw file in *}

test garbled {values cut in the middle of a number fail} -body {
    refusal -dir [file join $cases garbled]
} -match glob -result {exit 1: vce: vce_fast.raw, plot 1 (Transient Analysis): 7 numbers under Values, *}

test missing-vector {a device whose collector has no vector fails} -body {
    refusal -dir [file join $cases missing_vector]
} -result {exit 1: vce: x1.xq1: its collector net x1.c1 has no vector in vce_fast.raw (Transient Analysis)}

test nan {a NaN value fails} -body {
    refusal -dir [file join $cases nan]
} -match glob -result {exit 1: vce: *v(x1.c1) at point 1 is nan, not a finite number}

test no-npn {a netlist without npn13G2 fails} -body {
    refusal -dir [file join $cases no_npn]
} -match glob -result {exit 1: vce: *run.sp holds no npn13G2}

test unset {no SIGNOFF_DIR and no -dir fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    refusal
} -cleanup {
    array set env $saved
} -result {exit 1: vce: SIGNOFF_DIR is not set and no -dir was given}

test binary {a binary rawfile fails} -body {
    refusal -dir [file join $cases binary]
} -match glob -result {exit 1: vce: vce_fast.raw, plot 1: binary rawfiles are not supported*}

test wrong-nodes {a subcircuit called with too few nodes fails} -body {
    refusal -dir [file join $cases wrong_nodes]
} -match glob -result {exit 1: vce: *run.sp:3: x1 calls amp with 2 nodes, but amp has 3 ports}

test unknown-argument {an unknown argument fails} -body {
    refusal -dir [file join $cases over] -limit 1.5
} -result {exit 1: vce: unknown argument '-limit'}

test empty-raw {a rawfile with no plot fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    file copy -force {*}[glob -directory [file join $cases over] *.sp*] $folder
    spit [file join $folder vce_fast.raw] "\n"
    refusal -dir $folder
} -result {exit 1: vce: vce_fast.raw holds no plot}

test complex {an AC plot fails} -body {
    set folder [file join $scratch complex]
    file mkdir $folder
    file copy -force {*}[glob -directory [file join $cases over] *.sp*] $folder
    set in [open [file join $cases over vce_fast.raw]]
    set text [read $in]
    close $in
    spit [file join $folder vce_fast.raw] [string map {"Flags: real" "Flags: complex"} $text]
    refusal -dir $folder
} -match glob -result {exit 1: vce: *flags 'complex' are not supported*}

# A real rawfile and a long one

# ngspice writes an operating point, a transient and a DC sweep into one file. The
# stand-in npn13G2 is a 10k resistor from collector to emitter behind 1k, so Vce
# peaks at (2 - 0.3) * 10/11 V on the pulse's top.
test ngspice-written {a rawfile of three plots as ngspice writes it} -body {
    set deck [list "* vce from ngspice" ".subckt npn13G2 c b e bn" "r1 c e 10k" "r2 b e 10k" ".ends" \
        ".subckt pair c b e" "r3 c cq 1k" "xq1 cq b e 0 npn13G2" ".ends" \
        "x1 top mid bot pair" "vtop top 0 pulse(1 2 10n 10n 10n 30n 100n)" "vmid mid 0 0.9" "vbot bot 0 0.3" \
        ".control" "set filetype=ascii" "op" "write vce_run.raw v(x1.cq) v(bot)" "set appendwrite" \
        "tran 1n 80n" "write vce_run.raw v(x1.cq) v(bot)" "dc vtop 0 1.5 0.5" "write vce_run.raw v(x1.cq) v(bot)" \
        ".endc" ".end"]
    ngspice::run $scratch real [join $deck \n]
    set folder [file join $scratch real]
    file copy [file join $folder deck.sp] [file join $folder run.sp]
    lassign [summary [vce_run -dir $folder]] figure device file plot
    list $figure $device $plot
} -result {1.54545 x1.xq1 {Transient Analysis}}

# Six vectors by 20,000 points, with three distinct pairs and the peak at point 13457
test speed {a long transient is read well within a few seconds} -body {
    set folder [file join $scratch long]
    file mkdir $folder
    spit [file join $folder run.sp] "* long transient\n.include cells.spice\nX1 VDD 0 amp\n.end\n"
    spit [file join $folder cells.spice] [join {
        ".subckt amp VDD VSS"
        "XQ1 C1 B E1 VSS npn13G2 Nx=1 selft=0"
        "XQ2 C2 B E1 VSS npn13G2 Nx=1 selft=0"
        "XQ3 C3 B E3 VSS npn13G2 Nx=1 selft=0"
        "XQ4 C3 B E3 VSS npn13G2 Nx=1 selft=0"
        ".ends amp"
    } \n]\n
    set nets {c1 c2 c3 e1 e3 b}
    set points 20000
    set lines [list "Title: * long transient" "Date: Fri Dec 25 01:00:00  2026" "Plotname: Transient Analysis" \
        "Flags: real" "No. Variables: [expr {[llength $nets] + 1}]" "No. Points: $points" "Variables:" "\t0\ttime\ttime"]
    set k 0
    foreach net $nets {
        lappend lines "\t[incr k]\tv(x1.$net)\tvoltage"
    }
    lappend lines "Values:"
    for {set point 0} {$point < $points} {incr point} {
        set wave [expr {sin($point * 1e-3)}]
        set c3 [expr {$point == 13457 ? 2.23456 : 1.5 + 0.1 * $wave}]
        lappend lines [format " %d\t%.15e" $point [expr {$point * 1e-9}]] \
            [format "\t%.15e" [expr {1.2 + 0.2 * $wave}]] [format "\t%.15e" [expr {1.1 - 0.2 * $wave}]] \
            [format "\t%.15e" $c3] "\t6.000000000000000e-01" "\t8.000000000000000e-01" \
            [format "\t%.15e" [expr {1.4 + 0.01 * $wave}]] ""
    }
    spit [file join $folder vce_long.raw] [join $lines \n]\n
    set start [clock milliseconds]
    set output [vce_run -dir $folder]
    set elapsed [expr {[clock milliseconds] - $start}]
    list [lrange [summary $output] 0 1] [lindex [summary $output] end] [expr {$elapsed < 2000 ? "fast" : "$elapsed ms"}]
} -result {{1.43456 x1.xq3} {time 1.3457e-05 s} fast}

file delete -force $scratch

cleanupTests
