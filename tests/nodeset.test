# The benches' nodesets and continuation fragments
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches nodeset.tcl]

# nodeset::fail exits; the tests need an error instead
proc nodeset::fail {message} { error "nodeset: $message" }

proc table_file {text} {
    set path [makeFile $text wrdata.txt]
    return [nodeset::table $path]
}

test table-columns {the sweep scale written twice is kept once} -body {
    set columns [table_file " v-sweep x1.pb v-sweep x1.nb\n 1.0 2.5 1.0 0.6\n 1.1 2.4 1.1 0.7"]
    list [dict get $columns v-sweep] [dict get $columns x1.pb] [dict get $columns x1.nb]
} -result {{1.0 1.1} {2.5 2.4} {0.6 0.7}}

test table-short-row {a row with a value missing fails} -body {
    table_file " v-sweep x1.pb\n 1.0 2.5\n 1.1"
} -returnCodes error -match glob -result {*has 1 values for 2 names*}

test table-garbled {a value that is not a number fails} -body {
    table_file " v-sweep x1.pb\n 1.0 abc"
} -returnCodes error -match glob -result {*x1.pb = abc is not a number*}

test nets-held {held nets leave out the models' internal nodes and the bench's own} -body {
    set columns [dict create v-sweep 1 out 1.65 x1.bp 2.5 x1.xbias.xflat_resistor.r1_1 0.7 n.x1.xa.nsg13_hv_nmos#DI 0.1]
    foreach k [lsearch -all [lrepeat 20 x] x] { dict set columns x1.n$k 1.0 }
    set nets [nodeset::nets $columns held]
    list [expr {"x1.bp" in $nets}] [expr {"x1.xbias.xflat_resistor.r1_1" in $nets}] [expr {"out" in $nets}] [llength [lsearch -all $nets *#*]]
} -result {1 1 0 0}

test nets-block {block nets leave out the nets inside a primitive} -body {
    set columns [dict create x1.bp 2.5 x1.xbias.nb 0.6 x1.xbias.xflat_resistor.r1_1 0.7]
    foreach k [lsearch -all [lrepeat 20 x] x] { dict set columns x1.n$k 1.0 }
    set nets [nodeset::nets $columns block]
    list [expr {"x1.xbias.nb" in $nets}] [expr {"x1.xbias.xflat_resistor.r1_1" in $nets}]
} -result {1 0}

test nets-second-instance {the nets of x2 are kept and those of x1 left out} -body {
    set columns [dict create x1.bp 2.5 x2.bp 2.5 x2.xbias.nb 0.6 x2.xbias.xflat_resistor.r1_1 0.7]
    foreach k [lsearch -all [lrepeat 20 x] x] { dict set columns x2.n$k 1.0 }
    set held [nodeset::nets $columns held x2]
    set block [nodeset::nets $columns block x2]
    list [expr {"x1.bp" in $held}] [expr {"x2.bp" in $held}] [expr {"x2.xbias.xflat_resistor.r1_1" in $held}] \
        [expr {"x2.xbias.nb" in $block}] [expr {"x2.xbias.xflat_resistor.r1_1" in $block}]
} -result {0 1 1 1 0}

test prims-missing {a missing netlist of the extracted copy fails before any run} -body {
    nodeset::run [makeFile "* netlist" present.spice] [file join [temporaryDirectory] out nodeset.inc] [file join [temporaryDirectory] work] [file join [temporaryDirectory] absent.spice]
} -returnCodes error -match glob -result {*no netlist *absent.spice}

test nets-unknown-kind {an unknown kind of net fails} -body {
    nodeset::nets [dict create x1.bp 2.5] every
} -returnCodes error -match glob -result {*unknown kind of net every*}

test too-few-nets {an output with few amplifier nets fails} -body {
    nodeset::nets [dict create v-sweep {1} x1.pb {2.5} out {1.65}] held
} -returnCodes error -match glob -result {*only 1 amplifier nets*}

test names-clash {two nets that map to one parameter name fail} -body {
    nodeset::names {x1.xbias.nb x1.xbias_nb}
} -returnCodes error -match glob -result {*share the parameter name x1_xbias_nb*}

test include-lines {the start value holds until held is set} -body {
    nodeset::include_lines [dict create x1.xbias.nb 0.645321]
} -result {{.param h_x1_xbias_nb=0} {.nodeset v(x1.xbias.nb)={held>0.5?h_x1_xbias_nb:0.645321}}}

test capture-checked {every held net is captured and only the block nets are kept for the check} -body {
    set lines [nodeset::capture_lines {x1.bp x1.xbias.r1_1} {x1.bp}]
    list [llength [lsearch -all $lines "alterparam h_x1_*"]] [lsearch -all -inline $lines "set hv_*"]
} -result {2 {{set hv_x1_bp = $&settle_hold}}}

# The fragments on a divider standing in for the amplifier, in ngspice
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nodeset_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# The fragments for the nets held and checked, written to the scratch folder as NAME.KEY.inc
proc write_fragments {name held block keys} {
    set fragments [nodeset::fragments $held $block]
    foreach key $keys {
        set out [open [file join $::scratch $name.$key.inc] w]
        puts $out [join [dict get $fragments $key] \n]
        close $out
    }
}

proc divider_run {name temp shift {block {x1.m x1.n}} {cm 2.0}} {
    write_fragments $name {x1.m x1.n x1.xa.t} $block {settle_point settle_check}
    # x1.m is half the input and x1.n a tenth, so a shifted input moves m five times as far
    set deck [list "* divider" ".subckt part a b" "r1 a t 1k" "r2 t b 1k" ".ends" \
        ".subckt amp a b" "xa a m part" "r3 m b 2k" "r4 a n 9k" "r5 n b 1k" ".ends" \
        "x1 inp 0 amp" "vinp inp 0 {vcm}" ".temp $temp" ".param vcm=1.65 held=0" \
        {*}[nodeset::include_lines [dict create x1.m 0.82 x1.n 0.16 x1.xa.t 1.2]] \
        ".control" "set cm = $cm" ".include [file join $::scratch $name.settle_point.inc]" \
        "alterparam vcm=[expr {$cm + $shift}]" "reset" "op" \
        ".include [file join $::scratch $name.settle_check.inc]" "print v(x1.m)" ".endc" ".end"]
    return [ngspice::run $::scratch $name [join $deck \n]]
}

test divider-at-27 {the point is reached and the op agrees with it} -body {
    regexp {operating point within (\S+) V} [divider_run at27 27 0] -> worst
    expr {$worst < 1e-6}
} -result 1

test divider-hot {the sweep runs at the run's own temperature and the op agrees with it} -body {
    regexp {operating point within (\S+) V} [divider_run hot 85 0] -> worst
    expr {$worst < 1e-6}
} -result 1

test divider-below-start {a point below the start is reached by a sweep downward} -body {
    set log [divider_run below 27 0 {x1.m x1.n} 0.1]
    regexp {operating point within (\S+) V} $log -> worst
    expr {$worst < 1e-6}
} -result 1

test divider-at-start {the start point itself is reached by a sweep of two rows} -body {
    set log [divider_run start 27 0 {x1.m x1.n} 0.3]
    regexp {operating point within (\S+) V} $log -> worst
    list [expr {$worst < 1e-6}] [regexp -nocase {error} $log]
} -result {1 0}

test divider-inside {an op 9.9 mV from the continuation passes} -body {
    regexp {operating point within (\S+) V} [divider_run inside 27 0.0198] -> worst
    format %.4f $worst
} -result 0.0099

test divider-past {an op 10.1 mV from the continuation voids the run} -body {
    divider_run past 27 0.0202
} -returnCodes error -match glob -result {*settle_run_is_void*}

test divider-past-first {the net off by 10.1 mV voids the run when it is checked first} -body {
    divider_run first 27 0.0202 {x1.m x1.n}
} -returnCodes error -match glob -result {*settle_run_is_void*}

test divider-past-last {the net off by 10.1 mV voids the run when it is checked last} -body {
    divider_run last 27 0.0202 {x1.n x1.m}
} -returnCodes error -match glob -result {*settle_run_is_void*}

test divider-worst-order {the worst of two unequal distances is reported in either order} -body {
    set one [divider_run order_a 27 0.0198 {x1.m x1.n}]
    set two [divider_run order_b 27 0.0198 {x1.n x1.m}]
    regexp {operating point within (\S+) V} $one -> a
    regexp {operating point within (\S+) V} $two -> b
    list [format %.4f $a] [format %.4f $b]
} -result {0.0099 0.0099}

test divider-sweep-short {a point whose input the sweep does not reach voids the run} -body {
    write_fragments short {x1.m x1.n} {x1.m} {settle_point}
    # the input follows the swept source only up to 1.9 V, short of the 2.0 V point
    set deck [list "* divider" ".subckt amp a b" "r1 a m 1k" "r2 m b 1k" "r4 a n 9k" "r5 n b 1k" ".ends" \
        "x1 inp 0 amp" "vinp raw 0 {vcm}" "rraw raw 0 1k" "bclamp inp 0 v=min(v(raw), 1.9)" ".temp 27" ".param vcm=1.65 held=0" \
        {*}[nodeset::include_lines [dict create x1.m 0.82 x1.n 0.16]] \
        ".control" "set cm = 2.0" ".include [file join $::scratch short.settle_point.inc]" ".endc" ".end"]
    ngspice::run $::scratch short [join $deck \n]
} -returnCodes error -match glob -result {*settle_run_is_void*}

# A circuit without a DC solution once held: the node flo sinks 1 mA plus a
# square of its voltage, so no voltage satisfies it, while the sweep (held = 0)
# sees a 1 kOhm resistor there. The transient fallback is refused as in the benches.
test divider-op-fails {an operating point that does not converge voids the run by the check's own test} -body {
    write_fragments nosolution {x1.m x1.n} {x1.m} {settle_point settle_check}
    set deck [list "* no solution" ".subckt amp a b" "r1 a m 1k" "r2 m b 1k" "r4 a n 9k" "r5 n b 1k" ".ends" \
        "x1 inp 0 amp" "vinp inp 0 {vcm}" "bflo flo 0 i=held*(1m+v(flo)*v(flo)*1m)+(1-held)*v(flo)/1k" ".temp 27" ".param vcm=1.65 held=0" \
        {*}[nodeset::include_lines [dict create x1.m 0.82 x1.n 0.16]] \
        ".control" "optran 1 1 1 0 0 0" "set cm = 2.0" ".include [file join $::scratch nosolution.settle_point.inc]" \
        "op" ".include [file join $::scratch nosolution.settle_check.inc]" ".endc" ".end"]
    if {![catch {ngspice::run $::scratch nosolution [join $deck \n]}]} {
        error "the run without a DC solution passed"
    }
    set in [open [file join $::scratch nosolution run.log]]
    set log [read $in]
    close $in
    list [string match "*settle: the bench's operating point did not converge*" $log] [string match *settle_run_is_void* $log]
} -result {1 1}

file delete -force $scratch

cleanupTests
