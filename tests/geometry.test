# Tests of check/geometry.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source check/geometry.tcl

set cases [file join $root tests cases geometry]
set sample_netlist [file join $cases signoff_netlist_example.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] geometry_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Helpers

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc spit {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Figures of cells, worst over them
proc figures {dir netlist cells} {
    return [geometry::worst [geometry::measure_cells $dir $netlist $cells]]
}

# Copies the pair_p_4 sample into a folder of its own, then replaces the first
# occurrence of each old text by its new text in the files named
proc variant {name edits} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    foreach path [glob -directory $::cases pair_p_4* signoff_netlist_example.spice] {
        file copy -force $path $dir
    }
    dict for {file pairs} $edits {
        set path [file join $dir $file]
        set text [slurp $path]
        foreach {old new} $pairs {
            set at [string first $old $text]
            if {$at < 0} {
                error "variant $name: '$old' is not in $file"
            }
            set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
        }
        spit $path $text
    }
    return $dir
}

proc check_variant {name edits} {
    set dir [variant $name $edits]
    return [figures $dir [file join $dir signoff_netlist_example.spice] pair_p_4]
}

# Nets of a unit by role: gate, bulk and the two diffusions
set roles {
    A {GA B S DA}
    B {GB B S DB}
    D {B B B B}
    U {GA B B B}
    V {B S B B}
    X {GA B DB DA}
    R {DR B S DR}
    O {DR B S DO}
}

# One unit of a generated cell, its gate l wide and w tall, in 5 nm layout units
proc unit {role x {y 0} {l 200} {w 400}} {
    return [list $x $y $l $w {*}[dict get $::roles $role]]
}

# Row of units on a 416 unit pitch, shifts giving extra x of some positions
proc row {pattern {shifts {}}} {
    set units {}
    set i 0
    foreach role [split $pattern ""] {
        set dx [expr {[dict exists $shifts $i] ? [dict get $shifts $i] : 0}]
        lappend units [unit $role [expr {$i * 416 + $dx}]]
        incr i
    }
    return $units
}

set pair_records {
    "device sg13_hv_pmos"
    "group A drain DA"
    "group B drain DB"
    "dummy B"
}

# Writes the flat layout, extraction, declarations and subckt of a generated cell.
# Taps are hvnsubdiff rects in layout units.
proc write_cell {dir cell units records {taps {}} {ports "DA DB GA GB S B"}} {
    file mkdir $dir
    set mag [list magic "tech ihp-sg13g2" "magscale 1 2" "timestamp 1" "<< hvpmos >>"]
    set ext [list "timestamp 1" "version 8.3" "tech ihp-sg13g2" "style ngspice()" "scale 1000 1 0.5"]
    set spice [list "* generated cell $cell" ".subckt $cell $ports"]
    set index 0
    foreach unit $units {
        lassign $unit x y l w gate sub d1 d2
        lappend mag "rect $x $y [expr {$x + $l}] [expr {$y + $w}]"
        lappend ext [format {device msubckt sg13_hv_pmos %d %d %d %d l=%d w=%d "%s" "%s" %d 0 "%s" %d 0 "%s" %d 0} \
            $x $y [expr {$x + 1}] [expr {$y + 1}] $l $w $sub $gate $l $d1 $w $d2 $w]
        lappend spice [format "X%d %s %s %s %s sg13_hv_pmos w=%.3fu l=%.3fu" \
            $index $d2 $gate $d1 $sub [expr {$w * 0.005}] [expr {$l * 0.005}]]
        incr index
    }
    if {[llength $taps]} {
        lappend mag "<< hvnsubdiff >>"
        foreach tap $taps {
            lappend mag "rect $tap"
        }
    }
    lappend mag "<< end >>"
    lappend spice ".ends $cell"
    spit [file join $dir ${cell}_flat.mag] [join $mag \n]\n
    spit [file join $dir ${cell}_flat.ext] [join $ext \n]\n
    spit [file join $dir $cell.spice] [join $spice \n]\n
    spit [file join $dir $cell.groups] [join [list "cell $cell" {*}$records] \n]\n
}

# Joins the subckts of cells into one netlist of the folder
proc netlist {dir cells} {
    set text ""
    foreach cell $cells {
        append text [slurp [file join $dir $cell.spice]]
    }
    set path [file join $dir netlist.spice]
    spit $path $text
    return $path
}

# A 100 um square nwell ring around a row, 0.6 um wide, outer box from -5 um.
# Each gap is cut 0.3 um wide, in the bottom side for the first and the top for the second.
proc ring_taps {gaps} {
    set o1 -1000
    set o2 19000
    set i1 -880
    set i2 18880
    set bottom [list [list $o1 $o1 $o2 $i1]]
    set top [list [list $o1 $i2 $o2 $o2]]
    if {$gaps >= 1} {
        set bottom [list [list $o1 $o1 9000 $i1] [list 9060 $o1 $o2 $i1]]
    }
    if {$gaps >= 2} {
        set top [list [list $o1 $i2 9000 $o2] [list 9060 $i2 $o2 $o2]]
    }
    return [list {*}$bottom {*}$top [list $o1 $i1 $i1 $i2] [list $i2 $i1 $o2 $i2]]
}

set mirror_records {
    "device sg13_hv_pmos"
    "group REF drain DR"
    "group OUT drain DO"
    "dummy B"
}

