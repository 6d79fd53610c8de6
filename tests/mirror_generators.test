# Every mirror sample cell drawn by Magic, matched by LVS and measured from Magic's output

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] project.tcl]

set cells {
    mirror_n_1to1 mirror_n_1to2 mirror_n_1to3 mirror_n_1to4 mirror_n_1to5
    mirror_n_1to6 mirror_n_1to7 mirror_n_1to8 mirror_p_1to3 mirror_p_1to8
    mirror_p_gate_1to4 mirror_n_gate_1to3 mirror_n_source_1to2 mirror_p_source_1to1
    mirror_p_w24_1to2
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
# The nets default to an unsplit mirror, {REF source} {OUT gate} {OUT source}.
proc unit_counts {work cell {nets {S DR S}}} {
    lassign $nets ref_source out_gate out_source
    set in [open [file join $work build flat ${cell}_flat.ext]]
    set counts [dict create REF 0 OUT 0 dummy 0]
    foreach line [split [read $in] \n] {
        if {![regexp {^device msubckt \S+ .* "([^"]+)" "([^"]+)" \d+ \S+ "([^"]+)" \d+ \S+ "([^"]+)" } $line -> bulk gate d1 d2]} continue
        set diffusion [lsort [list $d1 $d2]]
        if {$diffusion eq [lsort [list DR $ref_source]] && $gate eq "DR"} {
            dict incr counts REF
        } elseif {$diffusion eq [lsort [list DO $out_source]] && $gate eq $out_gate} {
            dict incr counts OUT
        } elseif {$diffusion eq {B B} && $gate eq "B" && $bulk eq "B"} {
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

test generator-mirror-split-gate {a gate split puts every output unit on GO and keeps the reference a diode} -body {
    lmap cell {mirror_p_gate_1to4 mirror_n_gate_1to3} {
        list $cell {*}[dict values [unit_counts $work $cell {S GO S}]]
    }
} -result {{mirror_p_gate_1to4 1 4 2} {mirror_n_gate_1to3 2 6 2}}

test generator-mirror-split-source {a source split puts the reference on SR and the outputs on SO, gates on DR} -body {
    lmap cell {mirror_n_source_1to2 mirror_p_source_1to1} {
        list $cell {*}[dict values [unit_counts $work $cell {SR DR SO}]]
    }
} -result {{mirror_n_source_1to2 1 2 2} {mirror_p_source_1to1 2 2 2}}

test generator-mirror-split-nothing-else {every unit of the split mirrors is a reference, an output or a dummy} -body {
    set bad {}
    foreach {cell nets} {mirror_p_gate_1to4 {S GO S} mirror_n_source_1to2 {SR DR SO}} {
        set counts [unit_counts $work $cell $nets]
        set all [llength [lsearch -all [split [read [set in [open [file join $work build flat ${cell}_flat.ext]]]] \n] "device msubckt *"]]
        close $in
        if {[tcl::mathop::+ {*}[dict values $counts]] != $all} { lappend bad "$cell: $counts of $all" }
    }
    set bad
} -result {}

file delete -force $work
cleanupTests
