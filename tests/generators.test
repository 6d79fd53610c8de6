# Every pair generator case drawn by Magic, matched by LVS and measured from Magic's output

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] project.tcl]

set cells {pair_p_1 pair_p_3 pair_p_5 pair_n_1 pair_n_3 pair_n_5 pair_p_w2345 pair_p_4}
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

file delete -force $work
cleanupTests
