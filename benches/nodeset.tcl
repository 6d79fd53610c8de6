# Starting voltages for the amplifier's operating point, as functions of the
# temperature (tnode) and the follower's input common mode (vcm)
#
# The operating point of the whole amplifier does not converge from ngspice's
# own start at -40 C and 125 C, nor away from mid-supply. The benches therefore
# start it from these nodesets, which come from continuation runs at tt: a
# supply ramp at 27 C and 1.65 V, sweeps of the common mode from there, and
# sweeps of the temperature from each common-mode point. Corners are not
# tabulated, because the tt values at the same temperature are close enough.
#
#   tclsh benches/nodeset.tcl -netlist build/schematic/opamp_full.spice -out benches/nodeset.inc

source [file join [file dirname [file dirname [file normalize [info script]]]] tech ngspice.tcl]

namespace eval nodeset {
    variable grid {0.0 0.3 1.0 1.65 1.9 2.0 2.1 2.2 2.5 3.0 3.3}
    variable temps {-40 27 125}
    variable prefixes {x1 x2}

    # a start at tt, 27 C and 1.65 V, read from the first operating point of
    # the amplifier; ngspice converges from it where a supply ramp does not
    # (the start-up branch makes the ramp jump)
    variable seed {
        bhd 3.256 bp 2.488 bn 0.789 fl 0.574 fr 0.568 nc 1.368 pc 1.794 pt 2.424 ptail 2.503
        qb 0.757 rp 1.442 rn 1.625 ta 2.726 tb 2.728
        xbias.c8 0.687 xbias.e8 0.055 xbias.fv 0.736 xbias.nb 0.645 xbias.nf 0.655 xbias.ng 1.529
        xbias.pb 2.507 xbias.pf 2.494 xbias.vbq 0.684 xbias.y 0.029
        xinput_stage.cs 2.611 xinput_stage.ns 0.956 xinput_stage.sw 0.485
        xfolded_cascode.ml 1.548 xfolded_cascode.ea 0.116 xfolded_cascode.eb 0.116
        xoutput_stage.r1 2.514 xoutput_stage.r3 0.758 xoutput_stage.cp 2.488 xoutput_stage.cn 0.789
    }
}

proc nodeset::fail {message} {
    puts stderr "nodeset: $message"
    exit 1
}

proc nodeset::ngspice {work name deck} {
    if {[catch {ngspice::run $work $name $deck} message]} {
        nodeset::fail $message
    }
    return [file join $work $name]
}