# Mirror row of outputs split evenly about the reference units, a dummy at each end
proc mirror_pattern {outputs references} {
    set side [string repeat O [expr {$outputs / 2}]]
    return D$side[string repeat R $references]${side}D
}

proc write_mirror {dir cell pattern ratio {shifts {}}} {
    write_cell $dir $cell [row $pattern $shifts] [list {*}$::mirror_records "ratio OUT REF $ratio"] {} "DR DO S B"
}

set ring_record "ring nwell net B outer {-5.000 -5.000 95.000 95.000} inner {-4.400 -4.400 94.400 94.400}"

proc write_ring_cell {dir cell gaps} {
    write_cell $dir $cell [row DABBAD] [list {*}$::pair_records $::ring_record] [ring_taps $gaps]
}

# Runs the script as the sign-off tool does, returns {status stdout stderr}
proc run_main {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] check/geometry.tcl {*}$args 2> $errors} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $out
        }
        set status [lindex $code 2]
        set out [string map {"child process exited abnormally" ""} $out]
    }
    return [list $status [string trim $out] [string trim [slurp $errors]]]
}

# Sample cells

test geometry-sample-1 {pair_p_4 is centred, its dummies tied and its ring closed} -body {
    set result [figures $cases $sample_netlist pair_p_4]
    list [expr {[dict get $result centroid_err_um] < 1e-9}] \
        [dict get $result untied_dummies] [dict get $result ring_gaps]
} -result {1 0 0}

test geometry-sample-2 {pair_p_4 reports its groups, dummies and ring} -body {
    set result [lindex [geometry::measure_cells $cases $sample_netlist pair_p_4] 0]
    lmap key {groups dummies rings} {dict get $result $key}
} -result {2 2 1}

test geometry-sample-3 {pair_p_1, split halves, is centred too} -body {
    set result [figures $cases $sample_netlist pair_p_1]
    list [expr {[dict get $result centroid_err_um] < 1e-9}] \
        [dict get $result untied_dummies] [dict get $result ring_gaps]
} -result {1 0 0}

# Centroid

test geometry-centroid-hand {hand-worked centroid of two groups, to 1 nm} -body {
    # Centres in um, areas in um2 (5 nm units, gates 1 um long):
    #   A1 (0.5, 1.0) area 2, A2 (2.5, 1.0) area 2, B1 (4.5, 0.5) area 1 from two tiles
    #   A (1.5, 1.0) area 4, B (4.5, 0.5) area 1
    #   array x = (4 * 1.5 + 1 * 4.5) / 5 = 2.1, y = (4 * 1.0 + 1 * 0.5) / 5 = 0.9
    #   A: sqrt(0.6^2 + 0.1^2) = sqrt(0.37) = 0.6083
    #   B: sqrt(2.4^2 + 0.4^2) = sqrt(5.92) = 2.4331, the worst
    set result [lindex [geometry::measure_cells $cases [file join $cases hand.spice] hand] 0]
    list [dict get $result worst_group] \
        [expr {abs([dict get $result centroid_err_um] - sqrt(5.92)) < 0.001}]
} -result {B 1}

test geometry-centroid-order {the larger group error is reported in both orders of the files} -body {
    set units [list [unit A 0] [unit A 400] [unit B 800 0 200 200]]
    set forward [file join $scratch order_forward]
    set backward [file join $scratch order_backward]
    write_cell $forward hand $units {"group A drain DA" "group B drain DB"}
    write_cell $backward hand [lreverse $units] {"group B drain DB" "group A drain DA"}
    lmap dir [list $forward $backward] {
        set result [lindex [geometry::measure_cells $dir [netlist $dir hand] hand] 0]
        list [dict get $result worst_group] [format %.4f [dict get $result centroid_err_um]]
    }
} -result {{B 2.4331} {B 2.4331}}

# Moving the last A of ABBA by s units moves A's centroid by s/2 and the array's
# by s/4, so both groups are s/4 units off, 1.25 nm per unit of shift.
test geometry-centroid-over {9 units of shift give 11.25 nm, over 0.01 um} -body {
    set dir [file join $scratch shift_9]
    write_cell $dir shift [row ABBA {3 9}] $pair_records
    set error [dict get [figures $dir [netlist $dir shift] shift] centroid_err_um]
    list [expr {$error > 0.01}] [expr {abs($error - 0.01125) < 1e-6}]
} -result {1 1}

test geometry-centroid-under {7 units of shift give 8.75 nm, under 0.01 um} -body {
    set dir [file join $scratch shift_7]
    write_cell $dir shift [row ABBA {3 7}] $pair_records
    set error [dict get [figures $dir [netlist $dir shift] shift] centroid_err_um]
    list [expr {$error < 0.01}] [expr {abs($error - 0.00875) < 1e-6}]
} -result {1 1}

test geometry-centroid-cells {the worse of two cells is reported in both orders} -body {
    set dir [file join $scratch shift_cells]
    write_cell $dir over [row ABBA {3 9}] $pair_records
    write_cell $dir under [row ABBA {3 7}] $pair_records
    lmap cells {{over under} {under over}} {
        format %.5f [dict get [figures $dir [netlist $dir $cells] $cells] centroid_err_um]
    }
} -result {0.01125 0.01125}

