# Tests of tech/sweep.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech sweep.tcl]

set cases [file join $root tests cases gmid]
set scratch [file join /tmp/gmid_tests sweep_[pid]]
file delete -force $scratch
file mkdir $scratch

# PDK is set here because the shell may name another kit, and the kit's .spiceinit reads it
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1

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

proc within {value reference limit} {
    set error [expr {abs($value - $reference) / abs($reference)}]
    if {$error <= $limit} {
        return ok
    }
    return "table $value against ngspice $reference, off by [format %.1f [expr {100 * $error}]] %"
}

# Control section shared by the small decks
proc control {lines} {
    return [list .control "set noaskquit" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
                {*}$lines quit .endc .end]
}

# Deck list entry for sweep::run, which uses only the name and the text
proc entry {name lines} {
    return [list $name - - - [join $lines \n]\n]
}

# Runs a deck in a folder of its own with the kit's .spiceinit beside it and
# returns its log. A non-zero exit of ngspice is an error.
proc simulate {name lines} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    spit [file join $dir deck.sp] [join $lines \n]\n
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b deck.sp >& run.log
    } finally {
        cd $here
    }
    return [slurp [file join $dir run.log]]
}

# Decks

set decks [sweep::decks]

set corner_libs {
    tt {cornerMOShv.lib mos_tt cornerHBT.lib hbt_typ cornerRES.lib res_typ}
    ss {cornerMOShv.lib mos_ss cornerHBT.lib hbt_wcs cornerRES.lib res_wcs}
    ff {cornerMOShv.lib mos_ff cornerHBT.lib hbt_bcs cornerRES.lib res_bcs}
}

test sweep-decks-count {the sweep has 45 decks, 18 of each MOS device (tables and width checks) and 9 of npn13G2, under 45 names} -body {
    set devices [dict create]
    foreach deck $decks {
        dict incr devices [lindex $deck 1]
    }
    list [llength $decks] [llength [lsort -unique [lmap deck $decks {lindex $deck 0}]]] \
        [dict get $devices sg13_hv_nmos] [dict get $devices sg13_hv_pmos] [dict get $devices npn13G2]
} -result {45 45 18 18 9}

test sweep-decks-title {every deck begins with a title line naming its corner and temperature} -body {
    set good 0
    foreach deck $decks {
        lassign $deck name device corner temp text
        set title [lindex [split $text \n] 0]
        if {[string match "\\* *$device* at $corner, $temp C" $title]} {
            incr good
        }
    }
    set good
} -result 45

test sweep-decks-libs {every deck loads the three libraries of its corner, each once} -body {
    set good 0
    foreach deck $decks {
        lassign $deck name device corner temp text
        set libs [lsearch -all -inline [split $text \n] ".lib *"]
        set expected [lmap {file section} [dict get $corner_libs $corner] {string cat ".lib " $file " " $section}]
        if {[lsort $libs] eq [lsort $expected]} {
            incr good
        }
    }
    set good
} -result 45

test sweep-decks-temp {every deck has one .temp line, at its own temperature} -body {
    set good 0
    foreach deck $decks {
        lassign $deck name device corner temp text
        if {[lsearch -all -inline [split $text \n] ".temp*"] eq [list ".temp $temp"]} {
            incr good
        }
    }
    set good
} -result 45

test sweep-decks-grids {the sg13_hv_pmos deck at tt, 27 C steps |Vds| from 0.1 to 3.0 V and biases |Vsb| from 0 to 2.5 V} -body {
    set text [lindex [lsearch -inline -index 0 $decks sg13_hv_pmos_tt_27] 4]
    set drains [lmap line [lsearch -all -inline [split $text \n] "alter vd dc=*"] {string range $line 12 end}]
    set bulks [lsort -real -unique [lmap line [lsearch -all -inline -regexp [split $text \n] {^vb\d+ }] {lindex $line 3}]]
    list $drains $bulks
} -result {{-0.1 -0.2 -0.3 -0.4 -0.55 -0.8 -1.25 -1.85 -2.45 -3.0} {0 0.25 0.5 1 2.5}}

