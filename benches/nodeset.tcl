# Starting voltages for the amplifier's operating point, and the control
# fragments by which every bench reaches its points by continuation
#
# An operating point of the follower converged from the tt, 27 C nodesets
# written here at 0.2 and 0.3 V of common mode at all nine conditions in our
# runs, but often not higher up, where the NMOS pair and the handover switch
# take over, and at tt, 125 C it failed even from the exact solution with
# ngspice's default tolerances (review J1), which is why the loop bench runs
# at a gmin of 1e-15 S and the noise and PSRR benches at a reltol of 1e-4. The
# cmrange bench's own start at 0.3 V failed once, at tt, -40 C. DC sweeps in
# small steps keep the state of every device from one step to the next and
# do converge. So settle_point.inc reaches the point
# $cm in one way at every condition:
#
# - an operating point at `start` (0.3 V) at the run's own corner and
#   temperature, from the nodesets of tt, 27 C and 1.65 V;
# - the input swept from there to $cm in steps of `step`;
# - every net held at the end of the sweep (held = 1).
#
# After the fragment the current plot is the sweep that ends at the point, so
# a DC figure is read from its last row, a true DC solution. An AC or noise
# figure comes from the bench's own operating point at the held nodesets, and
# settle_check.inc voids the run (an ngspice error) when that operating point
# failed or landed more than `tolerance` from the continuation. The benches
# refuse ngspice's transient fallback (optran 1 1 1 0 0 0), whose result is
# not settled (review G1), so a point where Newton's method and its stepping
# fail from the held nodesets reports no figure. A failed op cannot be tried
# again inside the deck, because signoff voids a run on its error line.
#
#   tclsh benches/nodeset.tcl -netlist build/schematic/opamp_full.spice -out build/benches/nodeset.inc
#       [-prims build/schematic/opamp_prims.spice]

source [file join [file dirname [file dirname [file normalize [info script]]]] tech ngspice.tcl]