test geometry-centroid-single {a cell of one group is its own array} -body {
    set dir [file join $scratch single]
    write_cell $dir single [row AA {1 37}] {"group A drain DA"}
    dict get [figures $dir [netlist $dir single] single] centroid_err_um
} -result 0.0

test geometry-centroid-two-groups {a device on the drain nets of two groups fails} -body {
    set dir [file join $scratch two_groups]
    write_cell $dir both [row ABXA] $pair_records
    figures $dir [netlist $dir both] both
} -returnCodes error -match glob -result {*both_flat.ext:8: device is on the drain nets of groups A and B}

test geometry-centroid-alias {a group may name its drain net by another name of the node} -body {
    set result [check_variant alias {pair_p_4.groups {{group A drain DA} {group A drain A3.S}}}]
    expr {[dict get $result centroid_err_um] < 1e-9}
} -result 1

# Dummies

test geometry-dummy-gate {a dummy with its gate on a signal net is untied} -body {
    set dir [file join $scratch dummy_gate]
    write_cell $dir dummy [row DABBAU] $pair_records
    set result [lindex [geometry::measure_cells $dir [netlist $dir dummy] dummy] 0]
    lmap key {dummies untied_dummies} {dict get $result $key}
} -result {2 1}

test geometry-dummy-bulk {a dummy with its bulk on a signal net is untied} -body {
    set dir [file join $scratch dummy_bulk]
    write_cell $dir dummy [row VABBAD] $pair_records
    dict get [figures $dir [netlist $dir dummy] dummy] untied_dummies
} -result 1

test geometry-dummy-order {the larger count of two cells is reported in both orders} -body {
    set dir [file join $scratch dummy_cells]
    write_cell $dir one [row DABBAU] $pair_records
    write_cell $dir two [row UABBAU] $pair_records
    lmap cells {{one two} {two one}} {
        dict get [figures $dir [netlist $dir $cells] $cells] untied_dummies
    }
} -result {2 2}

# Ratios

test geometry-ratio-every {1:1 to 1:8 in symmetric rows give no ratio or centroid error} -body {
    set dir [file join $scratch ratio_every]
    set cells {}
    foreach ratio {1 2 3 4 5 6 7 8} {
        set references [expr {$ratio % 2 ? 2 : 1}]
        write_mirror $dir mirror_$ratio [mirror_pattern [expr {$references * $ratio}] $references] $ratio
        lappend cells mirror_$ratio
    }
    set results [geometry::measure_cells $dir [netlist $dir $cells] $cells]
    set rows [lmap result $results {
        list [dict get $result cell] [geometry::format_ratio [dict get $result ratio_err]] \
            [format %.4f [dict get $result centroid_err_um]]
    }]
    list $rows [geometry::format_ratio [dict get [geometry::worst $results] ratio_err]]
} -result {{{mirror_1 0.0000 0.0000} {mirror_2 0.0000 0.0000} {mirror_3 0.0000 0.0000} {mirror_4 0.0000 0.0000} {mirror_5 0.0000 0.0000} {mirror_6 0.0000 0.0000} {mirror_7 0.0000 0.0000} {mirror_8 0.0000 0.0000}} 0.0000}

test geometry-ratio-odd-reference {three reference units are counted as three} -body {
    set dir [file join $scratch ratio_odd]
    write_mirror $dir half DOOORRROOOD 2
    write_mirror $dir third DOOORRROOOD 3
    lmap cell {half third} {
        set result [lindex [geometry::measure_cells $dir [netlist $dir $cell] $cell] 0]
        list [geometry::format_ratio [dict get $result ratio_err]] [format %.4f [dict get $result centroid_err_um]]
    }
} -result {{0.0000 0.0000} {1.0000 0.0000}}

# Moving the last output of DOOROOD by s units moves OUT's centroid by s/4 and the
# array's by s/5, so REF is s/5 units off, 1 nm per unit of shift.
test geometry-ratio-output-moved {one output moved 11 units to one side is 11 nm off centre, with the ratio still met} -body {
    set dir [file join $scratch ratio_moved]
    write_mirror $dir moved DOOROOD 4 {5 11}
    set result [lindex [geometry::measure_cells $dir [netlist $dir moved] moved] 0]
    set error [dict get $result centroid_err_um]
    list [dict get $result worst_group] [expr {$error > 0.01}] [format %.4f $error] \
        [geometry::format_ratio [dict get $result ratio_err]]
} -result {REF 1 0.0110 0.0000}

test geometry-ratio-cells {the larger ratio error is reported in both orders, as a magnitude} -body {
    set dir [file join $scratch ratio_cells]
    write_mirror $dir short DOOROOD 6
    write_mirror $dir long DOOOROOOD 5
    lmap cells {{short long} {long short}} {
        geometry::format_ratio [dict get [figures $dir [netlist $dir $cells] $cells] ratio_err]
    }
} -result {2.0000 2.0000}

test geometry-ratio-tie {equal magnitudes of both signs give the same figure in both orders} -body {
    set dir [file join $scratch ratio_tie]
    write_mirror $dir under DOOROOD 5
    write_mirror $dir over DOOROOD 3
    lmap cells {{under over} {over under}} {
        geometry::format_ratio [dict get [figures $dir [netlist $dir $cells] $cells] ratio_err]
    }
} -result {1.0000 1.0000}

