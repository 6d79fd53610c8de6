# The loop bench's scan of every 0 dB crossing, run on loops whose gain is known exactly
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech ngspice.tcl]

set reference [file join $root tests cases benches loop.sp]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop_crossings_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# The scan's lines of the reference deck, from the crossing count to the pick
# of the first crossing. tests/benches.test holds this deck to benches/loop.sch.
proc scan_lines {} {
    set in [open $::reference]
    set lines [lmap line [split [read $in] \n] {string trim $line}]
    close $in
    set first [lsearch -exact $lines "let count = 0"]
    set last [lsearch -exact $lines "let ugf = cross"]
    if {$first < 0 || $last < $first || [lindex $lines $last+1] ne "end"} {
        error "loop_crossings: loop.sp has no scan from 'let count = 0' to the pick of ugf"
    }
    return [lrange $lines $first $last+1]
}

# The toy loop: an integrator of unity gain at f1, a pole at 100 MHz, a
# resonance at 30 MHz that lifts the gain above 0 dB again, and a delay tau.
# It crosses 0 dB three times, twice downward.
proc toy_lines {f1 tau} {
    return [list "ac dec 20 1 1g" "let f = real(frequency)" "let x = f/30e6" \
        "let r = 1 + 80*j(x/3)/(1 - x*x + j(x/3))" \
        "let t = ($f1/j(f))/(1 + j(f/100e6))*r*exp(j(-2*pi*f*$tau))" \
        "let mag = db(t)" "let phase = 180/pi*cph(t)" "meas ac g10 find mag at=10"]
}

# The same loop in Tcl: magnitude in dB and phase in degrees, unwrapped
proc toy {f1 tau f} {
    set x [expr {$f / 30e6}]
    set a [expr {1 - $x * $x}]
    set b [expr {$x / 3.0}]
    set re [expr {1 + 80 * $b * $b / ($a * $a + $b * $b)}]
    set im [expr {80 * $a * $b / ($a * $a + $b * $b)}]
    set magnitude [expr {$f1 / $f / hypot(1, $f / 100e6) * hypot($re, $im)}]
    set degrees [expr {180 / acos(-1)}]
    set phase [expr {-90 - atan($f / 100e6) * $degrees + atan2($im, $re) * $degrees - 360 * $f * $tau}]
    return [list [expr {20 * log10($magnitude)}] $phase]
}

# The toy's downward crossings as {frequency margin}, each found by bisection in log frequency
proc toy_crossings {f1 tau} {
    set crossings {}
    set step [expr {pow(10, 0.01)}]
    set before [lindex [toy $f1 $tau 1.0] 0]
    for {set f [expr {1.0 * $step}]} {$f <= 1e9} {set f [expr {$f * $step}]} {
        set after [lindex [toy $f1 $tau $f] 0]
        if {$before > 0 && $after <= 0} {
            set low [expr {$f / $step}]
            set high $f
            for {set i 0} {$i < 60} {incr i} {
                set middle [expr {sqrt($low * $high)}]
                if {[lindex [toy $f1 $tau $middle] 0] > 0} { set low $middle } else { set high $middle }
            }
            set margin [expr {180 + [lindex [toy $f1 $tau $low] 1]}]
            lappend crossings [list $low [expr {$margin - 360 * ceil(($margin - 180) / 360.0)}]]
        }
        set before $after
    }
    return $crossings
}

proc toy_margins {f1 tau} {
    lmap crossing [toy_crossings $f1 $tau] {lindex $crossing 1}
}

# The scan over toys taken as the bench's points, in the given order: a dict
# of the crossings each point echoed and the kept ugf and pm
proc scan_run {name toys} {
    set deck [list "* toy loops" "v1 a 0 dc 0 ac 1" "r1 a 0 1k" ".control" "setplot const" \
        "let gain = 1000" "let ugf = 1e12" "let pm = 1000"]
    set point 0
    foreach {f1 tau} $toys {
        lappend deck "set cm = [incr point]" {*}[toy_lines $f1 $tau] {*}[scan_lines]
    }
    lappend deck "print ugf pm" ".endc" ".end"
    set log [ngspice::run $::scratch $name [join $deck \n]]
    set values [ngspice::values $log]
    set margins {}
    foreach {- margin} [regexp -all -inline -line {^point \S+ V: crossing \d+ at \S+ Hz, margin (\S+) deg$} $log] {
        lappend margins $margin
    }
    return [dict create margins $margins ugf [dict get $values ugf] pm [dict get $values pm]]
}

proc near {have want {tolerance 1.0}} {
    expr {abs($have - $want) < $tolerance}
}

test toy-reference {the toy with 16 ns of delay is least at its first crossing, but only once the second is wrapped} -body {
    set margins [toy_margins 1e6 16e-9]
    list [llength $margins] [expr {[lindex $margins 0] < [lindex $margins 1]}] [expr {[lindex $margins 1] - 360 < -180}]
} -result {2 1 1}

foreach {name tau} {wrapped 16e-9 last 5e-9} {
    test scan-$name "the scan reads every downward crossing of the toy with $tau s of delay, with its margin wrapped" -body {
        set run [scan_run $name [list 1e6 $tau]]
        set want [toy_margins 1e6 $tau]
        set least [tcl::mathfunc::min {*}$want]
        list [llength [dict get $run margins]] \
            [lmap have [dict get $run margins] wanted $want {near $have $wanted}] [near [dict get $run pm] $least]
    } -result {2 {1 1} 1}
}

test scan-least-last {the least margin is found at the second crossing, where the resonance is} -body {
    set want [toy_margins 1e6 5e-9]
    set run [scan_run least-last [list 1e6 5e-9]]
    list [expr {[lindex $want 1] < [lindex $want 0]}] [near [dict get $run pm] [lindex $want 1]]
} -result {1 1}

# two points of unequal margins and first crossings, in both orders
foreach {name toys} {up {1e6 16e-9 0.7e6 5e-9} down {0.7e6 5e-9 1e6 16e-9}} {
    test scan-order-$name "the least margin and first crossing are kept over points in $name order" -body {
        set run [scan_run order-$name $toys]
        set least [tcl::mathfunc::min {*}[toy_margins 1e6 16e-9] {*}[toy_margins 0.7e6 5e-9]]
        set first [tcl::mathfunc::min [lindex [toy_crossings 1e6 16e-9] 0 0] [lindex [toy_crossings 0.7e6 5e-9] 0 0]]
        list [near [dict get $run pm] $least] [expr {abs([dict get $run ugf] / $first - 1) < 0.01}]
    } -result {1 1}
}

test scan-none {a point whose loop gain never falls through 0 dB voids the run} -body {
    scan_run none {1e-2 0}
} -returnCodes error -match glob -result "*loop_run_is_void*"

file delete -force $scratch
cleanupTests
