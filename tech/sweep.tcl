# gm/ID characterisation of sg13_hv_nmos, sg13_hv_pmos and npn13G2 with the kit's ngspice models

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval sweep {
    variable kit ihp-sg13g2
    variable corners {
        tt {mos mos_tt hbt hbt_typ res res_typ}
        ss {mos mos_ss hbt hbt_wcs res res_wcs}
        ff {mos mos_ff hbt hbt_bcs res res_bcs}
    }
    variable temps {-40 27 125}
    variable width 10
    variable lengths {
        sg13_hv_nmos {0.45 0.5 1 2 4 8}
        sg13_hv_pmos {0.4 0.5 1 2 4 8}
    }

    # Vds steps are short where gm/gds turns up past Vdsat, and Vsb steps where
    # the body effect bends most. Against a sweep in 50 mV steps of Vds at three
    # corners, gm/gds at gm/ID 4 to 24 /V reads within 5 % from 0.3 to 1 V and
    # 8 % up to 2 V. Above that impact ionisation bends it down again (16 %),
    # and under 0.2 V it is up to 35 % off.
    variable vds_list {0.1 0.2 0.3 0.4 0.55 0.8 1.25 1.85 2.45 3.0}
    variable vsb_list {0 0.25 0.5 1 2.5}
    variable vgs_step 0.05
    variable vgs_max 3.3
    variable floor_current 1e-12

    # Printed digits of each MOS column. ID keeps six, because the Vds
    # interpolation takes gds/ID from the step in ln(ID) between two curves.
    variable mos_formats {%s %s %s %.4g %.6g %.4g %.4g %.3g %.3g %.3g %.3g %.3g}

    # Width check: narrow and wide gates of one finger against W 10 um, at the
    # gm/ID the sizing asks for
    variable check_widths {1 2 4 6 7 8 9 12 20 50 100}
    variable check_vds {0.3 0.8 1.65}
    variable check_gm_id {5 6 8 10 12 14 16}
    variable check_step 0.01

    variable vce_list {0.5 1.0}
    variable vbe_range {0.3 1.15 0.0025}
    # collector currents of the npn13G2 table, four a decade
    variable ic_points {}
    for {set exponent -8.0} {$exponent <= -3.99} {set exponent [expr {$exponent + 0.25}]} {
        lappend ic_points [expr {pow(10.0, $exponent)}]
    }
    variable mos_vectors {ids gm gds cgg vdss sid sfl lp_ef}
    variable check_vectors {ids gm gds}
    variable npn_vectors {ic ib gm go cbe cbex cbc cbcx}
    variable runs 0
}

proc sweep::kit_paths {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "sweep: PDK_ROOT is not set"
    }
    set ngspice [file join $::env(PDK_ROOT) $kit libs.tech ngspice]
    set spiceinit [file join $ngspice .spiceinit]
    if {![file exists $spiceinit]} {
        error "sweep: no kit $kit under PDK_ROOT $::env(PDK_ROOT) (missing $spiceinit)"
    }
    return [dict create spiceinit $spiceinit models [file join $ngspice models]]
}

proc sweep::device_name {device} {
    # instance of the kit's subcircuit, as ngspice names it for @ vectors
    return [dict get {
        sg13_hv_nmos n.x%s.nsg13_hv_nmos
        sg13_hv_pmos n.x%s.nsg13_hv_pmos
        npn13G2 q.x%s.qnpn13g2
    } $device]
}

proc sweep::libs {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "sweep: unknown corner $corner"
    }
    set libs [dict get $corners $corner]
    return [join [list \
        ".lib cornerMOShv.lib [dict get $libs mos]" \
        ".lib cornerHBT.lib [dict get $libs hbt]" \
        ".lib cornerRES.lib [dict get $libs res]"] \n]
}