namespace eval nodeset {
    # common mode of the first operating point (V)
    variable start 0.3
    # common-mode step of the continuation sweeps (V)
    variable step 0.002
    # largest distance of a block-level net of the operating point from the
    # end of the continuation (V). Both converge only within ngspice's reltol
    # of 1e-3 (2.5 mV at 2.5 V), so this guards against the operating point
    # landing on another solution, not against that tolerance.
    variable tolerance 0.01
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

proc nodeset::header {netlist corner_lines temp {instance x1} {subckt opamp}} {
    return [list "* continuation run for the amplifier's nodesets" {*}$corner_lines \
        ".include $netlist" ".option rshunt=1e12" ".temp $temp" \
        "[string toupper $instance] VDD 0 INP OUT OUT 0 0 0 0 0 TRIM5 $subckt" \
        "vdd VDD 0 3.3" "vtrim TRIM5 0 1.08" "vinp INP 0 1.65" "rl OUT mid 20k" "vmid mid 0 1.65"]
}

# Nets of one amplifier instance (x1 unless named) in a wrdata output. held: every net that a
# nodeset can reach (not the models' internal nodes, which carry a #);
# block: the nets of the four blocks, not those inside a primitive
proc nodeset::nets {columns kind {instance x1}} {
    set nets {}
    foreach name [dict keys $columns] {
        switch -- $kind {
            held { set keep [regexp "^$instance\\.\[a-z0-9_.\]+\$" $name] }
            block { set keep [expr {[regexp "^$instance\\.x\[a-z_\]+\\.\[a-z0-9_\]+\$" $name] || [regexp "^$instance\\.\[a-z0-9_\]+\$" $name]}] }
            default { nodeset::fail "unknown kind of net $kind" }
        }
        if {$keep} {
            lappend nets $name
        }
    }
    if {[llength $nets] < 20} {
        nodeset::fail "only [llength $nets] amplifier nets in the continuation output"
    }
    return [lsort $nets]
}

# Parameter name of a net, checked to be unique over the nets
proc nodeset::names {nets} {
    set names [dict create]
    set seen [dict create]
    foreach net $nets {
        set name [string map {. _} $net]
        if {[dict exists $seen $name]} {
            nodeset::fail "nets $net and [dict get $seen $name] share the parameter name $name"
        }
        dict set seen $name $net
        dict set names $net $name
    }
    return $names
}

# The nodeset lines: the start value while held = 0, the point while held = 1
proc nodeset::include_lines {values} {
    set lines {}
    set names [nodeset::names [dict keys $values]]
    dict for {net value} $values {
        set name [dict get $names $net]
        lappend lines ".param h_$name=0"
        lappend lines ".nodeset v($net)=\{held>0.5?h_$name:[format %.6g $value]\}"
    }
    return $lines
}

# Control lines that hold every net at the last row of the current plot. The
# block-level nets are also kept in control variables for the check.
proc nodeset::capture_lines {held block} {
    set lines {}
    set names [nodeset::names $held]
    foreach net $held {
        set name [dict get $names $net]
        lappend lines "let settle_hold = v($net)\[length(v($net))-1\]" "alterparam h_$name=\$&settle_hold"
        if {$net in $block} {
            lappend lines "set hv_$name = \$&settle_hold"
        }
    }
    return $lines
}

# Control lines that stop the run with an ngspice error, after saying why
proc nodeset::void {reason} {
    return [list "echo \"settle: $reason\"" "let settle_void = settle_run_is_void"]
}

proc nodeset::fragments {held block} {
    variable start
    variable step
    variable tolerance
    set point [list "* generated by benches/nodeset.tcl, do not edit" \
        "* the point \$cm: an operating point at $start V, then the input swept to \$cm in $step V steps" \
        "alterparam held=0" "alterparam vcm=$start" "reset" \
        "* a sweep of one row would leave vectors that cannot be indexed, so the start point itself is reached from one step above" \
        "if abs(\$cm - $start) < [expr {$step / 2}]" "dc vinp [expr {$start + $step}] \$cm -$step" \
        "else" "if \$cm < $start" "dc vinp $start \$cm -$step" "else" "dc vinp $start \$cm $step" "end" "end" \
        "if abs(v(inp)\[length(v(inp))-1\] - \$cm) > 1e-6" {*}[nodeset::void "the sweep from $start V to \$cm V stopped short"] "end" \
        {*}[nodeset::capture_lines $held $block] \
        "alterparam held=1" "alterparam vcm=\$cm" "reset"]
    set check [list "* generated by benches/nodeset.tcl, do not edit" \
        "* after the bench's op: every block-level net within $tolerance V of the continuation" \
        "* a failed op leaves a new plot without vectors, where an expression on v(inp) is invalid and if takes it as false" \
        "if length(v(inp)) = 1" "else" {*}[nodeset::void "the bench's operating point did not converge"] "end" \
        "let settle_worst = 0"]
    foreach net $block {
        set name [string map {. _} $net]
        lappend check "let settle_d = abs(v($net) - \$hv_$name)" "if settle_d > settle_worst" "let settle_worst = settle_d" "end"
    }
    lappend check "echo \"settle: operating point within \$&settle_worst V of the continuation\"" \
        "if settle_worst > $tolerance" {*}[nodeset::void "the operating point is off the continuation"] "end"
    return [dict create settle_point $point settle_check $check]
}

proc nodeset::write {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

# Every net of one amplifier instance at tt, 27 C and 1.65 V, from the seed:
# a dict of held (net to value) and block (the block-level nets)
proc nodeset::first {netlist work instance subckt} {
    variable seed
    set lines [nodeset::header $netlist [ngspice::typical] 27 $instance $subckt]
    foreach {net value} $seed {
        lappend lines ".nodeset v($instance.$net)=$value"
    }
    lappend lines ".nodeset v(out)=1.65"
    lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "dc vinp 1.65 1.65 0.1" "wrdata first.txt all" ".endc" ".end"
    set folder [nodeset::ngspice $work first_$instance [join $lines \n]]
    set columns [nodeset::table [file join $folder first.txt]]
    if {abs([lindex [dict get $columns out] end] - 1.65) > 1e-3} {
        nodeset::fail "the follower $instance settles at [lindex [dict get $columns out] end] V"
    }
    set values [dict create]
    foreach net [nodeset::nets $columns held $instance] {
        dict set values $net [lindex [dict get $columns $net] end]
    }
    return [dict create held $values block [nodeset::nets $columns block $instance]]
}

proc nodeset::run {netlist out work {prims ""}} {
    foreach path [list $netlist $prims] {
        if {$path ne "" && ![file exists $path]} {
            nodeset::fail "no netlist $path"
        }
    }
    set netlist [file normalize $netlist]

    set first [nodeset::first $netlist $work x1 opamp]
    set values [dict get $first held]
    set held [dict keys $values]
    set block [dict get $first block]

    set dir [file dirname $out]
    set top [list "* generated by benches/nodeset.tcl from [file tail $netlist] at tt, 27 C, 1.65 V, do not edit" ".param vcm=1.65 held=0"]
    nodeset::write $out [concat $top [nodeset::include_lines $values]]
    dict for {name text} [nodeset::fragments $held $block] {
        nodeset::write [file join $dir $name.inc] $text
    }
    puts "nodeset: [llength $held] nets held, [llength $block] checked, written beside $out"

    # Plain nodesets for the amplifier assembled from the extracted primitives,
    # instance x2 of opamp_prims, for the benches that hold it beside x1
    if {$prims ne ""} {
        set prims [file normalize $prims]
        set second [dict get [nodeset::first $prims $work x2 opamp_prims] held]
        set lines [list "* generated by benches/nodeset.tcl from [file tail $prims] at tt, 27 C, 1.65 V, do not edit"]
        dict for {net value} $second {
            lappend lines ".nodeset v($net)=[format %.6g $value]"
        }
        nodeset::write [file join $dir nodeset_prims.inc] $lines
        puts "nodeset: [dict size $second] nets of x2 written to [file join $dir nodeset_prims.inc]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist build/schematic/opamp_full.spice
    set out build/benches/nodeset.inc
    set work build/nodeset
    set prims ""
    foreach {key value} $argv {
        switch -- $key {
            -netlist { set netlist $value }
            -prims { set prims $value }
            -out { set out $value }
            -work { set work $value }
            default { nodeset::fail "unknown option $key" }
        }
    }
    nodeset::run $netlist $out $work $prims
}
