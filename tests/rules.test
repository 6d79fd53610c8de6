# Tests of check/rules.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source check/rules.tcl
source [file join $root tests project.tcl]

# Cells in 1 nm units (magscale 1 10), one subckt each in netlist.spice
set cases [file join $root tests cases rules]
set case_netlist [file join $cases netlist.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rules_test_[pid]]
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

proc measure {cell} {
    return [lindex [rules::measure_cells $::cases $::case_netlist $cell] 0]
}

proc figures {cells} {
    return [rules::worst [rules::measure_cells $::cases $::case_netlist $cells]]
}

proc lu_b {cell} {
    format %.4f [dict get [measure $cell] lu_b_max_um]
}

# margin and rule of the worst pair, or nothing
proc wide {cell} {
    set value [dict get [measure $cell] wide]
    if {![llength $value]} {
        return {}
    }
    return [list [format %.4f [lindex $value 0]] [lindex $value 1]]
}

# Copies a case cell and the netlist into a folder of their own, then replaces
# the first occurrence of each old text by its new text in the files named
proc variant {name cell edits} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    foreach path [glob -directory $::cases ${cell}_flat.* netlist.spice] {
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

proc check_variant {name cell edits} {
    set dir [variant $name $cell $edits]
    return [rules::measure_cells $dir [file join $dir netlist.spice] $cell]
}

# Runs the script as the sign-off tool does, returns {status stdout stderr}
proc run_main {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root check rules.tcl] {*}$args 2> $errors} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $out
        }
        set status [lindex $code 2]
        set out [string map {"child process exited abnormally" ""} $out]
    }
    return [list $status [string trim $out] [string trim [slurp $errors]]]
}

# LU.b

test rules-lu-over {N+ 20.01 um from its tie reports over 20} -body {
    set value [lu_b lu_over]
    list $value [expr {$value > 20}]
} -result {20.0100 1}

test rules-lu-under {N+ 19.99 um from its tie reports under 20} -body {
    set value [lu_b lu_under]
    list $value [expr {$value < 20}]
} -result {19.9900 1}

test rules-lu-well {N+ and a tie inside an n-well are left out} -body {
    lu_b lu_well
} -result 19.9900

test rules-lu-hand {the farthest point between three tie squares, by hand} -body {
    # Ties are 0.5 um squares at (0, 0), (12, 0) and (0, 16) um, and the N+ box
    # runs from (0.5, 0.5) to (12, 10), so from inside it the nearest points of
    # the ties are the corners (0.5, 0.5), (12, 0.5) and (0.5, 16). The centre of
    # the circle through them, (6.25, 8.25), is 9.6501 um from all three, but the
    # line of points equally far from the last two climbs away from the first
    # and leaves the box on its top side y = 10:
    #   (x - 12)^2 + 9.5^2 = (x - 0.5)^2 + 6^2, so 23 x = 198 and x = 8.6087
    #   distance sqrt((12 - 8.6087)^2 + 9.5^2) = sqrt(11.5009 + 90.25) = 10.0872
    # That beats the corners of the box, (12, 10) at 9.5 um and (0.5, 10) at 6 um.
    set result [measure lu_hand]
    lassign [dict get $result lu_b_at] x y
    list [format %.4f [dict get $result lu_b_max_um]] [format %.4f $x] [format %.4f $y]
} -result {10.0872 8.6087 10.0000}

test rules-lu-interior {the farthest point can lie inside the N+ box} -body {
    # A fourth square at (12, 16) and the box grown to (12, 16) put the farthest
    # point at the centre, half the diagonal 11.5 by 15.5 um from every corner:
    # sqrt(11.5^2 + 15.5^2) / 2 = sqrt(372.5) / 2 = 9.6501 um.
    set result [lindex [check_variant interior lu_hand {
        lu_hand_flat.mag {{rect 0 16000 500 16500} "rect 0 16000 500 16500\nrect 12000 16000 12500 16500"
                          {rect 500 500 12000 10000} {rect 500 500 12000 16000}}
    }] 0]
    lassign [dict get $result lu_b_at] x y
    list [format %.4f [dict get $result lu_b_max_um]] [format %.3f $x] [format %.3f $y]
} -result {9.6501 6.250 8.250}

