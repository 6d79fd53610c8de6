# Every mirror sample cell drawn by Magic, matched by LVS and measured from Magic's output

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] project.tcl]

set cells {
    mirror_n_1to1 mirror_n_1to2 mirror_n_1to3 mirror_n_1to4 mirror_n_1to5
    mirror_n_1to6 mirror_n_1to7 mirror_n_1to8 mirror_p_1to3 mirror_p_1to8
}
set work [project_copy]
project_cells $work $cells

foreach cell $cells {
    test generator-$cell "$cell matches its netlist and reports zero centroid and ratio error" -body {
        if {![project_lvs $work $cell]} { error "LVS of $cell failed" }
        set figures [project_geometry $work $cell]
        lmap name {centroid_err_um ratio_err untied_dummies ring_gaps} {dict get $figures $name}
    } -result {0.0000 0.0000 0 0}
}

# Units as Magic extracted them: REF on DR, OUT on DO, dummies on B
proc unit_counts {work cell} {
    set in [open [file join $work build flat ${cell}_flat.ext]]
    set counts [dict create REF 0 OUT 0 dummy 0]
    foreach line [split [read $in] \n] {
        if {![regexp {^device msubckt \S+ .* "([^"]+)" "([^"]+)" \d+ \S+ "([^"]+)" \d+ \S+ "([^"]+)" } $line -> bulk gate d1 d2]} continue
        set nets [lsort [list $d1 $d2]]
        if {$nets eq {DR S} && $gate eq "DR"} {
            dict incr counts REF
        } elseif {$nets eq {DO S} && $gate eq "DR"} {
            dict incr counts OUT
        } elseif {$nets eq {B B} && $gate eq "B" && $bulk eq "B"} {
            dict incr counts dummy
        }
    }
    close $in
    return $counts
}

test generator-mirror-units {odd ratios are drawn with two reference units, even ones with one} -body {
    lmap cell {mirror_n_1to1 mirror_n_1to4 mirror_n_1to7 mirror_p_1to3 mirror_p_1to8} {
        list $cell {*}[dict values [unit_counts $work $cell]]
    }
} -result {{mirror_n_1to1 2 2 2} {mirror_n_1to4 1 4 2} {mirror_n_1to7 2 14 2} {mirror_p_1to3 2 6 2} {mirror_p_1to8 1 8 2}}

file delete -force $work
cleanupTests
