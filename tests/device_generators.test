# Every single-device sample cell drawn by Magic, matched by LVS and measured from Magic's output

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] project.tcl]

set cells {device_n_1 device_p_3 device_n_w24_2}
set work [project_copy]
project_cells $work $cells

proc read_lines {path} {
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    return $lines
}

# One cell's row of the report that project_geometry leaves, as a dict
proc report_row {work cell} {
    lassign [read_lines [file join $work build reports $cell.tsv]] header row
    return [dict create {*}[concat {*}[lmap column [split $header \t] value [split $row \t] {list $column $value}]]]
}

foreach cell $cells {
    test generator-$cell "$cell matches its netlist, is measured as one group with zero centroid error and tied dummies" -body {
        if {![project_lvs $work $cell]} { error "LVS of $cell failed" }
        set figures [project_geometry $work $cell]
        set row [report_row $work $cell]
        list {*}[lmap name {groups worst_group dummies} {dict get $row $name}] \
            {*}[lmap name {centroid_err_um untied_dummies ring_gaps} {dict get $figures $name}] \
            [dict exists $figures ratio_err]
    } -result {1 A 2 0.0000 0 0 0}
}

# Units as Magic extracted them: the device on G with D and S, dummies on B
proc unit_counts {work cell} {
    set counts [dict create device 0 dummy 0 other 0]
    foreach line [read_lines [file join $work build flat ${cell}_flat.ext]] {
        if {![regexp {^device msubckt \S+ .* "([^"]+)" "([^"]+)" \d+ \S+ "([^"]+)" \d+ \S+ "([^"]+)" } $line -> bulk gate d1 d2]} continue
        set diffusion [lsort [list $d1 $d2]]
        if {$diffusion eq {D S} && $gate eq "G" && $bulk eq "B"} {
            dict incr counts device
        } elseif {$diffusion eq {B B} && $gate eq "B" && $bulk eq "B"} {
            dict incr counts dummy
        } else {
            dict incr counts other
        }
    }
    return $counts
}

test generator-device-netlists {the written netlists have the ports D G S B and one X line for each unit} -body {
    lmap cell {device_n_1 device_p_3} {
        set lines [read_lines [file join $work build cells $cell.spice]]
        list [lindex $lines 1] {*}[lsearch -all -inline -glob $lines XA*]
    }
} -result {{{.subckt device_n_1 D G S B} {XA1 D G S B sg13_hv_nmos w=2.0u l=1.0u ng=1}} {{.subckt device_p_3 D G S B} {XA1 D G S B sg13_hv_pmos w=2.0u l=1.0u ng=1} {XA2 D G S B sg13_hv_pmos w=2.0u l=1.0u ng=1} {XA3 D G S B sg13_hv_pmos w=2.0u l=1.0u ng=1}}}

test generator-device-groups {the group file declares one group A on D, and the row holds every unit of it} -body {
    lmap cell $cells {
        set lines [read_lines [file join $work build cells $cell.groups]]
        set groups [lsearch -all -inline -glob $lines {group *}]
        set pattern [lindex [lsearch -inline -glob $lines {pattern *}] 1]
        list $cell $groups $pattern {*}[dict values [unit_counts $work $cell]]
    }
} -result {{device_n_1 {{group A drain D}} DAD 1 2 0} {device_p_3 {{group A drain D}} DAAAD 3 2 0} {device_n_w24_2 {{group A drain D}} DAAD 2 2 0}}

file delete -force $work
cleanupTests