test geometry-ratio-none {cells without a ratio record give no ratio figure} -body {
    dict get [figures $cases $sample_netlist pair_p_4] ratio_err
} -result {}

test geometry-ratio-unknown-group {a ratio naming an undeclared group fails with its line} -body {
    set dir [file join $scratch ratio_unknown]
    write_cell $dir unknown [row DOOROOD] [list {*}$mirror_records "ratio OUT REFS 4"] {} "DR DO S B"
    figures $dir [netlist $dir unknown] unknown
} -returnCodes error -match glob -result {*unknown.groups:6: ratio names group REFS, which is not declared}

test geometry-ratio-fraction {a 3/2 ratio is met by 3 units over 2 and missed by 4 over 2} -body {
    set dir [file join $scratch ratio_fraction]
    set cells {}
    foreach {name pattern} {met DOROROD missed DOOORROOOD} {
        write_cell $dir $name [row $pattern] [list {*}$mirror_records "ratio OUT REF 3/2"] {} "DR DO S B"
    }
    lmap cell {met missed} {geometry::format_ratio [dict get [figures $dir [netlist $dir $cell] $cell] ratio_err]}
} -result {0.0000 1.5000}

test geometry-ratio-malformed {malformed ratio records fail with their line} -body {
    set dir [file join $scratch ratio_malformed]
    set messages {}
    foreach record {
        "ratio OUT REF 0"
        "ratio OUT REF -4"
        "ratio OUT REF 4.0"
        "ratio OUT REF four"
        "ratio OUT REF"
        "ratio OUT REF 4 2"
        "ratio OUT OUT 4"
    } {
        write_cell $dir bad [row DOOROOD] [list {*}$mirror_records $record] {} "DR DO S B"
        catch {figures $dir [netlist $dir bad] bad} message
        regsub {^.*bad\.groups:} $message {} message
        lappend messages $message
    }
    write_cell $dir bad [row DOOROOD] [list {*}$mirror_records "ratio OUT REF 4" "ratio OUT REF 4"] {} "DR DO S B"
    catch {figures $dir [netlist $dir bad] bad} message
    regsub {^.*bad\.groups:} $message {} message
    lappend messages $message
    join $messages \n
} -result {6: ratio 0 is not a positive whole number or fraction
6: ratio -4 is not a positive whole number or fraction
6: ratio 4.0 is not a positive whole number or fraction
6: ratio four is not a positive whole number or fraction
6: malformed ratio line, expected 'ratio GROUP GROUP N' or 'ratio GROUP GROUP P/Q'
6: malformed ratio line, expected 'ratio GROUP GROUP N' or 'ratio GROUP GROUP P/Q'
6: ratio of group OUT to itself
7: ratio of OUT to REF is declared twice}

# Rings, on the grid alone (um)

set square {{0 0 100 0.6} {0 99.4 100 100} {0 0.6 0.6 99.4} {99.4 0.6 100 99.4}}
set cut {{0 0 49.85 0.6} {50.15 0 100 0.6}}
set cut_top {{0 99.4 49.85 100} {50.15 99.4 100 100}}

test geometry-ring-closed {a closed 100 um ring has no gap on a small grid} -body {
    lassign [geometry::ring_gaps $square {0 0 100 100} {0.6 0.6 99.4 99.4}] gaps cells
    list $gaps [expr {$cells < 100}]
} -result {0 1}

test geometry-ring-gap {a 0.3 um cut is one gap on a small grid} -body {
    set shapes [list {*}$cut {*}[lrange $square 1 end]]
    lassign [geometry::ring_gaps $shapes {0 0 100 100} {0.6 0.6 99.4 99.4}] gaps cells
    list $gaps [expr {$cells < 100}]
} -result {1 1}

test geometry-ring-two-gaps {cuts in two sides are two gaps} -body {
    set shapes [list {*}$cut {*}$cut_top {*}[lrange $square 2 end]]
    lindex [geometry::ring_gaps $shapes {0 0 100 100} {0.6 0.6 99.4 99.4}] 0
} -result 2

test geometry-ring-missing {a declared ring with no shapes is a gap} -body {
    lindex [geometry::ring_gaps {} {0 0 100 100} {0.6 0.6 99.4 99.4}] 0
} -result 1

test geometry-ring-inside {a tap inside the inner box does not plug a gap} -body {
    set shapes [list {*}$cut {*}[lrange $square 1 end] {49 0.6 51 2}]
    lindex [geometry::ring_gaps $shapes {0 0 100 100} {0.6 0.6 99.4 99.4}] 0
} -result 1

# Rings of generated cells

test geometry-ring-wrong-kind {a ring declared psub around n-type taps has no tap of its kind} -body {
    set dir [variant wrong_kind {pair_p_4.groups {{ring nwell} {ring psub}}}]
    set result [lindex [geometry::measure_cells $dir [file join $dir signoff_netlist_example.spice] pair_p_4] 0]
    dict get $result ring_gaps
} -result 1

test geometry-ring-cells {the larger gap count of two cells is reported in both orders} -body {
    set dir [file join $scratch ring_cells]
    write_ring_cell $dir one_gap 1
    write_ring_cell $dir two_gaps 2
    lmap cells {{one_gap two_gaps} {two_gaps one_gap}} {
        dict get [figures $dir [netlist $dir $cells] $cells] ring_gaps
    }
} -result {2 2}

