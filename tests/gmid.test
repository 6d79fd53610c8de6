# Tests of tech/gmid.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech gmid.tcl]

set tables $gmid::dir
set scratch [file join /tmp/gmid_tests gmid_[pid]]
# PDK is set here because the shell may name another kit, and the kit's .spiceinit reads it
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
file delete -force $scratch
file mkdir $scratch

# Helpers

# q/(kT) in 1/V
proc thermal {temp} {
    return [expr {1.602176634e-19 / (1.380649e-23 * ($temp + 273.15))}]
}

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

# ok when value is within a relative limit of reference, else both numbers
proc within {value reference limit} {
    set error [expr {abs($value - $reference) / abs($reference)}]
    if {$error <= $limit} {
        return ok
    }
    return "$value against $reference, off by [format %.1f [expr {100 * $error}]] %"
}

# Columns of a lookup that differ from the expected row by more than rounding
proc differ {result expected} {
    set columns {}
    dict for {column value} $expected {
        set got [dict get $result $column]
        if {abs($got - $value) > 1e-9 * abs($value)} {
            lappend columns "$column $got $value"
        }
    }
    return $columns
}

# gmid::curve adds id_wl_a to every row, which the table no longer prints
proc row_at {device corner temp l vds vsb vgs} {
    foreach point [gmid::curve $device $corner $temp $l $vds $vsb] {
        if {[dict get $point vgs_v] == $vgs} {
            return $point
        }
    }
    error "no row at Vgs $vgs in $device $corner $temp l $l |Vds| $vds |Vsb| $vsb"
}

proc peak {curve} {
    set best 0
    foreach point $curve {
        set best [expr {max($best, [dict get $point gm_id_per_v])}]
    }
    return $best
}

# Garbled copies

# The committed sg13_hv_pmos tt, 27 C table is cut to its three header lines and
# the first six rows (l 0.4, |Vds| 0.1, |Vsb| 0, Vgs 0.2 to 0.45 V) for the copies.
proc table_head {} {
    return [lrange [split [slurp [file join $::tables sg13_hv_pmos_tt_27.tsv]] \n] 0 8]
}

proc copy_path {name} {
    return [file join $::scratch $name sg13_hv_pmos_tt_27.tsv]
}

# Writes lines as the table of a folder of its own and points gmid at that folder
proc use_copy {name lines} {
    set path [copy_path $name]
    file mkdir [file dirname $path]
    if {[llength $lines]} {
        spit $path [join $lines \n]\n
    } else {
        spit $path ""
    }
    set gmid::dir [file dirname $path]
    set gmid::tables [dict create]
    return $path
}

# Sets field (from 0) of line number (from 1) to value, or drops it for an empty value
proc with_field {lines number field value} {
    set fields [split [lindex $lines $number-1] \t]
    if {$value eq ""} {
        set fields [lreplace $fields $field $field]
    } else {
        lset fields $field $value
    }
    lset lines $number-1 [join $fields \t]
    return $lines
}

proc restore {} {
    set gmid::dir $::tables
    set gmid::tables [dict create]
}

proc lookup_copy {} {
    return [gmid::mos sg13_hv_pmos tt 27 0.4 0.1 0 vgs_v 0.25]
}

test gmid-copy-good {the unedited copy loads and returns its own row} -setup {
    use_copy good [table_head]
} -body {
    set row [split [lindex [table_head] 4] \t]
    list [llength [gmid::load [copy_path good] $gmid::mos_columns]] \
        [within [dict get [lookup_copy] id_a] [lindex $row 4] 1e-9]
} -cleanup restore -result {6 ok}

test gmid-copy-missing {a missing table fails naming its file} -setup {
    file mkdir [file join $scratch missing]
    set gmid::dir [file join $scratch missing]
    set gmid::tables [dict create]
} -body {
    lookup_copy
} -cleanup restore -returnCodes error -result "gmid: table [copy_path missing] is missing"

test gmid-copy-empty {an empty table fails naming its file} -setup {
    use_copy empty {}
} -body {
    lookup_copy
} -cleanup restore -returnCodes error -match glob -result "gmid: [copy_path empty]:*"

test gmid-copy-no-rows {a table of header lines only fails naming its file} -setup {
    use_copy no_rows [lrange [table_head] 0 2]
} -body {
    lookup_copy
} -cleanup restore -returnCodes error -result "gmid: table [copy_path no_rows] holds no rows"

