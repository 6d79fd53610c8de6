# Tests of tech/gmid.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech gmid.tcl]

set tables $gmid::dir
set scratch [file join /tmp/gmid_tests gmid_[pid]]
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
# the first six rows (l 0.4, |Vds| 0.3, |Vsb| 0, Vgs 0.05 to 0.3 V) for the copies.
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
    return [gmid::mos sg13_hv_pmos tt 27 0.4 0.3 0 vgs_v 0.1]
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
    use_copy fields [with_field [table_head] 6 12 ""]
} -body {
    lookup_copy
} -cleanup restore -returnCodes error -result "gmid: [copy_path fields]:6: 12 fields, expected 13"

test gmid-copy-header {a header with gm_id_per_v and id_wl_a swapped fails} -setup {
    set lines [table_head]
    lset lines 2 [string map {gm_id_per_v id_wl_a id_wl_a gm_id_per_v} [lindex $lines 2]]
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

test gmid-range-vds {a |Vds| of 2.0 V is past the 1.65 V grid point} -body {
    gmid::mos sg13_hv_pmos tt 27 1 2.0 0 vgs_v 1.2
} -returnCodes error -result "gmid: |Vds| 2.0 lies outside the table's range 0.3 to 1.65"

test gmid-range-l {an l off the grid fails with the table lengths} -body {
    gmid::mos sg13_hv_pmos tt 27 3 0.8 0 vgs_v 1.2
} -returnCodes error -result "gmid: l 3 um is not a table length of sg13_hv_pmos (0.4, 0.5, 1, 2, 4, 8)"

test gmid-range-npn-ic {an npn13G2 Ic of 1 mA is past the 100 uA end of the table} -body {
    gmid::npn tt 27 0.5 1e-3
} -returnCodes error -match glob -result "gmid: npn13G2 Ic 1e-3 A at tt, 27 C, Vce 0.5 lies outside the table's range *"

# In deep subthreshold the PMOS drain leakage outweighs the channel, and the sweep
# writes gm/ID values of up to 2e10 /V there. A lookup must still see the real peak.
test gmid-range-gm-id-leakage {gm/ID 40 /V is above the peak of the |Vds| 1.65 V, |Vsb| 2 V curve too} -body {
    gmid::mos sg13_hv_pmos tt 27 8 1.65 2 gm_id_per_v 40
} -returnCodes error -match glob \
    -result "gmid: sg13_hv_pmos gm_id_per_v 40 at tt, 27 C, l 8, |Vds| 1.65, |Vsb| 2 lies outside the table's range *"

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

test gmid-between-vds {at |Vds| 0.5 V every column lies between the 0.3 and 0.8 V curves} -body {
    set low [gmid::mos sg13_hv_pmos tt 27 8 0.3 1 vgs_v 1.2]
    set high [gmid::mos sg13_hv_pmos tt 27 8 0.8 1 vgs_v 1.2]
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
} -result {18 {}}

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

restore
file delete -force $scratch
cleanupTests
