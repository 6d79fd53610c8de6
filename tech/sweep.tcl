# gm/ID characterisation of sg13_hv_nmos, sg13_hv_pmos and npn13G2 with the kit's ngspice models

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
    variable vds_list {0.3 0.8 1.65}
    variable vsb_list {0 1 2}
    variable vgs_step 0.05
    variable vgs_max 3.3
    variable vce_list {0.5 1.0}
    variable vbe_range {0.3 1.15 0.0025}
    # collector currents of the npn13G2 table, four a decade
    variable ic_points {}
    for {set exponent -8.0} {$exponent <= -3.99} {set exponent [expr {$exponent + 0.25}]} {
        lappend ic_points [expr {pow(10.0, $exponent)}]
    }
    variable mos_vectors {ids gm gds cgg vdss sid sfl lp_ef}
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
    set start [expr {$sign * $vgs_step}]
    set stop [expr {$sign * $vgs_max}]
    set step [expr {$sign * $vgs_step}]
    lappend lines ".control" "set noaskquit" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $names]"
    foreach vds $vds_list position [lsearch -all $vds_list *] {
        lappend lines "alter vd dc=[expr {$sign * $vds}]"
        lappend lines "dc vg $start $stop $step"
        lappend lines "wrdata vds$position.txt [join $names]"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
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

# Table rows of one MOS deck
proc sweep::mos_rows {device folder} {
    variable width
    variable lengths
    variable vds_list
    variable vsb_list
    variable mos_vectors
    variable vgs_step
    variable vgs_max
    set pi 3.141592653589793
    set limit [expr {1.602176634e-19 / (1.380649e-23 * ([sweep::deck_temp $folder] + 273.15))}]
    set count [llength $mos_vectors]
    set devices [expr {[llength [dict get $lengths $device]] * [llength $vsb_list]}]
    set points [expr {int(round($vgs_max / $vgs_step))}]
    set table {}
    foreach vds $vds_list position [lsearch -all $vds_list *] {
        set rows [sweep::read_wrdata [file join $folder vds$position.txt] [expr {$count * $devices}]]
        if {[llength $rows] != $points} {
            error "sweep: $folder/vds$position.txt has [llength $rows] points, expected $points"
        }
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
                    # past the thermal limit of gm/ID, are left out of the table.
                    if {$ids <= 0 || $gm <= 0 || $gm / $ids > 1.02 * $limit} continue
                    set gds [expr {abs($gds)}]
                    set gm_gds [expr {$gds > 0 ? $gm / $gds : 1e12}]
                    set ft [expr {$gm / (2 * $pi * abs($cgg))}]
                    # input-referred noise from PSP's channel density and its flicker
                    # density at 1 Hz, which falls as 1/f^ef (ef is 1.152 for sg13_hv_pmos)
                    set en_1 [expr {sqrt(abs($sid) + abs($sfl)) / $gm}]
                    set en_10k [expr {sqrt(abs($sid) + abs($sfl) / pow(1e4, $ef)) / $gm}]
                    lappend table [list $l $vds $vsb [sweep::number $vgs] [sweep::number $ids] \
                        [sweep::number [expr {$gm / $ids}]] [sweep::number [expr {$ids * $l / double($width)}]] \
                        [sweep::number $gm_gds] [sweep::number $ft] [sweep::number [expr {abs($vdss)}]] \
                        [sweep::number [expr {abs($cgg) / $width}]] [sweep::number $en_1] [sweep::number $en_10k]]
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
    set mos_columns {l_um vds_v vsb_v vgs_v id_a gm_id_per_v id_wl_a gm_gds ft_hz vdsat_v cgg_f_per_um en_1hz_v en_10khz_v}
    set npn_columns {vce_v ic_a vbe_v beta gm_ic_per_v ro_ohm ft_hz}
    set resistors {}
    foreach deck $decks {
        lassign $deck name device corner temp
        set folder [file join $workdir $name]
        if {$device eq "npn13G2"} {
            lappend resistors [list $corner $temp [sweep::rppd_ohm $folder]]
            sweep::write_table [file join $outdir $name.tsv] "npn13G2 Nx=1 at $corner, $temp C" $npn_columns [sweep::npn_rows $folder]
        } else {
            sweep::write_table [file join $outdir $name.tsv] "$device W 10 um at $corner, $temp C" $mos_columns [sweep::mos_rows $device $folder]
        }
    }
    sweep::write_table [file join $outdir rppd.tsv] "rppd w 1 um l 20 um, b 0, at each corner" {corner temp_c r_ohm} $resistors
    puts "sweep: $::sweep::runs ngspice runs with $jobs workers, tables in $outdir"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