# One deck a device, corner and temperature. MOS devices of every length and
# source-bulk bias share the swept gate, and each drain bias is one DC sweep.
proc sweep::mos_deck {device corner temp} {
    variable width
    variable lengths
    variable vds_list
    variable vsb_list
    variable vgs_step
    variable vgs_max
    variable mos_vectors
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set lines [list "* gm/ID sweep of $device at $corner, $temp C" [sweep::libs $corner] ".temp $temp" \
                   "vg g 0 0" "vd d 0 [expr {$sign * [lindex $vds_list 0]}]"]
    set names {}
    set index 0
    foreach l [dict get $lengths $device] {
        foreach vsb $vsb_list {
            incr index
            lappend lines "vb$index b$index 0 [expr {-$sign * $vsb}]"
            lappend lines "x$index d g 0 b$index $device w=${width}u l=${l}u ng=1"
            foreach vector $mos_vectors {
                lappend names "@[format [sweep::device_name $device] $index]\[$vector\]"
            }
        }
    }
    lappend lines {*}[sweep::sweeps $sign $names $vds_list $vgs_step $vgs_max vds]
    return [join $lines \n]\n
}

# Gates of every check width and table length at |Vsb| 0, each drain bias one DC sweep
proc sweep::width_deck {device corner temp} {
    variable width
    variable lengths
    variable check_widths
    variable check_vds
    variable check_step
    variable vgs_max
    variable check_vectors
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set lines [list "* width check of $device at $corner, $temp C" [sweep::libs $corner] ".temp $temp" \
                   "vg g 0 0" "vd d 0 [expr {$sign * [lindex $check_vds 0]}]"]
    set names {}
    set index 0
    foreach l [dict get $lengths $device] {
        foreach w [list {*}$check_widths $width] {
            incr index
            lappend lines "x$index d g 0 0 $device w=${w}u l=${l}u ng=1"
            foreach vector $check_vectors {
                lappend names "@[format [sweep::device_name $device] $index]\[$vector\]"
            }
        }
    }
    lappend lines {*}[sweep::sweeps $sign $names $check_vds $check_step $vgs_max width]
    return [join $lines \n]\n
}