test rules-lu-untied {N+ whose only tie lies inside an n-well fails} -body {
    measure lu_untied
} -returnCodes error -match glob -result {*lu_untied_flat.mag: N+ outside an n-well at (5.000, 0.000) um but no substrate tie outside an n-well}

test rules-lu-no-tie {N+ with no tie at all fails} -body {
    check_variant no_tie lu_under {lu_under_flat.mag {"<< psubdiff >>\nrect 0 0 500 20000\n" ""}}
} -returnCodes error -match glob -result {*lu_under_flat.mag: N+ outside an n-well * but no substrate tie*}

test rules-lu-none {a cell with no N+ outside an n-well reports 0} -body {
    lu_b m1_under
} -result 0.0000

# Wide metal

test rules-wide-m1 {Metal1 at 0.219 and 0.221 um beside a 0.31 um line over 1.1 um} -body {
    list [wide m1_under] [wide m1_over]
} -result {{-0.0010 M1.e} {0.0010 M1.e}}

test rules-wide-m2 {Metal2 at 0.239 and 0.241 um beside a 0.40 um line over 1.1 um} -body {
    list [wide m2_under] [wide m2_over]
} -result {{-0.0010 M2.e} {0.0010 M2.e}}

test rules-wide-short-run {a 0.9 um run meets no wide rule} -body {
    set result [measure m1_short]
    list [dict get $result wide] [dict get $result facing]
} -result {{} {}}

test rules-wide-10um {0.59 um beside a 10.1 um square fails M1.f, beside a 9.9 um block it meets M1.e only} -body {
    list [wide m1_big] [wide m1_big_narrow]
} -result {{-0.0100 M1.f} {0.3700 M1.e}}

test rules-wide-hand {a wide bar between two lines, by hand} -body {
    # The 0.5 um bar runs from x = 0 to 3 um. The line above starts at x = 1.8,
    # so it faces the bar over 3 - 1.8 = 1.2 um, more than 1 um, at 0.75 - 0.5 =
    # 0.25 um: a margin of 0.25 - 0.22 = 0.03 um. The line below is closer,
    # 0 - (-0.2) = 0.2 um, but starts at x = 2.2, a run of 3 - 2.2 = 0.8 um, so
    # M1.e does not apply to it.
    set result [measure m1_hand]
    lassign [dict get $result wide] margin rule x y
    list [format %.4f $margin] $rule [format %.3f $x] [format %.3f $y]
} -result {0.0300 M1.e 2.400 0.625}

test rules-wide-one-piece {the arms of one U are no pair} -body {
    dict get [measure m1_notch] wide
} -result {}

test rules-wide-contact {a via is metal of the layers it joins} -body {
    wide m1_via
} -result {-0.0010 M1.e}

test rules-wide-wide-part {a square wider than the rule fits only in the wide part of an L} -body {
    # a 0.2 um wide L of 2 um arms has no wide part, a 0.31 um one is wide all along
    set narrow [rules::wide_part {{0 0 2000 200} {0 200 200 2000}} 300]
    set broad [rules::wide_part {{0 0 2000 310} {0 310 310 2000}} 300]
    list [llength $narrow] [lmap box [rules::subtract $broad] {lmap value $box {expr {round($value)}}}]
} -result {0 {{0 0 2000 310} {0 310 310 2000}}}

# Worst over cells

test rules-worst-order {the worst of two cells is reported in both orders} -body {
    lmap cells {{lu_over lu_under m1_under m1_over} {m1_over m1_under lu_under lu_over}} {
        set result [figures $cells]
        list [format %.4f [dict get $result lu_b_max_um]] [format %.4f [dict get $result wide_space_margin_um]]
    }
} -result {{20.0100 -0.0010} {20.0100 -0.0010}}

test rules-worst-skip {a cell that no wide rule applies to is left out of the worst} -body {
    dict get [figures {m1_short m1_over}] wide_space_margin_um
} -result 0.001

test rules-worst-facing {with no wide line anywhere, the nearest facing pair is held to the ordinary spacing} -body {
    # Both lines cut to 0.2 um: the 0.219 um space is 0.039 um over M1.b.
    set dir [variant facing m1_under {m1_under_flat.mag {{rect 0 0 1100 310} {rect 0 110 1100 310}}}]
    set result [rules::worst [rules::measure_cells $dir [file join $dir netlist.spice] m1_under]]
    list [dict get $result source] [format %.4f [dict get $result wide_space_margin_um]]
} -result {facing 0.0390}