test gmid-copy-not-number {a field that is not a number fails with its line} -setup {
    use_copy not_number [with_field [table_head] 5 5 -]
} -body {
    lookup_copy
} -cleanup restore -returnCodes error -result "gmid: [copy_path not_number]:5: gm_id_per_v '-' is not a number"

test gmid-copy-nan {a nan field fails with its line} -setup {
    use_copy nan [with_field [table_head] 5 5 nan]
} -body {
    lookup_copy
} -cleanup restore -returnCodes error -result "gmid: [copy_path nan]:5: gm_id_per_v 'nan' is not a number"

test gmid-copy-fields {a row with a field missing fails with its line} -setup {
    use_copy fields [with_field [table_head] 6 11 ""]
} -body {
    lookup_copy
} -cleanup restore -returnCodes error -result "gmid: [copy_path fields]:6: 11 fields, expected 12"

test gmid-copy-header {a header with gm_id_per_v and gm_gds swapped fails} -setup {
    set lines [table_head]
    lset lines 2 [string map {gm_id_per_v gm_gds gm_gds gm_id_per_v} [lindex $lines 2]]
    use_copy header $lines
} -body {
    lookup_copy
} -cleanup restore -returnCodes error -match glob -result "gmid: [copy_path header]:3: columns are not l_um vds_v *"

test gmid-copy-nokit {a table of the kit nokit fails naming its file} -setup {
    set lines [table_head]
    lset lines 1 "# generated by tech/sweep.tcl from the nokit models, do not edit"
    use_copy nokit $lines
} -body {
    lookup_copy
} -cleanup restore -returnCodes error -result "gmid: [copy_path nokit]:2: not a table of the ihp-sg13g2 models"

# Queries outside the tables

test gmid-range-gm-id {gm/ID just above the peak of a curve fails} -body {
    set above [expr {[peak [gmid::curve sg13_hv_pmos tt 27 8 0.8 0]] + 0.1}]
    gmid::mos sg13_hv_pmos tt 27 8 0.8 0 gm_id_per_v $above
} -returnCodes error -match glob \
    -result "gmid: sg13_hv_pmos gm_id_per_v * at tt, 27 C, l 8, |Vds| 0.8, |Vsb| 0 lies outside the table's range *"

test gmid-range-id-wl {an id_wl below the smallest of a curve fails} -body {
    gmid::mos sg13_hv_pmos tt 27 1 0.8 0 id_wl_a 1e-16
} -returnCodes error -match glob \
    -result "gmid: sg13_hv_pmos id_wl_a 1e-16 at tt, 27 C, l 1, |Vds| 0.8, |Vsb| 0 lies outside the table's range *"

test gmid-range-vds-high {a |Vds| of 3.01 V is past the 3.0 V grid end} -body {
    gmid::mos sg13_hv_pmos tt 27 1 3.01 0 vgs_v 1.2
} -returnCodes error -result "gmid: |Vds| 3.01 lies outside the table's range 0.1 to 3.0"

test gmid-range-vds-low {a |Vds| of 0.09 V is under the 0.1 V grid end} -body {
    gmid::mos sg13_hv_pmos tt 27 1 0.09 0 vgs_v 1.2
} -returnCodes error -result "gmid: |Vds| 0.09 lies outside the table's range 0.1 to 3.0"

test gmid-range-vsb-high {a |Vsb| of 2.51 V is past the 2.5 V grid end} -body {
    gmid::mos sg13_hv_pmos tt 27 1 0.8 2.51 vgs_v 1.2
} -returnCodes error -result "gmid: |Vsb| 2.51 lies outside the table's range 0 to 2.5"

test gmid-range-vsb-low {a |Vsb| of -0.01 V is under the 0 V grid end} -body {
    gmid::mos sg13_hv_pmos tt 27 1 0.8 -0.01 vgs_v 1.2
} -returnCodes error -result "gmid: |Vsb| -0.01 lies outside the table's range 0 to 2.5"

test gmid-range-vgs-high {a Vgs of 3.31 V is past the 3.3 V end of the sweep, off the Vds and Vsb grids too} -body {
    gmid::mos sg13_hv_pmos tt 27 1 0.9 0.6 vgs_v 3.31
} -returnCodes error -match glob \
    -result "gmid: sg13_hv_pmos vgs_v 3.31 at tt, 27 C, l 1, |Vds| 0.9, |Vsb| 0.5 lies outside the table's range * to 3.3"