# Control section: the gate swept from one step to the top at each drain bias
proc sweep::sweeps {sign names vds_list step top prefix} {
    set start [expr {$sign * $step}]
    set stop [expr {$sign * $top}]
    # ngspice 45 wrote stale values, without a warning, for every vector of a
    # save line of about 30,000 characters, so a deck must stay well under that
    set save "save [join $names]"
    if {[string length $save] > 16000} {
        error "sweep: the save line is [string length $save] characters long, over 16000"
    }
    set lines [list ".control" "set noaskquit" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" $save]
    foreach vds $vds_list position [lsearch -all $vds_list *] {
        lappend lines "alter vd dc=[expr {$sign * $vds}]"
        lappend lines "dc vg $start $stop [expr {$sign * $step}]"
        lappend lines "wrdata $prefix$position.txt [join $names]"
    }
    lappend lines "quit" ".endc" ".end"
    return $lines
}

# npn13G2 at each Vce, base voltage swept, emitter and substrate grounded
proc sweep::npn_deck {corner temp} {
    variable vce_list
    variable vbe_range
    variable npn_vectors
    set lines [list "* npn13G2 sweep at $corner, $temp C" [sweep::libs $corner] ".temp $temp" "vb b 0 0"]
    set names {}
    foreach vce $vce_list index [lsearch -all $vce_list *] {
        incr index
        lappend lines "vc$index c$index 0 $vce"
        lappend lines "x$index c$index b 0 0 npn13G2 Nx=1"
        foreach vector $npn_vectors {
            lappend names "@[format [sweep::device_name npn13G2] $index]\[$vector\]"
        }
    }
    # one rppd of 1 by 20 um at 0.1 V rides along for the PTAT and flat currents
    lappend lines "vr r 0 0.1" "xr r 0 0 rppd w=1u l=20u b=0"
    lassign $vbe_range start stop step
    lappend lines ".control" "set noaskquit" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $names] i(vr)" "dc vb $start $stop $step" "wrdata npn.txt [join $names] i(vr)" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Every deck of the sweep as a list of {name device corner temp text}
proc sweep::decks {} {
    variable corners
    variable temps
    set decks {}
    foreach corner [dict keys $corners] {
        foreach temp $temps {
            foreach device {sg13_hv_nmos sg13_hv_pmos} {
                lappend decks [list ${device}_${corner}_$temp $device $corner $temp [sweep::mos_deck $device $corner $temp]]
                lappend decks [list width_${device}_${corner}_$temp $device $corner $temp [sweep::width_deck $device $corner $temp]]
            }
            lappend decks [list npn13G2_${corner}_$temp npn13G2 $corner $temp [sweep::npn_deck $corner $temp]]
        }
    }
    return $decks
}

# Runs the decks in parallel workers, one run folder and one ngspice thread each
proc sweep::run {decks workdir jobs} {
    variable runs
    set paths [sweep::kit_paths]
    if {[auto_execok ngspice] eq ""} {
        error "sweep: ngspice is not on PATH"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set queue {}
    foreach deck $decks {
        lassign $deck name
        set folder [file join $workdir $name]
        file delete -force $folder
        file mkdir $folder
        file copy [dict get $paths spiceinit] [file join $folder .spiceinit]
        set out [open [file join $folder deck.sp] w]
        puts -nonewline $out [lindex $deck 4]
        close $out
        lappend queue $folder
    }
    set ::sweep::pending [llength $queue]
    set ::sweep::failures {}
    set running 0
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set ::sweep::output($folder) ""
            set pipe [open "|sh -c {cd \"$folder\" && ngspice -b deck.sp > run.log 2>&1; echo exit=\$?}" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list sweep::collect $pipe $folder]
            incr running
            incr runs
        }
        vwait ::sweep::done
        incr running -1
    }
    if {[llength $::sweep::failures]} {
        error "sweep: ngspice failed in [join $::sweep::failures {, }]"
    }
}

# The hot npn13G2 decks warn of a singular matrix in the first operating point and
# recover by gmin stepping, so that warning alone does not fail a run. Every point of
# every sweep is still checked when the tables are read.
proc sweep::collect {pipe folder} {
    append ::sweep::output($folder) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    set log [file join $folder run.log]
    set text [expr {[file exists $log] ? [sweep::slurp $log] : ""}]
    if {![string match *exit=0* $::sweep::output($folder)] ||
        [regexp -nocase {(^|\n)\s*(error|fatal)|timestep too small|no such|could not find} $text]} {
        lappend ::sweep::failures "$folder (see run.log)"
    }
    set ::sweep::done $folder
}

proc sweep::slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# wrdata with one scale: a header of names, then rows of the scale and the vectors
proc sweep::read_wrdata {path columns} {
    if {![file exists $path]} {
        error "sweep: ngspice wrote no $path"
    }
    set rows {}
    set lines [split [string trim [sweep::slurp $path]] \n]
    set header [lindex $lines 0]
    if {[llength $header] != $columns + 1} {
        error "sweep: $path has [llength $header] columns, expected [expr {$columns + 1}]"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $columns + 1} {
            error "sweep: $path:$number has [llength $line] values, expected [expr {$columns + 1}]"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "sweep: $path:$number has the value '$value'"
            }
        }
        lappend rows $line
    }
    return $rows
}

proc sweep::number {value} {
    return [format %.5g $value]
}

# Sweep files of one deck, each checked for its point count
proc sweep::read_sweeps {folder prefix count positions step} {
    variable vgs_max
    set points [expr {int(round($vgs_max / $step))}]
    set sweeps {}
    foreach position $positions {
        set path [file join $folder $prefix$position.txt]
        set rows [sweep::read_wrdata $path $count]
        if {[llength $rows] != $points} {
            error "sweep: $path has [llength $rows] points, expected $points"
        }
        lappend sweeps $rows
    }
    return $sweeps
}