test sweep-decks-save {a save line of 16,001 characters fails before any run, and one of 16,000 passes} -body {
    list [llength [sweep::sweeps 1 [list [string repeat v 15995]] {0.8} 0.05 3.3 vds]] \
        [catch {sweep::sweeps 1 [list [string repeat v 15996]] {0.8} 0.05 3.3 vds} message] $message
} -result {12 1 {sweep: the save line is 16001 characters long, over 16000}}

test sweep-formats {every MOS table column has its printed format} -body {
    expr {[llength $sweep::mos_formats] == [llength $gmid::mos_columns]}
} -result 1

# Kit paths

test sweep-kit-found {the kit's .spiceinit and model folder are found under PDK_ROOT} -body {
    set paths [sweep::kit_paths]
    list [file isfile [dict get $paths spiceinit]] [file isdirectory [dict get $paths models]]
} -result {1 1}

test sweep-kit-root {a PDK_ROOT without ihp-sg13g2 fails naming the kit} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch empty_root]
    file mkdir $env(PDK_ROOT)
} -body {
    sweep::kit_paths
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "sweep: no kit ihp-sg13g2 under PDK_ROOT $scratch/empty_root (missing *)"

test sweep-kit-nokit {the kit nokit fails naming the kit} -setup {
    set sweep::kit nokit
} -body {
    sweep::kit_paths
} -cleanup {
    set sweep::kit ihp-sg13g2
} -returnCodes error -match glob -result "sweep: no kit nokit under PDK_ROOT *"

test sweep-kit-unset {an unset PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    sweep::kit_paths
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result "sweep: PDK_ROOT is not set"

test sweep-kit-run {with the kit nokit sweep::run fails before any ngspice run} -setup {
    set sweep::kit nokit
    set before $sweep::runs
} -body {
    list [catch {sweep::run [list [entry never {{* never run} .end}]] [file join $scratch never] 1} message] \
        [string match "sweep: no kit nokit *" $message] [expr {$sweep::runs - $before}]
} -cleanup {
    set sweep::kit ihp-sg13g2
} -result {1 1 0}

# wrdata reader

test sweep-wrdata-good {a good wrdata file gives its rows} -body {
    lmap row [sweep::read_wrdata [file join $cases wrdata_good.txt] 2] {join $row}
} -result {{5.00000000e-02 3.50910000e-13 8.25660000e-12} {1.00000000e-01 1.14540000e-12 2.72460000e-11} {1.50000000e-01 3.78630000e-12 9.10010000e-11}}

test sweep-wrdata-missing {a missing wrdata file fails naming it} -body {
    sweep::read_wrdata [file join $cases wrdata_none.txt] 2
} -returnCodes error -result "sweep: ngspice wrote no [file join $cases wrdata_none.txt]"

test sweep-wrdata-short-row {a row with a missing value fails with its line} -body {
    sweep::read_wrdata [file join $cases wrdata_missing_value.txt] 2
} -returnCodes error -result "sweep: [file join $cases wrdata_missing_value.txt]:3 has 2 values, expected 3"

test sweep-wrdata-nan {a nan value fails with its line} -body {
    sweep::read_wrdata [file join $cases wrdata_nan.txt] 2
} -returnCodes error -result "sweep: [file join $cases wrdata_nan.txt]:2 has the value 'nan'"

# One table point against ngspice

# Row of the committed sg13_hv_pmos tt, 27 C table nearest a Vgs, as a dict
proc table_row {l vds vsb vgs} {
    set lines [split [string trim [slurp [file join $::root tech gmid sg13_hv_pmos_tt_27.tsv]]] \n]
    set columns [split [lindex $lines 2] \t]
    set best {}
    foreach line [lrange $lines 3 end] {
        set row [split $line \t]
        if {[lindex $row 0] != $l || [lindex $row 1] != $vds || [lindex $row 2] != $vsb} continue
        set distance [expr {abs([lindex $row 3] - $vgs)}]
        if {$best eq "" || $distance < $nearest} {
            set best $row
            set nearest $distance
        }
    }
    if {$best eq ""} {
        error "no table row at l $l, |Vds| $vds, |Vsb| $vsb"
    }
    set point [dict create]
    foreach column $columns value $best {
        dict set point $column $value
    }
    return $point
}

# ID, gm and input-referred noise of a W 10 um sg13_hv_pmos common-source stage at
# tt, 27 C. The drain noise current is read through vd by a noiseless
# transresistance, so no load resistor adds noise of its own.
set references [dict create]
proc reference {l vds vsb vgs} {
    set key [list $l $vds $vsb $vgs]
    if {[dict exists $::references $key]} {
        return [dict get $::references $key]
    }
    set device @n.x1.nsg13_hv_pmos
    set name [string map {. p} pmos_l${l}_vds${vds}_vsb${vsb}_vgs$vgs]
    set log [simulate $name [list \
        "* sg13_hv_pmos W 10 um, L $l um common-source stage at tt, 27 C" \
        ".lib cornerMOShv.lib mos_tt" \
        ".temp 27" \
        "vg g 0 dc -$vgs ac 1" \
        "vd d 0 -$vds" \
        "vb b 0 $vsb" \
        "x1 d g 0 b sg13_hv_pmos w=10u l=${l}u ng=1" \
        "hout out 0 vd 1e6" \
        {*}[control [list op "print $device\[ids\] $device\[gm\]" "noise v(out) vg dec 1 1 10k" \
                         "setplot noise1" "wrdata noise.txt inoise_spectrum"]]]]
    set result [dict create]
    foreach vector {ids gm} {
        if {![regexp "$device\\\[$vector\\\] = (\\S+)" $log -> value]} {
            error "ngspice printed no $vector in $name"
        }
        dict set result $vector [expr {abs($value)}]
    }
    foreach line [lrange [split [string trim [slurp [file join $::scratch $name noise.txt]]] \n] 1 end] {
        lassign $line frequency noise
        foreach {label target} {noise_1hz 1 noise_10khz 1e4} {
            if {abs($frequency / $target - 1) < 1e-6} {
                dict set result $label $noise
            }
        }
    }
    foreach label {noise_1hz noise_10khz} {
        if {![dict exists $result $label]} {
            error "ngspice wrote no $label in $name"
        }
    }
    dict set ::references $key $result
    return $result
}

test sweep-point-row {the point is the table row at Vgs 1.2 V} -body {
    dict get [table_row 8 0.8 1 1.2] vgs_v
} -result 1.2

test sweep-point-id {the table's ID is within 2 % of an ngspice operating point} -body {
    within [dict get [table_row 8 0.8 1 1.2] id_a] [dict get [reference 8 0.8 1 1.2] ids] 0.02
} -result ok

test sweep-point-gm {the table's gm is within 2 % of an ngspice operating point} -body {
    set row [table_row 8 0.8 1 1.2]
    within [expr {[dict get $row gm_id_per_v] * [dict get $row id_a]}] [dict get [reference 8 0.8 1 1.2] gm] 0.02
} -result ok

test sweep-point-noise-10khz {the table's input-referred noise at 10 kHz is within 10 % of .noise} -body {
    within [dict get [table_row 8 0.8 1 1.2] en_10khz_v] [dict get [reference 8 0.8 1 1.2] noise_10khz] 0.10
} -result ok

test sweep-point-noise-1hz {the table's input-referred noise at 1 Hz is within 10 % of .noise} -body {
    within [dict get [table_row 8 0.8 1 1.2] en_1hz_v] [dict get [reference 8 0.8 1 1.2] noise_1hz] 0.10
} -result ok

# The kit's sg13_hv_pmos has a flicker exponent (efo) of 1.152, and this point of
# l 1 um is flicker-bound at 10 kHz, so a 1/f slope shows here in full.
test sweep-point-noise-flicker {at l 1, |Vds| 0.8, |Vsb| 0, Vgs 1.2 V the table's 10 kHz noise is within 10 % of .noise} -body {
    within [dict get [table_row 1 0.8 0 1.2] en_10khz_v] [dict get [reference 1 0.8 0 1.2] noise_10khz] 0.10
} -result ok

# Runner

set rppd_deck [list "* rppd of 1 by 20 um at 0.1 V" ".lib cornerRES.lib res_typ" \
                   "vr r 0 0.1" "xr r 0 0 rppd w=1u l=20u b=0" {*}[control {op "print i(vr)"}]]
set nmos_deck [list "* sg13_hv_nmos at Vgs 1 V, Vds 1 V" ".lib cornerMOShv.lib mos_tt" \
                   "vg g 0 1" "vd d 0 1" "x1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1" {*}[control {op "print i(vd)"}]]

test sweep-run-count {sweep::run of two small decks counts exactly two runs} -setup {
    set dir [file join $scratch count]
    set before $sweep::runs
} -body {
    sweep::run [list [entry small_rppd $rppd_deck] [entry small_nmos $nmos_deck]] $dir 2
    list [expr {$sweep::runs - $before}] \
        [regexp {i\(vr\) = } [slurp [file join $dir small_rppd run.log]]] \
        [regexp {i\(vd\) = } [slurp [file join $dir small_nmos run.log]]]
} -result {2 1 1}

test sweep-run-syntax {a deck with a syntax error makes sweep::run fail} -body {
    sweep::run [list [entry broken [list "* broken resistor value" "v1 a 0 1" "r1 a 0 {2*}" {*}[control op]]]] \
        [file join $scratch syntax] 1
} -returnCodes error -match glob -result "sweep: ngspice failed in */syntax/broken (see run.log)"

set quitting_deck [list "* clean run, exit code 3" "v1 a 0 1" "r1 a 0 1k" .control op "quit 3" .endc .end]

test sweep-run-exit {a deck that runs cleanly but quits with exit code 3 makes sweep::run fail} -body {
    set dir [file join $scratch exit]
    list [catch {sweep::run [list [entry quits $quitting_deck]] $dir 1} message] \
        [string match "sweep: ngspice failed in */exit/quits (see run.log)" $message] \
        [regexp {No. of Data Rows : 1} [slurp [file join $dir quits run.log]]]
} -result {1 1 1}

# sweep::collect keeps the output of every folder it has seen, so a second run
# into the same folder still finds the first run's exit=0.
test sweep-run-again {a failing deck run into the folder of an earlier good run makes sweep::run fail} -body {
    set dir [file join $scratch again]
    if {[catch {sweep::run [list [entry same [list "* good run" "v1 a 0 1" "r1 a 0 1k" {*}[control op]]]] $dir 1} message]} {
        error "the good run failed: $message"
    }
    list [catch {sweep::run [list [entry same $quitting_deck]] $dir 1} message] \
        [string match "sweep: ngspice failed in */again/same (see run.log)" $message]
} -result {1 1}

# Width check

# One width deck cut to W 9 and 10 um at L 0.45 um, run once
proc width_run {} {
    set dir [file join $::scratch width]
    set folder [file join $dir width_sg13_hv_nmos_ss_-40]
    if {![file exists [file join $folder width2.txt]]} {
        set saved [list $sweep::check_widths $sweep::lengths]
        set sweep::check_widths 9
        dict set sweep::lengths sg13_hv_nmos 0.45
        try {
            sweep::run [list [list width_sg13_hv_nmos_ss_-40 - - - [sweep::width_deck sg13_hv_nmos ss -40]]] $dir 1
        } finally {
            lassign $saved sweep::check_widths sweep::lengths
        }
    }
    return $folder
}

proc width_rows {gm_ids} {
    set saved [list $sweep::check_widths $sweep::lengths $sweep::check_gm_id]
    set sweep::check_widths 9
    dict set sweep::lengths sg13_hv_nmos 0.45
    set sweep::check_gm_id $gm_ids
    try {
        return [sweep::width_rows sg13_hv_nmos ss -40 [width_run]]
    } finally {
        lassign $saved sweep::check_widths sweep::lengths sweep::check_gm_id
    }
}

test sweep-width-row {a width deck of W 9 um at L 0.45 um, ss, -40 C gives its row of the committed width.tsv} -body {
    set committed {}
    foreach line [split [slurp [file join $root tech gmid width.tsv]] \n] {
        if {[string match "sg13_hv_nmos\tss\t-40\t0.45\t9\t*" $line]} {
            lappend committed [split $line \t]
        }
    }
    list [llength $committed] [expr {[width_rows $sweep::check_gm_id] eq $committed}]
} -result {1 1}

test sweep-width-unreached {a width check with no gm/ID point on the W 10 um curve fails} -body {
    width_rows {40}
} -returnCodes error -result "sweep: no gm/ID point of sg13_hv_nmos L 0.45 um at ss, -40 C to compare widths at"

file delete -force $scratch
cleanupTests