test rules-worst-m2-narrow {two 0.2 um Metal2 lines at 0.21 um meet M2.b exactly, at 0.209 um they miss it} -body {
    lmap cell {m2_narrow m2_narrow_under} {
        set result [figures $cell]
        set margin [dict get $result wide_space_margin_um]
        list [dict get $result source] [format %.4f $margin] [expr {$margin >= 0}] \
            [lindex [dict get [measure $cell] facing] 1]
    }
} -result {{facing 0.0000 1 M2.b} {facing -0.0010 0 M2.b}}

test rules-worst-none {with no facing pair at all there is no margin} -body {
    set result [figures {m1_short lu_under}]
    list [dict get $result source] [dict exists $result wide_space_margin_um] [format %.4f [dict get $result lu_b_max_um]]
} -result {none 0 19.9900}

# Bad inputs

test rules-bad-missing {a missing layout fails} -body {
    set dir [variant missing m1_under {}]
    file delete [file join $dir m1_under_flat.mag]
    rules::measure_cells $dir [file join $dir netlist.spice] m1_under
} -returnCodes error -match glob -result {flat layout */missing/m1_under_flat.mag is missing}

test rules-bad-ext-missing {a missing extraction fails} -body {
    set dir [variant missing_ext m1_under {}]
    file delete [file join $dir m1_under_flat.ext]
    rules::measure_cells $dir [file join $dir netlist.spice] m1_under
} -returnCodes error -match glob -result {flat extraction */m1_under_flat.ext is missing}

test rules-bad-empty {an empty layout fails} -body {
    set dir [variant empty m1_under {}]
    spit [file join $dir m1_under_flat.mag] ""
    rules::measure_cells $dir [file join $dir netlist.spice] m1_under
} -returnCodes error -match glob -result {flat layout */m1_under_flat.mag is empty}

test rules-bad-rect {a garbled rect fails with its line} -body {
    check_variant rect m1_under {m1_under_flat.mag {{rect 0 529 1100 729} {rect 0 529 11OO 729}}}
} -returnCodes error -match glob -result {*m1_under_flat.mag:7: rect coordinates must be integers, found '11OO'}

test rules-bad-layer {an unknown layer fails with its line} -body {
    check_variant layer m1_under {m1_under_flat.mag {{<< metal1 >>} {<< metal9 >>}}}
} -returnCodes error -match glob -result {*m1_under_flat.mag:5: unknown layer 'metal9'*}

test rules-bad-kit-mag {a layout of the kit nokit fails} -body {
    check_variant kit_mag m1_under {m1_under_flat.mag {{tech ihp-sg13g2} {tech nokit}}}
} -returnCodes error -match glob -result {*m1_under_flat.mag:2: layout is for tech 'nokit'*}

test rules-bad-kit-ext {an extraction of the kit nokit fails} -body {
    check_variant kit_ext m1_under {m1_under_flat.ext {{tech ihp-sg13g2} {tech nokit}}}
} -returnCodes error -match glob -result {*m1_under_flat.ext:3: extraction is for tech 'nokit'*}

test rules-bad-netlist-device {a netlist with a device the layout lacks fails} -body {
    check_variant netlist_device m1_under {netlist.spice {{.ends m1_under} "X0 D G S B sg13_hv_nmos w=1u l=1u\n.ends m1_under"}}
} -returnCodes error -match glob -result {cell m1_under: *m1_under_flat.ext has 0 and netlist * has 1 of sg13_hv_nmos gate G bulk B*}

test rules-bad-netlist-subckt {a netlist without the cell fails} -body {
    check_variant netlist_subckt m1_under {netlist.spice {{.subckt m1_under} {.subckt m1_other} {.ends m1_under} {.ends m1_other}}}
} -returnCodes error -match glob -result {netlist * has no subckt m1_under}