# Columns of an ngspice wrdata file with vector names: a dict of name to list
proc nodeset::table {path} {
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    set names [lindex $lines 0]
    set columns [dict create]
    foreach row [lrange $lines 1 end] {
        if {[llength $row] != [llength $names]} {
            nodeset::fail "$path: a row has [llength $row] values for [llength $names] names"
        }
        set seen {}
        foreach name $names value $row {
            if {![string is double -strict $value]} {
                nodeset::fail "$path: $name = $value is not a number"
            }
            # the sweep scale is written before every vector group
            if {[dict exists $seen $name]} continue
            dict set seen $name 1
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Block-level nets of the amplifier instance x1, not the nets inside a primitive
proc nodeset::nets {columns} {
    set nets {}
    foreach name [dict keys $columns] {
        if {[regexp {^x1\.x[a-z_]+\.[a-z0-9_]+$} $name] || [regexp {^x1\.[a-z0-9_]+$} $name]} {
            lappend nets $name
        }
    }
    if {[llength $nets] < 20} {
        nodeset::fail "only [llength $nets] amplifier nets in the continuation output"
    }
    return [lsort $nets]
}

proc nodeset::header {netlist corner_lines temp} {
    return [list "* continuation run for the amplifier's nodesets" {*}$corner_lines \
        ".include $netlist" ".option rshunt=1e12" ".temp $temp" \
        "X1 VDD 0 INP OUT OUT 0 0 0 0 0 TRIM5 opamp" \
        "vdd VDD 0 3.3" "vtrim TRIM5 0 1.08" "vinp INP 0 1.65" "rl OUT mid 20k" "vmid mid 0 1.65"]
}

proc nodeset::start {values} {
    set lines {}
    dict for {net value} $values {
        lappend lines ".nodeset v($net)=$value"
    }
    return $lines
}

proc nodeset::last {columns nets} {
    set values [dict create]
    foreach net $nets {
        dict set values $net [lindex [dict get $columns $net] end]
    }
    return $values
}

proc nodeset::run {netlist out work} {
    variable grid
    variable temps
    variable prefixes
    set corner_lines [ngspice::typical]
    set netlist [file normalize $netlist]
    if {![file exists $netlist]} {
        nodeset::fail "no netlist $netlist"
    }

    # first operating point at 27 C and 1.65 V, from the seed
    variable seed
    set lines [nodeset::header $netlist $corner_lines 27]
    foreach {net value} $seed {
        lappend lines ".nodeset v(x1.$net)=$value"
    }
    lappend lines ".nodeset v(out)=1.65"
    lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "dc vinp 1.65 1.65 0.1" "wrdata first.txt all" ".endc" ".end"
    set folder [nodeset::ngspice $work first [join $lines \n]]
    set columns [nodeset::table [file join $folder first.txt]]
    set nets [nodeset::nets $columns]
    set centre [nodeset::last $columns $nets]
    if {abs([lindex [dict get $columns out] end] - 1.65) > 1e-3} {
        nodeset::fail "the follower settles at [lindex [dict get $columns out] end] V"
    }

    # common-mode sweeps from mid-supply, both ways
    set at27 [dict create]
    foreach {from to step} {1.65 3.3 0.05 1.65 0.0 -0.05} {
        set lines [nodeset::header $netlist $corner_lines 27]
        lappend lines {*}[nodeset::start $centre]
        lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "dc vinp $from $to $step" "wrdata cm.txt all" ".endc" ".end"
        set folder [nodeset::ngspice $work cm_$to [join $lines \n]]
        set columns [nodeset::table [file join $folder cm.txt]]
        set sweep [dict get $columns v-sweep]
        foreach cm $grid {
            set index -1
            foreach value $sweep k [lsearch -all $sweep *] {
                if {abs($value - $cm) < 1e-6} { set index $k }
            }
            if {$index < 0} continue
            foreach net $nets {
                dict set at27 $cm $net [lindex [dict get $columns $net] $index]
            }
        }
    }

    # temperature sweeps from each common-mode point
    set table [dict create]
    foreach cm $grid {
        if {![dict exists $at27 $cm]} {
            nodeset::fail "no 27 C point at $cm V"
        }
        foreach net $nets {
            dict set table $net $cm 27 [dict get $at27 $cm $net]
        }
        foreach end {125 -40} step {1 -1} {
            set lines [nodeset::header $netlist $corner_lines 27]
            lset lines [lsearch $lines "vinp *"] "vinp INP 0 $cm"
            lappend lines {*}[nodeset::start [dict get $at27 $cm]]
            lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "dc temp 27 $end $step" "wrdata t.txt all" ".endc" ".end"
            set folder [nodeset::ngspice $work t_${cm}_$end [join $lines \n]]
            set columns [nodeset::table [file join $folder t.txt]]
            foreach net $nets {
                dict set table $net $cm $end [lindex [dict get $columns $net] end]
            }
        }
    }

    # piecewise-linear expressions in vcm, and in tnode either side of 27 C
    set by_prefix [dict create]
    set out_lines [list "* generated by benches/nodeset.tcl from [file tail $netlist] at tt, do not edit" ".param tnode=27 vcm=1.65"]
    foreach net $nets {
        set v27 [nodeset::pwl [lmap cm $grid {dict get $table $net $cm 27}]]
        set cold [nodeset::pwl [lmap cm $grid {expr {([dict get $table $net $cm -40] - [dict get $table $net $cm 27]) / -67.0}}]]
        set hot [nodeset::pwl [lmap cm $grid {expr {([dict get $table $net $cm 125] - [dict get $table $net $cm 27]) / 98.0}}]]
        set name [string range $net 3 end]
        foreach prefix $prefixes {
            dict lappend by_prefix $prefix ".nodeset v($prefix.$name)=\{$v27+(tnode<27?$cold:$hot)*(tnode-27)\}"
        }
    }

    # x1 in its own file; the loop bench's second copy x2 in one beside it
    foreach prefix $prefixes {
        set path [expr {$prefix eq "x1" ? $out : "[file rootname $out]_$prefix.inc"}]
        set file [open $path w]
        puts $file [join [concat [lrange $out_lines 0 0] [expr {$prefix eq "x1" ? [lrange $out_lines 1 end] : {}}] [dict get $by_prefix $prefix]] \n]
        close $file
    }
    puts "nodeset: [llength $nets] nets at [llength $grid] common-mode points written to $out"
}

# Nested conditional of a piecewise-linear function of vcm over the grid
proc nodeset::pwl {values} {
    variable grid
    set expression [format %.5g [lindex $values end]]
    for {set k [expr {[llength $grid] - 2}]} {$k >= 0} {incr k -1} {
        set x0 [lindex $grid $k]
        set x1 [lindex $grid [expr {$k + 1}]]
        set y0 [lindex $values $k]
        set y1 [lindex $values [expr {$k + 1}]]
        set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
        set segment [format "%.5g+%.5g*(vcm-%g)" $y0 $slope $x0]
        set expression "(vcm<$x1?$segment:$expression)"
    }
    return $expression
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist build/schematic/opamp_full.spice
    set out benches/nodeset.inc
    set work build/nodeset
    foreach {key value} $argv {
        switch -- $key {
            -netlist { set netlist $value }
            -out { set out $value }
            -work { set work $value }
            default { nodeset::fail "unknown option $key" }
        }
    }
    nodeset::run $netlist $out $work
}
