# Sizing: budget checks at their limits, worst picks, and the sized devices against ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing opamp.tcl]
set scratch [file join /tmp ondril_sizing_tests_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# one condition's figures that pass every check
proc passing {} {
    return [dict create idd 100e-6 top_margin 1e-6 gbw 2.5e6 vce_rest 0.4 vce_slew 0.5 vce_ptat 0.7 \
                trim_step 105e-6 trim_range 3.3e-3 coverage 4.0 gain_db 100 pm 70 \
                head_npn 0.1 head_bottom 0.05 head_bottom.0.3 0.1 head_bottom.3.0 0.02 head_top 0.1 head_tail 0.2 head_pair 0.5]
}

proc checked {changes {condition {ss 125}}} {
    set sizing::failures {}
    sizing::check [dict create {tt 27} [passing] $condition [dict merge [passing] $changes]]
    set result $sizing::failures
    set sizing::failures {}
    return $result
}

test check-passes {figures inside every budget raise nothing} -body {
    checked {}
} -result {}

test check-supply-over {150.01 uA of supply current fails, naming the corner} -body {
    checked {idd 150.01e-6} {ff 125}
} -match glob -result {{supply current 150.0 uA over 150 uA at ff, 125 C}}

test check-supply-under {149.99 uA passes} -body {
    checked {idd 149.99e-6} {ff 125}
} -result {}

test check-top-source {a top source 1 nA short of the tail plus class-AB bias fails} -body {
    checked {top_margin -1e-9} {tt -40}
} -match glob -result {{top current source below*at tt, -40 C}}

test check-crossing-under {2.299 MHz at ss, 125 C fails} -body {
    checked {gbw 2.299e6}
} -match glob -result {{loop crossing 2.30 MHz under 2.3 MHz at ss, 125 C}}

test check-crossing-over {2.301 MHz at ss, 125 C passes} -body {
    checked {gbw 2.301e6}
} -result {}

test check-crossing-elsewhere {the crossing rule is judged at ss, 125 C only} -body {
    checked {gbw 2.0e6} {ff -40}
} -result {}

test check-vce-at-limit {a Vce of exactly 1.5 V fails} -body {
    checked {vce_slew 1.5} {tt 27}
} -match glob -result {{npn13G2 Vce 1.500 V (vce_slew) at or over 1.5 V at tt, 27 C}}

test check-vce-under {a Vce of 1.499 V passes} -body {
    checked {vce_rest 1.499} {tt 27}
} -result {}

test check-trim-step {a 120.01 uV step fails} -body {
    checked {trim_step 120.01e-6}
} -match glob -result {{trim step 120.0 uV over 120 uV at ss, 125 C}}

test check-coverage-under {a range of 3.49 raw sigma fails, naming the range} -body {
    checked {coverage 3.49 trim_range 3.49e-3} {ff 125}
} -match glob -result {{trim range 3.49 mV covers 3.49 sigma of raw offset, under 3.5, at ff, 125 C}}

test check-coverage-over {a range of 3.51 raw sigma passes} -body {
    checked {coverage 3.51} {ff 125}
} -result {}

test check-gain-under {84.99 dB of open-loop gain fails} -body {
    checked {gain_db 84.99} {tt 125}
} -match glob -result {{open-loop gain 85.0 dB under 85 dB at tt, 125 C}}

test check-gain-over {85.01 dB passes} -body {
    checked {gain_db 85.01} {tt 125}
} -result {}

test check-pm-under {54.99 degrees of phase margin fails} -body {
    checked {pm 54.99} {ff -40}
} -match glob -result {{phase margin 55.0 deg under 55 deg at ff, -40 C}}

test check-headroom-under {an npn13G2 Vce 1 mV under 0.3 V fails} -body {
    checked {head_npn -0.001} {ff 125}
} -match glob -result {{head_npn -0.001 V under 0 at ff, 125 C}}

test check-headroom-over {1 mV over passes} -body {
    checked {head_npn 0.001 head_bottom 0.001} {ff 125}
} -result {}

test check-cascode-loaded {the NMOS cascode 1 mV short of its Vdsat with the follower at 3.0 V fails} -body {
    checked {head_bottom.3.0 -0.001} {ff 125}
} -match glob -result {{head_bottom.3.0 -0.001 V under 0 at ff, 125 C}}

# A figure listed as out of reach is printed as unmet only while its row is pending
proc out_of_reach {rows changes} {
    set path [file join [makeDirectory sizing_pending] pending]
    set out [open $path w]
    foreach row $rows { puts $out "$row                 the reason" }
    close $out
    set saved [list $sizing::pending_file $sizing::out_of_reach]
    set sizing::pending_file $path
    set sizing::out_of_reach {coverage opamp:spec:vos_trimmed}
    set sizing::unmet {}
    try {
        set failures [checked $changes {ss 125}]
        return [list $failures $sizing::unmet]
    } finally {
        lassign $saved sizing::pending_file sizing::out_of_reach
        set sizing::unmet {}
    }
}

test out-of-reach-pending {a short coverage with its row pending is unmet, not a failure} -body {
    lassign [out_of_reach {opamp:spec:vos_trimmed} {coverage 3.2 trim_range 3.2e-3}] failures unmet
    list [llength $failures] [llength $unmet] [string match "*pending as opamp:spec:vos_trimmed*" [lindex $unmet 0]]
} -result {0 1 1}

test out-of-reach-dropped {the same miss fails once its row has left the pending list} -body {
    lassign [out_of_reach {opamp:spec:gain} {coverage 3.2 trim_range 3.2e-3}] failures unmet
    list [llength $unmet] [string match "*row opamp:spec:vos_trimmed is not on signoff/pending*" [lindex $failures 0]]
} -result {0 1}

test out-of-reach-other {a miss of another figure still fails} -body {
    lassign [out_of_reach {opamp:spec:vos_trimmed} {gain_db 80}] failures unmet
    list [llength $failures] [llength $unmet]
} -result {1 0}

test quad-assign {two devices in ABBA and BAAB rows, each centred} -body {
    sizing::quad_assign 2 8
} -result {ABBAABBABAABBAAB}

test quad-assign-odd {an odd row count cannot centre both devices} -body {
    sizing::quad_assign 3 4
} -returnCodes error -match glob -result {*cannot hold two centred devices*}

# 10 by 1 um sg13_hv_pmos at gm/ID 10: Vt 4.5 mV um / sqrt(10), beta 0.4 % um / sqrt(10),
# w 3 nm / 10 um and l 3 nm / 1 um
test mismatch-mos-hand {one side's current sigma against a hand figure} -body {
    set hand [expr {sqrt(pow(10 * 4.5e-3 / sqrt(10), 2) + pow(4e-3 / sqrt(10), 2) + pow(3e-4, 2) + pow(3e-3, 2))}]
    format %.5f [expr {[sizing::mos_sigma sg13_hv_pmos 10 1 10] / $hand}]
} -result {1.00000}

# rppd 1 by 20 um: sheet 1.5 % / sqrt(20 um2), width 10 nm / (1 um sqrt(20)) and
# length 10 nm / (20 um sqrt(1)), 0.406 % in all; 200 samples of the kit's mismatch
# library gave 0.38 %
test mismatch-rppd-hand {a resistor's sigma against a hand figure} -body {
    format %.3f [expr {100 * [sizing::rppd_sigma {w 1 l 20 segments 1}]}]
} -result {0.406}

test worst-max-both-orders {the larger of two unequal values is picked in both orders} -body {
    set a [dict create idd 120e-6]
    set b [dict create idd 130e-6]
    set one [sizing::worst [dict create {tt 27} $a {ff 125} $b] idd max]
    set two [sizing::worst [dict create {ff 125} $b {tt 27} $a] idd max]
    list [lindex $one 0] [expr {[lindex $one 1] * 1e6}] [lindex $two 0] [expr {[lindex $two 1] * 1e6}]
} -result {{ff 125} 130.0 {ff 125} 130.0}

test worst-min-both-orders {the smaller of two unequal values is picked in both orders} -body {
    set a [dict create pm 60.0]
    set b [dict create pm 55.0]
    list [lindex [sizing::worst [dict create {ss 125} $a {ff -40} $b] pm min] 0] \
         [lindex [sizing::worst [dict create {ff -40} $b {ss 125} $a] pm min] 0]
} -result {{ff -40} {ff -40}}

test worst-empty {no predictions is an error, not a pick} -body {
    sizing::worst {} pm min
} -returnCodes error -match glob -result {*no predictions*}

test fingers-grid {pair fingers land on 10 nm, or 20 nm for an odd count} -body {
    list [sizing::pair_fingers 1000 8] [sizing::pair_fingers 7.0 3]
} -result {125.0 2.34}

# Missing and garbled tables stop the sizing
proc with_tables {setup body} {
    set saved $gmid::dir
    set dir [makeDirectory sizing_tables_[incr ::tables_count]]
    eval $setup
    set gmid::dir $dir
    try {
        return [uplevel 1 $body]
    } finally {
        set gmid::dir $saved
    }
}

test tables-missing {an empty table folder stops the sizing} -body {
    with_tables {} { sizing::references }
} -returnCodes error -match glob -result {*is missing*}

test tables-garbled {a table with a word for a number stops the sizing} -body {
    with_tables {
        foreach path [glob -directory $saved *] { file copy $path $dir }
        set path [file join $dir npn13G2_tt_27.tsv]
        set in [open $path]
        set lines [split [read $in] \n]
        close $in
        lset lines 5 [regsub {^[^\t]+} [lindex $lines 5] garbled]
        set out [open $path w]
        puts -nonewline $out [join $lines \n]
        close $out
    } { sizing::references }
} -returnCodes error -match glob -result {*is not a number*}

# ngspice beside the tables
set work [file join /tmp ondril_sizing_[pid]]
file delete -force $work
file mkdir $work
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work

proc ngspice {name deck} {
    set path [file join $::work $name.sp]
    set out [open $path w]
    puts $out $deck
    close $out
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set log [exec sh -c "cd '$::work' && ngspice -b $name.sp 2>&1"]
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

lassign [sizing::run] references predictions
set tt [dict get $predictions {tt 27}]
set currents [sizing::currents $references {tt 27}]

test sized-run-closes {the budget closes at every condition} -body {
    set sizing::failures
} -result {}

# At the same Vgs a wide device carries a few % more current than the table's
# 10 um one (narrow-width effect of the model), so the comparison is made at the
# sized current, as the sizing uses the table.
test sized-device-op {the sized input device at 7 uA against the table, Vgs and gm within 2 %} -body {
    set size [dict get $sizing::sizes input_p]
    set w [sizing::pair_width $size]
    set l [dict get $size l]
    set point [sizing::point sg13_hv_pmos tt 27 $l $w 0.8 1.0 7e-6]
    set values [ngspice op [subst {* sized input device at its sized current
.lib cornerMOShv.lib mos_tt
.temp 27
vg g 0 -1.0
vd d 0 -0.8
vb b 0 1.0
x1 d g 0 b sg13_hv_pmos w=${w}u l=${l}u ng=1
.control
save all @n.x1.nsg13_hv_pmos\[gm\]
dc vg -0.7 -1.3 -0.0002
meas dc vgs_at find v(g) when i(vd)=7e-6
meas dc gm_at find @n.x1.nsg13_hv_pmos\[gm\] when i(vd)=7e-6
.endc
.end}]]
    set vgs [expr {-[dict get $values vgs_at]}]
    set gm [dict get $values gm_at]
    set errors [list [expr {abs($vgs / [dict get $point vgs_v] - 1)}] [expr {abs($gm / [dict get $point gm] - 1)}]]
    expr {[tcl::mathfunc::max {*}$errors] < 0.02 ? "within 2 %" : "Vgs [format %.4f $vgs] against [format %.4f [dict get $point vgs_v]], gm [format %.4g $gm] against [format %.4g [dict get $point gm]]"}
} -result {within 2 %}

test pair-gm1-ac {gm1 of the sized pair at 0.3 V from the table against an AC run of the pair} -body {
    set size [dict get $sizing::sizes input_p]
    set w [sizing::pair_width $size]
    set l [dict get $size l]
    set tail [dict get $currents tail]
    set fold [sizing::fold $references {tt 27}]
    set predicted [dict get $tt gm_in.0.3]
    set values [ngspice pair [subst {* input pair at 0.3 V common mode, ideal tail for this test only
.lib cornerMOShv.lib mos_tt
.temp 27
vdd vdd 0 3.3
itail vdd s $tail
vp inp 0 dc 0.3 ac 0.5
vn inn 0 dc 0.3 ac -0.5
vda da 0 $fold
vdb db 0 $fold
xa da inp s vdd sg13_hv_pmos w=${w}u l=${l}u ng=1
xb db inn s vdd sg13_hv_pmos w=${w}u l=${l}u ng=1
.control
ac lin 1 10 10
let gm1 = mag(vda#branch - vdb#branch)
print gm1
.endc
.end}]]
    set measured [dict get $values gm1]
    expr {abs($measured / $predicted - 1) < 0.03 ? "within 3 %" : "table [format %.4g $predicted] S, AC [format %.4g $measured] S"}
} -result {within 3 %}

# Sub-block runs against the hand model at tt, 27 C: 10 % on currents and gains,
# 20 % on a sigma
proc agree {pair limit} {
    lassign $pair predicted simulated
    set error [expr {abs($simulated / $predicted - 1)}]
    if {$error <= $limit} { return agrees }
    return "predicted [format %.4g $predicted], simulated [format %.4g $simulated]"
}

test subblock-classab {solved quiescent current against the class-AB stage's operating point} -body {
    agree [subblocks::classab $work $sizing::sizes $currents [dict get $tt current.output]] 0.10
} -result agrees

test subblock-classab-high {non-driving NMOS output current at 3.0 V, floating current less the NMOS pair's draw} -body {
    set high $currents
    dict set high top_branch [expr {[dict get $currents top_branch] - [dict get $currents tail] / 2}]
    set out [sizing::output tt 27 $references $high 3.0]
    agree [subblocks::classab_high $work $sizing::sizes $currents [dict get $out solved n current]] 0.10
} -result agrees

test subblock-output-gain {output stage gain at 0.3 V with the load current against an AC run} -body {
    set out [sizing::output tt 27 $references $currents 0.3]
    lassign [subblocks::output_gain $work $sizing::sizes $currents [dict get $out a2]] predicted simulated sink
    list [agree [list $predicted $simulated] 0.10] [agree [list [dict get $out solved n current] $sink] 0.10]
} -result {agrees agrees}

test subblock-npn-mirror {npn13G2 mirror current error sigma against 40 fixed-seed samples} -body {
    agree [subblocks::npn_mirror $work $sizing::sizes $currents [dict get $tt sigma.mirror_rel]] 0.20
} -result agrees

test subblock-resistors {degeneration resistors' ratio sigma against 40 fixed-seed samples} -body {
    agree [subblocks::resistors $work $sizing::sizes [expr {sqrt(2) * [sizing::rppd_sigma [dict get $sizing::sizes npn_degeneration]]}]] 0.20
} -result agrees

test subblock-agree-limit {the agreement check fails just past its limit, either way} -body {
    list [agree {1.0 1.1001} 0.10] [agree {1.0 0.8999} 0.10] [agree {1.0 1.0999} 0.10]
} -result {{predicted 1, simulated 1.1} {predicted 1, simulated 0.8999} agrees}

test subblock-missing-figure {a run that prints no figure fails} -body {
    subblocks::need [dict create sigma 1] {mean sigma} npn_mirror
} -returnCodes error -match glob -result {*printed no mean*}

test subblock-garbled-figure {a figure that is not a number fails} -body {
    subblocks::values "sigma = nan\n"
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