test gmid-range-id-wl-high {an id_wl above the largest of a curve fails} -body {
    gmid::mos sg13_hv_pmos tt 27 1 0.8 0 id_wl_a 1e-3
} -returnCodes error -match glob \
    -result "gmid: sg13_hv_pmos id_wl_a 1e-3 at tt, 27 C, l 1, |Vds| 0.8, |Vsb| 0 lies outside the table's range *"

test gmid-range-l {an l off the grid fails with the table lengths} -body {
    gmid::mos sg13_hv_pmos tt 27 3 0.8 0 vgs_v 1.2
} -returnCodes error -result "gmid: l 3 um is not a table length of sg13_hv_pmos (0.4, 0.5, 1, 2, 4, 8)"

test gmid-range-curve {a curve off the grid points is refused, not returned empty} -body {
    gmid::curve sg13_hv_pmos tt 27 8 0.8 0.6
} -returnCodes error -result "gmid: no table curve of sg13_hv_pmos at tt, 27 C, l 8, |Vds| 0.8, |Vsb| 0.6"

test gmid-range-npn-ic {an npn13G2 Ic of 1 mA is past the 100 uA end of the table} -body {
    gmid::npn tt 27 0.5 1e-3
} -returnCodes error -match glob -result "gmid: npn13G2 Ic 1e-3 A at tt, 27 C, Vce 0.5 lies outside the table's range *"

# In deep subthreshold the PMOS drain leakage outweighs the channel, and the sweep
# writes gm/ID values of up to 2e10 /V there. A lookup must still see the real peak.
test gmid-range-gm-id-leakage {gm/ID 40 /V is above the peak of the |Vds| 1.65 V, |Vsb| 2.5 V curve too} -body {
    gmid::mos sg13_hv_pmos tt 27 8 1.65 2.5 gm_id_per_v 40
} -returnCodes error -match glob \
    -result "gmid: sg13_hv_pmos gm_id_per_v 40 at tt, 27 C, l 8, |Vds| 1.65, |Vsb| 2.5 lies outside the table's range *"

# Interpolation

foreach {name key} {vgs vgs_v id-wl id_wl_a gm-id gm_id_per_v} {
    test gmid-row-$name "a query of $key on a table row returns that row" -body {
        set row [row_at sg13_hv_pmos tt 27 8 0.8 1 1.2]
        differ [gmid::mos sg13_hv_pmos tt 27 8 0.8 1 $key [dict get $row $key]] $row
    } -result {}
}

test gmid-row-npn {an npn13G2 query on a table row returns that row} -body {
    set row {vce_v 0.5 ic_a 1e-05 vbe_v 0.72665 beta 752.96 gm_ic_per_v 37.628 ro_ohm 2.0519e+07 ft_hz 1.926e+10}
    differ [gmid::npn tt 27 0.5 1e-5] $row
} -result {}

test gmid-between-vds {at |Vds| 0.5 V every column lies between the 0.4 and 0.55 V curves} -body {
    set low [gmid::mos sg13_hv_pmos tt 27 8 0.4 1 vgs_v 1.2]
    set high [gmid::mos sg13_hv_pmos tt 27 8 0.55 1 vgs_v 1.2]
    set middle [gmid::mos sg13_hv_pmos tt 27 8 0.5 1 vgs_v 1.2]
    set outside {}
    dict for {column value} $middle {
        if {$column eq "vds_v"} continue
        set a [dict get $low $column]
        set b [dict get $high $column]
        set slack [expr {1e-9 * max(abs($a), abs($b))}]
        if {$value < min($a, $b) - $slack || $value > max($a, $b) + $slack} {
            lappend outside "$column $value not in $a to $b"
        }
    }
    list [dict get $middle vds_v] [expr {[dict get $low id_a] != [dict get $high id_a]}] $outside
} -result {0.5 1 {}}

# Hand checks

test gmid-npn-gm-ic {npn13G2 gm/Ic at 10 uA, tt, 27 C is within 5 % of q/(kT)} -body {
    # 1.602176634e-19 C / (1.380649e-23 J/K * 300.15 K) = 38.66 /V
    set ideal [thermal 27]
    list [format %.2f $ideal] \
        [within [dict get [gmid::npn tt 27 0.5 1e-5] gm_ic_per_v] $ideal 0.05] \
        [within [dict get [gmid::npn tt 27 1.0 1e-5] gm_ic_per_v] $ideal 0.05]
} -result {38.66 ok ok}