# Table rows of one MOS deck
proc sweep::mos_rows {device folder} {
    variable width
    variable lengths
    variable vds_list
    variable vsb_list
    variable mos_vectors
    variable mos_formats
    variable vgs_step
    variable floor_current
    set pi 3.141592653589793
    set limit [expr {1.602176634e-19 / (1.380649e-23 * ([sweep::deck_temp $folder] + 273.15))}]
    set count [llength $mos_vectors]
    set devices [expr {[llength [dict get $lengths $device]] * [llength $vsb_list]}]
    set sweeps [sweep::read_sweeps $folder vds [expr {$count * $devices}] [lsearch -all $vds_list *] $vgs_step]
    set table {}
    foreach vds $vds_list rows $sweeps {
        foreach row $rows {
            set vgs [expr {abs([lindex $row 0])}]
            set index 0
            foreach l [dict get $lengths $device] {
                foreach vsb $vsb_list {
                    lassign [lrange $row [expr {1 + $index * $count}] [expr {$index * $count + $count}]] \
                        ids gm gds cgg vdss sid sfl ef
                    incr index
                    # Deep below threshold with the bulk reverse-biased, junction leakage
                    # outweighs the channel and ids or gm change sign. Such points, and any
                    # past the thermal limit of gm/ID, are left out of the table, and so
                    # is every point under 1 pA per square, which no bias here runs at
                    # and which would take a tenth of the table's size.
                    if {$ids <= 0 || $gm <= 0 || $gm / $ids > 1.02 * $limit} continue
                    if {$ids * $l / $width < $floor_current} continue
                    set gds [expr {abs($gds)}]
                    set gm_gds [expr {$gds > 0 ? $gm / $gds : 1e12}]
                    set ft [expr {$gm / (2 * $pi * abs($cgg))}]
                    # input-referred noise from PSP's channel density and its flicker
                    # density at 1 Hz, which falls as 1/f^ef (ef is 1.152 for sg13_hv_pmos)
                    set en_1 [expr {sqrt(abs($sid) + abs($sfl)) / $gm}]
                    set en_10k [expr {sqrt(abs($sid) + abs($sfl) / pow(1e4, $ef)) / $gm}]
                    set values [list $l $vds $vsb $vgs $ids [expr {$gm / $ids}] $gm_gds $ft [expr {abs($vdss)}] \
                                    [expr {abs($cgg) / $width}] $en_1 $en_10k]
                    lappend table [lmap format $mos_formats value $values {format $format $value}]
                }
            }
        }
    }
    return [lsort -command sweep::order $table]
}

proc sweep::deck_temp {folder} {
    if {![regexp -line {^\.temp (\S+)$} [sweep::slurp [file join $folder deck.sp]] -> temp]} {
        error "sweep: no .temp line in $folder/deck.sp"
    }
    return $temp
}

