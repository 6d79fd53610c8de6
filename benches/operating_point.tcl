# Operating point of every transistor group of the amplifier in the follower
# at 1.65 V, tt, 27 C, as a markdown table for doc/opamp.md
#
#   tclsh benches/operating_point.tcl [-netlist build/schematic/opamp_full.spice] [-work build/operating_point]

source [file join [file dirname [file dirname [file normalize [info script]]]] tech ngspice.tcl]

proc fail {message} {
    puts stderr "operating_point: $message"
    exit 1
}

# One unit of each group: block, instance, cell, unit name, group label, kind
proc groups {netlist} {
    set in [open $netlist]
    set text [read $in]
    close $in
    set cells [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict set cells $current {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp {^[Xx](\S+)\s+(.*)$} $line -> instance rest]} {
            dict lappend cells $current [list [string tolower $instance] [string tolower [lindex $rest end-[expr {[regexp {=} [lindex $rest end]] ? [llength [lsearch -all -regexp $rest =]] : 0}]]]]
        }
    }
    set rows {}
    foreach block {bias input_stage folded_cascode output_stage} {
        if {![dict exists $cells $block]} {
            fail "no .subckt $block in $netlist"
        }
        foreach entry [dict get $cells $block] {
            lassign $entry instance cell
            if {![dict exists $cells $cell]} {
                fail "$block calls $cell, which the netlist does not define"
            }
            set units [dict create]
            foreach unit [dict get $cells $cell] {
                lassign $unit name model
                if {$model ni {sg13_hv_nmos sg13_hv_pmos npn13g2}} continue
                if {![regexp {^([a-z0-9]+)_[0-9]+$} $name -> group]} {
                    regexp {^([a-z]+)[0-9]+$} $name -> group
                }
                if {$group eq "d"} continue
                dict lappend units $group [list $name $model]
            }
            dict for {group members} $units {
                lassign [lindex $members 0] name model
                lappend rows [list $block $instance $cell $name $group $model [llength $members]]
            }
        }
    }
    return $rows
}

proc run {netlist work} {
    if {![file exists $netlist]} {
        fail "no netlist $netlist"
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set rows [groups $netlist]
    set queries {}
    foreach row $rows {
        lassign $row block instance cell name group model count
        set base "x1.x$block.x$instance.x$name"
        if {$model eq "npn13g2"} {
            lappend queries "print @q.$base.qnpn13g2\[ic\] @q.$base.qnpn13g2\[vbe\] @q.$base.qnpn13g2\[vbc\]"
        } else {
            set device "@n.$base.n$model"
            lappend queries "print $device\[ids\] $device\[vgs\] $device\[vds\] $device\[gm\]"
        }
    }
    set deck [list "* operating point of the amplifier, follower at 1.65 V" \
        {*}[ngspice::typical] \
        ".include [file normalize $netlist]" ".include [file join $root build benches nodeset.inc]" \
        ".option rshunt=1e12" ".temp 27" ".nodeset v(out)=1.65" \
        "X1 VDD 0 INP OUT OUT 0 0 0 0 0 TRIM5 opamp" "vdd VDD 0 3.3" "vtrim TRIM5 0 1.08" \
        "vinp INP 0 1.65" "rl OUT mid 20k" "vmid mid 0 1.65" ".control" "op" {*}$queries ".endc" ".end"]
    if {[catch {ngspice::run [file dirname $work] [file tail $work] [join $deck \n]} log]} {
        fail $log
    }

    # table
    set lines [list "| block | instance | group | units | model | current (uA) | Vgs or Vbe (V) | Vds or Vce (V) | gm/ID (1/V) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row block instance cell name group model count
        set match [lsearch -all -inline -regexp [split $log \n] "^@\[nq\]\\.x1\\.x$block\\.x$instance\\.x$name\\."]
        set fields [dict create]
        foreach line $match {
            regexp {\[(\w+)\] = (\S+)$} $line -> field value
            dict set fields $field $value
        }
        if {$model eq "npn13g2"} {
            if {![dict exists $fields ic] || ![dict exists $fields vbc]} {
                fail "no operating point printed for $block/$instance/$name"
            }
            lappend lines [format "| %s | %s | %s | %d | npn13G2 | %.3f | %.3f | %.3f | %.1f |" $block $instance $group $count \
                [expr {1e6 * [dict get $fields ic]}] [dict get $fields vbe] [expr {[dict get $fields vbe] - [dict get $fields vbc]}] \
                [expr {1.602176634e-19 / (1.380649e-23 * 300.15)}]]
        } else {
            if {![dict exists $fields ids] || ![dict exists $fields gm]} {
                fail "no operating point printed for $block/$instance/$name"
            }
            set ids [expr {abs([dict get $fields ids])}]
            set ratio [expr {$ids > 1e-12 ? [dict get $fields gm] / $ids : 0}]
            lappend lines [format "| %s | %s | %s | %d | %s | %.3f | %.3f | %.3f | %.1f |" $block $instance $group $count $model \
                [expr {1e6 * $ids}] [expr {abs([dict get $fields vgs])}] [expr {abs([dict get $fields vds])}] $ratio]
        }
    }
    puts [join $lines \n]
}

set netlist build/schematic/opamp_full.spice
set work build/operating_point
foreach {key value} $argv {
    switch -- $key {
        -netlist { set netlist $value }
        -work { set work $value }
        default { fail "unknown option $key" }
    }
}
run $netlist $work