test gmid-npn-vbe-temp {npn13G2 Vbe at 10 uA is higher at 27 C than at 125 C} -body {
    expr {[dict get [gmid::npn tt 27 0.5 1e-5] vbe_v] > [dict get [gmid::npn tt 125 0.5 1e-5] vbe_v]}
} -result 1

# Sense checks against swapped columns

test gmid-pmos-peak {every sg13_hv_pmos curve at |Vsb| 0, tt, 27 C peaks between 15 and 30 /V} -body {
    set curves 0
    set outside {}
    foreach l [gmid::grid sg13_hv_pmos tt 27 l_um] {
        foreach vds [gmid::grid sg13_hv_pmos tt 27 vds_v] {
            set top [peak [gmid::curve sg13_hv_pmos tt 27 $l $vds 0]]
            incr curves
            if {$top < 15 || $top > 30} {
                lappend outside "l $l |Vds| $vds peaks at $top"
            }
        }
    }
    list $curves $outside
} -result {60 {}}

test gmid-temp-gm-id {gm/ID at 125 C is below gm/ID at -40 C at the same id_wl} -body {
    set points 0
    set wrong {}
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        foreach id_wl {1e-9 1e-7 1e-6} {
            set cold [dict get [gmid::mos $device tt -40 1 0.8 0 id_wl_a $id_wl] gm_id_per_v]
            set hot [dict get [gmid::mos $device tt 125 1 0.8 0 id_wl_a $id_wl] gm_id_per_v]
            incr points
            if {!($hot < $cold)} {
                lappend wrong "$device id_wl $id_wl: $hot at 125 C, $cold at -40 C"
            }
        }
    }
    list $points $wrong
} -result {6 {}}

test gmid-ft-rises {fT rises with id_wl in strong inversion} -body {
    set points 0
    set wrong {}
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        set previous 0
        foreach id_wl {1e-6 3e-6 1e-5} {
            set point [gmid::mos $device tt 27 1 0.8 0 id_wl_a $id_wl]
            set ft [dict get $point ft_hz]
            incr points
            if {[dict get $point gm_id_per_v] > 12} {
                lappend wrong "$device id_wl $id_wl is not in strong inversion"
            }
            if {!($ft > $previous)} {
                lappend wrong "$device id_wl $id_wl: fT $ft after $previous"
            }
            set previous $ft
        }
    }
    list $points $wrong
} -result {6 {}}

test gmid-thermal-limit {no MOS table row has a gm/ID above q/(kT) at its temperature} -body {
    set count 0
    set over {}
    foreach path [lsort [glob -directory $tables sg13_hv_*.tsv]] {
        regexp {_(-?\d+)\.tsv$} $path -> temp
        set limit [thermal $temp]
        set rows 0
        foreach row [gmid::load $path $gmid::mos_columns] {
            if {[lindex $row 5] > $limit} {
                incr rows
            }
        }
        incr count
        if {$rows} {
            lappend over "[file tail $path] $rows"
        }
    }
    list $count $over
} -result {18 {}}

# Against ngspice

# A W by L device at one bias, its gate swept 20 mV either side of vgs in 0.5 mV
# steps, in a run folder of its own with the kit's .spiceinit; rows of
# {Vgs ID gm gds} in magnitudes, rising in Vgs
proc operating {name device corner temp l w vds vsb vgs} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set vectors [lmap vector {ids gm gds} {string cat @n.x1.n $device {[} $vector {]}}]
    spit [file join $dir deck.sp] [join [list \
        "* $device W $w um, L $l um at $corner, $temp C" \
        ".lib cornerMOShv.lib mos_$corner" \
        ".temp $temp" \
        "vg g 0 0" \
        "vd d 0 [expr {$sign * $vds}]" \
        "vb b 0 [expr {-$sign * $vsb}]" \
        "x1 d g 0 b $device w=${w}u l=${l}u ng=1" \
        .control "set noaskquit" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $vectors]" \
        "dc vg [expr {$sign * ($vgs - 0.02)}] [expr {$sign * ($vgs + 0.02)}] [expr {$sign * 0.0005}]" \
        "wrdata out.txt [join $vectors]" quit .endc .end] \n]\n
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b deck.sp >& run.log
    } finally {
        cd $here
    }
    set lines [split [string trim [slurp [file join $dir out.txt]]] \n]
    if {[llength [lindex $lines 0]] != 4 || [llength $lines] != 82} {
        error "ngspice wrote an unexpected out.txt in $dir"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4} {
            error "ngspice wrote '$line' in $dir/out.txt"
        }
        lappend rows [lmap value $line {expr {abs($value)}}]
    }
    return [lsort -real -index 0 $rows]
}