test rules-bad-pdk {no PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set geometry::types {}
    set rules::sets {}
} -body {
    measure m1_under
} -cleanup {
    set env(PDK_ROOT) $saved
    set geometry::types {}
    set rules::sets {}
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

# Command line

test rules-main-cases {two case cells through the command line} -body {
    set report [file join $scratch reports rules.tsv]
    lassign [run_main -netlist $case_netlist -dir $cases -report $report lu_under m1_under] status out errors
    set rows [split [string trim [slurp $report]] \n]
    list $status $out $errors [lindex $rows 0] [lindex $rows 1] [lindex $rows 2]
} -result [list 0 "lu_b_max_um = 19.9900\nwide_space_margin_um = -0.0010" "" \
    "cell\tlu_b_max_um\tlu_b_at_um\twide_space_margin_um\twide_rule\twide_at_um\tfacing_margin_um\tfacing_rule\tfacing_at_um" \
    "lu_under\t19.9900\t20.4900,0.5000\t-\t-\t-\t-\t-\t-" \
    "m1_under\t0.0000\t-\t-0.0010\tM1.e\t0.5500,0.4195\t0.0390\tM1.b\t0.5500,0.4195"]

test rules-main-narrow {two 0.2 um Metal2 lines at M2.b through the command line pass with a note} -body {
    set report [file join $scratch reports narrow.tsv]
    lassign [run_main -netlist $case_netlist -dir $cases -report $report m2_narrow] status out errors
    list $status $out $errors [lindex [split [string trim [slurp $report]] \n] 1]
} -result [list 0 "lu_b_max_um = 0.0000\nwide_space_margin_um = 0.0000\nnote: no wide-metal rule applies in any cell,\
    so the margin is the nearest facing pair's against its layer's ordinary spacing rule" "" \
    "m2_narrow\t0.0000\t-\t-\t-\t-\t0.0000\tM2.b\t1.0000,0.3050"]

test rules-main-none {a run with no facing pair exits 0 with no margin line and a note} -body {
    set report [file join $scratch reports none.tsv]
    lassign [run_main -netlist $case_netlist -dir $cases -report $report m1_short lu_under] status out errors
    set rows [split [string trim [slurp $report]] \n]
    list $status $out $errors [lindex $rows 1] [lindex $rows 2]
} -result [list 0 "lu_b_max_um = 19.9900\nnote: no two separate metal shapes face each other over a wide rule's run\
    in any cell, so there is no wide-space margin" "" \
    "m1_short\t0.0000\t-\t-\t-\t-\t-\t-\t-" \
    "lu_under\t19.9900\t20.4900,0.5000\t-\t-\t-\t-\t-\t-"]

test rules-main-bad {a bad input exits non-zero with its message and writes no report} -body {
    set dir [variant main_bad m1_under {m1_under_flat.mag {{tech ihp-sg13g2} {tech nokit}}}]
    lassign [run_main -netlist [file join $dir netlist.spice] -dir $dir \
                 -report [file join $dir report.tsv] m1_under] status out errors
    list $status $out [string match "rules: *m1_under_flat.mag:2: *nokit*" $errors] [file exists [file join $dir report.tsv]]
} -result {1 {} 1 0}

test rules-main-usage {a missing option exits non-zero with the usage} -body {
    lassign [run_main -dir $cases m1_under] status out errors
    list $status [string match "rules: option -netlist is missing*usage: *" $errors]
} -result {1 1}

# Sample cells, drawn, flattened and extracted in a copy of the project

test rules-main-samples {every sample cell through the command line, against signoff's netlist} -body {
    set config [slurp [file join $root signoff primitives.toml]]
    regexp {\[library\]\s*\ncells = \[([^\]]*)\]} $config -> listed
    set cells [string map {\" "" , ""} $listed]
    set work [project_copy]
    project_cells $work $cells
    if {![project_lvs $work $cells]} {
        error "signoff extract failed"
    }
    set netlist [file join $work build extracted cells.spice]
    spit $netlist [join [lmap cell $cells {slurp [file join $work build extracted $cell.spice]}] ""]
    set report [file join $work build reports rules.tsv]
    lassign [run_main -netlist $netlist -dir [file join $work build flat] -report $report {*}$cells] status out errors
    set rows [expr {[llength [split [string trim [slurp $report]] \n]] - 1}]
    file delete -force $work
    regexp {lu_b_max_um = (\S+)} $out -> lu_b
    regexp {wide_space_margin_um = (\S+)} $out -> margin
    list $status $errors [expr {$rows == [llength $cells]}] [expr {$lu_b > 0 && $lu_b < 20}] [expr {$margin >= 0}]
} -result {0 {} 1 1 1}

file delete -force $scratch
cleanupTests