proc sweep::order {a b} {
    foreach column {0 1 2 3} {
        set x [lindex $a $column]
        set y [lindex $b $column]
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}

# Curves of one width deck as a dict of {l w vds} to rows in the order of the
# table's columns. ID is scaled to W 10 um, so that the lookups' id_wl_a is the
# device's own ID L/W.
proc sweep::width_curves {device folder} {
    variable width
    variable lengths
    variable check_widths
    variable check_vds
    variable check_vectors
    variable check_step
    set limit [expr {1.602176634e-19 / (1.380649e-23 * ([sweep::deck_temp $folder] + 273.15))}]
    set count [llength $check_vectors]
    set widths [list {*}$check_widths $width]
    set devices [expr {[llength [dict get $lengths $device]] * [llength $widths]}]
    set sweeps [sweep::read_sweeps $folder width [expr {$count * $devices}] [lsearch -all $check_vds *] $check_step]
    set curves [dict create]
    foreach vds $check_vds rows $sweeps {
        foreach row $rows {
            set vgs [expr {abs([lindex $row 0])}]
            set index 0
            foreach l [dict get $lengths $device] {
                foreach w $widths {
                    lassign [lrange $row [expr {1 + $index * $count}] [expr {$index * $count + $count}]] ids gm gds
                    incr index
                    if {$ids <= 0 || $gm <= 0 || $gm / $ids > 1.02 * $limit} continue
                    set gds [expr {abs($gds)}]
                    set scaled [expr {$ids * $width / $w}]
                    dict lappend curves [list $l $w $vds] [list $l $vds 0 $vgs $scaled [expr {$gm / $ids}] \
                        [expr {$gds > 0 ? $gm / $gds : 1e12}] 0 0 0 0 0]
                }
            }
        }
    }
    return $curves
}

# Worst deviation of each check width from W 10 um over the drain biases and the
# gm/ID points: ID/W at equal gm/ID, and gm/ID and gm/gds at equal ID/W, in %
proc sweep::width_rows {device corner temp folder} {
    variable width
    variable lengths
    variable check_widths
    variable check_vds
    variable check_gm_id
    set curves [dict map {key rows} [sweep::width_curves $device $folder] {gmid::rows_curve $rows}]
    set table {}
    foreach l [dict get $lengths $device] {
        foreach w $check_widths {
            set worst {0.0 0.0 0.0}
            set compared 0
            foreach vds $check_vds {
                set reference [dict get $curves [list $l $width $vds]]
                set curve [dict get $curves [list $l $w $vds]]
                set what "$device W $w um, L $l um at $corner, $temp C, |Vds| $vds"
                foreach gm_id $check_gm_id {
                    # a gm/ID past the peak of W 10 um is no operating point of this length
                    if {[catch {gmid::search $reference gm_id_per_v $gm_id $what} base]} continue
                    set at_gm_id [gmid::search $curve gm_id_per_v $gm_id $what]
                    set at_id_wl [gmid::search $curve id_wl_a [expr {[lindex $base 4] * $l / $width}] $what]
                    set errors [list [expr {[lindex $at_gm_id 4] / [lindex $base 4] - 1}] \
                                    [expr {[lindex $at_id_wl 5] / [lindex $base 5] - 1}] \
                                    [expr {[lindex $at_id_wl 6] / [lindex $base 6] - 1}]]
                    set worst [lmap old $worst new $errors {expr {abs($new) > abs($old) ? $new : $old}}]
                    incr compared
                }
            }
            if {!$compared} {
                error "sweep: no gm/ID point of $device L $l um at $corner, $temp C to compare widths at"
            }
            lappend table [list $device $corner $temp $l $w {*}[lmap error $worst {format %.2f [expr {100 * $error}]}]]
        }
    }
    return $table
}

# Table rows of one npn13G2 deck, interpolated at the listed collector currents
proc sweep::npn_rows {folder} {
    variable vce_list
    variable npn_vectors
    variable ic_points
    set pi 3.141592653589793
    set count [llength $npn_vectors]
    set rows [sweep::read_wrdata [file join $folder npn.txt] [expr {$count * [llength $vce_list] + 1}]]
    set table {}
    foreach vce $vce_list index [lsearch -all $vce_list *] {
        set points {}
        foreach row $rows {
            set vbe [lindex $row 0]
            lassign [lrange $row [expr {1 + $index * $count}] [expr {$index * $count + $count}]] \
                ic ib gm go cbe cbex cbc cbcx
            if {$ic > 0 && $ib > 0} {
                lappend points [list [expr {log($ic)}] $vbe $ic $ib $gm $go [expr {$cbe + $cbex + $cbc + $cbcx}]]
            }
        }
        foreach target $ic_points {
            set point [sweep::interpolate $points [expr {log($target)}] "npn13G2 Ic $target A at Vce $vce in $folder"]
            lassign $point logic vbe ic ib gm go cap
            # VBIC's go is dIc/dVbc, so the output conductance is -go
            set ro [expr {$go != 0 ? -1.0 / $go : 1e15}]
            lappend table [list $vce [sweep::number $target] [sweep::number $vbe] [sweep::number [expr {$ic / $ib}]] \
                [sweep::number [expr {$gm / $ic}]] [sweep::number $ro] [sweep::number [expr {$gm / (2 * $pi * $cap)}]]]
        }
    }
    return $table
}

# Resistance of the 1 by 20 um rppd of an npn13G2 deck
proc sweep::rppd_ohm {folder} {
    variable vce_list
    variable npn_vectors
    set rows [sweep::read_wrdata [file join $folder npn.txt] [expr {[llength $npn_vectors] * [llength $vce_list] + 1}]]
    set current [expr {abs([lindex $rows 0 end])}]
    if {$current <= 0} {
        error "sweep: no current through the rppd in $folder"
    }
    return [sweep::number [expr {0.1 / $current}]]
}

# Linear interpolation of every column on the first, which must rise
proc sweep::interpolate {points x what} {
    set previous {}
    foreach point $points {
        if {[llength $previous] && [lindex $previous 0] <= $x && $x <= [lindex $point 0]} {
            set x0 [lindex $previous 0]
            set x1 [lindex $point 0]
            set t [expr {$x1 > $x0 ? ($x - $x0) / ($x1 - $x0) : 0.0}]
            return [lmap a $previous b $point {expr {$a + $t * ($b - $a)}}]
        }
        set previous $point
    }
    error "sweep: $what lies outside the swept range"
}

proc sweep::write_table {path header columns rows} {
    set out [open $path w]
    puts $out "# $header"
    puts $out "# generated by tech/sweep.tcl from the $::sweep::kit models, do not edit"
    puts $out [join $columns \t]
    foreach row $rows {
        puts $out [join $row \t]
    }
    close $out
}

proc sweep::main {argv} {
    variable width
    variable check_vds
    variable check_gm_id
    set options [dict create -out tech/gmid -work build/sweep -jobs 0]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "usage: tclsh tech/sweep.tcl ?-out DIR? ?-work DIR? ?-jobs N?"
        }
        dict set options $key $value
    }
    set jobs [dict get $options -jobs]
    if {$jobs <= 0} {
        set jobs [exec nproc]
    }
    set decks [sweep::decks]
    set workdir [file normalize [dict get $options -work]]
    file mkdir $workdir
    sweep::run $decks $workdir $jobs

    set outdir [dict get $options -out]
    file mkdir $outdir
    set resistors {}
    set widths {}
    foreach deck $decks {
        lassign $deck name device corner temp
        set folder [file join $workdir $name]
        if {$device eq "npn13G2"} {
            lappend resistors [list $corner $temp [sweep::rppd_ohm $folder]]
            sweep::write_table [file join $outdir $name.tsv] "npn13G2 Nx=1 at $corner, $temp C" $gmid::npn_columns [sweep::npn_rows $folder]
        } elseif {[string match width_* $name]} {
            lappend widths {*}[sweep::width_rows $device $corner $temp $folder]
        } else {
            sweep::write_table [file join $outdir $name.tsv] "$device W $width um at $corner, $temp C" $gmid::mos_columns [sweep::mos_rows $device $folder]
        }
    }
    sweep::write_table [file join $outdir rppd.tsv] "rppd w 1 um l 20 um, b 0, at each corner" $gmid::rppd_columns $resistors
    sweep::write_table [file join $outdir width.tsv] \
        "worst deviation in % from W $width um at |Vds| [join $check_vds {, }] V, |Vsb| 0, gm/ID [join $check_gm_id {, }] /V" \
        $gmid::width_columns $widths
    puts "sweep: $::sweep::runs ngspice runs with $jobs workers, tables in $outdir"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