# ngspice's point where ID (log scale) or gm/ID has the value, straight between steps
proc reference_at {rows what value} {
    set target [expr {$what eq "id" ? log($value) : $value}]
    set previous {}
    foreach row $rows {
        lassign $row vgs id gm gds
        set x [expr {$what eq "id" ? log($id) : $gm / $id}]
        if {[llength $previous] && ([lindex $previous end] - $target) * ($x - $target) <= 0 && [lindex $previous end] != $x} {
            set t [expr {($target - [lindex $previous end]) / ($x - [lindex $previous end])}]
            lassign [lmap a [lrange $previous 0 3] b $row {expr {$a + $t * ($b - $a)}}] vgs id gm gds
            set id [expr {exp(log([lindex $previous 1]) + $t * (log([lindex $row 1]) - log([lindex $previous 1])))}]
            return [dict create vgs $vgs id $id gm_id [expr {$gm / $id}] gm_gds [expr {$gm / $gds}]]
        }
        lappend row $x
        set previous $row
    }
    error "ngspice's sweep does not reach $what $value"
}

# ok when a voltage is within limit of reference, else both in mV
proc near {value reference limit} {
    if {abs($value - $reference) <= $limit} {
        return ok
    }
    return "[format %.2f [expr {1000 * $value}]] mV against [format %.2f [expr {1000 * $reference}]] mV"
}

# A lookup, and ngspice around the lookup's own Vgs at equal ID or gm/ID
proc against {name device corner temp l vds vsb key value {w 10}} {
    set point [gmid::mos $device $corner $temp $l $vds $vsb $key $value]
    set rows [operating $name $device $corner $temp $l $w $vds $vsb [dict get $point vgs_v]]
    if {$key eq "gm_id_per_v"} {
        set reference [reference_at $rows gm_id $value]
    } else {
        set reference [reference_at $rows id [expr {$value * $w / $l}]]
    }
    dict set reference id_wl [expr {[dict get $reference id] * $l / $w}]
    return [list $point $reference]
}

# 18.3 /V and 22.8 /V are the input pair's gm/ID at 56 nA per square
test gmid-ngspice-gm-id {by gm/ID off the Vgs grid, sg13_hv_pmos L 8 um reads ID/W within 2 % of ngspice at tt, 27 C and ff, -40 C} -body {
    lmap {name corner temp gm_id} {gm_id_tt tt 27 18.3 gm_id_ff ff -40 22.8} {
        lassign [against $name sg13_hv_pmos $corner $temp 8 0.8 0 gm_id_per_v $gm_id] point reference
        within [dict get $point id_wl_a] [dict get $reference id_wl] 0.02
    }
} -result {ok ok}

# The second point was the worst of a scan of Vsb in 0.125 V steps against a finer sweep
test gmid-ngspice-vsb {off the Vsb grid the table's Vgs is within 2 mV of ngspice} -body {
    lmap {name device corner temp l vsb id_wl} {
        vsb_pair sg13_hv_pmos tt 27 8 0.6 5.6e-8
        vsb_deep sg13_hv_nmos ss 125 0.45 1.75 1e-10
    } {
        lassign [against $name $device $corner $temp $l 0.8 $vsb id_wl_a $id_wl] point reference
        near [dict get $point vgs_v] [dict get $reference vgs] 0.002
    }
} -result {ok ok}

# Vdsat of these points is 0.27 V and 0.32 V, and gm/gds doubles within 50 mV there
test gmid-ngspice-vdsat {at |Vds| 0.35 V, off the Vds grid and just past Vdsat, gm/gds at gm/ID 5 /V is within 10 % of ngspice} -body {
    lmap {name device l} {vdsat_p sg13_hv_pmos 1 vdsat_n sg13_hv_nmos 8} {
        lassign [against $name $device tt 27 $l 0.35 0 gm_id_per_v 5] point reference
        within [dict get $point gm_gds] [dict get $reference gm_gds] 0.10
    }
} -result {ok ok}

