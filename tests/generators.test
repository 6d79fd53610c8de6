# Every pair generator case drawn by Magic, matched by LVS and measured from Magic's output

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] project.tcl]

set cells {pair_p_1 pair_p_3 pair_p_5 pair_n_1 pair_n_3 pair_n_5 pair_p_w2345 pair_p_4 pair_n_gate_2 pair_p_gate_3 pair_n_w24}
set work [project_copy]
project_cells $work $cells

foreach cell $cells {
    test generator-$cell "$cell matches its netlist and reports zero centroid error" -body {
        if {![project_lvs $work $cell]} { error "LVS of $cell failed" }
        set figures [project_geometry $work $cell]
        list [dict get $figures centroid_err_um] [dict get $figures untied_dummies] [dict get $figures ring_gaps]
    } -result {0.0000 0 0}
}

test generator-w2345-halves {2.345 um with three fingers is drawn as six halves of 1.17 um a side} -body {
    set in [open [file join $work build flat pair_p_w2345_flat.ext]]
    set widths {}
    foreach line [split [read $in] \n] {
        if {[regexp {^device msubckt sg13_hv_pmos .* w=(\d+) } $line -> w]} {
            lappend widths $w
        }
    }
    close $in
    # six A halves, six B halves and one dummy at each end, all 1.17 um (234 units of 5 nm)
    list [llength $widths] [lsort -unique $widths]
} -result {14 234}

# Units as Magic extracted them, by gate and diffusion nets
proc unit_nets {work cell} {
    set in [open [file join $work build flat ${cell}_flat.ext]]
    set units {}
    foreach line [split [read $in] \n] {
        if {[regexp {^device msubckt \S+ .* "([^"]+)" "([^"]+)" \d+ \S+ "([^"]+)" \d+ \S+ "([^"]+)" } $line -> bulk gate d1 d2]} {
            lappend units [list $gate {*}[lsort [list $d1 $d2]]]
        }
    }
    close $in
    return [lsort $units]
}

test generator-gate-tie-units {a gate-tied pair puts both sides on G, each with its own source} -body {
    lsort -unique [unit_nets $work pair_n_gate_2]
} -result {{B B B} {G DA SA} {G DB SB}}

test generator-gate-tie-halves {three fingers a side, tied at the gate, are twelve halves and two dummies} -body {
    set units [unit_nets $work pair_p_gate_3]
    lmap nets {{G DA SA} {G DB SB} {B B B}} {llength [lsearch -all -exact $units $nets]}
} -result {6 6 2}

# A strip in each of the five gaps of D A B B A D: a vertical bar of tap
# contacts between the ends of the ring's horizontal bars
test generator-tall-strips {units over 20 um get a substrate tie in every gap, well within LU.b} -body {
    set in [open [file join $work build flat pair_n_w24_flat.mag]]
    set layer ""
    set bars {}
    foreach line [split [read $in] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {$layer eq "hvpsubdiffcont" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend bars [list $x1 $y1 $x2 $y2]
        }
    }
    close $in
    set across [lmap bar $bars {lassign $bar x1 y1 x2 y2; expr {$x2 - $x1 > $y2 - $y1 ? $bar : [continue]}}]
    set left [tcl::mathfunc::min {*}[lmap bar $across {lindex $bar 0}]]
    set right [tcl::mathfunc::max {*}[lmap bar $across {lindex $bar 2}]]
    set strips 0
    foreach bar $bars {
        lassign $bar x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1 && $x1 > $left && $x2 < $right} { incr strips }
    }
    set lu_b [dict get [project_rules $work pair_n_w24] lu_b_max_um]
    list [llength $across] $strips [expr {$lu_b < 2.0}]
} -result {2 5 1}

file delete -force $work
cleanupTests
