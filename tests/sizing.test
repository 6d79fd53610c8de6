# Sizing: budget checks at their limits, worst picks, and the sized devices against ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing opamp.tcl]

# one condition's figures that pass every check
proc passing {} {
    return [dict create idd 100e-6 top_margin 1e-6 gbw 2.5e6 vce_rest 0.4 vce_slew 0.5 vce_ptat 0.7 \
                trim_step 105e-6 trim_range 3.3e-3]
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

test check-trim-range {2.99 mV of range fails} -body {
    checked {trim_range 2.99e-3}
} -match glob -result {{trim range 2.99 mV under 3 mV at ss, 125 C}}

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

# ngspice beside the tables
set work [makeDirectory sizing_ngspice]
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

set references [sizing::references]
sizing::size $references

# At the same Vgs the 1000 um device carries 3 % more current than the table's
# 10 um one (narrow-width effect of the model), so the comparison is made at the
# sized current, as the sizing uses the table.
test sized-device-op {the sized input device at 7 uA against the table, Vgs and gm within 2 %} -body {
    set size [dict get $sizing::sizes input_p]
    set w [expr {[dict get $size w] * [dict get $size fingers]}]
    set point [sizing::point sg13_hv_pmos tt 27 8 $w 0.8 1.0 7e-6]
    set values [ngspice op [subst {* sized input device at its sized current
.lib cornerMOShv.lib mos_tt
.temp 27
vg g 0 -1.0
vd d 0 -0.8
vb b 0 1.0
x1 d g 0 b sg13_hv_pmos w=${w}u l=8u ng=1
.control
save all @n.x1.nsg13_hv_pmos\[gm\]
dc vg -0.9 -1.3 -0.0002
meas dc vgs_at find v(g) when i(vd)=7e-6
meas dc gm_at find @n.x1.nsg13_hv_pmos\[gm\] when i(vd)=7e-6
.endc
.end}]]
    set vgs [expr {-[dict get $values vgs_at]}]
    set gm [dict get $values gm_at]
    set errors [list [expr {abs($vgs / [dict get $point vgs_v] - 1)}] [expr {abs($gm / [dict get $point gm] - 1)}]]
    expr {[tcl::mathfunc::max {*}$errors] < 0.02 ? "within 2 %" : "Vgs [format %.4f $vgs] against [format %.4f [dict get $point vgs_v]], gm [format %.4g $gm] against [format %.4g [dict get $point gm]]"}
} -result {within 2 %}

test pair-gm1-ac {gm1 of the sized pair from the table against an AC run of the pair} -body {
    set size [dict get $sizing::sizes input_p]
    set w [expr {[dict get $size w] * [dict get $size fingers]}]
    set sizing::cm_points {0.3}
    set predicted [sizing::gm1 tt 27 $references]
    set values [ngspice pair [subst {* input pair at 0.3 V common mode, ideal tail for this test only
.lib cornerMOShv.lib mos_tt
.temp 27
vdd vdd 0 3.3
itail vdd s 14u
vp inp 0 dc 0.3 ac 0.5
vn inn 0 dc 0.3 ac -0.5
vda da 0 0.5
vdb db 0 0.5
xa da inp s vdd sg13_hv_pmos w=${w}u l=8u ng=1
xb db inn s vdd sg13_hv_pmos w=${w}u l=8u ng=1
.control
ac lin 1 10 10
let gm1 = mag(vda#branch - vdb#branch)
print gm1
.endc
.end}]]
    set measured [dict get $values gm1]
    expr {abs($measured / $predicted - 1) < 0.03 ? "within 3 %" : "table [format %.4g $predicted] S, AC [format %.4g $measured] S"}
} -result {within 3 %}

cleanupTests