test gmid-ngspice-pair-vds {the input pair at 1.65 V common mode (|Vds| 2.35 V, |Vsb| 0.45 V, 56 nA per square) against ngspice: Vgs, gm/ID and gm/gds} -body {
    lassign [against pair_vds sg13_hv_pmos tt 27 8 2.35 0.45 id_wl_a 5.6e-8] point reference
    list [near [dict get $point vgs_v] [dict get $reference vgs] 0.002] \
        [within [dict get $point gm_id_per_v] [dict get $reference gm_id] 0.02] \
        [within [dict get $point gm_gds] [dict get $reference gm_gds] 0.10]
} -result {ok ok ok}

# The first point is the worst of width.tsv at the floor. One step under the
# floor the same point is more than 2 % off.
test gmid-ngspice-width-floor {at the 9 um floor the W 10 um table reads ID/W within 2 % of ngspice, and at 8 um it does not} -body {
    set results {}
    foreach {name device corner temp l vds gm_id w} {
        floor_n sg13_hv_nmos ss -40 0.45 1.65 16 9
        floor_p sg13_hv_pmos tt -40 0.4 0.8 12 9
        under_n sg13_hv_nmos ss -40 0.45 1.65 16 8
    } {
        lassign [against $name $device $corner $temp $l $vds 0 gm_id_per_v $gm_id $w] point reference
        lappend results [within [dict get $point id_wl_a] [dict get $reference id_wl] 0.02]
    }
    list [lrange $results 0 1] [string match "* off by *" [lindex $results 2]]
} -result {{ok ok} 1}

# Width floor

test gmid-width-check {a width at the floor passes and one just under it fails} -body {
    list [gmid::check_width sg13_hv_nmos $gmid::width_floor_um] [catch {gmid::check_width sg13_hv_pmos 8.99} message] $message
} -result {9.0 1 {gmid: sg13_hv_pmos w 8.99 um is under the width floor of 9.0 um of the W 10 um tables}}

test gmid-width-check-device {a device without a floor fails} -body {
    gmid::check_width npn13G2 10
} -returnCodes error -result "gmid: no width floor for npn13G2"

test gmid-width-check-number {a width that is not a number fails} -body {
    gmid::check_width sg13_hv_nmos 9um
} -returnCodes error -result "gmid: sg13_hv_nmos w '9um' is not a number"

# Rows of width.tsv from low to high um, and those that break a limit
# (ID/W and gm/ID 2 %, gm/gds 10 %)
proc width_misses {path low high} {
    set rows 0
    set misses {}
    foreach row [gmid::load $path $gmid::width_columns] {
        lassign $row device corner temp l w id_wl gm_id gm_gds
        if {$w < $low || $w > $high} continue
        incr rows
        if {abs($id_wl) > 2 || abs($gm_id) > 2 || abs($gm_gds) > 10} {
            lappend misses $row
        }
    }
    return [list $rows $misses]
}

test gmid-width-table-floor {every row of width.tsv from the floor to 10 um is within the limits, at every corner and length} -body {
    width_misses [file join $tables width.tsv] $gmid::width_floor_um 10
} -result {108 {}}

test gmid-width-table-under {at 8 um, the next width checked under the floor, width.tsv has rows past the limits} -body {
    lassign [width_misses [file join $tables width.tsv] 8 8] rows misses
    list $rows [expr {[llength $misses] > 0}]
} -result {108 1}

test gmid-width-table-missing {a missing width table fails naming its file} -body {
    gmid::load [file join $scratch no_width width.tsv] $gmid::width_columns
} -returnCodes error -result "gmid: table [file join $scratch no_width width.tsv] is missing"

test gmid-width-table-garbled {a width table with a deviation that is not a number fails with its line} -setup {
    set lines [split [string trim [slurp [file join $tables width.tsv]]] \n]
    set path [file join $scratch garbled_width width.tsv]
    file mkdir [file dirname $path]
    spit $path [join [with_field [lrange $lines 0 4] 5 5 x] \n]\n
} -body {
    gmid::load $path $gmid::width_columns
} -returnCodes error -result "gmid: [file join $scratch garbled_width width.tsv]:5: id_wl_pct 'x' is not a number"

restore
file delete -force $scratch
cleanupTests