test geometry-ring-closed-cell {a generated closed ring has no gap} -body {
    set dir [file join $scratch ring_closed]
    write_ring_cell $dir closed 0
    set result [lindex [geometry::measure_cells $dir [netlist $dir closed] closed] 0]
    list [dict get $result rings] [dict get $result ring_gaps] [expr {[dict get $result ring_grid_cells] < 100}]
} -result {1 0 1}

test geometry-cmim-sample {a 1:3 cap_cmim array: plates centred, ratio met, dummies tied} -body {
    set dir [file join $cases cmim]
    set result [lindex [geometry::measure_cells $dir [file join $dir cmim_1to3.spice] cmim_1to3] 0]
    list [format %.4f [dict get $result centroid_err_um]] [geometry::format_ratio [dict get $result ratio_err]] \
        [dict get $result dummies] [dict get $result untied_dummies]
} -result {0.0000 0.0000 16 0}

test geometry-cmim-top-moved {a unit whose top plate moved to the other capacitor shifts both centroids and the ratio} -body {
    set dir [file join $scratch cmim_moved]
    file mkdir $dir
    foreach path [glob -directory [file join $cases cmim] *] { file copy -force $path $dir }
    foreach file {cmim_1to3_flat.ext cmim_1to3.spice} old {{"None" "TA" 920 0 "BOT"} {X20 TA BOT}} new {{"None" "TB" 920 0 "BOT"} {X20 TB BOT}} {
        set text [slurp [file join $dir $file]]
        set at [string first $old $text]
        if {$at < 0} { error "'$old' is not in $file" }
        spit [file join $dir $file] [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set result [lindex [geometry::measure_cells $dir [file join $dir cmim_1to3.spice] cmim_1to3] 0]
    list [expr {[dict get $result centroid_err_um] > 0.01}] [geometry::format_ratio [dict get $result ratio_err]]
} -result {1 4.0000}

test geometry-rppd-sample {two interleaved rppd resistors of four segments are both centred, dummies tied} -body {
    set dir [file join $cases rppd]
    set result [lindex [geometry::measure_cells $dir [file join $dir rppd_pair.spice] rppd_pair] 0]
    list [format %.4f [dict get $result centroid_err_um]] [dict get $result dummies] [dict get $result untied_dummies] [dict get $result ring_gaps]
} -result {0.0000 2 0 0}

# rppd_pair copy with the first text of each edit replaced
proc rppd_variant {name edits} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    foreach path [glob -directory [file join $::cases rppd] *] { file copy -force $path $dir }
    foreach {file old new} $edits {
        set path [file join $dir $file]
        set text [slurp $path]
        set at [string first $old $text]
        if {$at < 0} { error "'$old' is not in $file" }
        spit $path [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return $dir
}

foreach order {{R1A R1B} {R1B R1A}} {
    test geometry-rppd-shared-end-[join $order -] "two resistors joined at their A ends are told apart, R1 declared [join $order { to }]" -body {
        set dir [rppd_variant shared_[join $order _] [list \
            rppd_pair_flat.ext {cap "R2B" "R2A"} "equiv \"R1A\" \"R2A\"\ncap \"R2B\" \"R2A\"" \
            rppd_pair.spice {X7 net_2_46_2 R2A} {X7 net_2_46_2 R1A} \
            rppd_pair.groups {group R1 resistor R1A R1B} "group R1 resistor $order"]]
        set result [lindex [geometry::measure_cells $dir [file join $dir rppd_pair.spice] rppd_pair] 0]
        format %.4f [dict get $result centroid_err_um]
    } -result 0.0000
}

test geometry-rppd-end-on-rail {a resistor whose far end is the dummy rail still traces} -body {
    set dir [rppd_variant end_on_rail [list \
        rppd_pair_flat.ext {cap "R2B" "R2A"} "equiv \"SUB\" \"R2B\"\ncap \"R2B\" \"R2A\"" \
        rppd_pair.spice {X6 net_8_38_2 R2B} {X6 net_8_38_2 SUB}]]
    set result [lindex [geometry::measure_cells $dir [file join $dir rppd_pair.spice] rppd_pair] 0]
    format %.4f [dict get $result centroid_err_um]
} -result 0.0000

test geometry-rppd-two-chains {two resistors in parallel between the same ends cannot be told apart and fail} -body {
    set dir [rppd_variant parallel [list \
        rppd_pair_flat.ext {cap "R2B" "R2A"} "equiv \"R1A\" \"R2A\"\nequiv \"R1B\" \"R2B\"\ncap \"R2B\" \"R2A\"" \
        rppd_pair.spice {X7 net_2_46_2 R2A} {X7 net_2_46_2 R1A} \
        rppd_pair.spice {X6 net_8_38_2 R2B} {X6 net_8_38_2 R1B}]]
    geometry::measure_cells $dir [file join $dir rppd_pair.spice] rppd_pair
} -returnCodes error -match glob -result {*resistor R1 has more than one chain from R1A to R1B*}

test geometry-rppd-wrong-end {a resistor declared to end on another resistor's end fails} -body {
    set dir [file join $scratch rppd_end]
    file mkdir $dir
    foreach path [glob -directory [file join $cases rppd] *] { file copy -force $path $dir }
    set path [file join $dir rppd_pair.groups]
    spit $path [string map {"group R1 resistor R1A R1B" "group R1 resistor R1A R2B"} [slurp $path]]
    geometry::measure_cells $dir [file join $dir rppd_pair.spice] rppd_pair
} -returnCodes error -match glob -result {*resistor R1 does not run from R1A to R2B*}

test geometry-rppd-netlist-length {one segment's length changed in the netlist fails the comparison} -body {
    set dir [file join $scratch rppd_length]
    file mkdir $dir
    foreach path [glob -directory [file join $cases rppd] *] { file copy -force $path $dir }
    set path [file join $dir rppd_pair.spice]
    set text [slurp $path]
    set at [string first "SUB rppd l=4u" $text]
    spit $path [string replace $text $at [expr {$at + 12}] "SUB rppd l=5u"]
    geometry::measure_cells $dir $path rppd_pair
} -returnCodes error -match glob -result {*cell rppd_pair:*rppd*}

test geometry-npn-sample {the 1:8 npn13G2 PTAT array: Q1 in the centre, ratio met} -body {
    set dir [file join $cases npn]
    set result [lindex [geometry::measure_cells $dir [file join $dir npn_ptat_1to8.spice] npn_ptat_1to8] 0]
    list [format %.4f [dict get $result centroid_err_um]] [geometry::format_ratio [dict get $result ratio_err]] [dict get $result ring_gaps]
} -result {0.0000 0.0000 0}

test geometry-npn-corner {Q1 moved to a corner, by hand 9.5715 um off the array centre} -body {
    # Units sit on a 6.56 by 6.97 um emitter grid, so a corner is hypot(6.56, 6.97)
    # = sqrt(43.0336 + 48.5809) = 9.57155 um from the centre, and the array centre
    # does not move because every unit stays in a group.
    set dir [file join $scratch npn_corner]
    file mkdir $dir
    foreach path [glob -directory [file join $cases npn] *] { file copy -force $path $dir }
    set path [file join $dir npn_ptat_1to8_flat.ext]
    set text [slurp $path]
    set text [string map {{2421 -494 2422 -493 w1=180 l1=14 "SUB" "B" 0 0 "a_2617_n90#" 0 2520,388 "C8"} {2421 -494 2422 -493 w1=180 l1=14 "SUB" "B" 0 0 "a_2617_n90#" 0 2520,388 "C1"}} $text]
    set text [string map {{1109 900 1110 901 w1=180 l1=14 "SUB" "B" 0 0 "a_1305_1304#" 0 2520,388 "C1"} {1109 900 1110 901 w1=180 l1=14 "SUB" "B" 0 0 "a_1305_1304#" 0 2520,388 "C8"}} $text]
    spit $path $text
    set result [lindex [geometry::measure_cells $dir [file join $dir npn_ptat_1to8.spice] npn_ptat_1to8] 0]
    list [dict get $result worst_group] [format %.4f [dict get $result centroid_err_um]] [geometry::format_ratio [dict get $result ratio_err]]
} -result {Q1 9.5715 0.0000}

# Bad inputs

test geometry-bad-missing {a missing extraction fails} -body {
    set dir [variant missing {}]
    file delete [file join $dir pair_p_4_flat.ext]
    figures $dir [file join $dir signoff_netlist_example.spice] pair_p_4
} -returnCodes error -match glob -result {flat extraction */pair_p_4_flat.ext is missing}

test geometry-bad-ext-line {a garbled extraction line fails with its line} -body {
    check_variant garbled {pair_p_4_flat.ext {{cap "DB" "DA" 1756.57} {cap "DB" "DA" 17#56}}}
} -returnCodes error -match glob -result {*pair_p_4_flat.ext:52: capacitance must be numbers*}

test geometry-bad-ext-keyword {an unknown extraction line fails} -body {
    check_variant keyword {pair_p_4_flat.ext {{cap "DB" "DA" 1756.57} {resist "DB" "DA" 1756.57}}}
} -returnCodes error -match glob -result {*pair_p_4_flat.ext:52: cannot read 'resist' line}

test geometry-bad-ext-short {a device line cut short fails} -body {
    check_variant short {pair_p_4_flat.ext {{"B" "B" 400 0 "B" 0 0 "B" 800 27200,936} {"B" "B" 400 0 "B" 0}}}
} -returnCodes error -match glob -result {*pair_p_4_flat.ext:66: device line cut short*}

test geometry-bad-ext-end {an extraction cut inside its last line fails} -body {
    set dir [variant end {}]
    set path [file join $dir pair_p_4_flat.ext]
    spit $path [string range [slurp $path] 0 end-20]
    figures $dir [file join $dir signoff_netlist_example.spice] pair_p_4
} -returnCodes error -match glob -result {*pair_p_4_flat.ext: does not end with a newline*}

test geometry-bad-ext-empty {an empty extraction fails} -body {
    set dir [variant empty_ext {}]
    spit [file join $dir pair_p_4_flat.ext] ""
    figures $dir [file join $dir signoff_netlist_example.spice] pair_p_4
} -returnCodes error -match glob -result {flat extraction */pair_p_4_flat.ext is empty}

test geometry-bad-mag-empty {an empty layout fails} -body {
    set dir [variant empty_mag {}]
    spit [file join $dir pair_p_4_flat.mag] ""
    figures $dir [file join $dir signoff_netlist_example.spice] pair_p_4
} -returnCodes error -match glob -result {flat layout */pair_p_4_flat.mag is empty}

test geometry-bad-device-type {a device other than msubckt fails as unsupported} -body {
    check_variant mosfet {pair_p_4_flat.ext {{device msubckt sg13_hv_pmos 68} {device mosfet sg13_hv_pmos 68}}}
} -returnCodes error -match glob -result {*pair_p_4_flat.ext:75: device type 'mosfet' (sg13_hv_pmos) is not supported*}

test geometry-bad-mag-end {a layout without << end >> fails} -body {
    check_variant truncated {pair_p_4_flat.mag {"<< end >>\n" ""}}
} -returnCodes error -match glob -result {*pair_p_4_flat.mag: no << end >> line*}

test geometry-bad-rect {an unreadable rect fails with its line} -body {
    check_variant rect {pair_p_4_flat.mag {{rect 68 -219 268 181} {rect 68 -219 268}}}
} -returnCodes error -match glob -result {*pair_p_4_flat.mag:8: cannot read 'rect 68 -219 268' in the hvpmos section}

test geometry-bad-flat {a layout with a subcell is not flat} -body {
    check_variant flat {pair_p_4_flat.mag {"<< labels >>" "use pair_unit A1\n<< labels >>"}}
} -returnCodes error -match glob -result {*pair_p_4_flat.mag:*: 'use' line of a subcell, the layout is not flat}

test geometry-bad-layer {an unknown layer fails with its line} -body {
    check_variant layer {pair_p_4_flat.mag {{<< hvpdiffc >>} {<< hvpdiffx >>}}}
} -returnCodes error -match glob -result {*pair_p_4_flat.mag:99: unknown layer 'hvpdiffx'*}

test geometry-bad-kit-mag {a layout of the kit nokit fails} -body {
    check_variant kit_mag {pair_p_4_flat.mag {{tech ihp-sg13g2} {tech nokit}}}
} -returnCodes error -match glob -result {*pair_p_4_flat.mag:2: layout is for tech 'nokit'*}

test geometry-bad-kit-ext {an extraction of the kit nokit fails} -body {
    check_variant kit_ext {pair_p_4_flat.ext {{tech ihp-sg13g2} {tech nokit}}}
} -returnCodes error -match glob -result {*pair_p_4_flat.ext:3: extraction is for tech 'nokit'*}

test geometry-bad-pdk {no PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set geometry::types {}
} -body {
    figures $cases $sample_netlist pair_p_4
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test geometry-bad-tech-file {a PDK_ROOT without the tech file fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch no_pdk]
    set geometry::types {}
} -body {
    figures $cases $sample_netlist pair_p_4
} -cleanup {
    set env(PDK_ROOT) $saved
    set geometry::types {}
} -returnCodes error -match glob -result {Magic tech file */ihp-sg13g2.tech is missing}

test geometry-bad-empty-group {a group with no devices fails} -body {
    check_variant empty {pair_p_4.groups {"dummy B" "group C drain DC\ndummy B"}}
} -returnCodes error -match glob -result {*pair_p_4.groups:7: group C (drain DC) has no devices*}

test geometry-bad-no-group {a device in no group fails} -body {
    check_variant orphan {pair_p_4.groups {"group B drain DB\n" ""}}
} -returnCodes error -match glob -result {*pair_p_4_flat.ext:*: device (gate GB, diffusion S DB) belongs to no group*}

test geometry-bad-record {an unknown declaration fails} -body {
    check_variant record {pair_p_4.groups {pattern patern}}
} -returnCodes error -match glob -result {*pair_p_4.groups:4: unknown record 'patern'}

test geometry-bad-cell-name {declarations of another cell fail} -body {
    check_variant cell_name {pair_p_4.groups {{cell pair_p_4} {cell pair_p_1}}}
} -returnCodes error -match glob -result {*pair_p_4.groups:2: declarations are for cell pair_p_1, not pair_p_4}

test geometry-bad-marker {a marker outside every gate fails} -body {
    check_variant marker {pair_p_4_flat.mag {{rect 68 -219 268 181} {rect 70 -219 268 181}}}
} -returnCodes error -match glob -result {*pair_p_4_flat.ext:75: device marker at 68 -219 lies in no hvpmos rectangle*}

test geometry-bad-area {a gate whose area is not l*w fails} -body {
    check_variant area {
        pair_p_4_flat.ext {{68 -219 69 -218 l=200 w=400} {68 -219 69 -218 l=200 w=420}}
        signoff_netlist_example.spice {{X0 B B B B sg13_hv_pmos ad=0.68p pd=4.68u as=23.9384p ps=0.17112m w=2u}
                                       {X0 B B B B sg13_hv_pmos ad=0.68p pd=4.68u as=23.9384p ps=0.17112m w=2.1u}}
    }
} -returnCodes error -match glob -result {*pair_p_4_flat.ext:75: active area 2.000000 um2 does not match l*w 2.100000 um2}

test geometry-bad-netlist-w {a netlist with one w changed fails} -body {
    check_variant netlist_w {signoff_netlist_example.spice {{X4 DA GA S B sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u}
                                                             {X4 DA GA S B sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2.5u}}}
} -returnCodes error -match glob -result {cell pair_p_4: *pair_p_4_flat.ext has 4 and netlist * has 3 of sg13_hv_pmos gate GA bulk B diffusion DA S w=2.000 l=1.000 um}

test geometry-bad-netlist-subckt {a netlist without the cell's subckt fails} -body {
    check_variant netlist_subckt {signoff_netlist_example.spice {{.subckt pair_p_4} {.subckt pair_p_9} {.ends pair_p_4} {.ends pair_p_9}}}
} -returnCodes error -match glob -result {netlist * has no subckt pair_p_4}

test geometry-bad-netlist-ends {a netlist subckt without .ends fails} -body {
    check_variant netlist_ends {signoff_netlist_example.spice {{.ends pair_p_4} {}}}
} -returnCodes error -match glob -result {*:39: subckt pair_p_1 starts inside subckt pair_p_4, which has no .ends}

test geometry-netlist-continued {continuation lines of the netlist are joined} -body {
    set result [check_variant continued {signoff_netlist_example.spice {{X4 DA GA S B sg13_hv_pmos ad=0.68p} "X4 DA GA\n+ S B\n+ sg13_hv_pmos ad=0.68p"}}]
    dict get $result untied_dummies
} -result 0

test geometry-netlist-generator-npn {a generator netlist that names npn13G2 in its own case is read} -body {
    set path [file join $scratch generator_npn.spice]
    spit $path ".subckt npn_pair C1 C2 B E SUB\nXQ1_1 C1 B E SUB npn13G2 nx=1 selft=0\nXQ2_1 C2 B E SUB npn13G2 nx=1 selft=0\n.ends npn_pair\n"
    dict values [geometry::netlist_devices $path npn_pair]
} -result {1 1}

test geometry-netlist-unknown-model {a device model the check does not know fails, in any case} -body {
    set path [file join $scratch unknown_model.spice]
    spit $path ".subckt odd A B\nXQ1 A B B B pnpMPA nx=1\n.ends odd\n"
    geometry::netlist_devices $path odd
} -returnCodes error -match glob -result {*device model pnpmpa is not supported*}

test geometry-spice-numbers {netlist values with SPICE scale factors} -body {
    lmap text {2u 2.5U 0.17112m 1e-6 2meg 100n 3um} {
        format %.6g [geometry::spice_number $text]
    }
} -result {2e-06 2.5e-06 0.00017112 1e-06 2e+06 1e-07 3e-06}

# Command line

test geometry-main-sample {the sample through the command line} -body {
    set report [file join $scratch reports geometry.tsv]
    lassign [run_main -netlist $sample_netlist -dir $cases -report $report pair_p_4] status out errors
    set rows [split [string trim [slurp $report]] \n]
    list $status $out $errors [llength $rows] [lindex $rows 0] [lrange [split [lindex $rows 1] \t] 0 end-1]
} -result [list 0 "centroid_err_um = 0.0000\nuntied_dummies = 0\nring_gaps = 0" "" 2 \
    "cell\tgroups\tworst_group\tcentroid_err_um\tdummies\tuntied_dummies\tratio_err\trings\tring_gaps\tring_grid_cells" \
    {pair_p_4 2 A 0.0000 2 0 - 1 0}]

test geometry-main-ring {ring gaps through the command line} -body {
    set dir [file join $scratch main_ring]
    write_ring_cell $dir gapped 1
    lassign [run_main -netlist [netlist $dir gapped] -dir $dir -report [file join $dir report.tsv] gapped] status out
    list $status [lindex [split $out \n] 2]
} -result {0 {ring_gaps = 1}}

test geometry-main-ratio {a mirror short of output units prints a positive ratio line, and the pair's report row has none} -body {
    set dir [file join $scratch main_ratio]
    write_mirror $dir mirror DOOROOD 6
    write_cell $dir pair [row DABBAD] $pair_records
    set report [file join $dir report.tsv]
    lassign [run_main -netlist [netlist $dir {mirror pair}] -dir $dir -report $report mirror pair] status out errors
    set rows [lrange [split [string trim [slurp $report]] \n] 1 end]
    list $status $out $errors [lmap row $rows {lindex [split $row \t] 6}]
} -result [list 0 "centroid_err_um = 0.0000\nuntied_dummies = 0\nratio_err = 2.0000\nring_gaps = 0" "" {2.0000 -}]

test geometry-main-bad {a bad input exits non-zero with its message} -body {
    set dir [variant main_bad {pair_p_4_flat.mag {{tech ihp-sg13g2} {tech nokit}}}]
    lassign [run_main -netlist [file join $dir signoff_netlist_example.spice] -dir $dir \
                 -report [file join $dir report.tsv] pair_p_4] status out errors
    list $status $out [string match "geometry: *nokit*" $errors] [file exists [file join $dir report.tsv]]
} -result {1 {} 1 0}

test geometry-main-usage {a missing option exits non-zero with the usage} -body {
    lassign [run_main -dir $cases pair_p_4] status out errors
    list $status [string match "geometry: option -netlist is missing*usage: *" $errors]
} -result {1 1}

file delete -force $scratch
cleanupTests
