# The primitive faults are what they claim: deliberate, connectivity kept, caught by geometry

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] project.tcl]

foreach path [lsort [glob -directory [file join $::root tests faults] *.patch]] {
    set name [file rootname [file tail $path]]
    test fault-header-$name "$name says in its first line that it is a deliberate test bug" -body {
        set in [open $path]
        set first [gets $in]
        close $in
        string match -nocase "*deliberate test bug*" $first
    } -result 1
}

test fault-finger-moved-lvs-blind {pair_finger_moved keeps LVS clean and breaks the centroid} -body {
    set work [project_copy]
    project_patch $work pair_finger_moved
    project_cells $work pair_p_4
    set lvs [project_lvs $work pair_p_4]
    set figures [project_geometry $work pair_p_4]
    file delete -force $work
    # By hand: the row DBABAABBAD puts A at units 2 4 5 8 (mean 4.75) and B at 1 3 6 7
    # (mean 4.25) about a centre of 4.5, a quarter of the 2.08 um unit pitch (1.68 um
    # of diffusion and 0.4 um of space) off for each group.
    list $lvs [dict get $figures centroid_err_um] [dict get $figures ring_gaps]
} -result {1 0.5200 0}

test fault-ring-gap-lvs-blind {pair_ring_gap keeps the ring one net and is counted as one gap} -body {
    set work [project_copy]
    project_patch $work pair_ring_gap
    project_cells $work pair_p_4
    set lvs [project_lvs $work pair_p_4]
    set figures [project_geometry $work pair_p_4]
    file delete -force $work
    list $lvs [dict get $figures centroid_err_um] [dict get $figures ring_gaps]
} -result {1 0.0000 1}

test fault-mirror-ratio-short {mirror_ratio_short keeps LVS clean and is seen as a ratio error of 2} -body {
    set work [project_copy]
    project_patch $work mirror_ratio_short
    project_cells $work mirror_n_1to4
    set lvs [project_lvs $work mirror_n_1to4]
    set figures [project_geometry $work mirror_n_1to4]
    file delete -force $work
    list $lvs [dict get $figures ratio_err] [dict get $figures centroid_err_um]
} -result {1 2.0000 0.0000}

cleanupTests
